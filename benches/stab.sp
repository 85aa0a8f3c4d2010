* stab: loop gain of fb_opamp in fb_diff and in fb_gain, each clock phase
* ============================================================================
* stab.sp             phase margin of the feedback op-amps in their stages
* ============================================================================
* The stages are copies of cells/fb_diff.sch and cells/fb_gain.sch around the
* fb_opamp cell, with the op-amp's output on a pin of its own so that the loop
* can be broken there. Keep them equal to the cells.
*
* Switches are frozen with ph1 or ph2 closed. Each switched capacitor also
* gets its mean conductance f C as a resistor, because frozen switches leave
* the summing nodes without the DC path and the low-frequency loop gain that
* the clocked stage has. The resistors set the same DC point as the clock.
*
* Tian's injection at the op-amp output: a series voltage in one copy of the
* rig and a shunt current in another, T = (Tv Ti - 1)/(Tv + Ti + 2).

.param vdd=3.3
.param f_clock=5e6 c_sc=40f c1=140f c2=5f

.include ../build/netlist/fb_opamp.spice

* ----------------------------------------------------------------------------
* Stage copies
* ----------------------------------------------------------------------------
.subckt diff_stage vdd gnd in out amp vcm ph1 ph1b ph2 ph2b clr clrb ibias
xamp vdd gnd vcm s amp ibias fb_opamp
xcd  s in cap_cmim w=36.462u l=36.462u m=1
xcf  s out cap_cmim w=7.25u l=7.25u m=1
xcsc a b cap_cmim w=5.111u l=5.111u m=1
xcv  vcm gnd cap_cmim w=25.767u l=25.767u m=1
xs1n s ph1 a gnd sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xs1p s ph1b a vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xs2n b ph1 out gnd sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xs2p b ph1b out vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xs3n a ph2 vcm gnd sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xs3p a ph2b vcm vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xs4n b ph2 vcm gnd sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xs4p b ph2b vcm vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xs5n s clr out gnd sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xs5p s clrb out vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xd1n s ph1b s gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xd1p s ph1 s vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xd5n s clrb s gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xd5p s clr s vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
rsc  out s {1/(f_clock*c_sc)}
.ends diff_stage

.subckt gain_stage vdd gnd in out amp vcm ph1 ph1b ph2 ph2b clr clrb ibias
xamp vdd gnd vcm s amp ibias fb_opamp
xc1  d c cap_cmim w=9.608u l=9.608u m=1
xc2  e f cap_cmim w=1.773u l=1.773u m=1
xp1  s in cap_cmim w=2.92u l=2.92u m=1
xp2  s out cap_cmim w=2.92u l=2.92u m=1
xcg  s gnd cap_cmim w=16.277u l=16.277u m=1
xcv  vcm gnd cap_cmim w=25.767u l=25.767u m=1
xs1n in ph1 c gnd sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xs1p in ph1b c vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xs2n d ph1 s gnd sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xs2p d ph1b s vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xs3n c ph2 vcm gnd sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xs3p c ph2b vcm vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xs4n d ph2 vcm gnd sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xs4p d ph2b vcm vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xs5n s ph1 e gnd sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xs5p s ph1b e vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xs6n f ph1 out gnd sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xs6p f ph1b out vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xs7n e ph2 vcm gnd sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xs7p e ph2b vcm vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xs8n f ph2 vcm gnd sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xs8p f ph2b vcm vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xs9n s clr out gnd sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xs9p s clrb out vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
xd2n s ph1b s gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xd2p s ph1 s vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xd5n s ph1b s gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xd5p s ph1 s vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
xd9n s clrb s gnd sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xd9p s clr s vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
r1   in s {1/(f_clock*c1)}
r2   out s {1/(f_clock*c2)}
.ends gain_stage

* ----------------------------------------------------------------------------
* One rig: sense line, both stages, C_az load, injection at one op-amp
* ----------------------------------------------------------------------------
* diff_v and diff_i inject a voltage or a current at fb_diff's op-amp,
* gain_v and gain_i at fb_gain's; the other sources stay at zero.
.subckt rig vdd ph1 ph1b ph2 ph2b diff_v=0 diff_i=0 gain_v=0 gain_i=0
vvcm  vcm_source 0 1.8
rvcm  vcm_source vcm 100k
cvcm  vcm 0 2p
vvb   vb_source 0 1.6
rvb   vb_source vb 100k
cvb   vb 0 2p
bidiff vdd ib_diff i = {0.25e-6*(temper + 273.15)/300.15}
bigain vdd ib_gain i = {0.25e-6*(temper + 273.15)/300.15}
vline line_source 0 2.5
rline line_source line 60k
cline line 0 0.5p
xdiff vdd 0 line diff_out diff_amp vcm ph1 ph1b ph2 ph2b 0 vdd ib_diff diff_stage
xgain vdd 0 diff_out fb gain_amp vcm ph1 ph1b ph2 ph2b 0 vdd ib_gain gain_stage
xazn fb vdd az_plate 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xazp fb 0 az_plate vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xcaz az_plate vb cap_cmim w=25.767u l=25.767u m=1
vdiff diff_out diff_amp dc 0 ac {diff_v}
idiff 0 diff_out dc 0 ac {diff_i}
vgain fb gain_amp dc 0 ac {gain_v}
igain 0 fb dc 0 ac {gain_i}
.ends rig

vvdd vdd 0 {vdd}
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

* Tv = -v(amp)/v(out) with voltage injection, Ti = -i(amp)/i(out) with current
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
