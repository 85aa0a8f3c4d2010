* ============================================================================
* photodiode.spice    pixel photodiode bench model
* ============================================================================
* Photocurrent eta times the OLED's light, sunk from the sense node, across
* the kit's n-well/substrate junction for capacitance and dark current.
* The kit's dantenna is not used here because its model leaks 0.48 nA at
* 3.3 V whatever its size (24% of full scale). This junction draws about
* 13 pA at 3.3 V in simulation, which is the solver's gmin across its four
* diode instances rather than the junction's own leakage.

.subckt photodiode pd gnd light eta=0.2
gphoto pd gnd light 0 {eta*1e-9}
xjunction pd gnd ddnwpsub w=5u l=5u
.ends photodiode
