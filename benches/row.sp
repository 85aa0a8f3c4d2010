* row: one row at full scale from a preset level
* ============================================================================
* row.sp              step, overshoot and offset runs of one row
* ============================================================================
* The preset level, the initial conditions and the run's end come from
* measure/bench.py.

.param vdd=3.3 vddl=1.2
.param oled_pole=60e3 oled_eta=0.2
.param mode0_level=0 mode1_level=0 ain_level=3.3 rowlen=256 clock_period=200n
.param run_stop=47.6u

.include models/column_bench.spice

* time points through each clock edge (models/clock.spice)
xsteps 0 clock_steps period={clock_period}

vvcmd vcmd_source 0 2.0

.csparam run_stop={run_stop}

.control
set num_threads=1
save v(xcolumn.sense) v(light0) v(xcolumn.l_az) v(xcolumn.l_drv0) i(vvdd) i(vvddl)
+ v(xcolumn.vcm) v(xcolumn.vb) v(xcolumn.fb) v(xcolumn.drive) v(xcolumn.xpixel0.gate)
tran 20n $&run_stop 0 20n
wrdata row.txt v(xcolumn.sense) v(light0) v(xcolumn.l_az) v(xcolumn.l_drv0) i(vvdd) i(vvddl)
+ v(xcolumn.vcm) v(xcolumn.vb) v(xcolumn.fb) v(xcolumn.drive) v(xcolumn.xpixel0.gate)
.endc
.end
