* ============================================================================
* clock.spice         two-phase 5 MHz clock and logic inputs
* ============================================================================
* Non-overlapping phases at vddl with 2 ns edges, each through 1 kOhm of
* source impedance. At 5 MHz ph2 is high from t = 0 to 77 ns and again from
* 193 ns, ph1 from 93 ns to 179 ns of each 200 ns period; a slower tester
* clock keeps the same shares of its period. Starting in phase 2 puts every
* switched plate on vcms or a summing node at the operating point.

.subckt clock ph1 ph2 gnd vddl=1.2 period=200n
vph1 ph1_source gnd pulse(0 {vddl} {0.455*period} 2n 2n {0.43*period} {period})
vph2 ph2_source gnd pulse({vddl} 0 {0.385*period} 2n 2n {0.57*period - 2n} {period})
rph1 ph1_source ph1 1k
rph2 ph2_source ph2 1k
.ends clock

* Time points through each clock edge, for the 5 MHz column decks. The clock
* level shifters flip in the middle of an edge, and a time step of some
* tenths of a nanosecond across that flip left Newton swinging on their latch
* and on the switch gates until the PSP devices returned NaN, from which no
* shorter step recovered (doc/failures.rst, item 16). A zero-valued PWL with
* a corner every 0.25 ns from 0.5 ns to 1.75 ns into each 2 ns edge makes
* those corners breakpoints, so no step there is longer than 0.25 ns; the
* clock itself is unchanged. Not for the 100 kHz sensor-out deck, whose
* clocks are gated and whose 10 us period would pay for 24 edges of points.
.subckt clock_steps gnd period=200n
vsteps steps gnd pwl(0 0 {0.385*period+0.5n} 0 {0.385*period+0.75n} 0
+ {0.385*period+1n} 0 {0.385*period+1.25n} 0 {0.385*period+1.5n} 0
+ {0.385*period+1.75n} 0 {0.455*period+0.5n} 0 {0.455*period+0.75n} 0
+ {0.455*period+1n} 0 {0.455*period+1.25n} 0 {0.455*period+1.5n} 0
+ {0.455*period+1.75n} 0 {0.885*period+2n+0.5n} 0 {0.885*period+2n+0.75n} 0
+ {0.885*period+2n+1n} 0 {0.885*period+2n+1.25n} 0 {0.885*period+2n+1.5n} 0
+ {0.885*period+2n+1.75n} 0 {0.955*period+0.5n} 0 {0.955*period+0.75n} 0
+ {0.955*period+1n} 0 {0.955*period+1.25n} 0 {0.955*period+1.5n} 0
+ {0.955*period+1.75n} 0 {period} 0) r=0
rsteps steps gnd 1k
.ends clock_steps
