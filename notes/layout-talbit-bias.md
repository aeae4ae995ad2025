# Bias generator layout

The bias generator (talbit_bias) is drawn by `layout/talbit_bias.py` from the kit's PCells, with the same netlist
reader and rows of devices as the core (see "Core layout", section Floorplan). Every device and size comes from
`circuits/talbit_bias.spice`. Only the placement is written into the script.

```
make layout       # build/layout/talbit_core.gds and build/layout/talbit_bias.gds
make extract      # Magic's netlists and their merged forms, build/extracted/talbit_bias.m.spice among them
signoff run signoff/talbit_core.toml --only drc,lvs,pex -j 2
```

## Floorplan

The eight rppd resistors stand whole in a column on the left, hanging below the channel of the passive row. The
Metal4 spines of the nets that join rows run left of that column, with the six ports outermost. Four transistor
rows sit right of the column, under the passive row, and their Metal3 tracks cross the column to the spines. The
passive row holds the two 1 pF caps below its channel, beside the resistors, and the two 5 pF and two 2 pF caps
above it. The whole block is 222 x 208.5 um.

| row, bottom to top | lower side | upper side |
|---|---|---|
| 1 | NMOS on vss: the nref sinks (XMRI XMCI XMRS XMCK XMND XMCB), then XMV1 XMV2 XMCN XMVD XMVK | PMOS on vdd: the pass devices XMRP and XMCP, the gp mirrors XMNP XMV3 XMV4 XMCT, the pull-up XMVU |
| 2 | tail references, B A A B | tail references, A B B A |
| 3 | XMRE, in a well on vrest | XMRD, in a well on rest_top |
| 4 | XMCE and XMCF, in a well on vcm | XMCD, in a well on cm_top |
| passive | resistors, then XCCZ and XCRZ | XCCM XCRE XCCF XCRF |

Every side with transistors has its own tap strip, tied to the side's body net. The Row helper takes that net as
`body`, and it checks each device's bulk against it. Rows whose facing wells are on one net stand 2 um apart
(NW.b, NBL.b), and those with wells on two nets 3.5 um apart (NW.b1, and NBL.c for the nBuLay of the ntap strips).

The resistors are not cut into series pieces. Each piece carries two contact heads of 70 ohm at 0.5 um width, so
XRV in two pieces would simulate 0.3 % high and move the reference current with it, and a split XRCA would move the
divider under vcm (see "Series halves raised the amplifier's resistors"). Standing whole, the 120 um XRCZ sets the
column's height, and the transistor rows fill the space beside it.

| port | drawn as |
|---|---|
| vdd vss ibias_a ibias_b vcm vrest | a labelled Metal4 spine each, at the left edge, vrest outermost |

## Matching

| structure | how it is drawn |
|---|---|
| tail references XMVTA and XMVTB | four groups of 17 fingers each, A B B A above the channel and B A A B below it, so both share one centroid in x and in y |
| gp mirrors | XMNP, XMV3, XMV4 and XMCT side by side in row 1, right under the tails |
| nref mirrors | XMRI, XMCI, XMRS, XMCK, XMND and XMCB side by side in row 1 |
| level shifts and sense devices | XMRD faces XMRE, and XMCD faces XMCE, across one channel |

G_A/G_B follows the ratio of the two tail currents, so the tails take the common centroid. The mirror devices fed
by gp share one row, and so do those fed by nref. No dummies were drawn.

The buffer nets (rest_drive cm_drive rest_gate cm_gate rest_sense cm_sense), vcm, vrest, gp, nref, ibias_a and
ibias_b get quiet tracks, with an empty track on each side.

## Results

From `signoff run signoff/talbit_core.toml --only drc,lvs,pex -j 2 -v` (signoff 1.6c) on the layout as committed:

| check | talbit_bias | talbit_core |
|---|---|---|
| drc, the kit's KLayout deck | no violation | no violation |
| lvs, Magic and netgen | 39 devices and 6 ports match | 492 devices and 42 ports match |
| pex, capacitance only | 1,077 fF of wiring (talbit_bias.wiring_fF) | 7,751 fF |
| area | 46,281 um2 (talbit_bias.area_um2) | 186,080 um2 |

`signoff run signoff/talbit_core.toml --only faults` still catches core_input_via_missing by lvs, now that
`make layout` builds both cells.

Extracted wiring of the nets that matter, in fF (build/extracted/talbit_bias.m.spice):

| net | vcm | vrest | ibias_a | ibias_b | gp | cm_drive | rest_drive | cm_sense | rest_sense |
|---|---|---|---|---|---|---|---|---|---|
| wiring | 72 | 76 | 62 | 62 | 363 | 41 | 42 | 67 | 66 |

