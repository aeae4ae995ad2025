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

The shunt alone still left the boost capacitors empty, so the working point had the hold switches off and the
amplifier inputs at ground, and the top plates of the residues at ground too. Initial conditions now hold the boost
plates near vcm + 0.8 vdd and the top plates at 0.88 V while the working point is found. They are released when
the transient starts.

## What still settles

A converged working point is still not the clocked steady state. The core deck at tt (schematic, amplifier and
bias of the second cut) was rerun with vcm, vrest and the tail gates saved:

| period average (V) | 0 ns | 5 ns | 20 ns | 40 ns | 80 ns | 165 ns |
|---|---|---|---|---|---|---|
| vcm | 0.862 | 0.857 | 0.868 | 0.878 | 0.884 | 0.884 |
| vrest | 0.958 | 0.964 | 0.961 | 0.959 | 0.957 | 0.958 |
| tail gate of A | 0.3025 | 0.3022 | 0.3027 | 0.3030 | 0.3032 | 0.3031 |

Once the clocks run, the period average of vcm rises by about 22 mV, which it reaches with about 25 ns. The
switched loads on vcm (the top-plate resets) are the likely cause, which was not traced further. The input driver follows vcm, and the amplifiers' offset follows their input common mode, so the
span ra - rb moves by 2.4 % over the first fifteen levels. That run gave 3.8 mV of interpolation error and
1.8 % of span drift. The same deck with the driver's common mode held at the working-point value of vcm gave
0.64 mV and 0.63 %, so most of the error is this start-up, not the amplifiers' curvature.

Two quick changes to the bias generator did not help (same deck): 2 pF instead of 10 pF on vcm and vrest gave
5.1 mV, and four times the follower current in vcm, and in vrest too, gave 4.2 and 4.0 mV, with vcm now
overshooting to 0.893 V at 40 ns, probably through the larger follower's gate capacitance (not traced).
Neither was kept. What is left to do is to give vcm an output that the resets do not move (a
buffer with a stability row), or an amplifier offset that does not follow the input common mode.
