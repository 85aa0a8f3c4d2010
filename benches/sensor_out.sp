* sensor_out: reset ramps on the pad at five photocurrents
* ============================================================================
* sensor_out.sp       sensor-out mode, 100 kHz tester clock, 2 pF pad
* ============================================================================

.param vdd=3.3 vddl=1.2
.param oled_pole=60e3 oled_eta=0.2
.param preset_level=0.01 mode0_level=0 mode1_level={vddl} ain_level=3.3 rowlen=1024 clock_period=10u
.param gate_preset=2.9 anode_preset=1.9

.include models/column_bench.spice

vvcmd vcmd_source 0 1.0

* The pixel's drive switch stays open in sensor-out, so the preset holds the
* OLED, and with it the photocurrent, for the whole ramp.
.ic v(xcolumn.xpixel0.gate)={gate_preset} v(anode0)={anode_preset}
+   v(xcolumn.xpixel1.gate)=3.3 v(xcolumn.drive)=3.3

.control
foreach level 0.01 0.03 0.1 0.3 1.0
  alterparam preset_level = $level
  reset
  dc vpreset 2.5 3.3 0.5m
  meas dc gate_level find v(preset_drive) when v(preset_light)=v(preset_target)
  meas dc anode_level find v(preset_anode) when v(preset_light)=v(preset_target)
  alterparam gate_preset = $&gate_level
  alterparam anode_preset = $&anode_level
  reset
  let stop = 250e-6 + 0.2*0.8e-12/(2e-9*$level)
  let most = stop/4000
  save v(pad) v(light0) v(xcolumn.l_rst0)
  tran $&most $&stop 0 $&most
  wrdata sensor_out_$level.txt v(pad) v(light0) v(xcolumn.l_rst0)
end
.endc
.end
