* ============================================================================
* model_primary_load.sp  drive line behind the primary's out
* ============================================================================
* Included by the model_primary decks after the header and the netlist. The
* line is loaded as in the column: the testmux in loop mode, 1.5 pF of wire,
* pixel 0 with its drive switch closed and pixel 1 with it open, each
* M_drive into an OLED. out_level sets pixel 1's stored gate.

.include ../models/oled.spice

* ----------------------------------------------------------------------------
* Switch levels through 1 kOhm
* ----------------------------------------------------------------------------
vline_on   line_on_source  0 {vdd}
vline_off  line_off_source 0 0
rline_on   line_on_source  line_on  1k
rline_off  line_off_source line_off 1k
vain       ain_source 0 2.9
rain       ain_source ain 1k

* ----------------------------------------------------------------------------
* Testmux, wire and pixels
* ----------------------------------------------------------------------------
xmux    vdd 0 ain out drive sense pad line_off line_on line_off line_on testmux
cwire   drive 0 1.5p
csense  sense 0 0.5p
rsense  sense 0 1g
cpad    pad 0 2p
rpad    pad 0 1g

* pixel 0 selected (drv closed), pixel 1 held; both in reset, both deselected
xpixel0 vdd 0 drive sense anode0 pd0 line_on line_off line_on line_off line_off line_on pixel
xpixel1 vdd 0 drive sense anode1 pd1 line_off line_on line_on line_off line_off line_on pixel

* M_drive current of pixel 0 in i(vanode0)
vanode0 anode0 oled0 0
xoled0  oled0 0 light0 oled pole={oled_pole} eta={oled_eta}
xoled1  anode1 0 light1 oled pole={oled_pole} eta={oled_eta}
