# Talbit datasheet

Talbit is the first stage of a 10-bit, 200 MS/s interpolated pipeline ADC on IHP SG13G2 (sg13_lv MOS, rppd and
cap_cmim, 1.2 V). It samples a 0.6 Vppd differential input on a bootstrapped track-and-hold, resolves two bits with
one LSB of redundancy in three gate-weighted StrongARM comparators, and hands the next stage two residues whose zero
crossings bracket the input. The next stage interpolates between them, so the amplifiers' gain drops out when the
two amplifiers match, and the stage needs neither a high-gain op-amp nor gain calibration. The stage contains its
own bias generator. The decoder is synthesisable SystemVerilog, placed and routed on its own on sg13g2_stdcell.

The next stage reconstructs the input from the stage's code d and the residues ra and rb as

x_hat = V_OFF (-1 + d/4 + f), with f = ra / (ra - rb) clipped to 0..1.

V_OFF only scales x_hat, because the windows and codes are aligned, so the back end needs no knowledge of it beyond
the converter's overall gain.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V | analog supply and ground of the stage |
| inp, inn | in | vcm +/- 0.15 V | differential input, 0.6 Vppd full scale, from a 50 ohm source per side |
| vcm | out | 0.83 to 0.95 V over the corners | common mode of the input and of the residues, from the bias generator, which the input driver should follow |
| ck_trk | in | 0 / vdd, 40 ps edges | track (high, 1.6 ns) and hold (low, 3.4 ns) |
| ck_cmp | in | 0 / vdd | comparator strobe, high from 0.15 to 0.65 ns into the hold; a comparator that has not decided when it falls keeps its last decision |
| ck_top | in | 0 / vdd | top plates to vcm while high, through the release switches and, until about 1 ns after ck_bot rises, the hold switches; its fall samples the residues |
| ck_bot | in | 0 / vdd | bottom plates on the amplifiers while high, on vrest while low |
| t0, t1, t2 | out | 0 / vdd | the 3:1, 2:2 and 1:3 comparators to the decoder, held until the next strobe |
| sela[7:0], selb[7:0], seld[7:0] | in | 0 / vdd | from the decoder, the units of interpolators a and b and the dummies that go to amplifier A; each must be settled before ck_bot rises and hold until ck_bot falls |
| rap, ran, rbp, rbn | out | about vcm, each pair within +/- 0.12 V differential | the two differential residues, each loaded by the next stage's input pair; they appear when ck_bot falls and are settled for sampling at the end of the period, where the benches read them, 20 ps before the next hold; at the slow corners they are still settling early in that interval |

The decoder's pins:

| pin | direction | function |
|---|---|---|
| ck_trk | in | the code register loads on its rising edge |
| rst_n | in | asynchronous reset, active low, which clears the code to 0 |
| thermometer[2:0] | in | t0, t1, t2 |
| sel_a[7:0], sel_b[7:0], sel_d[7:0] | out | to the stage's sela, selb, seld, each following one comparator through one gate and a buffer |
| code[2:0] | out | the window's code d (0, 1, 3 or 4, and 2 for a bubble), registered on the rising ck_trk from the held decisions that set the selects |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.14 to 1.26 V |
| temperature | -40 to 85 C |
| process | typical, slow and fast sg13_lv MOS, with rppd and cap_cmim at their wcs and bcs corners |
| sample rate | 200 MS/s, one conversion every 5 ns |
| input | 0.6 Vppd differential about vcm, 50 ohm per side |
| clock edges | 40 ps, from kit buffers (sg13g2_buf_4, ck_cmp from sg13g2_buf_8) |
| residue load | the next stage's input pair with its degeneration and tails, one per residue |

The five corners of every figure below are tt (1.2 V, 27 C), ss_hot and ss_cold (1.14 V, 85 and -40 C, resistors
and capacitors at wcs) and ff_hot and ff_cold (1.26 V, 85 and -40 C, bcs).

## Timing

