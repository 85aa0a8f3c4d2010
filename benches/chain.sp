* chain: fb_diff and fb_gain on a known falling ramp of the sense line
* ============================================================================
* chain.sp            sign and transfer of the feedback chain
* ============================================================================
* fb_sign is +1 when fb falls with the sense line, which the loop needs.
* transfer_error_pct compares the mean of vcm - fb on each slope, less its
* dark value, with tau_d G k_avg times the line's slope.

* Charge lost to the solver on a summing node reaches fb some 700 times
* larger, so the tolerances are tightened well past reltol=1e-4.
.options reltol=1e-5 abstol=1e-14 vntol=1e-7

.param vdd=3.3
.param tau_d=10u gain=28 k_avg=0.9926
.param period=200n t_dark=8u t_segment=10u t_window=4u
.param slope1=0.34e3 slope2=1.7e3 slope3=3.4e3

.include ../build/netlist/fb_opamp.spice
.include ../build/netlist/fb_diff.spice
.include ../build/netlist/fb_gain.spice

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

* 0.25 uA at 27 C into each ibias pin, proportional to absolute temperature,
* from a supply of its own so that idd_ua holds the chain alone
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
vclr  clr_source  0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
vclrb clrb_source 0 pwl(0 0 1u 0 1.005u {vdd})
rclr  clr_source  clr  1k
rclrb clrb_source clrb 1k

* ----------------------------------------------------------------------------
* Sense line: dark, then three falling slopes (V/s)
* ----------------------------------------------------------------------------
.param t1={t_dark + t_segment} t2={t_dark + 2*t_segment} t3={t_dark + 3*t_segment}
.param v1={2.5 - slope1*t_segment} v2={v1 - slope2*t_segment} v3={v2 - slope3*t_segment}
vline line_source 0 pwl(0 2.5 {t_dark} 2.5 {t1} {v1} {t2} {v2} {t3} {v3})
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

.csparam tau_d={tau_d} gain={gain} k_avg={k_avg}
.csparam t_dark={t_dark} t_segment={t_segment} t_window={t_window} t_end={t3 + period}

.control
set num_threads=1
save v(fb) v(vcm) v(line) v(diff_out) i(vvdd)
tran 1n $&t_end
let fb_low_side = v(vcm) - v(fb)

* dark level and supply current
let from = t_dark - 2e-6
meas tran dark avg fb_low_side from=$&from to=$&t_dark
meas tran fb_dark avg v(fb) from=$&from to=$&t_dark
meas tran supply avg i(vvdd) from=$&from to=$&t_dark
let idd_ua = -supply*1e6
echo "idd_ua = $&idd_ua"

* the three slopes, last window of each segment
let index = 1
while index <= 3
  let stop = t_dark + index*t_segment
  let from = stop - t_window
  meas tran shift avg fb_low_side from=$&from to=$&stop
  meas tran line_from find v(line) at=$&from
  meas tran line_stop find v(line) at=$&stop
  let slope = (line_stop - line_from)/t_window
  let expected = -tau_d*gain*k_avg*slope
  let signed = 100*((shift - dark)/expected - 1)
  let error = abs(signed)
  echo "transfer_signed_pct = $&signed"
  echo "transfer_error_pct = $&error"
  let index = index + 1
end

* sign and ripple on the full-scale slope
meas tran fb_full avg v(fb) from=$&from to=$&stop
meas tran fb_high max v(fb) from=$&from to=$&stop
meas tran fb_low min v(fb) from=$&from to=$&stop
let fb_sign = 1
if (fb_full - fb_dark)*slope < 0
  let fb_sign = -1
end
let ripple = fb_high - fb_full
if fb_full - fb_low > ripple
  let ripple = fb_full - fb_low
end
let ripple_mv = 1e3*ripple
echo "fb_sign = $&fb_sign"
echo "ripple_mv = $&ripple_mv"
.endc
.end
