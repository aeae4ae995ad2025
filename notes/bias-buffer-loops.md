# Loops of the vcm and vrest buffers

Each buffer is a flipped voltage follower. The loop runs from the output (vcm or vrest) into the source of the
sense PMOS, out of its drain (cm_drive, rest_drive) and back through the pass PMOS. The output node carries the
decoupling capacitor and, during the resets, the 48 plates of both arrays, so it must be the dominant pole. The drive
node is high-impedance, and its own pole (about 60 fF of gate and drain) sits close to the crossing.

| device | vcm | vrest | why |
|---|---|---|---|
| sense PMOS, L 0.5 um | 92 um, 20 uA | 96 um, 20 uA | at the density of the level-shift diode, so the output matches the replica |
| drain sink | 2.8/1 um NMOS | 2.8/1 um NMOS | 2x XMND |
| pass PMOS, L 0.5 um | 5 um, 25 uA | 7 um, 34 uA | V_SG near 0.6 V, so the drive node sits low enough to leave the sense device V_SD |
| sink follower | 23 um, 5 uA | none | sinks the charge that the top-plate switches give back |
| lag network on the drive node | 62 kohm, 1 pF | 25 kohm, 1 pF | sets the gain at the crossing, keeps the full gain at DC |
| output capacitor | 5 pF | 5 pF | smaller than the old 10 pF, so the loop crosses higher |

## Failures met on the way

- Without the lag network the drive node's pole and the output pole gave 28 degrees of phase margin at tt
  (bias_loop bench, schematic). A series 25 kohm and 2 pF from the drive node to vss gave 97 degrees, and the
  resistor was then raised until the margin was about 65 degrees at the worst corner.
- With 10 uA in the sense devices the buffers recovered too slowly from the plate kicks (vcm still 10 mV off after
  10 ns in the mc bench at tt). 20 uA, taken from the sink follower, halved that.
- At ff_hot the sense device has only 0.13 V of V_SD (vcm 0.827 V, drive node 0.70 V), so the vcm loop has a gain of
  4.9 there against 11 to 14 at the other corners. A 3 um pass device lowers the drive node and gives 9.1 at ff_hot,
  but only 10.8 at tt and 8.0 at ss_cold, where the pass device is already in triode with 0.2 V across it. We kept
  5 um, since the loop gain matters most at the slow corners.

## The loop bench

The loops sit inside talbit_bias, so the bias_loop bench cannot cut them. It drives an AC current into one node of a
loop at a time, which leaves the working point as it is. With the drive node driven, v_out/v_drive is the forward
ratio, and with the output driven, v_drive/v_out is the return ratio. The two-node system's determinant is one minus
their product, so T is minus that product and its zeros are the closed loop's poles, with every load of both nodes
in place. The bench runs two copies of the bias generator, one with the plates released and one with 2.6 pF of
plates through 0.2 kohm on each output, and prints the least margin of the four loops as pm_deg.

| corner | pm_deg | worst loop |
|---|---|---|
| tt | 66.3 | vcm, plates released |
| ss_hot | 68.3 | vcm, plates released |
| ss_cold | 65.3 | vcm, plates released |
| ff_hot | 80.3 | vrest, plates released |
| ff_cold | 67.9 | vcm, plates released |

The plates lower the crossing (from 51 to 37 MHz for vcm at tt) and add margin, so the released case is the worst.
