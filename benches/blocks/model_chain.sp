* model_chain: fb_diff and fb_gain on a slope step or a level step
* ============================================================================
* model_chain.sp      chain response for the loop model's fit
* ============================================================================
* Included after the corner's header and the cells' netlist; the fit sets
* line_slope (V/s, falling), line_step (V, falling) and t_stop for each run.

* At the corner's reltol of 1e-4 the settled gain came out 0.39% below its
* converged value at tt, so reltol is tightened; 3e-6 moved it by 0.01%.
.options reltol=1e-5

.param period=200n t_clr=1u t_start=5u t_edge=5n line_dark=2.5
.param line_slope=3628.5 line_step=0 t_stop=12u

* ----------------------------------------------------------------------------
* Supply, references and bias
* ----------------------------------------------------------------------------
vvdd vdd 0 {vdd}

* vcm, vcms and vb as the bias block's outputs, with its hold capacitors
vvcm  vcm_source 0 1.8
rvcm  vcm_source vcm 100k
cvcm  vcm 0 2p
vvcms vcms_source 0 1.8
rvcms vcms_source vcms 100k
cvcms vcms 0 2p
vvb   vb_source 0 1.6
rvb   vb_source vb 100k
cvb   vb 0 2p

* 0.25 uA at 27 C into each ibias pin, proportional to absolute temperature
vvdd_bias vdd_bias 0 {vdd}
bidiff vdd_bias ib_diff i = {0.25e-6*(temper + 273.15)/300.15}
rdiff  vdd_bias ib_diff 1g
bigain vdd_bias ib_gain i = {0.25e-6*(temper + 273.15)/300.15}
rgain  vdd_bias ib_gain 1g

* ----------------------------------------------------------------------------
* Level-shifted clocks and clr, 5 ns edges through 1 kOhm
* ----------------------------------------------------------------------------
* ph2 is high at t = 0 and clr is closed, so every plate and summing node
* starts on vcm or on its op-amp's output.
vph1  ph1_source  0 pulse(0 {vdd} {period/2 - 2.5n} 5n 5n {period*0.45 - 5n} {period})
vph1b ph1b_source 0 pulse({vdd} 0 {period/2 - 2.5n} 5n 5n {period*0.45 - 5n} {period})
vph2  ph2_source  0 pulse({vdd} 0 {period*0.45 - 2.5n} 5n 5n {period*0.55 - 5n} {period})
vph2b ph2b_source 0 pulse(0 {vdd} {period*0.45 - 2.5n} 5n 5n {period*0.55 - 5n} {period})
rph1  ph1_source  ph1  1k
rph1b ph1b_source ph1b 1k
rph2  ph2_source  ph2  1k
rph2b ph2b_source ph2b 1k
vclr  clr_source  0 pwl(0 {vdd} {t_clr} {vdd} {t_clr + 5n} 0)
vclrb clrb_source 0 pwl(0 0 {t_clr} 0 {t_clr + 5n} {vdd})
rclr  clr_source  clr  1k
rclrb clrb_source clrb 1k

* ----------------------------------------------------------------------------
* Sense line: dark, then a level step and a falling slope from t_start
* ----------------------------------------------------------------------------
.param v_edge={line_dark - line_step - line_slope*t_edge}
.param v_stop={line_dark - line_step - line_slope*(t_stop - t_start)}
vline line_source 0 pwl(0 {line_dark} {t_start} {line_dark} {t_start + t_edge} {v_edge} {t_stop} {v_stop})
rline line_source line 60k
cline line 0 0.5p

* ----------------------------------------------------------------------------
* Chain and its load, C_az through the az gate to vb
* ----------------------------------------------------------------------------
xdiff vdd 0 line diff_out diff_out vcm vcms ph1 ph1b ph2 ph2b clr clrb ib_diff fb_diff
xgain vdd 0 diff_out fb fb vcm vcms ph1 ph1b ph2 ph2b clr clrb ib_gain fb_gain
xazn fb vdd az_plate 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xazp fb 0 az_plate vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xcaz az_plate vb cap_cmim w=25.767u l=25.767u m=1

.csparam t_stop={t_stop}

.control
set num_threads=1
save v(fb) v(vcm) v(line)
tran 5n $&t_stop
wrdata model_chain.txt v(fb) v(vcm) v(line)
.endc
