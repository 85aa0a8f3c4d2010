* rows: two rows programmed through the sequencer, held error
* ============================================================================
* rows.sp             two pixels from 1% to 100% and 70%
* ============================================================================

.param vdd=3.3 vddl=1.2
.param oled_pole=60e3 oled_eta=0.2
.param mode0_level=0 mode1_level=0 ain_level=3.3 rowlen=256 clock_period=200n
.param run_stop=102.6u

.include models/column_bench.spice

* time points through each clock edge (models/clock.spice)
xsteps 0 clock_steps period={clock_period}

* command: row 0 at 100%, row 1 at 70%, changed well after az of row 0
vvcmd vcmd_source 0 pwl(0 2.0 20u 2.0 20.01u 1.7)

.csparam run_stop={run_stop}

.control
set num_threads=1
save v(xcolumn.sense) v(light0) v(light1) v(xcolumn.l_az) v(xcolumn.l_drv0) v(xcolumn.l_drv1)
+ v(xcolumn.l_sel1) v(xcolumn.vcm) v(xcolumn.vb) v(xcolumn.fb)
tran 20n $&run_stop 0 20n
wrdata rows.txt v(xcolumn.sense) v(light0) v(light1) v(xcolumn.l_az) v(xcolumn.l_drv0) v(xcolumn.l_drv1)
+ v(xcolumn.l_sel1) v(xcolumn.vcm) v(xcolumn.vb) v(xcolumn.fb)
.endc
.end
