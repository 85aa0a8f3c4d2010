* ============================================================================
* clock.spice         two-phase 5 MHz clock and logic inputs
* ============================================================================
* Non-overlapping phases at vddl with 2 ns edges, each through 1 kOhm of
* source impedance. At 5 MHz ph1 is high from 5 ns to 93 ns of each 200 ns
* period and ph2 from 105 ns to 193 ns; a slower tester clock keeps the
* same shares of its period.

.subckt clock ph1 ph2 gnd vddl=1.2 period=200n
vph1 ph1_source gnd pulse(0 {vddl} {0.025*period} 2n 2n {0.43*period} {period})
vph2 ph2_source gnd pulse(0 {vddl} {0.525*period} 2n 2n {0.43*period} {period})
rph1 ph1_source ph1 1k
rph2 ph2_source ph2 1k
.ends clock