| time after ck_trk falls (ns) | event |
|---|---|
| 0.00 | the input is held |
| 0.05 | ck_top rises, the top plates go to vcm |
| 0.15 | ck_cmp rises, the comparators decide, and the selects follow each decision |
| 0.65 | ck_cmp falls, the comparators reset and their outputs hold |
| 1.15 | ck_bot rises, the bottom plates go onto the selected amplifiers; the selects are due here |
| 2.2 | the top plates' hold switches open, 0.8 to 1.5 ns after ck_bot rises over the corners; the release switches alone keep the top plates on vcm |
| 3.06 | ck_top falls, the residues are sampled |
| 3.18 | ck_bot falls, the bottom plates return to vrest and the residues appear; they settle for sampling at the end of the period, and at the slow corners they are still settling early in this interval |
| 3.40 | ck_trk rises, the decoder registers the code |

## Parameters

Every figure below comes from one whole sign-off run at the five corners, the CI run of commit 50752f6 (`bash
.ci/run` on a clean clone), which the run column names. Min and max are over the corners, and typical is tt. Where a
limit is not met, its status follows it in parentheses. The extracted core and bias generator are Magic's capacitance
extractions of the drawn amplifiers, interpolators and bias generator, simulated beside the track-and-hold and
comparators as schematics; "decoder as cells" is the flow's routed decoder simulated as kit transistors with its wires'
capacitance. The model is the real-number stage model with the parameters of block runs at the same corner.

