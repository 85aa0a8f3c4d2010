* sensor_out: reset ramp on the pad at one photocurrent
* ============================================================================
* sensor_out.sp       sensor-out mode, 100 kHz tester clock, 2 pF pad
* ============================================================================

.param vdd=3.3 vddl=1.2
.param oled_pole=60e3 oled_eta=0.2
.param mode0_level=0 mode1_level={vddl} ain_level=3.3 rowlen=1024 clock_period=10u
.param gate_preset=2.9 anode_preset=1.9 sensor_stop=6.3m

.include models/column_bench.spice

vvcmd vcmd_source 0 1.0

* The drive switch stays open in sensor-out, so the preset holds the OLED,
* and with it the photocurrent, for the whole ramp.
.ic v(xcolumn.xpixel0.gate)={gate_preset} v(anode0)={anode_preset}
+   v(xcolumn.xpixel1.gate)={vdd} v(xcolumn.drive)={vdd} v(pd0)={vdd} v(pd1)={vdd}
+   v(xcolumn.xprimary.g2)={vdd-0.59} v(xcolumn.xprimary.x)=0.526
+   v(xcolumn.xprimary.xz)=0.526 v(xcolumn.xprimary.n1)=0.526

.tran {sensor_stop/4000} {sensor_stop} 0 {sensor_stop/4000}

.control
save v(pad) v(light0) v(xcolumn.l_rst0)
run
wrdata sensor_out.txt v(pad) v(light0) v(xcolumn.l_rst0)
.endc
.end
