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

Two rows that the locked corners meet failed at a crossing in that run:

- amp_headroom at ss_hot_bcs, 34.9 mV: slow and hot transistors with the smallest resistors. The pair is the
  device short of margin (headroom_pair_mv 34.9, tails 40.7).
- amp_offset at ff_cold_wcs and ff_hot_wcs, 0.307 and 0.306 V: fast transistors with the largest resistors, below
  the 0.315 V that the end windows need at full scale. The core bench still had no window miss there, because its
  largest level is 0.29 V.

The rest behaves as at the locked corners: noise, the comparator's decision time and the interpolation error fail
at every corner already.

## Why the amplifier moves with the resistor corner

Both failures have one cause. The tail current is a mirror of the bias generator's reference, the V_GS of XMV1
over an rppd, so the product of tail current and rppd follows that V_GS. XMV1 runs in moderate inversion, where its
V_GS rises by about 35 mV when the smallest rppd raises its current by 30 %. The output offset (R_n - R_p) I, the
load drop and the degeneration drop all scale with that product. From an exploration copy of amp_dc with the tail
and reference saved (schematic, second cut):

| corner | tail current | XMV1 V_GS | tail current times rppd, against the locked corner beside it | V_OFF |
|---|---|---|---|---|
| ss_hot (wcs) | 833 uA | 0.484 V | | 0.357 V |
| ss_hot_bcs | 1077 uA | 0.519 V | +5.8 % | 0.379 V |
| ff_hot (bcs) | 891 uA | 0.390 V | | 0.329 V |
| ff_hot_wcs | 681 uA | 0.357 V | -6.6 % | 0.306 V |
| ff_cold (bcs) | 927 uA | 0.414 V | | 0.322 V |
| ff_cold_wcs | 728 uA | 0.393 V | -4.0 % | 0.307 V |

## Amplifier offset, mended

V_OFF is raised by 3.5 % at the same G. XRp went from 162 to 154 ohm (l 25.9 to 24.55 um), which raises
(R_n - R_p)/(R_n + R_p), and the degeneration from 375 to 367 ohm (XRs1 and XRs2, l 37.2 to 36.4 um), which brings G
back to 0.585 at tt. Lowering XRp alone would have cost 1.4 % of G and 1.3 % of noise (368.2 against 363.4 uV at
tt). The locked corners stay met and the noise estimate falls slightly at every corner (Noise attempts,
attempt 3). The cost is linearity: |c3 - c2/V_OFF| at ff_cold goes from 0.0298 to 0.0332 1/V^2 (limit 0.034) and
amp_dc's predicted x_hat error there from 0.26 to 0.30 mV, because less degeneration steers more and a larger V_OFF
cancels less of c3. The core bench (mc, no mismatch, schematic) gave 6.42 mV at tt and 6.19 mV at ff_cold against
6.50 and 6.28 mV with the old loads in the same deck, still the start-up settling of vcm, with no window misses.

amp_dc at the crossed corners after the change (schematic):

| figure | ff_hot_low | ss_cold_bcs | ss_hot_bcs | ff_cold_wcs | ff_hot_wcs | ss_cold_high |
|---|---|---|---|---|---|---|
| headroom_mv (at least 50) | 69.7 | 56.1 | **33.6** | 151.6 | 119.8 | 130.5 |
| voff_v (at least 0.315) | 0.335 | 0.369 | 0.392 | 0.317 | 0.317 | 0.364 |
| xhat_cubic_per_v2 (at most 0.034) | 0.020 | 0.026 | 0.005 | 0.025 | 0.022 | 0.017 |

## Amplifier headroom at ss_hot_bcs, not met

The least margin at ss_hot_bcs is now 33.6 mV, on the pair (tails 41.3 mV). Against ss_hot, the tail current is
30 % higher while the loads are 18 % lower, so the low drain at x = +0.3 V sits 20 mV lower and the pair's V_DSAT
is 9 mV larger. The two margins together are 75 mV, and 100 mV are needed whatever vcm does.

