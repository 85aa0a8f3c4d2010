* stab: loop gain of fb_opamp in fb_diff and in fb_gain, each clock phase
* ============================================================================
* stab.sp             phase margin of the feedback stages
* ============================================================================
* Each loop is broken between the cell's out and ret pins, which the column
* joins. Tian's method needs two copies of the rig for one loop, a series
* voltage in one and a shunt current in the other, with
* T = (Tv Ti - 1)/(Tv + Ti + 2).
*
* Frozen switches leave the summing node s with no DC path and without the
* low-frequency loop gain of the clocked stage. Every switched capacitor is
* therefore also placed as its mean conductance f C from its far plate to s.

.param vdd=3.3
.param f_clock=5e6 c_sc=40f c1=140f c2=5f

* ----------------------------------------------------------------------------
* One rig: sense line, both stages, C_az load, injection at one break
* ----------------------------------------------------------------------------
* diff_v and diff_i inject at fb_diff's break, gain_v and gain_i at fb_gain's.
.subckt rig vdd ph1 ph1b ph2 ph2b diff_v=0 diff_i=0 gain_v=0 gain_i=0

* references and bias
vvcm   vcm_source 0 1.8
rvcm   vcm_source vcm 100k
cvcm   vcm 0 2p
vvcms  vcms_source 0 1.8
rvcms  vcms_source vcms 100k
cvcms  vcms 0 2p
vvb    vb_source 0 1.6
rvb    vb_source vb 100k
cvb    vb 0 2p
bidiff vdd ib_diff i = {0.25e-6*(temper + 273.15)/300.15}
bigain vdd ib_gain i = {0.25e-6*(temper + 273.15)/300.15}

* sense line
vline  line_source 0 2.5
rline  line_source line 60k
cline  line 0 0.5p

* stages and C_az load
xdiff  vdd 0 line diff_amp diff_out vcm vcms ph1 ph1b ph2 ph2b 0 vdd ib_diff fb_diff
xgain  vdd 0 diff_out gain_amp fb vcm vcms ph1 ph1b ph2 ph2b 0 vdd ib_gain fb_gain
xazn   fb vdd az_plate 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xazp   fb 0 az_plate vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xcaz   az_plate vb cap_cmim w=25.767u l=25.767u m=1

* mean conductance of the switched capacitors
rsc    diff_out xdiff.s {1/(f_clock*c_sc)}
r1     diff_out xgain.s {1/(f_clock*c1)}
r2     fb       xgain.s {1/(f_clock*c2)}

* loop breaks, op-amp output to ret
vdiff  diff_out diff_amp dc 0 ac {diff_v}
idiff  0 diff_out dc 0 ac {diff_i}
vgain  fb gain_amp dc 0 ac {gain_v}
igain  0 fb dc 0 ac {gain_i}
.ends rig

* ----------------------------------------------------------------------------
* Rigs, switches frozen in each phase
* ----------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
vhigh high 0 {vdd}
vlow  low  0 0

* phase 1 closed
xdiff1v vdd high low low high rig diff_v=1
xdiff1i vdd high low low high rig diff_i=1
xgain1v vdd high low low high rig gain_v=1
xgain1i vdd high low low high rig gain_i=1

* phase 2 closed
xdiff2v vdd low high high low rig diff_v=1
xdiff2i vdd low high high low rig diff_i=1
xgain2v vdd low high high low rig gain_v=1
xgain2i vdd low high high low rig gain_i=1

.control
set num_threads=1
ac dec 40 1k 100meg

* Tv = -v(amp)/v(ret) under the voltage, Ti = -i(amp)/i(ret) under the current
let tv = -v(xdiff1v.diff_amp)/v(xdiff1v.diff_out)
let ia = -i(v.xdiff1i.vdiff)
let ti = -ia/(ia + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_diff_ph1.txt real(loop) imag(loop)

let tv = -v(xgain1v.gain_amp)/v(xgain1v.fb)
let ia = -i(v.xgain1i.vgain)
let ti = -ia/(ia + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_gain_ph1.txt real(loop) imag(loop)

let tv = -v(xdiff2v.diff_amp)/v(xdiff2v.diff_out)
let ia = -i(v.xdiff2i.vdiff)
let ti = -ia/(ia + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_diff_ph2.txt real(loop) imag(loop)

let tv = -v(xgain2v.gain_amp)/v(xgain2v.fb)
let ia = -i(v.xgain2i.vgain)
let ti = -ia/(ia + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_gain_ph2.txt real(loop) imag(loop)
.endc
.end
