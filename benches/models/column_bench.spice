* ============================================================================
* column_bench.spice  sources, OLEDs and photodiodes of the column benches
* ============================================================================
* Included by every column bench. The deck sets oled_pole, oled_eta, rowlen,
* clock_period, the mode levels and the command source; measure/bench.py
* adds the preset as initial conditions.

.include ../../circuit/column.spice
.include oled.spice
.include photodiode.spice
.include clock.spice
.include iref.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The column has no operating point of its own with its switches open and the
* loop wide open, so Newton needs more iterations and a weak shunt on every
* node (0.03 pA at 3.3 V). cshunt is left out: it did not stop the NaN trials
* of failures item 16, and it cost the operating point at the cold corner.
.options rshunt=1e14 itl1=1000

* ----------------------------------------------------------------------------
* Supplies, clock, reference
* ----------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
vvddl vddl 0 {vddl}
xclock ph1 ph2 0 clock vddl={vddl} period={clock_period}
xiref  iref 0 iref

* ----------------------------------------------------------------------------
* Logic inputs and analog levels, each through 1 kOhm
* ----------------------------------------------------------------------------
* released in phase 2, so the phase 1 edge at 291 ns starts cycle 1
vrst_n  rst_n_source 0 pwl(0 0 230n 0 232n {vddl})
rrst_n  rst_n_source rst_n 1k
vmode0  mode0_source 0 {mode0_level}
rmode0  mode0_source mode0 1k
vmode1  mode1_source 0 {mode1_level}
rmode1  mode1_source mode1 1k
vvref   vref_source 0 1.0
rvref   vref_source vref 1k
rvcmd   vcmd_source vcmd 1k
vain    ain_source 0 {ain_level}
rain    ain_source ain 1k
cpad    pad 0 2p

* rowlen strapping
vrl0  rl0  0 {vddl*(floor(rowlen/1)-2*floor(rowlen/2))}
vrl1  rl1  0 {vddl*(floor(rowlen/2)-2*floor(rowlen/4))}
vrl2  rl2  0 {vddl*(floor(rowlen/4)-2*floor(rowlen/8))}
vrl3  rl3  0 {vddl*(floor(rowlen/8)-2*floor(rowlen/16))}
vrl4  rl4  0 {vddl*(floor(rowlen/16)-2*floor(rowlen/32))}
vrl5  rl5  0 {vddl*(floor(rowlen/32)-2*floor(rowlen/64))}
vrl6  rl6  0 {vddl*(floor(rowlen/64)-2*floor(rowlen/128))}
vrl7  rl7  0 {vddl*(floor(rowlen/128)-2*floor(rowlen/256))}
vrl8  rl8  0 {vddl*(floor(rowlen/256)-2*floor(rowlen/512))}
vrl9  rl9  0 {vddl*(floor(rowlen/512)-2*floor(rowlen/1024))}
vrl10 rl10 0 {vddl*(floor(rowlen/1024)-2*floor(rowlen/2048))}
vrl11 rl11 0 {vddl*(floor(rowlen/2048)-2*floor(rowlen/4096))}
vrl12 rl12 0 {vddl*(floor(rowlen/4096)-2*floor(rowlen/8192))}
vrl13 rl13 0 {vddl*(floor(rowlen/8192)-2*floor(rowlen/16384))}
vrl14 rl14 0 {vddl*(floor(rowlen/16384)-2*floor(rowlen/32768))}
vrl15 rl15 0 {vddl*(floor(rowlen/32768)-2*floor(rowlen/65536))}

* ----------------------------------------------------------------------------
* Column, OLEDs and photodiodes
* ----------------------------------------------------------------------------
xcolumn vdd vddl 0 iref ph1 ph2 rst_n mode0 mode1
+ rl0 rl1 rl2 rl3 rl4 rl5 rl6 rl7 rl8 rl9 rl10 rl11 rl12 rl13 rl14 rl15
+ vcmd vref ain pad anode0 pd0 anode1 pd1 column
xoled0 anode0 0 light0 oled pole={oled_pole} eta={oled_eta}
xpd0   pd0 0 light0 photodiode eta={oled_eta}
xoled1 anode1 0 light1 oled pole={oled_pole} eta={oled_eta}
xpd1   pd1 0 light1 photodiode eta={oled_eta}

