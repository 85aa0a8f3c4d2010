# hut-pixel-loop

hut-pixel-loop is one column of an optically regulated OLED-on-silicon microdisplay driver, an analog IP block for IHP SG13G2 on 3.3 V sg13_hv devices. It drives the selected pixel's OLED with up to 10 nA and servos the pixel photodiode's signal to the commanded level. The photodiode's ramp is differentiated by a switched-capacitor stage, scaled by a switched-capacitor gain stage, and compared with the sampled command by an integrating primary op-amp that sets the pixel's drive line. Every switched capacitor has a cap_cmim in parallel, so neither feedback op-amp is ever in open loop.

This release is the second cut on transistors. The column starts from a DC operating point in its reset state and regulates, but after a step from 1% to full scale the light overshoots and ends about 5% FS from the command, so no row of the specification is met yet (section 3).

## 1 Block diagram

```
 vcmd,vref -[C_az]- (+) .  primary (integrator, C_lead from fb, hold, clamp) pixel row r
                         >-- out -[loop TG]-- drive line -[drv r]- gate - M_drive -> anode - OLED
 fb -------[C_az]- (-) '                                     C_store                    | light x eta
   ^                                                                                     v
   '-- fb_gain (x -28, SC || C) <-- fb_diff (-d/dt, SC || C) <-- sense line <-[sel r]- NMOS follower <- sense node
 testmux: bypass TG ain -> drive line, sensor-out TG sense line -> pad (2 pF)
 sequencer (SystemVerilog under d_cosim, vddl) -> level shifters -> rst, sel, drv, clr, az, hold, byp, sout, clocks
```

The blocks are listed in the following table.

| Block | Cell | Function |
|---|---|---|
| pixel | cells/pixel.sch | M_drive (w 4 um, l 2 um), 510 fF C_store, minimum drive switch with dummy, reset switch with dummy, 466 fF sense capacitor, follower and row select |
| primary | cells/primary.sch | two-stage Miller integrator, current-divided input pair, class-AB boost, 200 fF lead from fb into the Miller node, hold, M_drive replica clamp at 20 nA |
| fb_opamp | cells/fb_opamp.sch | two-stage Miller op-amp, 13.7 MHz on 1 pF, 1.5 uA |
| fb_diff | cells/fb_diff.sch | switched-capacitor differentiator, tau_d 10 us |
| fb_gain | cells/fb_gain.sch | switched-capacitor gain of 28, roll-off near 300 kHz |
| cmd_sample | cells/cmd_sample.sch | matched 1 pF C_az pair for command and feedback |
| bias | cells/bias.sch | mirrors of iref, vb 1.6 V from a diode stack, vcm and vcms 1.8 V from PMOS followers of one replica, 0.5 uA sense-line sink |
| testmux | cells/testmux.sch | loop, bypass and sensor-out transmission gates |
| lvlshift | cells/lvlshift.sch | vddl to vdd level shifter of the clock phases, matched complementary outputs |
| lvlshift_ctl | cells/lvlshift_ctl.sch | 4-device vddl to vdd level shifter of the row controls |
| sequencer | rtl/sequencer.sv | row phases and test modes, ROWS = 2 in the benches; circuit/sequencer_cosim.sv wraps it for d_cosim |
| column | circuit/column.spice | hand-written top with the estimated wire loads |

The schematics are drawn by tools/schematics from device lists (`make schematics`); each device carries the reason for its size.

## 2 Use

Two commands set up and check a fresh machine. Each installs the Python packages it needs from requirements.txt.

| Command | What it does |
|---|---|
| `make typical` | builds the netlists and the sequencer, and runs the step bench at 27 C and 3.3 V (tt), printing settling time and static error |
| `make test` | builds everything from source and runs the pytest suite of the measurements |
| `make convergence` | runs the step bench at tt with the chosen solver options and with gear and reltol 1e-5, and compares static error and settling (about an hour) |

