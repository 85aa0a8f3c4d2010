# hut-pixel-loop

hut-pixel-loop is one column of an optically regulated OLED-on-silicon microdisplay driver, an analog IP block for IHP SG13G2 on 3.3 V sg13_hv devices. It drives the selected pixel's OLED with up to 10 nA and servos the pixel photodiode's signal to the commanded level. The photodiode's ramp is differentiated by a switched-capacitor stage, scaled by a switched-capacitor gain stage, and compared with the sampled command by an integrating primary op-amp that sets the pixel's drive line. Every switched capacitor has a cap_cmim in parallel, so neither feedback op-amp is ever in open loop.

This release is the third cut on transistors. The column starts from a DC operating point in its reset state and regulates at tt from a preset 1% state: the step from 1% to full scale settles within 40 us with 0.03% to 0.14% FS of static error over the OLED conditions, and the rows bench holds both rows within 2% FS. Rows that follow the column's own previous rows fail at tt. A dim row after a brighter row, the first rows after reset and steps from 1% to 5% and to 10% miss the static error and the held error, and a full-scale row after a dark row misses the settling time. The row start that is to mend this is not built. Every column bench runs to its end at tt. The corners, the 10% step's overshoot and the offset spread are not closed yet (section 3).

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
| `make model` | fits the loop model at tt from its block runs, and prints its parameters, phase margin and settling beside the transistor step's (about 8 minutes of CPU, most of it the transistor step) |
| `make convergence` | runs the step bench at tt with the chosen solver options and with gear and reltol 1e-5, and compares static error (through the settled level) and settling (about 16 minutes) |

The command is vcmd - vref. 1 V is full scale, a photocurrent of 2 nA. The benches hold vref at 1.0 V. iref sinks 1 uA at 27 C, proportional to absolute temperature, as the benches' reference does.

The project needs the following tools on PATH: ngspice 45 with d_cosim and Icarus (ivlng), Icarus Verilog 13 (also for the loop model), xschem, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with numpy and scipy, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in signoff/pending. CI (.ci/run) runs `make test` and then `signoff run` on every configuration in signoff/, and prints signoff/pending.

## 3 Results

The figures in this table are of the schematic, from the CI run of commit 13c74b9 on a clean clone ("CI run"), except the two rows of the loop model, which come from `signoff sim` of the model bench at each corner on this release ("model runs", section 4). The step rows use the four OLED conditions of the specification (pole 60 kHz and 200 kHz, eta 0.2 and 0.4). Since that CI run the circuit has not changed; the loop model, its bench, two saved nodes of the row deck, the clamp bench and the overshoot bench's figures of the loop's closing were added.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Static error, 1% to 100% step | 1% FS | From a preset 1% state: 0.03% to 0.14% FS at tt; 2.8% to 3.7% FS at slow; 1.15% to 1.18% FS at fast; 1.29% to 8.26% FS at cold; the fast run with 200 kHz and eta 0.4 stopped (doc/failures.rst, item 23). Read from the sense line's slope through the chain's drawn transfer, which leaves out the sense front end's gain. That gain is 0.90 to 1.12 of its tt value over the corners (section 4.2), so at slow, fast and cold the light misses the command by about a tenth of full scale. | step, CI run |
| Settling to 1% | 40 us | From a preset 1% state: 27.3 us to 35.1 us at tt; 31.9 us to 37.3 us at slow; 19.9 us to 27.3 us at fast; 36.9 us and 39.1 us at cold with 60 kHz, none with 200 kHz | step, CI run |
| Overshoot of the 10% step | 20% | 761% to 1709% of the step at tt, 377% to 4286% over the corners; the cold run with 200 kHz and eta 0.4 stopped | overshoot, CI run |
| Largest vcm slope, loop closed | 17 uV/us (project) | 5.7 uV/us at tt, 60 kHz, eta 0.2; up to 139 uV/us at tt and 204 uV/us at cold at the other conditions | step, CI run |
| Analog column current | 12 uA with the sequencer | 9.84 uA to 9.86 uA at tt without the sequencer, from cycle 0 to drv's opening of a single row started from a preset. This leaves out the row change, where the clamp wakes and the supply current rises far above it, so the column's current over continuous rows is higher and not yet measured. The sequencer's 29 flip-flops, clocked at 5 MHz from vddl, are not in this figure, and with them the column exceeds 12 uA at tt. | step, CI run |
| Held error, two rows | 2% FS | From a preset 1% state: 1.30% and 1.55% FS at tt; 1.92% and 0.50% at fast; 3.83% and 0.01% at slow; 1.31% and 5.10% at cold. Read from the sensed level as the static error is, so at slow, fast and cold the light misses the command by about a tenth of full scale. | rows, CI run |
| Sense-line step at sel | 50 mV (project) | 12.1 mV at tt, 12.1 mV to 19.3 mV over the corners | rows, CI run |
| fb from vcm when az opens | 0.3 V (project) | 0.060 V at tt, 0.002 V to 0.131 V over the corners | rows, CI run |
| Offset, 16 samples at tt | 4 mV sigma | 8.81 mV sigma, -23.1 mV to 13.9 mV; all 16 samples ran to their end | offset, CI run |
| Sensor-out linearity | 2% of reading | 2.84% at tt, 2.77% to 2.95% over the corners | sensor_out, CI run |
| Feedback op-amp phase margin | 60 deg | 66.98 deg with clr open (fb_gain in phase 2 at fast), up to 89.24 deg; with clr closed, in every row and in sensor-out, both op-amps lack margin (signoff/pending, fb_gain_clr_oscillation) | stab, CI run, on the cells themselves |
| Loop phase margin, OLED poles 60 kHz to 200 kHz, on the model | 45 deg | 71.6 deg at tt, 84.0 deg at slow, 57.5 deg at fast, 39.1 deg at cold | model, model runs (section 4) |
| Model settling against the transistors | 10% | 4.7% at tt, 0.0% at slow, 16.7% at fast, 7.0% at cold | model, model runs (section 4) |
| Chain transfer against tau_d G k_avg | 0.5% (project) | 0.03% to 4.03% over corners and slopes (4.03% at slow) | chain, CI run |
| OLED current with the error held towards bright | 20 nA (project) | peaks of 46.3 nA at tt, 40.1 nA at slow, 97.4 nA at fast and 35.3 nA at cold | clamp, signoff sim of this release |