Most of gp's wiring (271 fF) is to vdd, across the tail rows, where it only adds to the mirrors' gate filter.

The core bench at tt with both the core and the bias extracted (`signoff sim signoff/talbit_core.toml core --corner
tt`) gave an interpolation error of 0.191 mV and a span drift of 0.193 %. The same bench with the bias generator
as a schematic gave 0.187 mV and 0.192 % on the same day.

## In the benches

Every bench that holds the bias generator now simulates this extraction, in both configurations. Run with three
skipped conversions, the core bench gave 0.134 (ff_hot) to 0.549 mV (ff_cold) against 0.13 to 0.51 mV with the
schematic, and the stage at tt 0.77 mV against 0.33 mV, nearly all of it on the first counted level, where vcm had
not settled (notes/bench-first-level-warm-up.md). With six skipped conversions the CI run of commit d73d123 gave
core_interp_error of 0.150 (ff_hot) to 0.483 mV (ff_cold), 0.192 mV at tt, and the core configuration signed off
with SIGNOFF PASS. The same run gave the stage's interpolation error of 0.22 (tt) to 0.52 mV (ff_cold).

The buffers' least phase margin fell from 65.3 to 62.4 degrees at ss_cold (62.9 at tt, 76.7 at ff_hot) with the
extraction, most likely from the wiring on their drive, gate and sense nets, which no run separated. It still meets
60 degrees. Start-up and the working point moved by a few percent (630 ns at ss_cold against 618). The mismatch run
drew other values for every device, because the extraction has other instances ahead of the core
(notes/bench-mismatch-draws.md).

The core's GDS is the same as before these changes. strmxor finds no difference from the file built before them,
and built with PYTHONHASHSEED=0 it is the same byte for byte once the time stamps of its library and cells are
set aside. Two plain builds of the core are not byte for byte the same, because KLayout writes the time and the
script walks sets of net names, whose order follows Python's hash seed.

## Problems met on the way

**Metal4 area, TopMetal1 space and off-grid shapes.** The first `signoff run signoff/talbit_core.toml --only
drc,lvs` on the bias passed lvs and failed drc in three ways. A spine of a net with only one track was 0.26 x 0.3
um, under the Metal4 area of 0.144 um2 (M4.d, twice), so every spine is now at least 0.6 um long. The 36.5 um MIM
has its TopMetal1 plate 20 nm outside the MIM, where the 57 um one keeps it 150 nm inside, so the fixed 1.2 um
margin left 1.48 um to the previous cap's strap (TM1.b needs 1.64 um). The gap now grows by the plate's reach.
XMRS is 2.975 um wide, and its drain bus was centred at 1,487 nm, which put Metal1, Metal2 and Via1 off the 5 nm
grid, so the centre is now rounded down to the grid. These two changes to the Row helper leave every shape of the
core in place, because its widths all fall on the grid and its MIMs keep their plates inside. The next run passed
drc.

**A tall passive row.** The first floorplan stacked all rows under one column of spines on the right, with the
passive row on top and its resistors standing beside the 2 pF and 1 pF caps. The 120 um resistors set that row's
height and left about a third of the block empty (58,404 um2). Moving the resistors into a column beside the
transistor rows gave 44,888 um2.

**Neighbouring tracks on the buffer nets.** That second floorplan had 1,778 fF of wiring, with 116 fF between
rest_drive and rest_gate, 109 fF between cm_drive and cm_gate and 90 fF between rest_gate and rest_top. These were
neighbouring Metal3 tracks that ran the whole block's width to the spines on the right. The core bench at tt gave
0.360 mV of interpolation error against 0.187 mV with the schematic bias, and the extra error was all in the first
counted levels (0.36 and 0.32 mV at levels 0 and 1, where the schematic bias gave 0.04 and 0.00 mV). A copy of the
bench's deck that also saved vcm showed why. Averaged over each 5 ns conversion, vcm stood 2.5 and 2.0 mV above its
final value in the first two counted conversions and came within 0.4 mV of it only in the fourth. With the
schematic bias it stood 0.55 and 0.35 mV above and had settled by then.

Quiet tracks alone removed those couplings (1,495 fF in all) but gave 0.417 mV, and the buffer nets still carried
92 to 99 fF each. Putting the spines left of the resistor column, with the buffer devices first in row 1, brought
them to 39 to 48 fF, the whole block's wiring to 1,077 fF, and the bench to 0.191 mV, as in Results.
