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

Once the clocks ran, the period average of vcm rose by about 22 mV, which it reached with about 25 ns. The input
driver follows vcm, and the amplifiers' offset follows their input common mode, so the span ra - rb moved by 2.4 %
over the first fifteen levels. That run gave 3.8 mV of interpolation error and 1.8 % of span drift. The same deck
with the driver's common mode held at the working-point value of vcm gave 0.64 mV and 0.63 %, so most of the error
was this start-up, not the amplifiers' curvature. Two quick changes to the bias generator did not help: 2 pF instead
of 10 pF on vcm and vrest gave 5.1 mV, and four times the follower current gave 4.2 and 4.0 mV.

The cause was not a net current drawn by the resets but the bias generator's PMOS followers, which the top-plate
switches cut off during every reset, so they rectified the kicks (see "vcm pumped up by the top-plate switches
through a one-sided follower"). vcm and vrest now come out of flipped voltage followers whose loops have their own
stability row (see "Loops of the vcm and vrest buffers"). The same core deck at tt, with the benches' shared working
point and the next stage's own input model, now gives:

| period average (V) | 0 ns | 5 ns | 10 ns | 20 ns | 40 ns | 80 ns | 165 ns |
|---|---|---|---|---|---|---|---|
| vcm | 0.837 | 0.858 | 0.884 | 0.884 | 0.884 | 0.883 | 0.882 |
| vrest | 0.977 | 0.974 | 0.957 | 0.950 | 0.951 | 0.951 | 0.952 |

The first two periods still move both levels, because the plates' first resets and rests start from the working
point, and the buffers pull them back within two periods. After 10 ns vcm is within 2.8 mV of its final value and
drifts by that much over the rest of the run, which is the lag network of its loop. vrest is within 2.2 mV from
15 ns on. The interpolation error and the span drift of the mc bench (schematic) are now:

| corner | second-cut followers | flipped voltage followers |
|---|---|---|
| tt | 6.42 mV, 2.68 % | 0.421 mV, 0.182 % |
| ss_cold | 10.29 mV, 4.99 % | 3.50 mV, 0.061 % |
| ff_hot | 0.427 mV, 0.221 % | 0.227 mV, 0.075 % |

At ss_cold the plates start at 0.88 V while vcm is 0.945 V, and the first counted conversion still sees vcm 15 mV
low, so the first level is off by -3.2 mV. The last level is off by about -2 mV with either bias generator, probably
because the driver leaves the last level at 170 ns, about 0.25 ns after the nominal release of the top plates, which
the clock chain delays at ss_cold (not traced). Without those two levels the error at ss_cold is 0.415 mV.

The stage bench at tt (schematic, 1 Tohm shunt and the dummy top plates held) gives 0.328 mV of interpolation error
and 0.128 % of span drift with the buffers, at 5.94 mW and 76.1 dB of sine SFDR (1.02 mV and 0.49 % at ss_cold,
0.253 mV and 0.076 % at ff_hot). With the old followers it gave
6.71 mV and 2.86 % at 5.92 mW (100 Gohm shunt). With the 100 Gohm shunt the buffers' stage deck at tt also landed
in the bad working point described below (5.35 mA instead of 4.8 mA over the first levels, 50 dB of SFDR).

## Dummy top plates

One mismatch sample of the core deck (sample 17 at tt) still reached its working point only through the transient
fallback. An op-only copy of that sample showed the dummy units' top plates at 0.91 V where sample 1 had them at
0.78 V; their switches are open at the working point, so only the shunt and the junctions define them. A 100 Gohm
shunt made that sample converge, but in the stage deck at ss_cold it put the track-and-hold's boost gate at 0.54 V
instead of 0.95 V, the amplifier inputs 0.35 V low, the 3:1 comparator high for the whole run and the supply
1.6 mA higher (stage bench at ss_cold, schematic, and a 20 ns copy of it with either shunt). The shunt stays at
1 Tohm, and the stage and core decks hold the dummy top plates at 0.88 V with initial conditions as well, which
makes sample 17 converge by gmin stepping.

The core deck first held the dummy plates under both their schematic names and the extracted core's (xca_dtopp).
ngspice warned about the name that the netlist lacked, and signoff voided the mismatch run for it. signoff maps
schematic probe names onto the extracted nets itself, so the deck now gives the schematic names only.
