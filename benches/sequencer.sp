sequencer: two rows through the logic, level shifters and gated clocks
* ============================================================================
* sequencer.sp        sequencer, gated clocks and level shifters at tt
* ============================================================================

.param vdd=3.3 vddl=1.2

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/netlist/lvlshift.spice
.include $ROOT/circuit/sequencer.spice

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsupply  vdd  0 {vdd}
vlogic   vddl 0 {vddl}

* ----------------------------------------------------------------------------
* Two-phase clock, reset and mode
* ----------------------------------------------------------------------------

* 5 MHz, 2 ns edges, 10 ns between the phases at half swing
vph1 ph1_src 0 pulse(0 {vddl} 10n  2n 2n 88n 200n)
vph2 ph2_src 0 pulse(0 {vddl} 110n 2n 2n 88n 200n)
rph1 ph1_src ph1 1k
rph2 ph2_src ph2 1k

* Reset is released between clock edges. The third row switches to
* sensor-out during its cycle 2 to show the clock gating.
vreset reset_src 0 pwl(0 0 500n 0 502n {vddl})
rreset reset_src rst_n 1k
vmode0 mode0_src 0 0
vmode1 mode1_src 0 pwl(0 0 27.7u 0 27.702u {vddl})
rmode0 mode0_src mode0 1k
rmode1 mode1_src mode1 1k

* ----------------------------------------------------------------------------
* Sequencer, rowlen strapped to 64
* ----------------------------------------------------------------------------

xsequencer vddl 0 ph1 rst_n mode0 mode1
+ rst0 rst1 sel0 sel1 drv0 drv1 clr az hold byp sout clken
+ 0 0 0 0 0 0 vddl 0 0 0 0 0 0 0 0 0 sequencer

* ----------------------------------------------------------------------------
* Clock gating at vddl
* ----------------------------------------------------------------------------

xgate1 ph1g ph1 clken vddl 0 sg13g2_and2_1
xgate2 ph2g ph2 clken vddl 0 sg13g2_and2_1

* ----------------------------------------------------------------------------
* Level shifters, 50 fF on each output
* ----------------------------------------------------------------------------

xshift_rst0 vdd vddl 0 rst0 rst0_h rst0_hb lvlshift
xshift_rst1 vdd vddl 0 rst1 rst1_h rst1_hb lvlshift
xshift_sel0 vdd vddl 0 sel0 sel0_h sel0_hb lvlshift
xshift_sel1 vdd vddl 0 sel1 sel1_h sel1_hb lvlshift
xshift_drv0 vdd vddl 0 drv0 drv0_h drv0_hb lvlshift
xshift_drv1 vdd vddl 0 drv1 drv1_h drv1_hb lvlshift
xshift_clr  vdd vddl 0 clr  clr_h  clr_hb  lvlshift
xshift_az   vdd vddl 0 az   az_h   az_hb   lvlshift
xshift_hold vdd vddl 0 hold hold_h hold_hb lvlshift
xshift_byp  vdd vddl 0 byp  byp_h  byp_hb  lvlshift
xshift_sout vdd vddl 0 sout sout_h sout_hb lvlshift
xshift_ph1  vdd vddl 0 ph1g ph1_h  ph1_hb  lvlshift
xshift_ph2  vdd vddl 0 ph2g ph2_h  ph2_hb  lvlshift

cload_rst0  rst0_h 0 50f
cload_rst0b rst0_hb 0 50f
cload_rst1  rst1_h 0 50f
cload_rst1b rst1_hb 0 50f
cload_sel0  sel0_h 0 50f
cload_sel0b sel0_hb 0 50f
cload_sel1  sel1_h 0 50f
cload_sel1b sel1_hb 0 50f
cload_drv0  drv0_h 0 50f
cload_drv0b drv0_hb 0 50f
cload_drv1  drv1_h 0 50f
cload_drv1b drv1_hb 0 50f
cload_clr   clr_h 0 50f
cload_clrb  clr_hb 0 50f
cload_az    az_h 0 50f
cload_azb   az_hb 0 50f
cload_hold  hold_h 0 50f
cload_holdb hold_hb 0 50f
cload_byp   byp_h 0 50f
cload_bypb  byp_hb 0 50f
cload_sout  sout_h 0 50f
cload_soutb sout_hb 0 50f
cload_ph1   ph1_h 0 50f
cload_ph1b  ph1_hb 0 50f
cload_ph2   ph2_h 0 50f
cload_ph2b  ph2_hb 0 50f

