# Residues released too close to the start of tracking

After the vcm buffers, the extracted core's error in the CI run was 0.56 mV at tt but 4.60 mV at ss_hot and
3.09 mV at ss_cold, and almost all of it sat on the last of the 32 levels. Without the first and last levels the
same runs gave 0.52 to 0.65 mV. The last level is the only one followed by a large input step: the driver returns
from 145 mV to zero as the track-and-hold would start tracking the next sample. ck_bot fell only 120 ps, and ck_top
240 ps, before ck_trk rose, and at the slow corners the amplifiers still carried part of that step into the plates
when they were released. In the stage every sample of the sine follows such a step.

| core deck at ss_hot, schematic, one change each | interp_err_mv | span_drift_pct |
|---|---|---|
| as in the CI run | 3.61 | 0.007 |
| ck_bot 100 ps earlier | 5.45 | 0.002 |
| ck_top and ck_bot 100 ps earlier, both edges | 0.31 | 0.012 |
| the last level held to the end of the run | 0.32 | 0.020 |
| ck_top and ck_bot fall 100 ps earlier, their rising edges kept | 0.36 | 0.001 |

Moving ck_bot alone made it worse, because the bottom plates then left the amplifiers while the top plates were
still on vcm. The clock phases now end ck_top and ck_bot 100 ps sooner, so the residue is taken 340 ps and the
bottom plates leave 220 ps before tracking starts, and the bottom plates sit on the amplifiers for 1.9 ns instead of
2.0 ns. The rising edges stay where they were, so the residues still stay valid until the next hold.
