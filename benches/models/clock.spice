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
