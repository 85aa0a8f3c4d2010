* ============================================================================
* iref.spice          bias reference sunk by the bench
* ============================================================================
* 1.0 uA at 27 C, proportional to absolute temperature, with 1 GOhm of
* source impedance.

.subckt iref out gnd
biref out gnd i = 1e-6*(temper + 273.15)/300.15
rsource out gnd 1g
.ends iref
