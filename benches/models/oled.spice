* ============================================================================
* oled.spice          OLED bench model with a light output
* ============================================================================
* Exponential diode of ideality 4, 2.2 V and 10.3 MOhm at 10 nA at 27 C, with
* the capacitance that puts its pole at the full-scale operating point.
* The light output is the diode current alone (1 V per nA), never the
* capacitor's.

.subckt oled anode cathode light pole=60e3 eta=0.2
.param ideality = 4
.param vt27     = 0.025852
.param iph_fs   = 2e-9
.param i_fs     = {iph_fs/eta}
.param c_oled   = {i_fs/(2*3.14159265*pole*ideality*vt27)}

* diode and its capacitance
vlight anode junction 0
doled  junction cathode oled_diode
coled  anode cathode {c_oled}

* light sensed as the diode current
hlight light 0 vlight 1e9
rlight light 0 1e9

.model oled_diode d (is=5.7e-18 n=4 eg=1.11 xti=3 rs=0 cjo=0)
.ends oled
