===============================================================================
failures.rst          design failures met while building the column
===============================================================================

Each entry gives what failed, its cause and its fix.

1. Cell netlists without a subcircuit
   xschem wrote each cell's top level with its ``.subckt`` and ``.ends``
   lines commented out, so the column top found no subcircuit. The variable
   ``top_is_subckt`` is set on the xschem command line in the Makefile. Set
   in the project's xschemrc it had no effect.

2. Photodiode dark current of the kit's antenna diode
   The photodiode bench model first used the kit's ``dantenna`` junction. At
   3.3 V reverse bias its model leaks 0.48 nA at every size from 0.78 um to
   5 um square, which is 24% of the 2 nA full-scale photocurrent, so the loop
   would have held every row about 24% FS dark. The leakage comes from the
   breakdown term of the diode model, which does not scale with area. The
   bench model now uses the kit's n-well/substrate junction ``ddnwpsub``
   (13 pA at 3.3 V and 27 C, 0.65% FS), which still takes part of the 1% FS
   static-error budget.

3. Bias taps off target
   The first vb and vcm resistors were sized from 1360 Ohm/sq alone and gave
   1.76 V and 1.98 V. The kit's rhigh model adds the head resistance and the
   width loss, so the lengths were cut to 492 um and 61.5 um, which give
   1.600 V and 1.800 V at tt.

4. No operating point for the whole column
   With every switch open at t = 0 the column has floating summing nodes and
   a wide-open loop, and neither the DC sweep of the preset nor the first
   transient point converged. The benches give Newton 1000 iterations and a
   1e14 Ohm shunt on every node, set initial conditions on the primary's
   Miller nodes, the pixels and the sense nodes, and find the preset in a
   separate deck (benches/preset.sp) of a pixel alone. The sensor-out deck
   and the fast corner still fail at the first point.

5. The sequencer cannot be reloaded in one ngspice run
   ``reset`` after ``alterparam`` re-creates the d_cosim instance, and
   Icarus' runtime refuses a second run in the same process ("This VVP
   simulation has already run"), so every output stayed low. The preset is
   therefore computed in its own ngspice run, and measure/bench.py passes
   the gate and anode voltages to the column run as parameters.

6. The feedback chain saturates after clr
   In the column, fb_diff's output leaves vcm by 0.5 V to 1 V within 1 us of
   clr opening and settles only after about 5 us, so fb is at or near a rail
   when az samples it at cycle 10 and the loop drives the light away from the
   command (31.5% instead of 100% at the end of the step row at tt). The
   output stage sinks only its 1 uA bias into the 2 pF of C_d, and a residue
   of the summing node at clr off is amplified by (C_d + C_f)/C_f = 26. With
   the chain started at vcm and a second switch holding the summing node at
   vcm during clr, fb_diff still sat 70 mV below vcm after 8 us, which fb_gain
   multiplies by 28. The size of that offset matches the charge of one
   0.6 um switch divided by C_sc (40 fF), so injection into the summing node
   is the suspected cause; this was not confirmed. Not fixed: the column
   benches stop a run once fb leaves 0.3 V to 2.9 V after az.

7. Simulation cost eight times the plan's
   The column costs about 25 s of CPU per simulated us, against the 3 s that
   the plan's CI budget assumed: each clock edge takes about 110 time points
   with the 2 ns edges, the 130 nm clock gates and the level shifters, and
   the cost did not fall with a larger tmax, trtol or the trapezoidal method.
   reltol of 1e-3 or 3e-4 stopped the run with 'timestep too small'. A full
   set of column runs would take about 2.4 hours on 8 cores.

8. vb and vcm moved at az
   vb was a tap of the vcm resistor string, 1.6 MOhm to ground. The charge
   of both C_az at az on pulled vb down, recovering with a 3 us time
   constant, and vcm moved with it by up to 110 mV, which the chain took as
   signal. vb now comes from a two-diode NMOS stack on its own 0.5 uA branch
   (1.61 V, about 130 kOhm), and the vcm string carries vcm alone. In a 12 us
   run at tt vcm then stayed within 3 mV of 1.80 V, but fb still swung from
   rail to rail after clr opened (item 6): the summing node of fb_diff moved
   by up to 75 mV while the sense line settled, and fb_gain multiplied the
   residue by 28.
