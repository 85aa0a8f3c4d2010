* model_primary: small-signal response of the primary at the full-scale level
* ============================================================================
* model_primary.sp    primary's AC response and operating point
* ============================================================================
* Included after the corner's header and the cells' netlist. out_level is the
* pixel gate at full scale (from the preset deck). follow_gm is the
* conductance of out with g2 still: the follower's gm and gds and the
* pull-up's gds. pullup is Mosrc's current, which is all that out sources
* once the follower is off.

.param out_level=2.75 vb_level=1.6 fb_level=0.8

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The primary has a supply of its own, so i(vvdd_primary) holds it alone.
vvdd         vdd         0 {vdd}
vvdd_primary vdd_primary 0 {vdd}
bibias vdd ibias i = {0.25e-6*(temper + 273.15)/300.15}
ribias vdd ibias 1g

* ----------------------------------------------------------------------------
* Inputs, lead and hold
* ----------------------------------------------------------------------------
vinp  inp_source 0 {vb_level} ac 1
rinp  inp_source inp 1k
vlead lead_source 0 {fb_level}
rlead lead_source lead 1k
vhold  hold_source  0 0
vholdb holdb_source 0 {vdd}
rhold  hold_source  hold  1k
rholdb holdb_source holdb 1k

* The loop is closed for DC alone: inn follows out less the offset that puts
* out at out_level. The transfer is taken as g2/(inp - inn), so this path
* does not enter it.
vshift out back {out_level - vb_level}
lback  back inn 1g
cback  inn 0 1

xdut vdd_primary 0 inp inn out ibias hold holdb lead primary

* The loop's DC gain is 1e4 to 1e6, so Newton starts at the expected state. The
* column's weak shunt is kept: without it the operating point fell back to a
* transient one with out near 0.4 V.
.options rshunt=1e14 itl1=1000
.nodeset v(out)={out_level} v(inn)={vb_level} v(xdut.g2)={out_level - 0.59}
+ v(xdut.x)=0.526 v(xdut.xz)=0.526 v(xdut.n1)=0.526

.include model_primary_load.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(out) v(inp) v(inn) v(xdut.g2) v(xdut.x) i(vvdd_primary) i(vanode0)

* operating point
op
let follow_vgs = v(out) - v(xdut.g2)
let follow_gm = @n.xdut.xmfollow.nsg13_hv_pmos[gm] + @n.xdut.xmfollow.nsg13_hv_pmos[gds] + @n.xdut.xmosrc.nsg13_hv_pmos[gds]
let idd = -i(vvdd_primary)
let drive_current = i(vanode0)
let out_op = v(out)
let g2_op = v(xdut.g2)
let x_op = v(xdut.x)
let pullup = abs(@n.xdut.xmosrc.nsg13_hv_pmos[ids])
print out_op g2_op x_op follow_vgs follow_gm pullup idd drive_current

* response from the pins to g2
ac dec 20 1m 100meg
let re_p = real(v(inp))
let im_p = imag(v(inp))
let re_n = real(v(inn))
let im_n = imag(v(inn))
let re_g = real(v(xdut.g2))
let im_g = imag(v(xdut.g2))
wrdata model_primary_ac.txt re_p im_p re_n im_n re_g im_g
.endc
