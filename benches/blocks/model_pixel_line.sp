* model_pixel_line: charge sharing and release of the drive switch
* ============================================================================
* model_pixel_line.sp   drive switch of a pixel on the held primary's line
* ============================================================================
* The deck that includes this one supplies the corner, the OLED, photodiode
* and iref bench models, gate_level (the line's starting level) and
* gate_offset (the gate's starting distance above the line).

.param vdd=3.3 vddl=1.2 oled_pole=60e3 oled_eta=0.2
.param gate_level=2.77 gate_offset=0.15
.param t_close=0.1u t_open=1.1u t_stop=1.4u

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
xiref iref 0 iref

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* drv0 comes through the column's level shifter, because the release step
* follows the order and speed of its two edges. It closes at t_close and
* opens at t_open.
vvddl    vddl 0 {vddl}
vdrv0    l_drv0_source 0 pwl(0 0 {t_close} 0 {t_close + 1n} {vddl} {t_open} {vddl} {t_open + 1n} 0)
rdrv0    l_drv0_source l_drv0 1k
xls_drv0 vdd vddl 0 l_drv0 drv0 drv0b lvlshift_ctl

* static controls at vdd through 1 kOhm
vhigh  high_source  0 {vdd}
vlow   low_source   0 0
rdrv1  low_source   drv1  1k
rdrv1b high_source  drv1b 1k
rrst   high_source  rst   1k
rrstb  low_source   rstb  1k
rsel   high_source  sel   1k
rselb  low_source   selb  1k
rhold  high_source  hold  1k
rholdb low_source   holdb 1k
rbyp   low_source   byp   1k
rbypb  high_source  bypb  1k
rsout  low_source   sout  1k
rsoutb high_source  soutb 1k

* ----------------------------------------------------------------------------
* Primary, held, on the line through the test mux
* ----------------------------------------------------------------------------
* Its inputs and lead sit at their row levels through 1 kOhm. hold keeps the
* first stage off the second, so the inputs do not move the line.
vinp  inp_source 0 1.6
rinp  inp_source inp 1k
vinn  inn_source 0 1.6
rinn  inn_source inn 1k
vfb   fb_source  0 1.8
rfb   fb_source  fb  1k
vain  ain_source 0 2.9
rain  ain_source ain 1k
cpad  pad 0 2p
rpad  pad 0 1g
xbias    vdd 0 iref vb vcm vcms ib_pri ib_diff ib_gain sense bias
xprimary vdd 0 inp inn out ib_pri hold holdb fb primary
xmux     vdd 0 ain out drive sense pad byp bypb sout soutb testmux
xwire_drive drive 0 cparasitic c=1.5p
xwire_sense sense 0 cparasitic c=0.5p

* ----------------------------------------------------------------------------
* Pixels: pixel0 switches, pixel1 stays off the line
* ----------------------------------------------------------------------------
xpixel0 vdd 0 drive sense anode0 pd0 drv0 drv0b rst rstb sel selb pixel
xpixel1 vdd 0 drive sense anode1 pd1 drv1 drv1b rst rstb selb sel pixel
xoled0  anode0 0 light0 oled pole={oled_pole} eta={oled_eta}
xoled1  anode1 0 light1 oled pole={oled_pole} eta={oled_eta}
vdark   dark 0 0
xpd0    pd0 0 dark photodiode eta={oled_eta}
xpd1    pd1 0 dark photodiode eta={oled_eta}

* The held primary has no operating point of its own, so its second stage
* starts with the line, as in the column runs.
.ic v(drive)={gate_level} v(xprimary.g2)={gate_level - 0.59}
+ v(xprimary.x)=0.526 v(xprimary.xz)=0.526 v(xprimary.n1)=0.526
+ v(xpixel0.gate)={gate_level + gate_offset} v(xpixel1.gate)={gate_level}

.options itl1=1000
.csparam t_stop={t_stop}

.control
set num_threads=1
save v(drive) v(xpixel0.gate) v(drv0) v(drv0b)
tran 1n $&t_stop
wrdata model_pixel_line.txt v(drive) v(xpixel0.gate) v(drv0) v(drv0b)
.endc
