* clamp: the primary's clamp with the loop error held towards bright
* ============================================================================
* clamp.sp            OLED current under a full-scale bright error
* ============================================================================
* Included after the header and the netlist by measure/clamp.py, which sets
* start_level (the stored gate and the drive line) and the held primary's
* start as the column decks do. The command is at full scale from the start
* and fb stays at its dark level, so the error is -1 V from the moment az
* opens, while hold is still asserted.

.param vdd=3.3
.param oled_pole=60e3 oled_eta=0.2
.param start_level=3.0 g2_start=2.4 x_start=0.526
.param t_az=0.5u t_hold=1.5u run_stop=46.5u

.include models/oled.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vvdd   vdd 0 {vdd}
bibias vdd ibias i = {0.25e-6*(temper + 273.15)/300.15}
ribias vdd ibias 1g

* ----------------------------------------------------------------------------
* Controls through 1 kOhm
* ----------------------------------------------------------------------------
vaz      az_source    0 pwl(0 {vdd} {t_az} {vdd} {t_az + 2n} 0)
vazb     azb_source   0 pwl(0 0     {t_az} 0     {t_az + 2n} {vdd})
vhold    hold_source  0 pwl(0 {vdd} {t_hold} {vdd} {t_hold + 2n} 0)
vholdb   holdb_source 0 pwl(0 0     {t_hold} 0     {t_hold + 2n} {vdd})
vline_on line_on_source  0 {vdd}
vline_of line_off_source 0 0
raz      az_source       az       1k
razb     azb_source      azb      1k
rhold    hold_source     hold     1k
rholdb   holdb_source    holdb    1k
rline_on line_on_source  line_on  1k
rline_of line_off_source line_off 1k

* ----------------------------------------------------------------------------
* Levels through 1 kOhm
* ----------------------------------------------------------------------------
* full-scale command, fb at its dark level
vvcmd vcmd_source 0 2.0
vvref vref_source 0 1.0
vfb   fb_source   0 1.8
vvb   vb_source   0 1.6
vain  ain_source  0 2.9
rvcmd vcmd_source vcmd 1k
rvref vref_source vref 1k
rfb   fb_source   fb   1k
rvb   vb_source   vb   1k
rain  ain_source  ain  1k

* ----------------------------------------------------------------------------
* Sampler, primary, loop gate, wire and pixel
* ----------------------------------------------------------------------------
xsample  vdd 0 vcmd vref fb vb az azb inp inn cmd_sample
xprimary vdd 0 inp inn out ibias hold holdb fb primary
xmux     vdd 0 ain out drive sense pad line_off line_on line_off line_on testmux
cwire    drive 0 1.5p
csense   sense 0 0.5p
rsense   sense 0 1g
cpad     pad 0 2p
rpad     pad 0 1g

* drive switch closed, row in reset and deselected
xpixel vdd 0 drive sense anode pd line_on line_off line_on line_off line_off line_on pixel
vanode anode oled 0
xoled  oled 0 light oled pole={oled_pole} eta={oled_eta}

* The held integrator has no operating point of its own, so its Miller nodes
* and g2 start as in the column decks, with the gate at the start level. The
* plain Newton attempt fails on this start and cost a third of the run, so
* the operating point goes straight to gmin stepping.
.options rshunt=1e14 noopiter
.nodeset v(out)={start_level}
.ic v(xprimary.x)={x_start} v(xprimary.xz)={x_start} v(xprimary.n1)={x_start}
+ v(xprimary.g2)={g2_start} v(drive)={start_level} v(xpixel.gate)={start_level}

.csparam run_stop={run_stop}

.control
set num_threads=1
option numdgt=9
save v(out) v(drive) v(xpixel.gate) v(xprimary.x) v(xprimary.g2) v(xprimary.c) v(xprimary.cq) v(light) i(vanode)
tran 10n $&run_stop 0 50n
wrdata clamp.txt v(out) v(drive) v(xpixel.gate) v(xprimary.x) v(xprimary.g2) v(xprimary.c) v(xprimary.cq) v(light) i(vanode)
.endc
