# Core layout

The core (talbit_core) is drawn by one KLayout Python script, `layout/talbit_core.py`, from the kit's PCells
(SG13_dev nmos, pmos, rppd, cmim, and ntap1 and ptap1 for the taps). Its helper `layout/talbit_rows.py` reads the
netlists and draws rows of devices. The script takes every device, size and connection from
`circuits/talbit_core.spice`, `circuits/talbit_amp.spice` and `circuits/talbit_cdac.spice`, so it follows the
netlists when they change. Only the placement rules are written into it: which row a device goes to, the
interdigitation of the amplifier's loads and degeneration, and the capacitor grid.

```
make layout       # build/layout/talbit_core.gds, about 6 s
make extract      # build/extracted/talbit_core.spice, about 10 s
make layout_png   # doc/talbit_core_layout.png
signoff run signoff/talbit_core.toml --only drc,lvs,pex,faults    # about 1 min
```

## Floorplan

A and B are mirror images about the vertical axis x = 0: amplifier A and array a on the left, amplifier B and
array b on the right. Between them runs a 22 um channel of Metal4 spines for the nets that the blocks share
(vcm vrest vdd rest_gate connect cktop cktopb topholdb vss oap oan obn obp, supplies standing between the quiet levels,
the clocks and the amplifier outputs). The clock block that serves both arrays (talbit_cdac_clocks) sits on the
axis between the amplifiers and the arrays, so its outputs reach both arrays over the same spines.

| block | place | size (um) |
|---|---|---|
| amplifier, one of two, in three rows | bottom, from x = 11 outwards | 193 x 202 |
| input buses hp and hn | under both amplifiers | |
| clock block | on the axis, above the amplifiers | 50 x 26 |
| array, one of two: five rows of switch logic, the bottom-plate jogs, the capacitors | above the clock block | 106 x 209 |
| whole core | | 408 x 450 (183,630 um2) |

Every block is built from the same row. A row of devices faces a channel of horizontal Metal3 tracks, one track
a net. Every device port drops on a vertical Metal2 jumper to its track, so the wiring is straight and visible in
the script: gate on a poly bar and contact beside the device, drain on a Metal2 bus over the fingers, source on a
Metal1 bus below them. Jumpers of the upper row sit on a 1 um grid and those of the lower row half a pitch off,
so the two never meet. Nets that leave a row reach the block edge on their track. Metal4 carries them between
rows and blocks, Metal5 jogs the bottom-plate nets over to their capacitors, and TopMetal1 joins the top plates.
PMOS sit in an upper row inside an NWell with an ntap strip, NMOS in a lower row with a ptap strip.

The amplifier's first row holds the input pair and the tail reference, so the input stubs drop straight to the
buses underneath. The tails (120 fingers each) are cut into groups of 30 fingers and spread over rows 2 and 3.
The resistors and MIMs sit above the transistors, the 10 pF filter MIM as four 40 um squares (the kit allows
5625 um2 per MIM) and the 190 um filter resistor as four pieces in series.

In an array, rows 1 to 4 hold three units each (U0 to U7, then D0 to D3), and row 5, next to the capacitors, the
top-plate switches.

## Matching

| structure | how it is drawn |
|---|---|
| mirror axis | B is A mirrored about x = 0, cells and wiring alike; only the port names differ |
| amplifier loads | XRp and XRn each split into two parallel slices of half the width, placed Rp Rn Rp Rn |
| degeneration | XRs1 and XRs2 the same way, Rs1 Rs2 Rs1 Rs2 |
| tails | XM3 and XM4 in four groups each, A B B A in row 2 and B A A B in row 3 |
| capacitor grid | twelve columns Dp Dp P N N P P N N P Dn Dn, rows 1 and 2 hold the 24 units |
| common centroid | the P and N columns share their centroid; unit k takes a P column and the N column beside it, and units 2j and 2j+1 sit on opposite sides of the middle, so each pair of consecutive units is centred |
| dummy ring | rows 0 and 3 are 24 extra MIMs whose plates are joined through a TopVia1 (LVS drops them); with D0 to D3 in the outer columns they ring the units |
| top-plate straps | every column's TopMetal1 strap runs down the middle of the column through both dummy rows; both bottom-plate lines of a unit sit on one side of it (notes/layout-unit-cross-coupling.md) |
| outer top-plate paths | the outp riser and crossing and the outn descender on the outer side have dead-end mirror images on the inner side (notes/layout-dummy-top-coupling.md) |

