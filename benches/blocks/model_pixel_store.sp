* model_pixel_store: capacitance of the gate node with the drive switch open
* ============================================================================
* model_pixel_store.sp  small-signal admittance of the pixel's gate node
* ============================================================================
* The deck that includes this one supplies the corner, the OLED model and
* gate_level (the line, where the gate settles through the open switch).

.param vdd=3.3 oled_pole=60e3 oled_eta=0.2 gate_level=2.8

* ----------------------------------------------------------------------------
* Supplies, drive line and controls
* ----------------------------------------------------------------------------
vvdd  vdd  0 {vdd}
vline line_source 0 {gate_level}
rline line_source drive 1k

* drv open and rst closed at vdd through 1 kOhm
vhigh high_source 0 {vdd}
vlow  low_source  0 0
rdrv  low_source  drv  1k
rdrvb high_source drvb 1k
rrst  high_source rst  1k
rrstb low_source  rstb 1k

* ----------------------------------------------------------------------------
* Pixel, deselected, drain on the OLED, a test current into the gate
* ----------------------------------------------------------------------------
xpixel vdd 0 drive sense anode pd drv drvb rst rstb 0 vdd pixel
rsense sense 0 1g
xoled  anode 0 light oled pole={oled_pole} eta={oled_eta}
itest  0 xpixel.gate dc 0 ac 1

* Junction gmin pulls the isolated gate to vdd at DC, so 1 GOhm holds it at
* the line's level. Its conductance adds nothing to the imaginary part.
vgate  gate_source 0 {gate_level}
rgate  gate_source xpixel.gate 1g

.control
set num_threads=1
save v(xpixel.gate)
ac lin 1 1meg 1meg
let store_cap_f = real(imag(1/v(xpixel.gate))/(2*pi*frequency))
let gate_v = real(v(xpixel.gate))
print store_cap_f
.endc
