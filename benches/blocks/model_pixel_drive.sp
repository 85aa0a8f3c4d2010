* model_pixel_drive: M_drive drain current against its source-gate voltage
* ============================================================================
* model_pixel_drive.sp  M_drive sweep on the OLED bench model
* ============================================================================
* The drive switch is closed, so the gate follows the line at DC. The deck
* that includes this one supplies the OLED model and the corner.

.param vdd=3.3 oled_pole=60e3 oled_eta=0.2

* ----------------------------------------------------------------------------
* Supply and drive line
* ----------------------------------------------------------------------------
vvdd   vdd 0 {vdd}
vsg    vdd line_source 0.5
rline  line_source drive 1k

* ----------------------------------------------------------------------------
* Pixel in reset, deselected, drain on the OLED
* ----------------------------------------------------------------------------
xpixel vdd 0 drive sense anode pd vdd 0 vdd 0 0 vdd pixel
rsense sense 0 1g
vdrain anode oled_anode 0
xoled  oled_anode 0 light oled pole={oled_pole} eta={oled_eta}

.control
set num_threads=1
save v(xpixel.gate) i(vdrain)
dc vsg 0.1 1.6 1m
wrdata model_pixel_drive.txt v(xpixel.gate) i(vdrain)
.endc
