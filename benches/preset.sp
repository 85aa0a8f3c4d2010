* preset: the starting level of a pixel, from a DC sweep in bypass
* ============================================================================
* preset.sp           gate voltage of the preset level
* ============================================================================

.param vdd=3.3
.param oled_pole=60e3 oled_eta=0.2 preset_level=0.01

.include models/oled.spice
.include models/photodiode.spice

* pixel with its drive switch closed and its row reset, gate on ain
vvdd   vdd 0 {vdd}
vain   ain_source 0 2.9
rain   ain_source drive 1k
xpixel vdd 0 drive sense anode pd vdd 0 vdd 0 0 vdd pixel
rsense sense 0 1g
xoled  anode 0 light oled pole={oled_pole} eta={oled_eta}
xpd    pd 0 light photodiode eta={oled_eta}
vlevel level 0 {preset_level*2/oled_eta}

.control
set num_threads=1
dc vain 2.0 3.6 5m
let target = v(level)[0]
meas dc gate_preset when v(light)=$&target
.endc
.end