An exploration copy of amp_dc at ss_hot_bcs, with XM0 widened only to set the tail current, shows what is needed:
at 1006 uA (tail current times rppd 1.6 % below its value at ss_hot) the margins are 56.6 mV (pair) and 52.0 mV
(tails), and at 1077 uA (5.4 % above) they are 33.6 and 41.3 mV. Both reach 50 mV near the ss_hot value, so the
crossing needs a reference whose current times rppd does not rise at the smallest rppd, which is a change to the
bias generator.

The amplifier alone cannot close it without losing a locked row or noise. Tails twice as wide (1920 um by 1 um)
lower their V_DSAT and give the tails 11 to 14 mV more at every corner, but leave the pair at 33.5 mV. Less load
drop or less steering at the pair lowers G, which raises the noise row, and a smaller tail current costs G V_OFF
and V_OFF at ff_hot_wcs.

## Rerun with the vcm and vrest buffers

After the bias generator got its vcm and vrest buffers, `make crossed` was run once more (schematic, the six
crossings, the loop-gain bench added).

| row or figure | result at the crossings | where worst |
|---|---|---|
| amp_headroom | 36.9 to 160 mV, missed at one crossing | ss_hot_bcs |
| amp_offset | 0.319 to 0.391 V, met | ff_cold_wcs |
| amp_linearity | 0.0023 to 0.0264 V^-2, met | ss_cold_bcs |
| bias_loop_pm | 61.2 to 79.2 degrees, met | ss_cold_high |
| bias_startup, boot_startup, bias_working_point | met | |
| th_sfdr | 89.8 to 96.1 dB, met | ff_hot_low |
| noise | 300 to 422 uV, missed as at the locked corners | ss_hot_bcs |
| cmp delay_thr_ps | 206 to 469 ps, missed at four crossings as at ss_cold | ss_cold_bcs |
| core deck interp_err_mv | 0.21 to 5.76 mV | ss_hot_bcs (5.76), ss_cold_bcs (3.22) |

The headroom at ss_hot_bcs stays listed (crossed-amp-headroom). The core deck's error at the slow corners with the
smallest passives is larger than at the locked slow corners, and was not traced further.

## Rerun with the core extracted

`make crossed` was run once more after the mismatch bench moved to the extracted core (one device a set of equal
fingers, notes/extraction-finger-devices.md) and the clocks' shorter ck_top and ck_bot, on the layout before the
unit weights were evened out and with two skipped conversions. The block benches gave the figures of the table
above to the printed digit. The core deck (mc bench, no mismatch) gave:

| crossing | ff_hot_low | ss_cold_bcs | ss_hot_bcs | ff_cold_wcs | ff_hot_wcs | ss_cold_high |
|---|---|---|---|---|---|---|
| interp_err_mv | 1.24 | 0.76 | 0.64 | 0.54 | 0.59 | 0.61 |

The 5.76 mV at ss_hot_bcs is gone, which puts it on the clock change, not on the passives. The worst is now
ff_hot_low, where the first counted level lies 1.24 mV off while the rest stay within 0.71 mV. That is the start
of the bench, which now has one conversion more before the first counted level. The rest is the step between
windows 0 and 1 of that layout (notes/layout-unit-cross-coupling.md).

The core deck was run once more at the six crossings on the layout with even unit weights and balanced top plates
(notes/layout-dummy-top-coupling.md), with three conversions before the first counted level (`signoff sim
benches/crossed.toml mc --samples 0`, extracted core):

| crossing | ff_hot_low | ss_cold_bcs | ss_hot_bcs | ff_cold_wcs | ff_hot_wcs | ss_cold_high |
|---|---|---|---|---|---|---|
| interp_err_mv | 0.43 | 0.23 | 0.35 | 0.39 | 0.44 | 0.28 |

Every crossing is within the 0.59 mV of interp_error. The block benches were not run again on this layout, which
does not touch them.