| parameter | conditions | min | typical | max | limit | source | run |
|---|---|---|---|---|---|---|---|
| window misses | 32 held levels and 64 sine samples | 0 | 0 | 0 | 0 | extracted core and bias, decoder as cells | CI 50752f6 |
| interpolation error | 32 levels over 0.6 Vppd, input-referred after best-fit gain and offset | 0.18 mV (ss_cold) | 0.27 mV | 0.51 mV (ss_hot) | at most 0.59 mV | extracted core and bias, decoder as cells | CI 50752f6 |
| interpolation error under mismatch | mean + 3 sigma of 24 fixed seeds, tt, decisions from the three comparators |  | 0.986 mV (mean 0.445, sigma 0.180), no window miss |  | at most 1.2 mV | extracted core and bias, schematic comparators | CI 50752f6 |
| power | converting the 96.875 MHz sine at 200 MS/s, decoder included | 5.89 mW (ss_hot) | 6.55 mW | 7.31 mW (ff_cold) | at most 6.0 mW at tt (open) | extracted core and bias, decoder as cells | CI 50752f6 |
| select margin | least time by which the moving selects settle before ck_bot rises | +263 ps (ss_cold) | +484 ps | +657 ps (ff_cold) | at least 0 | extracted core and bias, decoder as cells | CI 50752f6 |
| stage sine SFDR | x_hat of 64 samples of a 96.875 MHz full-scale sine, no noise | 58.7 dB (ff_cold) | 69.3 dB | 69.3 dB (tt) | at least 60 dB (open at ff_cold) | extracted core and bias, decoder as cells | CI 50752f6 |
| stage sine SNDR | as above, no noise | 58.2 dB (ff_cold) | 64.8 dB | 64.8 dB (tt) |  | extracted core and bias, decoder as cells | CI 50752f6 |
| T/H SFDR | 96.875 MHz, 64 samples, 50 ohm source, the stage's load | 86.4 dB (tt) | 86.4 dB | 96.5 dB (ss_hot) | at least 60 dB (68 dB stretch) | schematic | CI 50752f6 |
| input-referred noise | estimate: .noise of the amplifiers' active devices, kT/C of the residues and hold capacitors, each counted once | 258 uV | 296 uV | 337 uV (ff_hot) | at most 220 uV (out of reach) | schematic amplifiers, extracted bias | CI 50752f6 |
| converter SNDR | 96.875 MHz sine, 4096 conversions with noise, ideal 8-bit back end | 54.84 dB (ff_hot) | 55.81 dB | 56.50 dB | at least 54 dB | model | CI 50752f6 |
| converter ENOB | as above | 8.82 bit | 8.98 bit | 9.09 bit |  | model | CI 50752f6 |
| model agreement | difference of interpolation errors, model against the core on transistors, 32 levels | 0.071 mV | 0.129 mV | 0.390 mV (ss_hot) | at most 0.3 mV (open at ss_hot) | model, extracted core and bias | CI 50752f6 |
| interpolation error of the core alone | 32 levels, decoder bridged | 0.21 mV | 0.27 mV | 0.47 mV (ss_hot) | at most 0.59 mV | extracted core and bias | CI 50752f6 |
| bias start-up | from the end of a 1 us supply ramp to 2 % | 270 ns | 333 ns | 630 ns (ss_cold) | at most 1000 ns | extracted bias, schematic T/H | CI 50752f6 |
| bootstrap start-up | gate drive within 2 % after the ramp | 0.078 ns | 0.097 ns | 0.123 ns | at most 1000 ns | extracted bias, schematic T/H | CI 50752f6 |
| bias working point | largest deviation after start-up | 0.04 % | 0.04 % | 0.19 % (ss_cold) | at most 10 % | extracted bias | CI 50752f6 |
| vcm and vrest buffers | least phase margin, plates released and connected | 62.4 deg (ss_cold) | 62.9 deg | 76.7 deg | at least 60 deg | extracted bias | CI 50752f6 |
| vcm |  | 0.827 V | 0.885 V | 0.945 V |  | extracted bias | CI 50752f6 |
| vrest |  | 0.872 V | 0.952 V | 1.033 V |  | extracted bias | CI 50752f6 |
| amplifier offset V_OFF | input-referred | 0.334 V (ff_cold) | 0.352 V | 0.369 V | at least 0.315 V | schematic amplifier, extracted bias | CI 50752f6 |
| amplifier gain G | differential, with 12 units of load | 0.559 | 0.585 | 0.622 |  | schematic amplifier, extracted bias | CI 50752f6 |
| amplifier headroom | least V_DS - V_DSAT of pair and tails, x over +/-0.3 V | 51.9 mV (ss_hot) | 102.6 mV | 152.0 mV | at least 50 mV | schematic amplifier, extracted bias | CI 50752f6 |
| amplifier linearity | \|c3 - c2/V_OFF\| | 0.001 V^-2 | 0.012 V^-2 | 0.033 V^-2 (ff_cold) | at most 0.034 V^-2 | schematic amplifier, extracted bias | CI 50752f6 |
| amplifier time constant | with 12 units, A | 362 ps | 449 ps | 546 ps |  | extracted core | CI 50752f6 |
| interpolator attenuation k | residue over amplifier output | 0.619 | 0.646 | 0.668 |  | extracted core | CI 50752f6 |
| span drift | change of ra - rb over the levels, less its even part | 0.028 % | 0.11 % | 0.18 % (ff_cold) | at most 0.02 % (open) | extracted core and bias, decoder as cells | CI 50752f6 |
| comparator decision | 1 mV about the 3:1 threshold, ss_cold |  | 488 ps |  | at most 250 ps (open) | schematic | CI 50752f6 |
| decoder bench | failures over 8,164 conversions with comparator offsets |  | 0 |  | 0 | RTL | CI 50752f6 |
| decoder reset | unknown output bits after reset |  | 0 |  | 0 | RTL, Icarus | CI 50752f6 |
| decoder route | detailed-route violations |  | 0 |  | 0 | routed | CI 50752f6 |
| decoder setup slack | slow and fast Liberty corner, 5 % derate | -0.14 ns (slow) |  | +0.11 ns (fast) | at least 0 (open at the slow corner) | routed | CI 50752f6 |
| decoder hold slack | as above | 0.17 ns (fast) |  | 0.52 ns (slow) | at least 0 | routed | CI 50752f6 |
| core area | both amplifiers and both interpolators |  | 188,116 um^2 |  |  | layout | CI 50752f6 |
| bias generator area | drawn on its own |  | 46,281 um^2 |  |  | layout | CI 50752f6 |

## Curves

The plots are made by `make plots` from the spec folder of the same run, and the layouts' pictures by
`make layout_png`.

The interpolation error after the best-fit line at each held level follows the amplifiers' cubic, with steps where
the window changes. The strobe's kick puts the outer comparators' switching points outward of -V_OFF/2 and
+V_OFF/2, so the end windows take four or five of the 32 levels and the middle two eleven or twelve each. At ss_hot
the lowest four levels, in window 0, read -0.51 to -0.38 mV, the largest error of the run, and the error steps by
+0.33 mV where window 3 takes over at x = +9 mV. At ff_cold the lowest level reads +0.47 mV and the highest -0.46 mV,
the bow that the core alone shows there, and at tt the highest level, which the sine's first sample follows, reads
-0.27 mV, the largest there.