.control
set num_threads=1
save v(vdd) v(vddl) v(ph1) v(ph2) v(rst_n) v(clken) v(ph1g) v(ph2g)
+ v(rst0_h) v(rst1_h) v(sel0_h) v(sel1_h) v(drv0_h) v(drv1_h)
+ v(clr_h) v(az_h) v(hold_h) v(byp_h) v(sout_h)
+ v(ph1_h) v(ph1_hb) v(ph2_h) v(ph2_hb) i(vsupply) i(vlogic)
tran 1n 28.8u

* ----------------------------------------------------------------------------
* Time base
* ----------------------------------------------------------------------------

* Row 0 starts on the sixth phase 1 edge after reset. An output edge is
* counted in the cycle that it falls in, a few ns after its clock edge.
let half_low = v(vddl)[0] / 2
let half_high = v(vdd)[0] / 2
let rowlen = 64
meas tran t_release when v(rst_n)=$&half_low rise=1
meas tran t_row0 when v(ph1)=$&half_low rise=6 td=$&t_release
meas tran t_clock trig v(ph1) val=$&half_low rise=2 targ v(ph1) val=$&half_low rise=3
let t_row1 = t_row0 + rowlen * t_clock
let t_row2 = t_row1 + rowlen * t_clock
let from0 = t_row0 - t_clock / 2
let from1 = t_row1 - t_clock / 2
let from2 = t_row2 - t_clock / 2

* ----------------------------------------------------------------------------
* Output edges of row 0, and of row 1 for its own rst, sel and drv
* ----------------------------------------------------------------------------

meas tran t_sel0_on   when v(sel0_h)=$&half_high rise=1 td=$&from0
meas tran t_az_on     when v(az_h)=$&half_high   rise=1 td=$&from0
meas tran t_clr_off   when v(clr_h)=$&half_high  fall=1 td=$&from0
meas tran t_az_off    when v(az_h)=$&half_high   fall=1 td=$&from0
meas tran t_rst0_off  when v(rst0_h)=$&half_high fall=1 td=$&from0
meas tran t_drv0_on   when v(drv0_h)=$&half_high rise=1 td=$&from0
meas tran t_hold_off  when v(hold_h)=$&half_high fall=1 td=$&from0
meas tran t_drv0_off  when v(drv0_h)=$&half_high fall=1 td=$&from0
meas tran t_hold_on   when v(hold_h)=$&half_high rise=1 td=$&from0
meas tran t_sel0_off  when v(sel0_h)=$&half_high fall=1 td=$&from0
meas tran t_rst0_on   when v(rst0_h)=$&half_high rise=1 td=$&from0
meas tran t_clr_on    when v(clr_h)=$&half_high  rise=1 td=$&from0
meas tran t_sel1_on   when v(sel1_h)=$&half_high rise=1 td=$&from1
meas tran t_rst1_off  when v(rst1_h)=$&half_high fall=1 td=$&from1
meas tran t_drv1_on   when v(drv1_h)=$&half_high rise=1 td=$&from1
meas tran t_drv1_off  when v(drv1_h)=$&half_high fall=1 td=$&from1
meas tran t_sel1_off  when v(sel1_h)=$&half_high fall=1 td=$&from1
meas tran t_rst1_on   when v(rst1_h)=$&half_high rise=1 td=$&from1

