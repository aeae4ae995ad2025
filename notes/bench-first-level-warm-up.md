# First counted level at ss_cold

With the T/H's gates held (notes/bench-th-bootstrap-working-point.md) the stage at ss_cold on the extracted core
still gave 3.18 mV of interpolation error, all of it on the first counted level. The other levels stayed within
1.24 mV, which was the window pattern of that layout and the late level next to the middle comparator's threshold
(`signoff sim` stage, ss_cold, extracted core, two skipped conversions). The top plates start from 0.88 V while vcm is 0.945 V at ss_cold, and
the first top-plate reset kicks vcm, which has not recovered after two conversions.

A copy of the same deck with every level, the sine and the power window moved 5 ns later, and the first three
conversions skipped, gave 0.34 mV on the first level and 1.38 mV in all, the rest of it the level next to the
middle comparator's threshold (one change, same corner). The level driver (`scripts/make_levels.py`) now starts
at 15 ns, the sine at 175 ns, the decks end 5 ns later and the measure skips three conversions, which costs about
1 % of the stage's and core deck's time.

## Six conversions before the first level

With the bias generator drawn, the stage at tt gave 0.77 mV of interpolation error against 0.33 mV with its
schematic, and again nearly all of it was on the first counted level (0.77 mV there, 0.19 mV on the next and at
most 0.28 mV on any other). With the schematic the first level was also the largest, at 0.33 mV. A copy of each
stage deck at tt that also saved vcm, vrest, ibias_a and both amplifiers' tail gates showed why (one run each,
three skipped conversions). Averaged over each 5 ns period, vcm stood 1.7 mV (schematic) and 2.9 mV (drawn) above
its level at the end of the run during the first counted conversion, fell by about 0.5 and 1.5 mV by the next,
and from the third on by about 0.05 mV a conversion. vrest stood about 3 mV above its late level and then fell by
0.1 to 0.4 mV a conversion. The tail gates and ibias_a stayed within 0.4 mV of their late levels. The input
driver's common mode follows vcm, so the first level was converted while the common mode of the input and of the
top plates was still falling fast.

Every level deck now holds level 0 for six conversions before the first counted one (the levels start at 30.6 ns,
the sine at 190 ns, the stage's power window and the core deck's thermometer 15 ns later, and the measure skips
six). That costs 3 % of the stage's simulated time and 8 % of the core deck's. With the drawn bias the stage then
gave 0.22 mV at tt (0.33 mV before with the schematic bias), 0.52 mV at ff_cold (0.59) and 0.42 mV at ss_hot (0.42),
and the core deck 0.48 mV at ff_cold (`signoff sim` stage and core, one run at a time). Both buffers' slow tail is
still there. 80 ns into the run vcm and vrest still fall by about 0.03 and 0.1 mV a conversion, which the span
drift row sees.

## Sense filters tried

Before the warm-up was lengthened, two changes to the buffers' sense filters were tried on the core deck with the
drawn bias generator and three skipped conversions (`signoff sim signoff/talbit_core.toml core`, a copy of the
project, the bias generator drawn and extracted again for each). The filter resistors XRRF and XRCF at 10 kohm in
place of 50 kohm gave 0.627 mV at ff_cold and 0.203 mV at tt, against 0.549 and 0.191 mV, with more span drift
(0.37 % at ff_cold). The filter capacitors XCRF and XCCF at 6 pF in place of 2 pF gave 0.501 mV at ff_cold but
0.260 mV at tt, and the span drift stayed at 0.29 and 0.21 %. Neither removed the tail, so neither was kept.
