# Selects settled too late for the B switches at ss_cold

In a short exploration run of the whole stage at ss_cold (schematic, clocks through the kit buffers, decoder in
d_cosim with its 100 ps bridges), a conversion whose comparator decided 385 ps after ck_cmp had its selects
settled only 48 ps before the bottom-plate switches closed. A select counts as settled when both the sel input
of a unit and its inverted copy selb are within 10 % of their rails, and a switch counts as closed when its
NAND output is below mid-supply. A decision 1 mV from a threshold comes about 35 ps later still, which
leaves about 13 ps.

The last 70 ps of that path were the unit's own select inverter (0.5u and 1u), which drives the B-path NAND
input, so the B switches waited for selb. The inverter is now 1.5u and 3u. The select load per unit grows by
about 3 fF, which the decoder's output cells drive easily, and the select power only flows when the code changes.

| corner, exploration run | latest comparator edge after the hold | least margin, first cut | least margin now |
|---|---|---|---|
| tt | 391 ps | 156 ps | 201 ps |
| ss_hot | 507 ps | | 157 ps |
| ss_cold | 548 ps | 48 ps | 110 ps |
| ff_cold | 355 ps | | 199 ps |
| ff_hot | 330 ps | | 232 ps |

The same runs put ck_cmp at mid-supply about 165 ps after the hold at ss_cold, so a 1 mV decision
(420 ps in the cmp bench) would come near 585 ps and leave about 73 ps at ss_cold and about 140 ps at ss_hot.
The comparator itself still misses its 250 ps at ss_cold (see the comparator note on regeneration at
ss_cold).
