* primary: integrating rate, slew, clamp, hold drift and supply current
* ============================================================================
* primary.sp          block bench of the primary gain op-amp
* ============================================================================

.param vdd=3.3
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../build/netlist/primary.spice
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
vbsup bsup 0 {vdd}
ibias bsup ibias 250n

* ----------------------------------------------------------------------------
* Hold, as from a level shifter: asserted 25 to 51 us
* ----------------------------------------------------------------------------
vhold  hold_source  0 pwl(0 0     25u 0     25.002u {vdd} 51u {vdd} 51.002u 0)
vholdb holdb_source 0 pwl(0 {vdd} 25u {vdd} 25.002u 0     51u 0     51.002u {vdd})
rhold  hold_source  hold  1k
rholdb holdb_source holdb 1k

* ----------------------------------------------------------------------------
* Inputs through 1 pF as in the column
* ----------------------------------------------------------------------------
* The command side steps +5 mV at 5 us (integrating rate, then hold drift) and
* -1 V at 50 us while held; hold opens 1 us later, as after az.
vcmd cmd_source 0 pwl(0 1.0 5u 1.0 5.002u 1.005 50u 1.005 50.002u 0.005)
rcmd cmd_source cmd 1k
vfb  fb_source  0 1.8
rfb  fb_source  fb  1k
xcazp cmd inp cap_cmim w=25.6e-6 l=25.6e-6 m=1
xcazn fb  inn cap_cmim w=25.6e-6 l=25.6e-6 m=1

xdut vdd 0 inp inn out ibias hold holdb fb primary

* ----------------------------------------------------------------------------
* Drive line: wire, C_store and an M_drive replica
* ----------------------------------------------------------------------------
cwire  out 0   1.5p
cstore out vdd 250f
xdrive drain out vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
vdrain drain 0 1.0

* The integrator has no DC operating point of its own, so the inputs start at
* vb and the second stage starts with the drive line near the 1% level.
.ic v(inp)=1.59 v(inn)=1.59 v(xdut.g2)={vdd-0.97} v(xdut.x)=0.526 v(xdut.n1)=0.526 v(xdut.xz)=0.526

.control
set num_threads=1
save v(out) v(inp) v(inn) i(vvdd) i(vdrain)
tran 5n 75u

* supply current
meas tran idd_avg avg i(vvdd) from=2u to=5u
let idd_ua = -idd_avg*1e6
print idd_ua

* integrating rate for a 5 mV step at the source
meas tran out_a find v(out) at=10u
meas tran out_b find v(out) at=20u
let f_u1_khz = (out_b - out_a)/10e-6/(2*pi*5e-3)/1e3
print f_u1_khz

* hold drift over 20 us with the 5 mV error
meas tran held_a find v(out) at=26u
meas tran held_b find v(out) at=46u
let hold_drift_mv = (held_b - held_a)*1e3
print hold_drift_mv

* large-signal slew after the 1 V step, 20 to 180 mV of travel
meas tran out_start find v(out) at=51u
let level_a = out_start - 0.02
let level_b = out_start - 0.18
meas tran time_a when v(out)=level_a fall=1 td=51u
meas tran time_b when v(out)=level_b fall=1 td=51u
let slew_mv_us = 160/((time_b - time_a)*1e6)
print slew_mv_us

* clamp
meas tran clamp_v find v(out) at=74u
meas tran clamp_min_v min v(out) from=51u to=74u
meas tran clamp_i find i(vdrain) at=74u
let clamp_na = clamp_i*1e9
print clamp_na
.endc
.end