The step run at tt with 60 kHz and eta 0.2, which `make typical` runs, gave 0.027% FS of static error and 29.9 us of settling in the CI run. Every open item, with its reason, is listed in signoff/pending. The review findings and their cover are in doc/design_review.rst, and the failures met on the way in doc/failures.rst.

## 4 Loop model

The loop model is a real-number SystemVerilog module (model/loop.sv) run under Icarus in fixed steps of 5 ns. Its parameters come from short block simulations at the corner, which the bench `model` makes through the corner's header and the cells' netlists (measure/fit_primary.py, fit_lead.py, fit_pixel.py and fit_chain.py). measure/model.py writes them into the module's parameter file, runs the row and open-loop cases, and measures them with the same code as the transistor benches. The bench then runs the step bench's transistor row at the same corner (60 kHz pole, eta 0.2) and prints `settle_error_pct`, the model's settling time against it. `make model` does this at tt.

### 4.1 Equations

The model follows the column block by block.

| Block | Model | Block run |
|---|---|---|
| primary | g2 integrates the rate of a table against the loop error e = (fb_az - fb) - (vcmd - vref), behind its second pole and with its Miller zero as a step of the output; finite gain as a leak. An error already present when hold opens is integrated at the rate of a second table (measured with the error applied while held) after the step that table gives, until the error changes sign or the clamp engages; after the clamp the integrator runs at its small-signal rate. | model_primary (AC), model_primary_rate, model_primary_held |
| lead | g2 moves by k_lead (1 + s tau_z)/(1 + s tau_p) of fb; tau_z - tau_p is the area of the step's excess over k_lead | model_primary_hold |
| output and clamp | out = g2 + V_gs of the follower, which sources at most its pull-up current into the line and sinks exponentially; the clamp is a floor of out | model_primary, model_primary_hold |
| held start | g2 settles from the column decks' initial conditions while hold is asserted | model_primary_start |
| pixel | M_drive as an EKV law in source-gate voltage; the line and C_store share charge when drv closes; the gate steps by the drive switch's release when drv opens | model_pixel_drive, model_pixel_store, model_pixel_line |
| OLED | the bench diode (ideality 4, its saturation current scaled to the corner's temperature as SPICE does) on C_oled | from benches/models/oled.spice |
| photodiode and sense line | the line falls at sense_gain times eta times the OLED current behind the follower's lag | model_pixel_sense_2n |
| chain | y = fb_dark - fb = K s/((1 + s tau1)(1 + s tau2)) of the falling line, delayed by T, within fb_gain's swing | model_chain_full |

The open-loop case breaks the loop at the drive line at full scale: the line is held at the regulated level plus 60 tones of 20 uV at multiples of 10 kHz, a copy of the line driven by the primary gives the returned signal, and measure/loop.py `tone_response` reads T = -returned/injected by a joint least-squares fit. `pm_deg` is the least phase margin over the OLED poles 60, 100, 150 and 200 kHz and eta 0.2 and 0.4.

The sense line's small step when rst opens is left out of the model: the chain's filter overstates the answer to a step of level about fivefold (chain_level_step_error_pct), while fb moves by less than 20 mV at rst's opening in the column's step run at tt.

### 4.2 Parameters at each corner

The table gives the main parameters from the final `signoff sim` runs of the model bench at each corner on the work tree of this release ("model runs"). Every parameter printed by the bench names the block run that gave it.

| Parameter | tt | slow | fast | cold |
|---|---|---|---|---|
| DC gain, pins to g2 | 2.79e+04 | 5.17e+03 | 5.36e+04 | 3.53e+05 |
| Integrating rate referred to e, f_u (kHz) | 1.643 | 1.506 | 1.825 | 1.432 |
| Miller zero (kHz) | 73.6 | 75.2 | none (cancels the pole) | 65.4 |
| Second pole at g2 (kHz) | 103 | 143 | 1378 | 146 |
| Held-start rate at e = -1 V (mV/us) | -43.7 | -34.2 | -64.8 | -26.2 |
| Held-start step at e = -1 V (mV) | -73.2 | -64.8 | -85.1 | -71.3 |
| Follower V_gs (V) | 0.589 | 0.587 | 0.568 | 0.673 |
| Follower pull-up (nA) | 383 | 463 | 335 | 332 |
| Lead k_lead | 0.0396 | 0.0396 | 0.0396 | 0.0396 |
| Lead tau_z - tau_p (us) | 0.53 | 1.01 | 0.06 | 1.04 |
| Clamp level of out (V) | 2.7124 | 2.4213 | 3.0289 | 2.3285 |
| Held g2 shift from the decks' start (mV) | 0.7 | 2.5 | -23.0 | 73.6 |
| M_drive gm/I at full scale (1/V) | 24.4 | 20.8 | 27.2 | 26.6 |
| Gate at full scale, eta 0.2 (V) | 2.7543 | 2.4787 | 3.0620 | 2.3612 |
| C_store with M_drive's gate (fF) | 527 | 577 | 476 | 577 |
| Drive line as the model uses it (pF) | 1.88 | 1.84 | 2.14 | 1.30 |
| Drive switch release step (mV) | -1.34 | -1.02 | -1.51 | -0.63 |
| Sense-line slope per photocurrent (mV/us per nA) | 1.795 | 1.613 | 2.013 | 1.619 |
| Sense follower lag (ns) | 347 | 398 | 318 | 416 |
| Chain transfer K against tau_d G k_avg (%) | -0.78 | -1.53 | -0.20 | -1.27 |
| Chain poles tau1 = tau2 (ns) | 407 | 402 | 406 | 399 |
| Chain delay T (ns) | 569 | 627 | 522 | 644 |

Two fits need care. At fast the primary's AC response has its Miller zero and second pole cancelled, so the fit returns a zero above any frequency of interest. The EKV fit cannot separate ispec from vt in weak inversion, so only their combination is meaningful; its largest error is 2.1% to 2.4% of the current.

### 4.3 Comparison with the transistors

The model was compared with the transistors on the three cases of the design review's reading of the regulating column. The transistor figures of the overshoot at tt and the step at cold with 200 kHz and eta 0.4 are from `signoff sim` of the overshoot and step benches on the circuit of this release; the step at 60 kHz and eta 0.2 is the model bench's own transistor run at each corner.

| Case | Transistors | Model |
|---|---|---|
| Step 1% to 100% at tt, 60 kHz, eta 0.2: settling | 29.9 us | 28.5 us (4.7% shorter) |
| Same: static error | 0.027% FS | 0.84% FS (the fitted chain reads 0.78% low) |
| Overshoot at tt, 90% to 100%, 60 kHz, eta 0.2 | 761% of the step | 682% |
| Step at cold, 200 kHz, eta 0.4: light over the last 20 us | rings at 281 kHz, 226% of its mean from peak to peak, level 91.7% | rings at 259 kHz, 95% of its mean from peak to peak |
| Step at 60 kHz, eta 0.2, settling at slow, fast and cold | 37.3 us, 21.5 us, 36.9 us | 37.3 us, 25.1 us (16.7% longer), 34.3 us (7.0% shorter) |

The model follows the row start (the slew of the drive line when hold opens, its stop at the clamp, the light's rise) and the settled loop. It does not follow the clamp's own dynamics: in the primary's held block run with e = -1 the output falls 25 mV below the clamp level at fast and bounces 16 mV above it within 1 us, and in the column runs the drive line rises with the lead while the clamp holds it, where the model's floor stays put. At fast this leaves the model's light overshooting to about 175% of its final level where the transistors' stays within 3%, and the settling times differ by 16.7%, so model_agreement stands in signoff/pending (doc/failures.rst, item 27).

### 4.4 Phase margin

The table gives the least phase margin on the model over the OLED conditions at full scale, from the model runs.

| Corner | tt | slow | fast | cold |
|---|---|---|---|---|
| Least phase margin | 71.6 deg | 84.0 deg | 57.5 deg | 39.1 deg (200 kHz, eta 0.4, crossover 183 kHz) |

At cold the margin falls with the OLED pole (79 deg at 60 kHz, 42.5 deg at 200 kHz and eta 0.2), because the lead's zero (tau_z - tau_p of 1.04 us at cold against 0.53 us at tt) raises the loop gain near 200 kHz where the OLED, the follower's lag and the chain's poles and delay bring the phase towards -180 deg. The model's step at cold with 200 kHz and eta 0.4 does not settle: a 39 deg small-signal margin still lets the large swings of the row start grow into a limit cycle, as in the transistors. phase_margin stands in signoff/pending; the loop's redesign on the model is the next work.

### 4.5 Cost

One model bench run costs 450 s to 509 s of CPU and 5.5 to 6.1 minutes of wall time at each corner (model runs), of which the transistor step takes about 5 minutes of CPU and runs beside the block fits. The block fits take about 100 s of CPU, and the model's 11 runs (three rows and eight open-loop cases) about 35 s under Icarus.

### 4.6 Row start on the model

measure/row_start.py plays the ways of starting a row on the model at every corner and over the four OLED conditions: a single row from a line left at a previous row's level, a still image over three frames, a 70% row after a brighter and after a darker row, and the gate's step when drv closes and when hold opens. One run plays several rows in sequence, each pixel with its own OLED and its gate kept on C_store between its rows. During the precharge the loop gate is open and Cc tracks the line, so out equals the line when the loop gate closes. The script reads CORNER/fitted.json, the dictionary that measure.model.block_fits returns at each corner; no target writes it yet (signoff/pending, row_start_target). The figures below are of the model with the fits of the column with C_lead at 138 fF, the loop closing at cycle 45 (the model's own chain reads within 1% FS only 3.7 us to 4.0 us after rst opens) and the precharge from cycle 0 to cycle 44, worst over the OLED conditions and corners.

| Way | Step 1% to 100%, settling | Overshoot, 90% to 100% | Still image at 20%, third frame | Gate step when drv closes |
|---|---|---|---|---|
| towards dark | 31 us to 41 us, none at slow | 1846% to 3413% | 6.6% to 51.6% FS | -4.0 mV to -8.2 mV |
| replica of M_drive, 3 sigma dark | 29.5 us to 37.3 us | 669% to 1308% | 13.0% to 15.4% FS | +110 mV to +158 mV |
| the pixel's own gate, 3 sigma dark | 30.9 us to 41.1 us, none at slow with 200 kHz and eta 0.4 | 201% to 1089% | 19.3% to 19.5% FS | -3.7 mV to -4.4 mV |

The pixel's own gate is the way chosen (doc/failures.rst, item 32). No way meets the overshoot row, because the primary's boost for an error present when hold opens overshoots every one of them, and with a plain integrator in its place no way rises from 1% within a row. With the pixel's own gate and the boost acting only on errors above 0.5 V, hand runs of the same model overshot by 0% to 22% and settled the 1% to 100% step in 27.5 us to 43.1 us over the corners. The defaults of the model's new parameters leave every run of the model bench as it was: the tables of the step, overshoot, ring and open-loop runs at tt were byte for byte equal before and after.

## 5 Row sequence

A row is rowlen cycles of the 5 MHz clock (256 by default, 51.2 us). While rst_n is low the column rests in its reset state, with clr, az and hold closed and every row in reset. The sequencer changes each control on the clock edge that starts its cycle. The table gives the normal row of this release.

| Cycle | Action |
|---|---|
| rowlen - 6 of the row before | the leaving row's rst closes while its sel still holds the sense line; clr closes |
| 0 | sel passes to the new row, az closes; the command is valid |
| 4 | clr opens |
| 22 | az opens, storing the chain's dark reading and the command on the two C_az |
| 24 | rst opens, and the sense ramp starts |
| 27 | drv closes and hold opens, so the loop closes |
| rowlen - 20 | drv opens (the pixel holds its gate on C_store) and hold closes |

While hold is closed the primary's second stage holds its state on Cc and its follower drives the drive line, so the line carries the level that the primary held at the end of the row before. When drv closes, the line (about 1.9 pF with the wire) and the pixel's 0.53 pF C_store share charge, so the gate moves by about 78% of the difference between the line and the gate. The lead capacitor from fb into the primary's Miller node acts while hold is closed too, so the held line rises by about C_lead/Cc of fb's fall from its dark level to the held light.

The loop closes before the chain reads the pixel's held light (design review, V1). In an overshoot run at tt the chain's reading through its drawn transfer was 1.7% FS short of a 90% light 16 cycles after rst opened and 0.2% FS short after 18, so the loop is to close at cycle 42. Before drv closes, the drive line and the primary's own state on Cc are to be set from the pixel's own gate, read through one added follower in the pixel and set 3 sigma dark, which the loop model chose over a precharge towards dark and over a replica of M_drive (doc/failures.rst, item 32). Neither is in this release: with the loop closing at cycle 42 the rows bench at tt held its 70% row 3.61% FS off against the 2% of main_typical, and the boost, which overshoots the 90% to 100% step by 200% to 3400% on the model whichever way is taken, must be chosen first (doc/failures.rst, item 33). A rows run with the primary's nodes saved showed why the 70% row is so sensitive: at the end of each row fb's return to its dark level reaches the held Miller node through C_lead, pulls the drive line down by 1.35 V and wakes the clamp, so the next row starts from the primary's recovery. With C_lead moved onto the hold-switched first-stage output, C_lead at 138 fF and the loop closing at cycle 42, the rows bench at tt held 1.92% and 1.01% FS in a copy of the cells; the other benches have not been run on it yet. The overshoot bench prints the chain's reading against the light when the loop closes (chain_at_closing_pct), and the gate's step when drv closes (gate_step_bright_mv, towards bright positive) against the gate step of 1% FS at full scale from two preset runs (gate_step_1pct_mv and gate_step_ratio). In the CI run of 74ff009, with the loop closing at cycle 27, the chain's reading was 58.7% to 79.2% FS short of the 90% light when the loop closed, and the gate stepped towards bright by 8.3 mV to 60.0 mV at tt, slow and fast (18 to 165 gate steps of 1% FS) and towards dim by 120 mV at cold.

Bypass mode holds byp, drv and hold closed and opens the loop transmission gate, so ain drives the pixel's gate through the drive line. Sensor-out mode holds sel and sout closed, gates the chain's clocks off (clken low) and pulses rst every rowlen cycles, so the reset ramp reaches the pad; a tester clock of 100 kHz serves it.

## 6 Simulation cost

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
| model | 4 | block runs of 1 us to 58 us, one 47.5 us transistor row, the model's runs | 5.5 to 6.1 min on its own (model runs) |
| clamp | 16 | two 46.5 us runs of the sampler, the primary and one pixel | about 30 s of CPU a corner (signoff sim) |

The whole .ci/run of d4eec50 on a clean clone, with an empty HOME, shared/ beside it and 8 cores, took 63.5 minutes (3810 s of wall time, 25760 s of CPU; SIGNOFF OPEN, exit 0, 118 tests passed): 56.8 minutes for the rows and 6.5 minutes for the planted fault, which reruns the model bench at every corner. That is 21 minutes more than the run of 13c74b9 (42.2 minutes), for the model bench's four corners and the fault, and over the 60 minutes aimed at (signoff/pending, ci_time). Its figures of the loop model equal the model runs of section 4. The .ci/run of 74ff009 on a clean clone, with an empty HOME and 8 cores, took 69.4 minutes (4164 s of wall time, 28228 s of CPU; SIGNOFF OPEN, exit 0, 153 tests passed); it adds the clamp bench and two preset runs of each overshoot run to the run of d4eec50.
