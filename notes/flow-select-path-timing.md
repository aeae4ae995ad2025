# The select path misses its 100 ps in the flow

The decoder went through the stock OpenROAD flow on sg13g2_stdcell (`make logic`, flow bench, routed with no
violation) and was timed at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty with a 5 % derate.
Its worst setup slack is -0.70 ns at the slow corner and -0.23 ns at the fast one, both on the path from the
thermometer to the selects.

The stage's clock phases give that path 100 ps. The thermometer is valid 0.40 ns after ck_trk falls at ss_cold,
and the selects must reach the units when ck_bot rises 0.55 ns after it, less 50 ps of skew between them. In the
routed block at the slow corner the path is an input buffer (0.18 ns), an a21oi and an or2 (0.39 ns) and an
output buffer (0.18 ns), about 0.80 ns with the input's own slew. At the fast corner the same cells take about
0.33 ns. A run with the port buffers left out (`DONT_BUFFER_PORTS=1`, outside the bench) gave -0.70 ns as well,
because the placer then buffered the long select wires instead.

The code register's paths meet with room: the thermometer reaches it 1.7 ns before the rising ck_trk at the slow
corner, and the code meets the next stage's 0.10 ns hold with 0.17 ns to spare at the fast corner.

A first run let setup repair insert buffers. It could not speed up the select path, and it hung a chain of about
twenty buffers on the thermometer's branch to the code register, which then missed its setup by 0.44 ns too.
The flow then repaired setup by sizing and swapping cells only (`SETUP_MOVE_SEQUENCE`), until the decoder below.

The constraint stayed as the clock phases set it, and flow_setup stayed open. In the transistor benches the
decoder was then a d_cosim model behind 100 ps bridges, so the stage figures assumed the 100 ps that the cells
could not give. A late select change cuts into the 1.9 ns that the bottom plates spend on the amplifiers before
ck_top falls.

## The registered decoder

The decoder then registered the decisions at ck_sel, 0.50 ns into the hold, and ck_bot rises 1.15 ns into it
(notes/decoder-select-deadline.md). The constraints gave the path from ck_sel to the selects 0.65 ns less 50 ps
of skew, with 20 fF on each select, and timing reports propagated the clock tree of ck_trk and ck_sel. The flow
run of commit 58c5c19 (flow bench, routed with no violation, no port buffers) met setup at the fast Liberty
corner with +0.03 ns and missed it at the slow one with -0.25 ns. The worst path there was ck_sel's clock tree
(0.28 ns), the register (sg13g2_dfrbpq_2, 0.38 ns) and a sg13g2_buf_8 (0.19 ns) to sel_d[3].

## Selects straight from the comparators

The comparators now hold their decisions from the strobe's fall at 0.65 ns, and the selects follow the
thermometer through one gate and the flow's buffers (notes/decoder-select-deadline.md). A decision that is still
regenerating when the strobe falls reaches the decoder's input about 0.85 ns into the hold at ss_cold with the
decoder's load (a deck with one comparator, notes/cmp-strobe-cut.md), and the selects are due when ck_bot crosses
mid-supply at the core, 1.19 to 1.21 ns after ck_trk falls at the decoder in the stage deck. That leaves the path
0.29 ns after 50 ps of skew. The constraints drive the thermometer from sg13g2_inv_2, the size of the comparators'
output inverters, and load each select with 65 fF: one unit's gates (9 fF), the drawn core's wiring (35 fF on
seld0 and 24 fF on sela4 in the extraction) and the 20 fF that the stage deck puts between the blocks. With the old
20 fF the flow put sg13g2_buf_1 on the sel_d outputs, and in the stage their edges took 0.9 ns at ss_hot.

Port buffers go on the outputs only (`BUFFER_PORTS_ARGS = -outputs`), so the comparators drive the decoder's
gates directly. With buffers on both ends the input buffer alone took 0.18 ns at the slow corner. Setup repair may
insert buffers again, since the code register's paths start at the thermometer with more than 1.5 ns to spare. Only
ck_trk has a clock tree.

The flow bench of this decoder (routed with no violation) meets setup at the fast Liberty corner with +0.11 ns and
misses it at the slow one with -0.14 ns. The worst path there goes through the output port's sg13g2_buf_2 and the
sg13g2_buf_8 that repair put after it, 0.43 ns into 65 fF. flow_setup stays open at the slow corner, whose 1.08 V
and 125 C lie outside the analog corners. On transistors at ss_hot and ss_cold the same routed netlist settles
every select 209 and 117 ps before ck_bot.

## Port buffers tried

Flow runs outside the project, each the flow bench's script on a copy of `flow/` with one setting added, gave at
the slow Liberty corner:

| setting | setup slack, slow | setup slack, fast | worst path |
|---|---|---|---|
| as committed (`-outputs`, buf_2 port buffers) | -0.136 ns | +0.113 ns | buf_2 and a repair buf_8 |
| port buffers sg13g2_buf_4 | -0.100 ns | +0.126 ns | buf_4 into 68 fF, 0.28 ns |
| port buffers sg13g2_buf_8 | -0.128 ns | +0.110 ns | the thermometer's load, then inv_8 and buf_8 |
| port buffers sg13g2_buf_16 | -0.255 ns | +0.053 ns | the thermometer's load, 0.23 ns |
| no port buffers | -0.769 ns | -0.137 ns | the thermometer driving 293 fF |
| no port buffers, at most 30 fF on the thermometer | -0.231 ns | +0.067 ns | buf_4, inv_8 and buf_16 |
| at most four loads on every net | -0.181 ns | +0.086 ns | one more buffer |
| 0.2 ns setup margin in repair | -0.136 ns | +0.113 ns | unchanged |

The selects that are the inverse of a thermometer bit share one inverter, and the flow keeps a buffer after it, so
those paths have two stages at best. None of these settings meets the slow corner, and none was taken into the
flow, since the best of them gains 36 ps and changes the select edges that the stage's transistor runs measured.
