===============================================================================
design_review.rst     review findings of the column plan and their cover
===============================================================================

1. Findings
-----------

The plan was reviewed before design, and a second reading of it brought four
more cases (S1 to S4). The waveforms of the first column on transistors gave
L1 to L7, and the work on them gave M1 to M8. The design review's reading of
the regulating column gave V1 to V9, of which V1, V2, V3 and V7 are worked
below and not yet closed, building the model gave N1 to N3, and runs of rows
that follow the column's own rows gave P1. The changed row
sequence and its review follow in section 2. Each finding is listed below with
its severity, the fix taken and the run that covers it. A finding whose test
does not exist yet points at the pending row that stands in for it.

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
     - rows bench (its 70% row follows a 100% row): fb within 0.064 V of
       vcm at az at tt and both rows held within 1% FS, with M1 and L3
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
     - CPU table of the README. The column costs about 6 s of CPU per
       simulated us at tt (25 s in the first cut). The whole .ci/run of
       13c74b9 on a clean clone took 42.2 minutes on 8 cores with every
       run at full length.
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
     - Fails at tt; not fixed. The integration rate would have to follow
       the commanded current.
     - still open, pending row settling_low_levels
   * - S2
     - The boost can wind up while the OLED capacitor charges, so the
       light overshoots after a step from 1% at the slow corner.
     - serious
     - Shown at tt: the drive reaches the 20 nA clamp within 1 us of the
       loop closing and the light overshoots to 140% to 190%. A lead from fb
       into the primary's Miller node now backs the drive off while the
       light rises (M7); the slow corner is not run yet.
     - step bench at tt (failures, items 14 and 21); the slow corner stays
       open in the pending row boost_windup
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
   * - L1
     - The column had no DC operating point, so ngspice fell back to a
       transient one that left vcm at 1.32 V and lost the drive-line preset.
     - serious
     - While rst_n is low the sequencer holds clr, az, hold and every rst
       closed and row 0 on the sense line. d_cosim gives 0 at the operating
       point, so the reset-high outputs pass inverted through the
       co-simulation wrapper. The bench clock starts in phase 2.
     - every column bench fails on 'Transient op started' in its log and
       prints vcm, vb and the sense line at cycle 0 and at the row's end
   * - L2
     - vcm from a 1.8 MOhm string with a 7 us time constant, and switched
       plate charge on it.
     - serious
     - vcm and vcms from PMOS followers of one replica (about 95 kOhm at tt);
       only the op-amps' (+) inputs are on vcm, the plates on vcms.
     - step bench, vcm_slope_uv_per_us (project row, 17 uV/us)
   * - L3
     - The sense line floated between rows and came back by 1.4 V at sel.
     - serious
     - The leaving row's rst closes at rowlen - 6 while its sel holds the
       line, and sel passes from row to row at cycle 0.
     - rows bench, line_step_mv (project row, 50 mV) and fb_at_az_v (project
       row, 0.3 V)
   * - L4
     - fb_diff must absorb what is left of the line step before clr opens.
     - moderate
     - With L3 the step at sel is the followers' difference.
     - rows bench at tt; the slow corner is run with the corner work
   * - L5
     - 27 s of CPU per simulated us, past CI's time.
     - serious
     - xtrtol=7, a DC operating point, 4-device control level shifters and
       8-device clock shifters, runs ending at their windows; the solver
       options are chosen by ``make convergence``: trap at reltol 1e-4,
       0.0998% FS from gear at reltol 1e-5 (bound 0.1%) and the same
       settling, on b52caef.
     - CPU table of the README, ``make convergence``, CI's time
   * - L6
     - The stab bench copied the chain stages by hand.
     - moderate
     - fb_diff and fb_gain bring out their op-amp's output (out) apart from
       the feedback return (ret), joined in the column, and the stab bench
       breaks the loop between them in the cells themselves.
     - stab bench at every corner
   * - L7
     - The schematics are device grids drawn by a Python writer.
     - moderate
     - Not taken up here; the cells become hand-kept schematics with the
       datasheet.
     - still open, pending row schematics_hand_drawn
   * - M1
     - After clr opens at cycle 4 the chain needs about 3.6 us to reach its
       running dark level, so az at cycle 10 stored fb 0.1 V to 0.2 V off
       and the step settled at 80%.
     - serious
     - az opens at cycle 22, rst at 24 and drv closes at 27.
     - step and rows benches at tt (failures, item 13)
   * - M2
     - With the boost starting at 2.4% FS of error, swings of 5% to 15% after
       the first overshoot kept it on, and the loop rang near 40 kHz around
       the command.
     - serious
     - Boost supply onset at 0.9 and 0.1 of the tail (9% FS). The ringing
       is gone; the slow tail that was left came from M3 to M7.
     - step bench at tt (failures, item 14)
   * - M3
     - The clamp's boost kill kept sourcing into t1 for microseconds after
       the clamp let go, and the light stalled near 10% for 7 us.
     - serious
     - A 5 nA pull-up on the kill's diode node and a 1:1 kill mirror, which
       trims boost 1 in proportion to the clamp's excess.
     - step bench at tt (failures, item 18)
   * - M4
     - The class-AB boost conducted only past 0.3 V of error, leaving the
       primary at about 0.2 mV/us between 10% and 30% FS of error.
     - serious
     - Boost devices of W/L 1 (onset near 0.15 V).
     - step and rows benches at tt (failures, item 19)
   * - M5
     - The reset release raised the sense line by 3 mV, which the chain
       read as 40% FS of darkness just as the loop closed.
     - serious
     - A dummy of the reset switch on the sense node, driven by rst.
     - step bench at tt (failures, item 20); sensor_out bench
   * - M6
     - The drive switch's release moved the held gate by about 1.9 mV, 4.5%
       FS of light, because drvb rises slowly through the shifter's keeper.
     - serious
     - Minimum drive switch and a 510 fF C_store; the dummy stays.
     - rows bench at tt (failures, item 22)
   * - M7
     - With an integrating primary the drive stays at the clamp until the
       light has passed the command, so the light overshoots while the OLED
       capacitor still charges.
     - serious
     - C_lead of 200 fF from fb into the primary's Miller node, a lead on the
       sensed light.
     - step bench (60 kHz and 200 kHz) and rows bench at tt (failures, item
       21); the corners come with the corner work
   * - M8
     - Column runs stopped with 'timestep too small' at clock edges: a step
       of some tenths of a nanosecond across the clock level shifters' flip
       left Newton swinging until the PSP devices returned NaN.
     - serious
     - The 5 MHz column decks put breakpoints every 0.25 ns through the
       middle of each clock edge (clock_steps); the clock is unchanged.
     - offset bench at tt, 16 of 16 samples to their end (failures, item 16)
   * - V1
     - The loop closed at cycle 27, 0.6 us after rst opened, while fb still
       read the dark level, so the lead and the primary read the chain's
       rise as an error.
     - serious
     - drv is to close and hold to open at cycle 42, 18 cycles after rst
       opens, when the chain read the held light within 0.2% FS at tt. Not
       in this release: the rows bench's 70% row then held 3.61% FS off.
     - overshoot bench, chain_at_closing_pct at every corner (printed;
       failures, items 29 and 33)
   * - V2
     - The held output is not the pixel's level when drv closes: the held
       line drifts from the decks' start at fast and cold, and the lead lifts
       it while fb falls to the held light (20.4 mV towards dim at tt with a
       90% pixel).
     - serious
     - Not fixed: the line and the primary's state on Cc are to be set by a
       precharge after fb has settled, chosen on the model (W1 to W5).
     - overshoot bench, gate_step_ratio at every corner (printed; failures,
       item 30)
   * - V3
     - The loop rings near 290 kHz at cold with a 200 kHz pole and eta 0.4,
       and no bench showed the loop's phase margin.
     - serious
     - The real-number loop model, fitted from block runs at each corner,
       prints the least phase margin over the OLED conditions. On it the
       lead's own loop gain, near one at cold, set the crossover at 183 kHz.
       C_lead at 138 fF met the margin at every corner, but is not in this
       release, because the rows bench's 70% row then held 9.97% FS off.
     - model bench, pm_deg at every corner (phase_margin pending); step at
       cold with 200 kHz and eta 0.4 (failures, items 28 and 33)
   * - V7
     - The clamp let the drive gate fall 0.88 V below vdd at fast with 200
       kHz and eta 0.4, and the OLED drew 2.2 uA.
     - serious
     - A clamp bench with the loop's error held towards bright. A faster
       replica at 14 nA, a capped sink out of x, a kill from the first
       nanoampere and a kill while held met the row, but are not in this
       release, because the rows bench's 70% row then held 2.59% FS off.
     - clamp bench, clamp_current at every corner (project row, pending);
       step at fast with 200 kHz and eta 0.4 (failures, items 31 and 33)
   * - N1
     - A model of the primary from steps of the error with hold open started
       every row 300 times too fast, because the boost does not act on an
       error present while hold is asserted.
     - serious
     - Held-start rate and step tables from the column's sequence.
     - model bench, model_agreement (failures, item 24)
   * - N2
     - A flat lead from fb hid the ring at cold.
     - serious
     - The lead's zero and pole from the area of its step's excess.
     - model bench, model_ring_khz at cold (failures, item 25)
   * - N3
     - The model's hard clamp floor keeps the drive at the clamp where the
       transistors' clamp bounces and lets the lead lift the line, so the
       model overshoots at fast.
     - moderate
     - Not fixed: the clamp's loop is to be modelled from its block run.
     - model_agreement pending at fast (failures, item 27)
   * - P1
     - Every row bench starts from a preset 1% state and reads the sensed
       level, which hides failing rows after the column's own rows and
       the front end's gain at the corners.
     - serious
     - Not fixed.
     - signoff/pending, settling_low_levels and static_error