let sel0_on_cycle  = floor((t_sel0_on  - t_row0) / t_clock)
let az_on_cycle    = floor((t_az_on    - t_row0) / t_clock)
let clr_off_cycle  = floor((t_clr_off  - t_row0) / t_clock)
let az_off_cycle   = floor((t_az_off   - t_row0) / t_clock)
let rst0_off_cycle = floor((t_rst0_off - t_row0) / t_clock)
let drv0_on_cycle  = floor((t_drv0_on  - t_row0) / t_clock)
let hold_off_cycle = floor((t_hold_off - t_row0) / t_clock)
let drv0_off_cycle = floor((t_drv0_off - t_row0) / t_clock)
let hold_on_cycle  = floor((t_hold_on  - t_row0) / t_clock)
let sel0_off_cycle = floor((t_sel0_off - t_row0) / t_clock)
let rst0_on_cycle  = floor((t_rst0_on  - t_row0) / t_clock)
let clr_on_cycle   = floor((t_clr_on   - t_row0) / t_clock)
let sel1_on_cycle  = floor((t_sel1_on  - t_row1) / t_clock)
let rst1_off_cycle = floor((t_rst1_off - t_row1) / t_clock)
let drv1_on_cycle  = floor((t_drv1_on  - t_row1) / t_clock)
let drv1_off_cycle = floor((t_drv1_off - t_row1) / t_clock)
let sel1_off_cycle = floor((t_sel1_off - t_row1) / t_clock)
let rst1_on_cycle  = floor((t_rst1_on  - t_row1) / t_clock)

* ----------------------------------------------------------------------------
* Rows 0 and 1: outputs that must not move, and supply currents
* ----------------------------------------------------------------------------

meas tran rst1_min_v_row0 min v(rst1_h) from=$&t_row0 to=$&from1
meas tran sel1_max_v_row0 max v(sel1_h) from=$&t_row0 to=$&from1
meas tran drv1_max_v_row0 max v(drv1_h) from=$&t_row0 to=$&from1
meas tran byp_max_v       max v(byp_h)  from=$&t_row0 to=$&from2
meas tran sout_max_v_rows max v(sout_h) from=$&t_row0 to=$&from2
meas tran clken_min_v     min v(clken)  from=$&t_row0 to=$&from2
meas tran idd_mean        avg i(vsupply) from=$&t_row0 to=$&t_row2
meas tran iddl_mean       avg i(vlogic)  from=$&t_row0 to=$&t_row2
let idd_ua  = -idd_mean * 1e6
let iddl_ua = -iddl_mean * 1e6

* ----------------------------------------------------------------------------
* Shifted phase 1 in cycle 20 of row 0
* ----------------------------------------------------------------------------

let from_ph = t_row0 + 20 * t_clock - t_clock / 4
let low_high = v(vdd)[0] * 0.1
let top_high = v(vdd)[0] * 0.9
meas tran ph1_delay_rise trig v(ph1) val=$&half_low rise=1 td=$&from_ph targ v(ph1_h) val=$&half_high rise=1 td=$&from_ph
meas tran ph1_delay_fall trig v(ph1) val=$&half_low fall=1 td=$&from_ph targ v(ph1_h) val=$&half_high fall=1 td=$&from_ph
meas tran ph1b_delay_fall trig v(ph1) val=$&half_low rise=1 td=$&from_ph targ v(ph1_hb) val=$&half_high fall=1 td=$&from_ph
meas tran ph1b_delay_rise trig v(ph1) val=$&half_low fall=1 td=$&from_ph targ v(ph1_hb) val=$&half_high rise=1 td=$&from_ph
meas tran ph1_rise  trig v(ph1_h)  val=$&low_high rise=1 td=$&from_ph targ v(ph1_h)  val=$&top_high rise=1 td=$&from_ph
meas tran ph1_fall  trig v(ph1_h)  val=$&top_high fall=1 td=$&from_ph targ v(ph1_h)  val=$&low_high fall=1 td=$&from_ph
meas tran ph1b_rise trig v(ph1_hb) val=$&low_high rise=1 td=$&from_ph targ v(ph1_hb) val=$&top_high rise=1 td=$&from_ph
meas tran ph1b_fall trig v(ph1_hb) val=$&top_high fall=1 td=$&from_ph targ v(ph1_hb) val=$&low_high fall=1 td=$&from_ph
meas tran ph_gap    trig v(ph1_h)  val=$&half_high fall=1 td=$&from_ph targ v(ph2_h) val=$&half_high rise=1 td=$&from_ph

