* rows: two rows programmed through the sequencer, held error
* ============================================================================
* rows.sp             two pixels from 1% to 100% and 70%
* ============================================================================

.param vdd=3.3 vddl=1.2
.param oled_pole=60e3 oled_eta=0.2
.param mode0_level=0 mode1_level=0 ain_level=3.3 rowlen=256 clock_period=200n
.param gate_preset=2.9 anode_preset=1.9

.include models/column_bench.spice

* command: row 0 at 100%, row 1 at 70%, changed well after az of row 0
vvcmd vcmd_source 0 pwl(0 2.0 20u 2.0 20.01u 1.7)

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
save v(xcolumn.fb) v(xcolumn.sense) v(light0) v(light1) v(xcolumn.l_drv0) v(xcolumn.l_drv1)
+ v(xcolumn.drive) v(xcolumn.fb) v(xcolumn.inp) v(xcolumn.inn) v(xcolumn.out)
tran 20n 105u 0 20n
wrdata rows.txt v(xcolumn.sense) v(light0) v(light1) v(xcolumn.l_drv0) v(xcolumn.l_drv1)
wrdata rows_debug.txt v(xcolumn.drive) v(xcolumn.fb) v(xcolumn.inp) v(xcolumn.inn) v(xcolumn.out)
.endc
.end
