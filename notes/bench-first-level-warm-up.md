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
