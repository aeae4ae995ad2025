# Crossed corners

The locked corners pair slow transistors with low supply and the largest passives, and fast ones with high supply
and the smallest. `make crossed` runs the block benches once at the crossings that the specification's ranges
allow, from `benches/crossed.toml`:

| corner | process | vdd | temp | rppd, cap_cmim |
|---|---|---|---|---|
| ff_hot_low | ff | 1.14 V | 85 C | bcs |
| ss_cold_bcs | ss | 1.14 V | -40 C | bcs |
| ss_hot_bcs | ss | 1.14 V | 85 C | bcs |
| ff_cold_wcs | ff | 1.26 V | -40 C | wcs |
| ff_hot_wcs | ff | 1.26 V | 85 C | wcs |
| ss_cold_high | ss | 1.26 V | -40 C | wcs |

The run was made once on the schematic, second cut, before the th and cmp benches got their kit buffers and the
th bench its 0.88 V common mode. Figures against the project's rows:

| bench, figure | ff_hot_low | ss_cold_bcs | ss_hot_bcs | ff_cold_wcs | ff_hot_wcs | ss_cold_high |
|---|---|---|---|---|---|---|
| amp_dc, headroom_mv (at least 50) | 69.1 | 57.8 | **34.9** | 150.9 | 119.1 | 129.9 |
| amp_dc, voff_v (at least 0.315) | 0.323 | 0.357 | 0.379 | **0.307** | **0.306** | 0.351 |
| amp_dc, xhat_cubic_per_v2 (at most 0.034) | 0.017 | 0.023 | 0.0014 | 0.022 | 0.018 | 0.014 |
| th, sfdr_db (at least 60) | 93.1 | 78.5 | 94.7 | 87.3 | 91.6 | 75.5 |
| startup, bias_ready_ns (at most 1000) | 665 | 404 | 401 | 194 | 779 | 78 |
| startup, bias_final_err_pct (at most 10) | 0.28 | 0.07 | 0.03 | 0.21 | 0.75 | 0.07 |
| startup, boot_ready_ns (at most 1000) | 190 | 0.11 | 65 | 0.07 | 255 | 0.09 |
| noise, in_noise_uv (at most 220) | 411 | 338 | 425 | 302 | 378 | 310 |
| cmp, delay_thr_ps | 247 | 420 | 357 | 191 | 213 | 297 |
| mc (the core bench, no mismatch), window misses | 0 | 0 | 0 | 0 | 0 | 0 |
| mc, interp_err_mv | 0.72 | 9.57 | 6.98 | 3.23 | 0.82 | 9.03 |

## What failed

Two rows that the locked corners meet fail at a crossing. Both are listed in `signoff/pending` and not yet mended:

- amp_headroom at ss_hot_bcs, 34.9 mV: slow and hot transistors with the smallest resistors. The pair is the
  device short of margin (headroom_pair_mv 34.9, tails 40.7).
- amp_offset at ff_cold_wcs and ff_hot_wcs, 0.307 and 0.306 V: fast transistors with the largest resistors, below
  the 0.315 V that the end windows need at full scale. The core bench still had no window miss there, because its
  largest level is 0.29 V. Why the offset, a resistor difference times a current from a V_GS over rppd, does not
  hold its value across the resistor corner was not traced.

The rest behaves as at the locked corners: noise, the comparator's decision time and the interpolation error fail
at every corner already.
