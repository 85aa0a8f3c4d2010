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