* larger of two as (a + b + |a - b|) / 2
let ph1_delay_ns = 0.5e9 * (ph1_delay_rise + ph1_delay_fall + abs(ph1_delay_rise - ph1_delay_fall))
let edge_out     = 0.5 * (ph1_rise + ph1_fall + abs(ph1_rise - ph1_fall))
let edge_outb    = 0.5 * (ph1b_rise + ph1b_fall + abs(ph1b_rise - ph1b_fall))
let ph1_edge_ns  = 0.5e9 * (edge_out + edge_outb + abs(edge_out - edge_outb))
let skew_rise    = abs(ph1_delay_rise - ph1b_delay_fall)
let skew_fall    = abs(ph1_delay_fall - ph1b_delay_rise)
let ph1_skew_ns  = 0.5e9 * (skew_rise + skew_fall + abs(skew_rise - skew_fall))
let ph_gap_ns    = 1e9 * ph_gap

* ----------------------------------------------------------------------------
* Row 2 in sensor-out: clken gates both phases
* ----------------------------------------------------------------------------

meas tran t_clken_off when v(clken)=$&half_low fall=1 td=$&from2
meas tran t_sout_on   when v(sout_h)=$&half_high rise=1 td=$&from2
let clken_off_cycle = floor((t_clken_off - t_row2) / t_clock)
let sout_on_cycle   = floor((t_sout_on - t_row2) / t_clock)
let from_gated = t_clken_off + t_clock / 4
let to_gated   = t_row2 + 7.5 * t_clock
meas tran ph1_gated_max_v max v(ph1_h) from=$&from_gated to=$&to_gated
meas tran ph2_gated_max_v max v(ph2_h) from=$&from_gated to=$&to_gated
let from_quiet = t_row2 + 4.5 * t_clock
let to_quiet   = t_row2 + 7.5 * t_clock
meas tran idd_quiet  avg i(vsupply) from=$&from_quiet to=$&to_quiet
meas tran iddl_quiet avg i(vlogic)  from=$&from_quiet to=$&to_quiet
let idd_gated_na  = -idd_quiet * 1e9
let iddl_gated_na = -iddl_quiet * 1e9

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

echo "sel0_on_cycle = $&sel0_on_cycle"
echo "az_on_cycle = $&az_on_cycle"
echo "clr_off_cycle = $&clr_off_cycle"
echo "az_off_cycle = $&az_off_cycle"
echo "rst0_off_cycle = $&rst0_off_cycle"
echo "drv0_on_cycle = $&drv0_on_cycle"
echo "hold_off_cycle = $&hold_off_cycle"
echo "drv0_off_cycle = $&drv0_off_cycle"
echo "hold_on_cycle = $&hold_on_cycle"
echo "sel0_off_cycle = $&sel0_off_cycle"
echo "rst0_on_cycle = $&rst0_on_cycle"
echo "clr_on_cycle = $&clr_on_cycle"
echo "sel1_on_cycle = $&sel1_on_cycle"
echo "rst1_off_cycle = $&rst1_off_cycle"
echo "drv1_on_cycle = $&drv1_on_cycle"
echo "drv1_off_cycle = $&drv1_off_cycle"
echo "sel1_off_cycle = $&sel1_off_cycle"
echo "rst1_on_cycle = $&rst1_on_cycle"
echo "rst1_min_v_row0 = $&rst1_min_v_row0"
echo "sel1_max_v_row0 = $&sel1_max_v_row0"
echo "drv1_max_v_row0 = $&drv1_max_v_row0"
echo "byp_max_v = $&byp_max_v"
echo "sout_max_v_rows = $&sout_max_v_rows"
echo "clken_min_v = $&clken_min_v"
echo "ph1_delay_ns = $&ph1_delay_ns"
echo "ph1_edge_ns = $&ph1_edge_ns"
echo "ph1_skew_ns = $&ph1_skew_ns"
echo "ph_gap_ns = $&ph_gap_ns"
echo "clken_off_cycle = $&clken_off_cycle"
echo "sout_on_cycle = $&sout_on_cycle"
echo "ph1_gated_max_v = $&ph1_gated_max_v"
echo "ph2_gated_max_v = $&ph2_gated_max_v"
echo "idd_ua = $&idd_ua"
echo "iddl_ua = $&iddl_ua"
echo "idd_gated_na = $&idd_gated_na"
echo "iddl_gated_na = $&iddl_gated_na"
.endc

.end
