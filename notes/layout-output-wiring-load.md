# Wiring load on the amplifier outputs

The first extraction (`signoff run signoff/talbit_core.toml --only pex`, capacitance only) gave the amplifier
outputs oap, oan, obp and obn 396, 431, 340 and 290 fF of wiring, against 30 fF estimated in talbit_core.spice.
Each array has 24 switches on each output, spread over four logic rows about 100 um long, so every output runs
about 400 um of Metal3 per array. Its tracks sat among the 20 or so other tracks of each channel, and oap and oan
were 58 fF apart through neighbouring tracks. The spread between the nets came from their different neighbours.

Three changes, each checked with the same extraction:

| change | oap | oan | obp | obn | oap to oan |
|---|---|---|---|---|---|
| first cut | 396 | 431 | 340 | 290 | 58 |
| outputs on their own tracks, an empty track either side | 238 | 257 | 249 | 232 | 58 |
| order turned round from row to row | 250 | 256 | 250 | 243 | |
| A and B interleaved (oap obp oan obn), turned from row to row | 252 | 264 | 262 | 246 | 23 |

With A and B interleaved, a track's nearest neighbours are mostly outputs that move the same way, so the
differential load from coupling drops. About 33 fF of what is left is the input pair's drain bus over its own
sources, inside the device. The four outputs still carry about four times the estimate. With the amplifier of
11:23 they carry about 280 fF each, and the core bench at tt shows the settled span 10 % below the schematic's
(notes/layout-talbit-core.md).