Parallel slices keep a resistor's value exactly, contact heads included (notes/layout-split-resistor-heads.md).
The amplifier outputs get their own tracks in every logic row with an empty track on each side, interleaved A
and B (oap obp oan obn) and in turned order from row to row; vrest, vcm and the array clocks get empty
neighbours too (notes/layout-output-wiring-load.md).

## Results

From `signoff run signoff/talbit_core.toml --only drc,lvs,pex,faults` (signoff 1.6c) on the netlists of 11:55:

| check | result |
|---|---|
| drc, the kit's KLayout deck | 0 violations |
| lvs, Magic and netgen | 492 devices and 42 ports match |
| pex, capacitance only | 7,758 fF of wiring over all nets (figure talbit_core.wiring_fF) |
| area | 183,630 um2 (figure talbit_core.area_um2) |
| fault core_input_via_missing | caught by lvs |

The match needs the estimated wire loads out of the netlists. Those of talbit_core.spice and the four in
talbit_cdac_clocks (Cw_cktop, Cw_cktopb, Cw_rest_gate, Cw_connect) are deleted, since the extraction replaces them.
The whole CI run on commit 929cf6c gives the same result on the project's own netlists: drc with no violation, lvs
with 492 devices and 42 ports, and the fault caught by lvs.

Extracted wiring of the nets that matter, in fF (build/extracted/talbit_core.spice):

| net | oap | oan | obp | obn | rap | ran | rbp | rbn | hp | hn | vcm | vrest |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| wiring | 285 | 291 | 290 | 272 | 67 | 67 | 67 | 67 | 50 | 50 | 118 | 234 |

The amplifier outputs carry about 280 fF each against the 60 fF that the schematic estimated, most of it in the
four tracks that run through every logic row. Each unit's bottom plate also sees 1.4 to 2.0 fF of wiring to its
own top-plate net on top of its 55 fF, which moves the units' weights by up to 1 %.

The core bench at tt on this extraction (`signoff sim signoff/talbit_core.toml core --corner tt`, netlists of
11:47, estimated wire loads taken out) gave an interpolation error of 11.5 mV with a span drift of 6.1 %, against
2.0 mV and 0.06 % for the same netlists as schematics. The span ra - rb, read once every four conversions, shows why:

| run | span over the 32 conversions (mV) |
|---|---|
| schematic | -145 -144 -144 -144 -144 -144 -144 -144 |
| extracted | -120 -124 -126 -128 -129 -130 -130 -129 |
| extracted devices, wiring capacitors removed | -135 -139 -142 -144 -144 -145 -145 -145 |

Both extracted runs settle during the counted conversions, with or without wiring, so the drift comes from where
the transient starts and not from the wiring: the schematic's operating point needs true gmin stepping and the
extracted one converges by dynamic gmin stepping, to a point the slow bias nodes then leave. A settling time
before the first counted conversion, or initial conditions on the bias nodes, would show how much of the error
is left. The wiring itself
lowers the settled span by about 10 % (-130 against -145 mV), which is the extra load on the amplifier outputs.
The extracted deck holds 1,331 MOS instances, one a finger, and took 647 s of CPU against 240 s for the schematic.
The benches now hold the top plates at 0.88 V while the working point is found, and the same CI run gave 0.63
(ff_hot) to 11.2 mV (ss_cold), 5.08 mV at tt, for core_interp_error on the extracted core. The start-up of vcm is
still in those figures (notes/bench-working-point-shunt.md).

## The layout now

The unit weights, the top plates' totals and their coupling to the dummies' top plates were evened out after
these figures (notes/layout-unit-cross-coupling.md, notes/layout-dummy-top-coupling.md), and the array clocks
moved to the tracks next to their gates (notes/layout-clock-track-order.md). The CI run of commit 76443a8 gives
DRC with no violation, LVS with 492 devices and 42 ports, 7,751 fF of wiring and 186,075 um2, and
core_interp_error of 0.14 (ff_hot) to 0.50 mV (ss_hot), 0.19 mV at tt, on the extracted core with the bias
generator as a schematic. The tables above stay as they were measured.

## Fault

`tests/cases/faults/core_input_via_missing.patch` leaves out the Via3 that lands each amplifier's input stub on
the hp or hn bus. `make layout` rebuilds the GDS, and lvs catches it: "port hp lacks 2 sg13_lv_nmos gate".
