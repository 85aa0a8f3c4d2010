# hut-pixel-loop

hut-pixel-loop is one column of an optically regulated OLED-on-silicon microdisplay driver, an analog IP block for IHP SG13G2 on 3.3 V sg13_hv devices. It drives the selected pixel's OLED with up to 10 nA and servos the pixel photodiode's signal to the commanded level. The photodiode's ramp is differentiated by a switched-capacitor stage, scaled by a switched-capacitor gain stage, and compared with the sampled command by an integrating primary op-amp that sets the pixel's drive line. Every switched capacitor has a cap_cmim in parallel, so neither feedback op-amp is ever in open loop.

This release is the third cut on transistors. The column starts from a DC operating point in its reset state and regulates at tt: the step from 1% to full scale settles within 40 us with 0.03% to 0.14% FS of static error over the OLED conditions, and the rows bench holds both rows within 2% FS. Every column bench runs to its end at tt. The corners, the 10% step's overshoot and the offset spread are not closed yet (section 3).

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
| `make convergence` | runs the step bench at tt with the chosen solver options and with gear and reltol 1e-5, and compares static error (through the settled level) and settling (about 16 minutes) |

The project needs the following tools on PATH: ngspice 45 with d_cosim and Icarus (ivlng), Icarus Verilog 13, xschem, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with numpy and scipy, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending. CI (.ci/run) runs `make test` and then `signoff run` on every configuration in signoff/, and prints signoff/pending.

## 3 Results

The figures in this table are of the schematic, from the CI run of commit 13c74b9 on a clean clone ("CI run"). The step rows use the four OLED conditions of the specification (pole 60 kHz and 200 kHz, eta 0.2 and 0.4). After that run only the documents changed.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Static error, 1% to 100% step | 1% FS | 0.03% to 0.14% FS at tt; 2.8% to 3.7% FS at slow; 1.15% to 1.18% FS at fast; 1.29% to 8.26% FS at cold; the fast run with 200 kHz and eta 0.4 stopped (doc/failures.rst, item 23) | step, CI run |
| Settling to 1% | 40 us | 27.3 us to 35.1 us at tt; 31.9 us to 37.3 us at slow; 19.9 us to 27.3 us at fast; 36.9 us and 39.1 us at cold with 60 kHz, none with 200 kHz | step, CI run |
| Overshoot of the 10% step | 20% | 761% to 1709% of the step at tt, 377% to 4286% over the corners; the cold run with 200 kHz and eta 0.4 stopped | overshoot, CI run |
| Largest vcm slope, loop closed | 17 uV/us (project) | 5.7 uV/us at tt, 60 kHz, eta 0.2; up to 139 uV/us at tt and 204 uV/us at cold at the other conditions | step, CI run |
| Analog column current | 12 uA with the sequencer | 9.84 uA to 9.86 uA at tt without the sequencer | step, CI run |
| Held error, two rows | 2% FS | 1.30% and 1.55% FS at tt; 1.92% and 0.50% at fast; 3.83% and 0.01% at slow; 1.31% and 5.10% at cold | rows, CI run |
| Sense-line step at sel | 50 mV (project) | 12.1 mV at tt, 12.1 mV to 19.3 mV over the corners | rows, CI run |
| fb from vcm when az opens | 0.3 V (project) | 0.060 V at tt, 0.002 V to 0.131 V over the corners | rows, CI run |
| Offset, 16 samples at tt | 4 mV sigma | 8.81 mV sigma, -23.1 mV to 13.9 mV; all 16 samples ran to their end | offset, CI run |
| Sensor-out linearity | 2% of reading | 2.84% at tt, 2.77% to 2.95% over the corners | sensor_out, CI run |
| Feedback op-amp phase margin | 60 deg | 66.98 deg (fb_gain in phase 2 at fast), up to 89.24 deg | stab, CI run, on the cells themselves |
| Chain transfer against tau_d G k_avg | 0.5% (project) | 0.03% to 4.03% over corners and slopes (4.03% at slow) | chain, CI run |

The step run at tt with 60 kHz and eta 0.2, which `make typical` runs, gave 0.027% FS of static error and 29.9 us of settling in the CI run. Every open item, with its reason, is listed in signoff/pending. The review findings and their cover are in doc/design_review.rst, and the failures met on the way in doc/failures.rst.

## 4 Simulation cost

The column decks run with trap, reltol 1e-4 and `.options xtrtol=7`, and with breakpoints every 0.25 ns through the middle of each 5 MHz clock edge, without which about half the runs stopped with 'timestep too small' where the clock level shifters flip (doc/failures.rst, item 16). `make convergence` on commit b52caef compared these options with gear and reltol 1e-5 on the step at tt (60 kHz, eta 0.2): settled levels of 99.973% and 100.072%, 0.0998% FS apart against the 0.1% FS bound, and the same settling time (29.9 us); a run at reltol 3e-6 gave 100.083%, so the reference itself has converged, and gear at reltol 1e-4 was 0.21% FS off (`signoff sim` of the step with each setting). A 47.5 us row run at tt costs about 4.6 min of CPU (270 s and 278 s for offset samples 11 and 16 run on their own), about 6 s per simulated microsecond, against 25 s in the first cut. The sensor-out deck keeps gear, because with trap its run at cold had not finished after the bench's 20 minutes in the CI run of d4e0e9e; with gear it took 3.9 minutes there.

The table gives the wall time of each bench's run at tt in the CI run of 13c74b9, where the runs of all benches shared the eight cores, from the times of the run folder's first and last file.

| Bench | Runs in CI | Simulated time | Wall time at tt in CI |
|---|---|---|---|
| step | 16 | 47.5 us | 5.2 min to 5.5 min, with the preset |
| overshoot | 16 | 47.5 us | 4.8 min to 5.1 min (same deck as step) |
| offset | 16 samples | 47.5 us | 4.4 min to 5.3 min |
| rows | 4 | 102.5 us | 10.0 min |
| sensor_out | 4 corners, 5 levels each | one ramp a level, stopped 5 mV after the 200 mV swing | 3.3 min |
| stab | 4 | AC | seconds |
| chain | 4 | 38 us | about a minute |

The whole .ci/run of 13c74b9 on a clean clone, with an empty HOME and 8 cores, took 42.2 minutes (2530 s; SIGNOFF OPEN, exit 0, 63 tests passed). The run before it, of d4e0e9e, took 46.4 minutes, about 20 of them the trap sensor-out run at cold waiting for its time-out; its other figures are the same as these.
