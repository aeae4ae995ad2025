# Clock tracks far from their gates

The stage bench at tt on the extracted core drew 6.16 mW against the 6.0 mW limit (5.94 mW on the schematic). Of
the nets that toggle every conversion, the extraction gave connect 310 fF of wiring, rest_gate 240 fF, cktopb
94 fF and cktop 74 fF, with 48 fF between connect and rest_gate alone.

In every logic row of an array the quiet nets (the amplifier outputs, vrest, vcm and the array clocks) took the
tracks next to the lower, NMOS row, each with an empty track on either side. rest_gate, cktopb, vrest and the
four amplifier outputs reach only PMOS, in the upper row, so each of their jumpers crossed the whole channel
(about 20 tracks) and every track in it.

## Fix

`Row.finish` takes a second list of quiet nets that go last, next to the upper row, and the array puts there
every quiet net that meets only the upper row in that row. The outputs stay interleaved A and B, in an order
turned round from row to row. No device moved, and the amplifier and the clock block keep their own track order.

| net | first cut (fF) | upper tracks (fF) |
|---|---|---|
| connect | 310 | 294 |
| rest_gate | 240 | 172 |
| cktopb | 94 | 83 |
| cktop | 74 | 74 |
| vrest | 234 | 177 |
| oap, oan, obp, obn | 285, 291, 290, 271 | 264, 265, 261, 251 |

connect and rest_gate now share 7.6 fF instead of 48 fF, and that is most of what the four clock nets lost. The
two switch largely together, so their shared capacitance drew little charge, and connect gained 25 fF to vdd and
vss at the same time. The stage bench at tt on the extracted core draws 6.157 mW with this layout and with the
one before (both runs with the T/H's gates held at the working point, notes/bench-th-bootstrap-working-point.md). Even with no wiring at all the four clock nets would save at most about 0.18 mW, barely the
0.16 mW by which the stage is over, and their wiring cannot go to zero, so the power has to come from the
circuits.

## What the amplifier outputs still carry

oap carries 264 fF: 51 fF to vss, 41 fF to obp and 39 fF to oan on the neighbouring output tracks, 76 fF to the
arrays' own nets (gates, selects and bottom plates whose jumpers cross the output tracks), 21 fF inside the
amplifier (mostly the drain bus over its sources) and 20 fF to vrest. The track runs the width of four logic
rows in each array, because every unit has a switch on every output, so the length stays. The 80 fF to the
neighbouring outputs could be roughly halved with two empty tracks between outputs instead of one, for about
1.5 um more channel in each row. Note that oap and oan move in opposite directions, so their shared 39 fF loads the
differential settling twice over.

The mirrored outputs of A and B are not loaded alike: oap (A's outp) carries 264 fF and obn (B's outp) 251 fF,
with 17 fF more to vss on oap and 10 fF more to the other outputs on obn. Most of it is in the centre channel,
where the oap spine stands next to the vss spine and the obn spine between oan and obp, and every track that
reaches a spine crosses the spines before it. Reversing the output order in the logic rows of the arrays left
the totals within 1 fF. Two other spine orders were extracted and not kept:

| centre channel order | oap | oan | obp | obn |
|---|---|---|---|---|
| vcm vrest vdd (clocks) vss oap oan obn obp, as drawn | 264 | 265 | 261 | 251 |
| (clocks) vdd oap oan obp obn vrest vcm vss (clocks), centred on the axis | 261 | 264 | 270 | 246 |
| vcm vrest vdd oap oan obp obn vss (clocks) | 261 | 264 | 270 | 252 |

An order that balances the outputs needs the spines and the tracks crossing them to be mirror images about the
axis, which this channel of fourteen different nets does not allow as it stands.
