# Stage and core working point through the transient fallback

The operating points of the stage and core benches did not converge. Gmin stepping and source stepping both
failed at tt, and ngspice fell back to a transient operating point with the clocks frozen (an op-only copy of
the stage deck at tt, run by hand). Some nodes have no DC path at all: the boost capacitor's plates in the
track-and-hold while the switch tracks, and the interpolators' top plates (and the dummies') while ck_top is low.
A DC solution then exists only through the junction leakages, and Newton's method does not find it.

Fix: `.options rshunt=1e12` in the stage and core decks. A 1 Tohm resistor from every node to ground gives those
nodes a DC path and changes nothing in the transient (2 s with a 2 pF plate). The same op-only deck then converges
through dynamic gmin stepping at tt, and the core deck converges without any stepping. The floating plates start
near ground and take their clocked values within the two conversions that the measurement skips.

A converged working point is still not the clocked steady state. In the first core run with it (core deck at tt,
schematic, before the bias generator's second cut) the top-plate resets and the bottom-plate rests moved the
period average of vcm from 0.743 V at DC to 0.704 V in the first period, from where it crept back with about
100 ns, and vrest from 0.853 V to 0.91 V within about 30 ns. The first counted levels were off by up to 1.1 mV.
Those two nodes need a low output impedance, which the bias generator's second cut gives them.
