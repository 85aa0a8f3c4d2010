* step: one row from the 1% level to full scale
* ============================================================================
* step.sp             settling, static error and supply current
* ============================================================================

.param vdd=3.3 vddl=1.2
.param oled_pole=60e3 oled_eta=0.2
.param mode0_level=0 mode1_level=0 ain_level=3.3 rowlen=256 clock_period=200n
.param gate_preset=2.9 anode_preset=1.9

.include models/column_bench.spice

vvcmd vcmd_source 0 2.0

.ic v(xcolumn.xpixel0.gate)={gate_preset} v(anode0)={anode_preset}
+   v(xcolumn.xpixel1.gate)={gate_preset} v(anode1)={anode_preset}
+   v(xcolumn.drive)={gate_preset} v(pd0)={vdd} v(pd1)={vdd}
+   v(xcolumn.xprimary.g2)={gate_preset-0.59} v(xcolumn.xprimary.x)=0.526
+   v(xcolumn.xprimary.xz)=0.526 v(xcolumn.xprimary.n1)=0.526

.control
* A chain that saturates after az leaves the row with no level to measure,
* so the run stops there and the bench reports it.
stop when time > 4u when v(xcolumn.fb) > 2.9
stop when time > 4u when v(xcolumn.fb) < 0.3
save v(xcolumn.fb) v(xcolumn.sense) v(light0) v(xcolumn.l_sel0) v(xcolumn.l_drv0) i(vvdd) i(vvddl)
tran 20n 50u 0 20n
wrdata step.txt v(xcolumn.sense) v(light0) v(xcolumn.l_sel0) v(xcolumn.l_drv0) i(vvdd) i(vvddl)
.endc
.end