2. Review of the changed row sequence
-------------------------------------

The changed row sequence, with the loop closing at cycle 42 and the
precharge not yet chosen, was given before it is built with the
specification alone to a reviewer who had not seen the project, and who worked the rows, two rows sharing the lines, a dark first
row, a still image and both tester modes by hand. Its findings X1 to X11 are
hand estimates and are listed with the cover that exists. The design
review's findings on the row start's possible designs, W1 to W5, are listed
after them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - A 1% row after a 100% row: when drv closes the gate moves by 78% of
       the 170 mV to 219 mV between the rows' gates, so the pixel lights near
       36% FS and still holds 6.7% to 8.5% FS when drv opens.
     - serious
     - A precharge that brings the line to the pixel's own gate before drv
       closes.
     - fails at tt; not fixed (signoff/pending, settling_low_levels and
       row_start_precharge)
   * - X2
     - The precharge has no cycle: fb settles at cycle 42, where drv also
       closes and hold opens.
     - moderate
     - A precharge window between fb's settling and drv closing, its length
       set by the chosen precharge.
     - not yet (signoff/pending, row_start_precharge)
   * - X3
     - In a still image, neighbours at one level with 2:1 efficiency leave
       the line 26 mV to 33 mV off each gate, so every frame starts at 1.72
       or 0.58 times the level and low levels end 1.3% to 1.9% FS off.
     - serious
     - The pixel's own level as the precharge, so a still image converges
       over frames.
     - fails at tt; not fixed (signoff/pending, settling_low_levels)
   * - X4
     - From 1% to 100% at a 40 kHz crossover the loop needs about 37 us
       after it closes, 45 us from cycle 0 by hand estimate.
     - serious
     - Less time before the loop closes and a faster large-signal approach.
     - step bench at every corner (settling; with C_lead at 138 fF and the
       loop closing at cycle 40 the model bench's transistor steps settled
       in 31.3 us at tt and 38.3 us at slow)
   * - X5
     - A dark first row commanded to 100% starts below 0.1% FS, and after a
       dark frame the OLED anode sits low, so the first light reaches fb late.
     - serious
     - A precharge for pixels held below 1% FS, and a dim-side floor of the
       drive.
     - fails at tt; not fixed. The dark-start step of make corners is not
       built (signoff/pending, corners_target)
   * - X6
     - The lead's lift of the held line while fb falls (21 mV at 90%)
       starts a 90% pixel near 54% FS, and the lift depends on the previous
       row's fb as well.
     - serious
     - C_lead kept off the Miller node while hold is closed, or the precharge
       after fb has settled. A rows run showed fb's return to dark at each
       row's end pulling the held line down 1.35 V through C_lead.
     - overshoot bench, gate_step_ratio (printed); rows bench at tt in a
       copy with C_lead on the hold-switched node (failures, items 30 and
       33)
   * - X7
     - The 18-cycle wait was set from a run at tt; a slower chain at a
       corner may still read short when the loop closes.
     - moderate
     - Set the wait from every corner.
     - overshoot bench, chain_at_closing_pct at every corner (printed;
       1.10% FS at fast with 200 kHz and eta 0.2 with the loop closing at
       cycle 42)
   * - X8
     - One reset covers the row from cycle 24 to 236 (85 fC at full scale),
       and at a 100 kHz tester clock a 20 pA sensor-out ramp needs more than
       the 2.56 ms between rst pulses of a 256-cycle row to cover 200 mV.
     - serious
     - The sense capacitor sized for the row's charge (466 fF holds 182 mV),
       and rowlen set long enough in sensor-out.
     - sensor_out bench (its deck sets its own stop); not for the tester's
       rowlen (signoff/pending, testmode_target)
   * - X9
     - rowlen clamped at 63 leaves the loop closed for one cycle.
     - moderate
     - The clamp only keeps drv's order; rows shorter than about 220 cycles
       do not settle and are not supported.
     - not yet (datasheet)
   * - X10
     - The first row after reset or a test mode starts from an undefined
       line and Cc.
     - moderate
     - The precharge also before the first drv after reset or a test mode.
     - not yet (signoff/pending, row_start_precharge)
   * - X11
     - Bypass sets the gate voltage from ain, while the specification has
       ain drive the pixel current directly.
     - moderate
     - Not decided: ain as a current into a diode-connected M_drive replica.
     - not yet (signoff/pending, testmode_target)
   * - W1
     - The settling budget closed the loop 3 us after cycle 0; with the
       chain's latency counted the slow corner's budget is 37.5 us before
       any margin is won back.
     - serious
     - The loop is to close at cycle 42 (8.4 us after cycle 0). On the
       model the model's own chain needs until cycle 43 to 45, which leaves
       a budget of 39 us at slow.
     - step bench at slow (settling); model runs of measure/row_start.py
   * - W2
     - A replica at nominal efficiency starts an eta 0.4 pixel at 133% of
       its target.
     - serious
     - Not taken: on the model a replica set 3 sigma dark still started rows
       at 1.10 to 1.23 times their target, because its current map cannot
       follow the spread of the sense and chain gain (0.88 to 1.12).
     - model runs of measure/row_start.py
   * - W3
     - The primary undoes a precharge of the line when hold opens.
     - serious
     - The model's precharge sets the primary's state with the line (Cc
       tracks the line while the loop gate is open); the circuit is not
       built.
     - model runs of measure/row_start.py; not built (signoff/pending, row_start_precharge)
   * - W4
     - A start from dark or from a replica discards the pixel's held level,
       so low levels never converge.
     - serious
     - The pixel's own gate, read through one added follower in the pixel
       and set 3 sigma (5.3 mV) dark, is the way chosen on the model: it
       never stepped the gate towards bright when drv closed (-3.7 mV to
       -4.4 mV), and a still image at 20% and 50% reached its level by the
       second or third frame, where towards dark left 20% rows at 6.6% to
       52% FS.
     - model runs of measure/row_start.py; not built (signoff/pending,
       row_start_precharge and settling_low_levels)
   * - W5
     - A replica at 1% FS is slow, needs a sampled command and costs
       current; its mismatch is a factor of 1.6 in current.
     - serious
     - Not taken (W2). The chosen read costs about 30 nA averaged over a
       row by estimate, not yet in the current budget.
     - not yet (signoff/pending, column_current)
