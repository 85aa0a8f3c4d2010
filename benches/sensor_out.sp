* sensor_out: reset ramp on the pad at one photocurrent
* ============================================================================
* sensor_out.sp       sensor-out mode, 100 kHz tester clock, 2 pF pad
* ============================================================================

.param vdd=3.3 vddl=1.2
.param oled_pole=60e3 oled_eta=0.2
.param mode0_level=0 mode1_level={vddl} ain_level={vdd} rowlen=1024 clock_period=10u
.param sensor_stop=6.3m

.include models/column_bench.spice

vvcmd vcmd_source 0 1.0

* The drive switch stays open in sensor-out, so the preset holds the OLED,
* and with it the photocurrent, for the whole ramp.

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
* Each clock edge cuts the step to a fraction of a nanosecond, from where it
* can only double, so about 18 points per edge set the cost and the maximum
* step is left above the gaps between edges. Gear with these steps damps the
* 4.4 MHz limit cycle of fb_gain with clr closed, which trap or steps below
* 10 ns sustain at 2 mV p-p on the pad for several times the points, so this
* deck keeps gear where the column decks use trap. At tt the two methods
* gave the same run (2.833% against 2.835% of linearity, 2419 against 2465
* points at 2 nA; signoff sim of sensor_out at tt with each), but at cold
* the trap run of the 20 pA level had not finished after 20 minutes in the
* CI run of d4e0e9e.
.options method=gear reltol=3e-4
.tran 1u {sensor_stop} 0 {clock_period/2}

* The run stops 5 mV past the 200 mV swing of measure/sensor_out.py after
* reset is released, so sensor_stop only bounds it. resume is guarded
* because after a finished run it starts a new one, which the co-simulation
* cannot serve.
.control
set num_threads=1
save v(pad) v(light0) v(xcolumn.l_rst0)
stop when v(xcolumn.l_rst0) < 0.1
run
let last = length(time) - 1
if v(xcolumn.l_rst0)[last] < 0.1
  let bottom = v(pad)[last] - 0.205
  delete all
  stop when v(pad) < $&bottom
  resume
end
rusage time totiter tranpoints accept rejected
wrdata sensor_out.txt v(pad) v(light0) v(xcolumn.l_rst0)
.endc
.end