The project needs the following tools on PATH: ngspice 45 with d_cosim and Icarus (ivlng), Icarus Verilog 13, xschem, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with numpy and scipy, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending. CI (.ci/run) runs `make test` and then `signoff run` on every configuration in signoff/, and prints signoff/pending.

## 3 Results

The row runs in this table are of the schematic at tt (27 C, 3.3 V, OLED pole 60 kHz, eta 0.2), from `signoff sim` on this release unless stated. In the step run the column starts from its DC reset state with vcm at 1.8008 V and holds vcm within 0.1 mV over the row. The light then overshoots to 168% about 24 us after cycle 0, because the pixel runs at the 20 nA clamp while the OLED capacitor charges, and ends at 95.5% when drv opens (doc/failures.rst, item 14).

| Figure | Limit | Result | Run |
|---|---|---|---|
| Static error, 1% to 100% step | 1% FS | 4.48% FS (level 95.5%) | step, tt, measured again from its record with the clock-period slope |
| Settling to 1% | 40 us | not reached in the row | same run |
| Largest vcm slope, loop closed | 17 uV/us (project) | 48 uV/us | same run |
| Analog column current | 12 uA with the sequencer | 9.87 uA without the sequencer | same run |
| Held error, two rows | 2% FS | 0.93% and 0.09% at slow; 58% on the 70% row at fast; no value at tt and cold, where the run stopped on the photodiode junction | rows, all corners, CI run of this release |
| Sense-line step at sel | 50 mV (project) | 37 mV at slow, 21 mV at fast | same runs |
| fb from vcm when az opens | 0.3 V (project) | 0.013 V at slow, 0.11 V at fast | same runs |
| Sensor-out linearity | 2% of reading | 2.79% (2.71% to 2.95% over the corners) | sensor_out, all corners, CI run of this release |
| Feedback op-amp phase margin | 60 deg | 66.98 deg (fb_gain in phase 2 at fast) | stab, all corners, on the cells themselves |
| Chain transfer against tau_d G k_avg | 0.5% (project) | 3.30% on the 0.34 mV/us ramp and 0.91% at full scale at tt, up to 4.03% at slow | chain, all corners, CI run of this release |

Every open item, with its reason, is listed in signoff/pending. The review findings and their cover are in doc/design_review.rst, and the failures met on the way in doc/failures.rst.

## 4 Simulation cost

The column costs about 8 s of CPU per simulated microsecond at tt with gear, reltol 1e-4 and `.options xtrtol=7`, against 25 s in the first cut. The 4-device control level shifters took about a third off, xtrtol=7 about half, and the DC operating point saves the 20 s to 40 s of a transient one. The table gives the CPU time of each bench at tt as measured in this release, from runs on a loaded 8-core machine.

| Bench | Runs in CI | Simulated time | CPU at tt |
|---|---|---|---|
| step | 16 | 47.5 us | 6.1 min to 6.5 min |
| overshoot | 16 | 47.5 us | about 6.3 min (same deck as step) |
| offset | 16 samples | 47.5 us | about 6.3 min (same deck as step) |
| rows | 4 | 102.5 us | 14.5 min (slow); the tt run stopped at 82 us |
| sensor_out | 4 corners, 5 levels each | one ramp a level, stopped 5 mV after the 200 mV swing | 4.1 min (20 pA level 124 s); 4.2 min to 6.0 min at the other corners |
| stab | 4 | AC | 5.5 s |
| chain | 4 | 38 us | 55 s |

With these runs the whole .ci/run on a clean clone, with an empty HOME, took 51 minutes on 8 cores (SIGNOFF OPEN, 60 tests passed); 18 of its 56 column runs stopped with 'timestep too small' (doc/failures.rst, item 16). `make convergence` was run once on this release: the step at tt gave 4.02% FS of static error with gear and reltol 1e-5 against 4.48% FS with the chosen options (the latter figure from the CI run, at the same conditions), 0.47% FS apart against a bound of 0.1% FS, and neither run settled, so the options are not confirmed and stand in signoff/pending.