![interpolation error over the levels](interp_error.png)

The stage's own x_hat of the near-Nyquist sine, without noise, at tt. With 64 samples every harmonic folds onto
one of the 32 bins shown.

![stage sine spectrum](stage_spectrum.png)

![T/H SFDR over the corners](th_sfdr.png)

Start-up at tt from a supply ramp of 1 us. The bias currents, vcm and vrest are averaged over each clock period,
and the bootstrapped switch's gate drive is read just before each hold.

![start-up](startup.png)

The drawn core. A and its array a are on the left and their mirror image B and b on the right, with the amplifiers
at the bottom, the shared clock block on the axis and each array's switch rows and common-centroid capacitors above
it.

![core layout](talbit_core_layout.png)

The drawn bias generator, with its resistors in a column on the left beside the Metal4 spines, four transistor rows
to their right (the two tail references in the second row from the bottom) and the decoupling capacitors above.

![bias generator layout](talbit_bias_layout.png)

The model's ENOB over the first Nyquist zone at tt, from `make enob` run on commit 589d4ac (`notes/model-enob.md`),
with the parameters of the block runs of the extracted core. Each point converts 2048 samples with noise, which alone moves the SNDR by about 0.1 dB.

| input (MHz) | SNDR (dB) | ENOB (bit) |
|---|---|---|
| 3.125 | 56.25 | 9.05 |
| 9.375 | 56.28 | 9.06 |
| 15.625 | 56.05 | 9.02 |
| 21.875 | 56.27 | 9.05 |
| 28.125 | 56.06 | 9.02 |
| 34.375 | 56.21 | 9.04 |
| 40.625 | 56.40 | 9.08 |
| 46.875 | 56.09 | 9.03 |
| 53.125 | 56.21 | 9.04 |
| 59.375 | 56.13 | 9.03 |
| 65.625 | 56.27 | 9.05 |
| 71.875 | 56.03 | 9.02 |
| 78.125 | 56.11 | 9.03 |
| 84.375 | 56.05 | 9.02 |
| 90.625 | 56.33 | 9.06 |
| 96.875 | 56.10 | 9.03 |

## Open items

Each of these stands in the project's list of open items with its reason, and none is hidden by a changed limit.

| item | best figure | limit | what limits it |
|---|---|---|---|
| stage sine SFDR at ff_cold | 58.7 dB | 60 dB | mostly the amplifiers' cubic, which is largest at ff_cold (\|c3 - c2/V_OFF\| of 0.033 V^-2 in the DC sweep); the selects settle 657 ps before ck_bot there |
| comparator decision at ss_cold | 488 ps for 1 mV | 250 ps | the latch regenerates near weak inversion at 1.14 V and -40 C; three recorded attempts |
| decoder setup slack at the slow corner | -0.14 ns | 0 | two buffers into the select's 65 fF take 0.43 ns at 1.08 V and 125 C against 0.29 ns; on transistors every select settles before ck_bot |
| power at tt | 6.55 mW | 6.0 mW | 0.22 mW of the drawn core's wiring, mostly the arrays' clock nets, the decoder's cells, and the top plates' hold switches with their phase |
| input-referred noise | 337 uV at ff_hot | 220 uV | out of reach at 6 mW: the amplifiers' active devices and the residues' kT/C divided by k G of about 0.38; three recorded attempts |
| span drift | 0.18 % | 0.02 % | vcm and vrest still settle through the run; not traced further on the drawn core |
| model agreement at ss_hot | 0.390 mV | 0.3 mV | the amplifiers settle after the bottom plates connect by an amount that depends on the window, which the model does not carry |
| amplifier headroom at the crossed corner ss_hot_bcs | 36.9 mV | 50 mV | tail current times rppd follows the reference's V_GS; outside the locked corners |

The noise estimate is an estimate: ngspice has no periodic noise analysis, so it adds `.noise` of the amplifiers'
active devices to the kT/C of every sampling capacitor, each source counted once. With that noise the model's SNDR
still meets 54 dB at every corner, with 0.84 dB to spare at ff_hot.
