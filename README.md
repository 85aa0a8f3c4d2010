# hut-pixel-loop

hut-pixel-loop is one column of an optically regulated OLED-on-silicon microdisplay driver, an analog IP block for IHP SG13G2 on 3.3 V sg13_hv devices. It drives the selected pixel's OLED with up to 10 nA and servos the pixel photodiode's signal to the commanded level. The photodiode's ramp is differentiated by a switched-capacitor stage, scaled by a switched-capacitor gain stage, and compared with the sampled command by an integrating primary op-amp that sets the pixel's drive line. Every switched capacitor has a cap_cmim in parallel, so neither feedback op-amp is ever in open loop.

This release is the third cut on transistors. The column starts from a DC operating point in its reset state and regulates at tt: the step from 1% to full scale settles within 40 us with 0.33% to 0.41% FS of static error over the OLED conditions, and the rows bench holds both rows within 1% FS. The corners, the 10% step's overshoot and the offset samples are not closed yet (section 3).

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

The figures in this table are of the schematic. The column rows come from the CI run of commit dbf73e3 on a clean clone ("CI run"), which still had `.options cshunt=1e-17` in the column decks and ran a row deck once more after a timestep stop. Both were taken out after that run (doc/failures.rst, item 16), and the rows bench at tt was then run on the final sources with `signoff sim` ("rows at tt"). The step rows at tt use the four OLED conditions of the specification (pole 60 kHz and 200 kHz, eta 0.2 and 0.4).

| Figure | Limit | Result | Run |
|---|---|---|---|
| Static error, 1% to 100% step | 1% FS | 0.33% to 0.41% FS at tt; 2.9% to 3.8% FS at slow; 2.7% and 2.8% FS at fast (60 kHz); no value at cold and at fast with 200 kHz | step, CI run |
| Settling to 1% | 40 us | 27.1 us to 35.1 us at tt; 31.7 us to 37.1 us at slow; 20.7 us and 23.1 us at fast (60 kHz) | step, CI run |
| Overshoot of the 10% step | 20% | 465% to 1996% of the step | overshoot, CI run |
| Largest vcm slope, loop closed | 17 uV/us (project) | 5.6 uV/us at tt, 60 kHz, eta 0.2; up to 138 uV/us at the other conditions | step, CI run |
| Analog column current | 12 uA with the sequencer | 9.86 uA at tt without the sequencer | step, CI run |
| Held error, two rows | 2% FS | 0.92% and 0.39% FS at tt; 0.19% and 1.13% at fast; 3.91% and 0.07% at slow; no value at cold | rows at tt; the CI run for slow and fast |
| Sense-line step at sel | 50 mV (project) | 11.6 mV at tt, 14.3 mV at slow, 11.5 mV at fast | same runs |
| fb from vcm when az opens | 0.3 V (project) | 0.064 V at tt, 0.0025 V at slow, 0.114 V at fast | same runs |
| Offset, 16 samples at tt | 4 mV sigma | 10.1 mV sigma from the 12 samples that ran (-23.7 mV to 12.6 mV); 4 samples stopped twice | offset, CI run |
| Sensor-out linearity | 2% of reading | 2.83% at tt (2.77% to 2.95% over the corners) | sensor_out, CI run |
| Feedback op-amp phase margin | 60 deg | 66.98 deg (fb_gain in phase 2 at fast), up to 89.24 deg | stab, CI run, on the cells themselves |
| Chain transfer against tau_d G k_avg | 0.5% (project) | 0.05% to 4.03% over corners and slopes (4.03% at slow) | chain, CI run |

`make typical` on an earlier state of this work (150 fF in place of the 200 fF lead, otherwise the same circuit) printed 0.34% FS of static error and 26.7 us of settling. Every open item, with its reason, is listed in signoff/pending. The review findings and their cover are in doc/design_review.rst, and the failures met on the way in doc/failures.rst.

## 4 Simulation cost

The column costs about 8 s of CPU per simulated microsecond at tt with gear, reltol 1e-4 and `.options xtrtol=7`, against 25 s in the first cut. The table gives the wall time of each bench's run at tt in the CI run, where eight runs shared the eight cores; a run that stopped with 'timestep too small' runs again once (doc/failures.rst, item 16), which doubled its time in that run.

| Bench | Runs in CI | Simulated time | Wall time at tt in CI |
|---|---|---|---|
| step | 16 | 47.5 us | 8.5 min to 8.7 min, with the preset |
| overshoot | 16 | 47.5 us | 8.3 min (same deck as step) |
| offset | 16 samples | 47.5 us | 7.2 min (sample 1) |
| rows | 4 | 102.5 us | 11.6 min for the first attempt; 15.0 min on the final sources (13.3 min of CPU) |
| sensor_out | 4 corners, 5 levels each | one ramp a level, stopped 5 mV after the 200 mV swing | 3.5 min |
| stab | 4 | AC | 5 s |
| chain | 4 | 38 us | 52 s |

The whole .ci/run of dbf73e3 on a clean clone, with an empty HOME and 8 cores, took 78 minutes (SIGNOFF OPEN, exit 0, 64 tests passed), over the 60-minute aim: every run now goes to its window's end, and the 21 reruns after timestep stops took about a quarter of its CPU time. The final sources were not put through a second whole CI run; after it only the column decks' options line (cshunt out), the rerun (out), the order of the log check and the exit code in measure/bench.py, its tests and the documents changed, and `make test` and the rows bench at tt were run on them. `make convergence` was started on this release and did not give a figure: its tight run (gear, reltol 1e-5) stopped with 'timestep too small' at 36.3 us, before the rerun of item 16 existed, so the solver options stay unconfirmed (signoff/pending).
