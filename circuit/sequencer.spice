* ============================================================================
* sequencer.spice     row sequencer logic under d_cosim (Icarus)
* ============================================================================

.subckt sequencer vddl gnd clk rst_n mode0 mode1
+ rst0 rst1 sel0 sel1 drv0 drv1 clr az hold byp sout clken
+ rl0 rl1 rl2 rl3 rl4 rl5 rl6 rl7 rl8 rl9 rl10 rl11 rl12 rl13 rl14 rl15

* ----------------------------------------------------------------------------
* Inputs at vddl/2
* ----------------------------------------------------------------------------

* Icarus hands d_cosim the module's ports in declaration order, vectors
* with the most significant bit first.
ain [%vd(clk gnd) %vd(rst_n gnd) %vd(mode1 gnd) %vd(mode0 gnd)
+    %vd(rl15 gnd) %vd(rl14 gnd) %vd(rl13 gnd) %vd(rl12 gnd)
+    %vd(rl11 gnd) %vd(rl10 gnd) %vd(rl9 gnd)  %vd(rl8 gnd)
+    %vd(rl7 gnd)  %vd(rl6 gnd)  %vd(rl5 gnd)  %vd(rl4 gnd)
+    %vd(rl3 gnd)  %vd(rl2 gnd)  %vd(rl1 gnd)  %vd(rl0 gnd)]
+   [d_clk d_rst_n d_mode1 d_mode0
+    d_rl15 d_rl14 d_rl13 d_rl12 d_rl11 d_rl10 d_rl9 d_rl8
+    d_rl7 d_rl6 d_rl5 d_rl4 d_rl3 d_rl2 d_rl1 d_rl0] sequencer_in

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

alogic [d_clk d_rst_n d_mode1 d_mode0
+       d_rl15 d_rl14 d_rl13 d_rl12 d_rl11 d_rl10 d_rl9 d_rl8
+       d_rl7 d_rl6 d_rl5 d_rl4 d_rl3 d_rl2 d_rl1 d_rl0]
+      [d_rst1_inv d_rst0_inv d_sel0_inv d_clr_inv d_az_inv d_hold_inv d_clken_inv
+       d_sel1 d_drv1 d_drv0 d_byp d_sout] sequencer_logic

* d_cosim holds every output at 0 until the logic runs, so the outputs that
* are high in reset come inverted from the wrapper and are turned back here.
* At the operating point the column therefore rests in its reset state.
ainv_rst1  d_rst1_inv  d_rst1  sequencer_restore
ainv_rst0  d_rst0_inv  d_rst0  sequencer_restore
ainv_sel0  d_sel0_inv  d_sel0  sequencer_restore
ainv_clr   d_clr_inv   d_clr   sequencer_restore
ainv_az    d_az_inv    d_az    sequencer_restore
ainv_hold  d_hold_inv  d_hold  sequencer_restore
ainv_clken d_clken_inv d_clken sequencer_restore

* ----------------------------------------------------------------------------
* Outputs at vddl
* ----------------------------------------------------------------------------

aout [d_rst1 d_rst0 d_sel1 d_sel0 d_drv1 d_drv0
+     d_clr d_az d_hold d_byp d_sout d_clken]
+    [%vd(rst1 gnd) %vd(rst0 gnd) %vd(sel1 gnd) %vd(sel0 gnd)
+     %vd(drv1 gnd) %vd(drv0 gnd) %vd(clr gnd)  %vd(az gnd)
+     %vd(hold gnd) %vd(byp gnd)  %vd(sout gnd) %vd(clken gnd)] sequencer_out

* ----------------------------------------------------------------------------
* Models
* ----------------------------------------------------------------------------

* The bridges' 1 ns default delays are replaced by the input buffer and
* the flip-flops' clock-to-output of the stock cells at vddl, shared
* between the logic and the restoring inverters.
.model sequencer_in    adc_bridge in_low={vddl/2} in_high={vddl/2}
+                      rise_delay=50p fall_delay=50p
.model sequencer_out     dac_bridge out_low=0 out_high={vddl} out_undef=0
+                         t_rise=2n t_fall=2n
.model sequencer_restore d_inverter rise_delay=10p fall_delay=10p
.model sequencer_logic   d_cosim simulation="ivlng" delay=390p
+                        sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]

.ends sequencer
