# hut-pixel-loop

hut-pixel-loop is one column of an optically regulated OLED-on-silicon microdisplay driver, an analog IP block for IHP SG13G2 on 3.3 V sg13_hv devices. It drives the selected pixel's OLED with up to 10 nA and servos the pixel photodiode's signal to the commanded level. The photodiode's ramp is differentiated by a switched-capacitor stage, scaled by a switched-capacitor gain stage, and compared with the sampled command by an integrating primary op-amp that sets the pixel's drive line. Every switched capacitor has a cap_cmim in parallel, so neither feedback op-amp is ever in open loop.

This release is a first cut on transistors. Every block is drawn and simulated, but the loop does not regulate yet (section 3).

## 1 Block diagram

```
 vcmd,vref -[C_az]- (+) .  primary (integrator, hold, 20 nA clamp)         pixel row r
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
| pixel | cells/pixel.sch | M_drive (w 4 um, l 2 um), 255 fF C_store, drive switch with dummy, reset, 466 fF sense capacitor, follower and row select |
| primary | cells/primary.sch | two-stage Miller integrator, current-divided input pair, boost, hold, M_drive replica clamp at 20 nA |
| fb_opamp | cells/fb_opamp.sch | two-stage Miller op-amp, 13.7 MHz on 1 pF, 1.5 uA |
| fb_diff | cells/fb_diff.sch | switched-capacitor differentiator, tau_d 10 us |
| fb_gain | cells/fb_gain.sch | switched-capacitor gain of 28, roll-off near 300 kHz |
| cmd_sample | cells/cmd_sample.sch | matched 1 pF C_az pair for command and feedback |
| bias | cells/bias.sch | mirrors of iref, vb 1.6 V from a diode stack, vcm 1.8 V from a resistor string, 0.5 uA sense-line sink |
| testmux | cells/testmux.sch | loop, bypass and sensor-out transmission gates |
| lvlshift | cells/lvlshift.sch | vddl to vdd level shifter with matched complementary outputs |
| sequencer | rtl/sequencer.sv | row phases and test modes, ROWS = 2 in the benches |
| column | circuit/column.spice | hand-written top with the estimated wire loads |

The schematics are drawn by tools/schematics from device lists (`make schematics`); each device carries the reason for its size.

## 2 Use

Two commands set up and check a fresh machine.

| Command | What it does |
|---|---|
| `make typical` | builds the netlists and the sequencer, and runs the step bench at 27 C and 3.3 V (tt), printing settling time and static error |
| `make test` | builds everything from source and runs the pytest suite of the measurements |

The project needs the following tools on PATH: ngspice 45 with d_cosim and Icarus (ivlng), Icarus Verilog 13, xschem, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with numpy and scipy, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending. CI (.ci/run) runs `make test` and then `signoff run` on every configuration in signoff/, and prints signoff/pending.

## 3 Results

The figures below come from the schematic, from `signoff sim` runs of this release at tt unless stated. The loop does not regulate yet: fb_diff saturates when clr opens at cycle 4, so fb sits at a rail when az samples it, and the primary then drives the light away from the command. The column benches stop a run once fb leaves 0.3 V to 2.9 V after az, so they print no level.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Static error, 1% to 100% step | 1% FS | 68.5% FS | step, tt, 60 kHz, eta 0.2, full 50 us run without the stop |
| Settling to 1% | 40 us | not settled | same run |
| Held error, two rows | 2% FS | no value, chain saturated at 4 us | rows, tt |
| Feedback op-amp phase margin | 60 deg | 66.97 deg (worst of four phases and four corners, at fast) | stab, all corners, signoff run of CI |
| Chain transfer against tau_d G k_avg | 0.5% (project) | 5.04% (0.07% to 5.04% over corners and slopes) | chain, all corners, signoff run of CI |
| Analog column current | 12 uA with the sequencer | 9.55 uA without the sequencer | step, tt, full run, before vb got its own 0.5 uA branch |

Every open item, with its reason, is listed in signoff/pending. The review findings and their cover are in doc/design_review.rst, and the failures met on the way in doc/failures.rst.

## 4 Simulation cost

The column costs about 25 s of CPU per simulated microsecond at tt, eight times the 3 s that the plan assumed, because each of the four clock edges of a 5 MHz period takes about 110 time points. The table gives the CPU time of each bench at tt as measured in this release.

| Bench | Runs in CI | Simulated us | CPU at tt |
|---|---|---|---|
| step | 16 | 50 | 19.3 min for the full run; 103 s with the saturation stop at 4 us |
| overshoot | 16 | 50 | about 100 s with the stop |
| offset | 16 samples | 50 | 114 s with the stop (sample 10) |
| rows | 4 | 105 | 99 s with the stop |
| sensor_out | 4 corners, 5 levels | up to 6.3 ms at 100 kHz | over 20 min at tt and slow, where the 20 pA ramp runs into the bench's limit; fast and cold fail at the first point |
| stab | 4 | AC | 3 s |
| chain | 4 | 30 | 51 s |

The CPU times with the stop come from a CI run of this release, taken from the run folders' file times. The whole CI run took 30 minutes on 8 cores, most of it in the two sensor-out runs.
