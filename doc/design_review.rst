===============================================================================
design_review.rst     review findings of the column plan and their cover
===============================================================================

1. Findings
-----------

The plan was reviewed before design, and a second reading of it brought four
more cases (S1 to S4). Each finding is listed below with its severity, the fix
taken and the run that covers it. A finding whose test does not exist yet
points at the pending row that stands in for it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Light lowers the sense node and both chain stages invert, so fb
       falls with light. fb on the primary's (+) input made the loop
       positive.
     - serious
     - fb drives the primary's (-) input through its own C_az, and the
       command is sampled on vcmd during az and moved to vref at az off.
     - rows bench at tt (main_typical), step bench, chain bench (sign)
   * - R2
     - After a bright row the sense line jumps about 1.1 V at the next sel,
       which rails fb_diff when az samples at cycle 10.
     - serious
     - clr shorts the chain's feedback capacitors from sel off until
       cycle 4.
     - rows bench (its 70% row follows a 100% row). The fix is not
       enough yet: fb_diff leaves vcm after clr opens and fb sits at a
       rail at az (failures, item 6); its rows stay pending.
   * - R3
     - The primary's input gate divides a command coupled through one
       C_az (4.8% FS).
     - serious
     - Both inputs go through matched C_az with equal switches and
       dummies; the input wells are tied to their sources.
     - step static_error row, offset bench
   * - R4
     - M_drive at inversion coefficient 0.5 and a 0.1 uA pair needed a
       570 pF Cc, with the Miller zero below crossover.
     - serious
     - M_drive at w=4u l=2u (gm/I 24 /V at 10 nA), current-divided
       input pair of about 30 nS into 5 pF, gm2 of 10 uS or more, a boost
       into Cc.
     - stab bench, step settling row; model rows pending
   * - R5
     - From a dark pixel the light overshoots 10 to 20 times full scale
       and the sense node bottoms out.
     - serious
     - A replica of M_drive clamps the drive line at 20 nA; the sense
       swing at full scale is 0.2 V.
     - step bench; the dark start of make corners is not built yet
       (pending row dark_start)
   * - R6
     - In bypass the held primary and ain fight through the bypass gate.
     - serious
     - A loop gate in testmux opens while byp is asserted.
     - bypass bench of make testmode, not built yet (pending row
       bypass_bench)
   * - R7
     - The photodiode junction made the sense capacitance rise 9.6% over
       the ramp.
     - serious
     - The sense node is a 466 fF cap_cmim plus the junction.
     - sensor_out bench
   * - R8
     - The primary integrates the time average of fb_diff's sawtooth,
       4.4% above the drawn transfer.
     - serious
     - The drawn transfer includes k_avg; fb_gain rolls off above about
       300 kHz.
     - chain bench (own row), step static_error row
   * - R9
     - One rst, sel and drv for two rows re-opened the first pixel.
     - moderate
     - rst, sel and drv are per-row vectors (ROWS = 2).
     - rows bench at tt
   * - R10
     - CI over its time aim.
     - serious
     - Single-row benches from preset levels, a reduced sensor-out deck
       on the 100 kHz tester clock.
     - CPU table of the datasheet. Still open: the column costs about
       25 s of CPU per simulated us, not 3 s (failures, item 7), so full
       column runs would take about 2.4 hours on 8 cores (pending row
       ci_time).
   * - R11
     - The column current missed vddl.
     - moderate
     - idd sums vdd and vddl; the sequencer's share comes from the flow's
       power report.
     - step bench (idd_ua pending until the report exists)
   * - S1
     - The loop gain scales with the commanded level, so a row commanded
       to 10% from 1% has a crossover near 1.5 kHz at the slow corner
       and cannot settle to 1% FS in 40 us.
     - serious
     - Not fixed in this first cut, and not yet shown by a run. The
       integration rate would have to follow the commanded current.
     - still open, pending row settling_low_levels
   * - S2
     - The boost can wind up while the OLED capacitor charges, so the
       light overshoots after a step from 1% at the slow corner.
     - serious
     - Not fixed in this first cut, and not yet shown, because the loop
       does not regulate yet.
     - still open, pending row boost_windup
   * - S3
     - The offset bench read its window before the loop had settled to
       its offset, about 21% short.
     - moderate
     - The offset bench presets and commands 100% and reads the 5 us
       before drv opens.
     - offset bench
   * - S4
     - idd_ua left out the sequencer's current, which the ngspice run
       cannot draw.
     - moderate
     - idd_ua is printed only with the sequencer's power from the flow's
       report; until then the bench prints idd_analog_ua alone.
     - pending row column_current
   * - F1
     - A crossover near 100 kHz leaves about 21 degrees with a 60 kHz
       OLED pole.
     - serious
     - Crossover placed at 15 to 28 kHz.
     - model phase_margin row (pending)
   * - F2
     - A command change after az does not reach the loop.
     - minor
     - The command is row data; settling counts from cycle 0.
     - step bench
