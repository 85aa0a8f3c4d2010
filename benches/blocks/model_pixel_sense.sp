* model_pixel_sense: sense line ramp and release step of a selected pixel
* ============================================================================
* model_pixel_sense.sp  sense line of a pixel after reset, column load
* ============================================================================
* The deck that includes this one supplies the corner, the photodiode, OLED
* and iref bench models, and iph (the constant photocurrent, A).

.param vdd=3.3 vddl=1.2 oled_pole=60e3 oled_eta=0.2 iph=2n
.param period=200n t_clr=0.3u t_release=0.705u t_stop=6.7u

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
xiref iref 0 iref

* ----------------------------------------------------------------------------
* Row controls
* ----------------------------------------------------------------------------
* rst0 comes through the column's level shifter, because the release step
* follows the order and speed of its two edges. It opens on the rising ph1
* edge, as the sequencer opens it.
vvddl    vddl 0 {vddl}
vrst0    l_rst0_source 0 pwl(0 {vddl} {t_release} {vddl} {t_release + 1n} 0)
rrst0    l_rst0_source l_rst0 1k
xls_rst0 vdd vddl 0 l_rst0 rst0 rst0b lvlshift_ctl

* static controls at vdd through 1 kOhm, pixel1 held in reset
vhigh  high_source  0 {vdd}
vlow   low_source   0 0
rrst1  high_source  rst1  1k
rrst1b low_source   rst1b 1k
rdrv   high_source  drv   1k
rdrvb  low_source   drvb  1k

* select: pixel0 on the line, pixel1 off
vsel0  sel0_source  0 {vdd}
rsel0  sel0_source  sel0  1k
vsel0b sel0b_source 0 0
rsel0b sel0b_source sel0b 1k

* ----------------------------------------------------------------------------
* Chain clocks and clr at vdd, 5 ns edges through 1 kOhm (as benches/chain.sp)
* ----------------------------------------------------------------------------
vph1  ph1_source  0 pulse(0 {vdd} {period/2 - 2.5n} 5n 5n {period*0.45 - 5n} {period})
vph1b ph1b_source 0 pulse({vdd} 0 {period/2 - 2.5n} 5n 5n {period*0.45 - 5n} {period})
vph2  ph2_source  0 pulse({vdd} 0 {period*0.45 - 2.5n} 5n 5n {period*0.55 - 5n} {period})
vph2b ph2b_source 0 pulse(0 {vdd} {period*0.45 - 2.5n} 5n 5n {period*0.55 - 5n} {period})
rph1  ph1_source  ph1  1k
rph1b ph1b_source ph1b 1k
rph2  ph2_source  ph2  1k
rph2b ph2b_source ph2b 1k
vclr  clr_source  0 pwl(0 {vdd} {t_clr} {vdd} {t_clr + 5n} 0)
vclrb clrb_source 0 pwl(0 0 {t_clr} 0 {t_clr + 5n} {vdd})
rclr  clr_source  clr  1k
rclrb clrb_source clrb 1k

* ----------------------------------------------------------------------------
* Pixels lit through closed drive switches
* ----------------------------------------------------------------------------
* A gate left on an open switch, or an anode on an unlit OLED, has almost no
* DC conductance and stopped the operating point, so both pixels are lit. The
* photocurrent does not follow their light.
vdrive drive_source 0 {vdd - 0.55}
rdrive drive_source drive 1k
xpixel0 vdd 0 drive sense anode0 pd0 drv drvb rst0 rst0b sel0 sel0b pixel
xpixel1 vdd 0 drive sense anode1 pd1 drv drvb rst1 rst1b sel0b sel0 pixel
xoled0 anode0 0 light_oled0 oled pole={oled_pole} eta={oled_eta}
xoled1 anode1 0 light_oled1 oled pole={oled_pole} eta={oled_eta}

* photocurrent iph on pixel0, none on pixel1
vlight0 light0 0 {iph/(oled_eta*1e-9)}
vlight1 light1 0 0
xpd0 pd0 0 light0 photodiode eta={oled_eta}
xpd1 pd1 0 light1 photodiode eta={oled_eta}

* ----------------------------------------------------------------------------
* Sense line load: wire, bias sink and the clocked fb_diff
* ----------------------------------------------------------------------------
xwire_sense sense 0 cparasitic c=0.5p
xbias vdd 0 iref vb vcm vcms ib_pri ib_diff ib_gain sense bias
xdiff vdd 0 sense diff_out diff_out vcm vcms ph1 ph1b ph2 ph2b clr clrb ib_diff fb_diff

* The operating point needs more Newton iterations than the default 100.
.options itl1=1000

.csparam t_stop={t_stop}

.control
set num_threads=1
save v(sense) v(rst0) v(pd0)
tran 2n $&t_stop
wrdata model_pixel_sense.txt v(sense) v(rst0) v(pd0)
.endc
