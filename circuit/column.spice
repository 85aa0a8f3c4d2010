* ============================================================================
* column.spice        column top, two rows, with wire loads
* ============================================================================
* Logic-side nets (vddl) carry the prefix l_; their level-shifted copies on
* vdd keep the plain name, with a trailing b for the complement. The cells'
* netlists come from the run (build/netlist for a hand run).

.include sequencer.spice

.subckt column vdd vddl gnd iref ph1 ph2 rst_n mode0 mode1
+ rl0 rl1 rl2 rl3 rl4 rl5 rl6 rl7 rl8 rl9 rl10 rl11 rl12 rl13 rl14 rl15
+ vcmd vref ain pad anode0 pd0 anode1 pd1

* ----------------------------------------------------------------------------
* Sequencer, rowlen strapped at the column's pins
* ----------------------------------------------------------------------------
xsequencer vddl gnd ph1 rst_n mode0 mode1
+ l_rst0 l_rst1 l_sel0 l_sel1 l_drv0 l_drv1 l_clr l_az l_hold l_byp l_sout l_clken
+ rl0 rl1 rl2 rl3 rl4 rl5 rl6 rl7 rl8 rl9 rl10 rl11 rl12 rl13 rl14 rl15
+ sequencer

* ----------------------------------------------------------------------------
* Clock gating at vddl
* ----------------------------------------------------------------------------
xgate1 l_ph1 ph1 l_clken vddl gnd sg13g2_and2_1
xgate2 l_ph2 ph2 l_clken vddl gnd sg13g2_and2_1

* ----------------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------------
* Controls change a few times a row and take the 4-device shifter; the
* clock phases keep matched out and outb edges.
xls_rst0  vdd vddl gnd l_rst0  rst0  rst0b  lvlshift_ctl
xls_rst1  vdd vddl gnd l_rst1  rst1  rst1b  lvlshift_ctl
xls_sel0  vdd vddl gnd l_sel0  sel0  sel0b  lvlshift_ctl
xls_sel1  vdd vddl gnd l_sel1  sel1  sel1b  lvlshift_ctl
xls_drv0  vdd vddl gnd l_drv0  drv0  drv0b  lvlshift_ctl
xls_drv1  vdd vddl gnd l_drv1  drv1  drv1b  lvlshift_ctl
xls_clr   vdd vddl gnd l_clr   clr   clrb   lvlshift_ctl
xls_az    vdd vddl gnd l_az    az    azb    lvlshift_ctl
xls_hold  vdd vddl gnd l_hold  hold  holdb  lvlshift_ctl
xls_byp   vdd vddl gnd l_byp   byp   bypb   lvlshift_ctl
xls_sout  vdd vddl gnd l_sout  sout  soutb  lvlshift_ctl
xls_ph1   vdd vddl gnd l_ph1   p1    p1b    lvlshift
xls_ph2   vdd vddl gnd l_ph2   p2    p2b    lvlshift

* ----------------------------------------------------------------------------
* Analog blocks
* ----------------------------------------------------------------------------
xbias    vdd gnd iref vb vcm vcms ib_pri ib_diff ib_gain sense bias
xdiff    vdd gnd sense diff_out diff_out vcm vcms p1 p1b p2 p2b clr clrb ib_diff fb_diff
xgain    vdd gnd diff_out fb fb vcm vcms p1 p1b p2 p2b clr clrb ib_gain fb_gain
xsample  vdd gnd vcmd vref fb vb az azb inp inn cmd_sample
xprimary vdd gnd inp inn out ib_pri hold holdb fb primary
xmux     vdd gnd ain out drive sense pad byp bypb sout soutb testmux

* ----------------------------------------------------------------------------
* Pixels
* ----------------------------------------------------------------------------
xpixel0 vdd gnd drive sense anode0 pd0 drv0 drv0b rst0 rst0b sel0 sel0b pixel
xpixel1 vdd gnd drive sense anode1 pd1 drv1 drv1b rst1 rst1b sel1 sel1b pixel

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
xwire_drive drive gnd cparasitic c=1.5p
xwire_sense sense gnd cparasitic c=0.5p
.ends column
