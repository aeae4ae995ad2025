# Amplifier and bias generator, second cut

The amplifier is a source-degenerated NMOS pair with one MOS tail per side, loaded by two unequal rppd resistors.
The loads set the output offset: with 0.87 mA in each tail, XRn (398 ohm) drops 0.21 V more than XRp (154 ohm),
which is G V_OFF at G = 0.585 and V_OFF = 0.35 V. The degeneration (2 x 367 ohm) steers 41 % of the tail current at
full scale. XRp and the degeneration were 162 and 375 ohm until the crossed corners showed V_OFF below 0.315 V with
fast transistors and the largest rppd (Crossed corners, "Amplifier offset, mended"). The tails are 960 um by 1 um
over 30 ohm, mirrored at a ratio of 10 from XM0, whose gate reaches them through a 100 kohm and 10 pF filter. An
amplifier takes 2.10 mW at tt, and its tail reference takes another 85 uA from the bias generator.

The bias generator makes everything from one V_GS over R reference of 10 uA with its own start-up: the two tail
references (85 uA), vrest and vcm. vrest is a replica of the output common mode (a resistor of 40 R_avg at a
fortieth of the tail current) under a PMOS follower. vcm is a replica of the pair's V_GS standing on 0.405 vrest,
also under a PMOS follower (notes/bias-vcm-tracking.md). Both followers give about 2 kohm, with 10 pF each. The
generator takes 0.36 mW at tt.

## Ports

| cell | ports |
|---|---|
| talbit_amp | vdd vss inp inn outp outn ibias |
| talbit_bias | vdd vss ibias_a ibias_b vcm vrest |

## Results

amp_dc and noise at each corner with the present loads, schematic; sigma(G_A/G_B) from 60 seeds at tt (A and B
with the bias generator, DC sweep) with the loads of 162 and 398 ohm.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| G | 0.585 | 0.587 | 0.622 | 0.559 | 0.589 |
| V_OFF, V | 0.352 | 0.369 | 0.354 | 0.341 | 0.333 |
| least drain or tail margin, mV | 100 | 54 | 73 | 110 | 145 |
| c2, 1/V | -0.0107 | -0.0157 | -0.0148 | -0.0119 | -0.0081 |
| c3, 1/V^2 | -0.043 | -0.044 | -0.066 | -0.049 | -0.058 |
| \|c3 - c2/V_OFF\|, 1/V^2 | 0.012 | 0.001 | 0.024 | 0.014 | 0.033 |
| predicted x_hat error, mV | 0.10 | 0.02 | 0.20 | 0.14 | 0.30 |
| dV_OFF/dV_CM, V/V | 0.163 | 0.189 | 0.169 | 0.151 | 0.148 |
| amplifier power, mW | 2.10 | 1.90 | 1.95 | 2.25 | 2.34 |
| in_noise_uv (estimate) | 363 | 401 | 321 | 403 | 320 |
| k = 8 c_unit / c_top | 0.738 | 0.757 | 0.753 | 0.718 | 0.713 |
| vcm, V | 0.882 | 0.879 | 0.944 | 0.817 | 0.889 |
| vrest, V (output common mode at x = 0) | 0.951 (0.960) | 0.886 (0.886) | 0.875 (0.885) | 1.023 (1.038) | 1.014 (1.033) |
| bias generator power, mW | 0.36 | 0.33 | 0.35 | 0.37 | 0.40 |

sigma(G_A/G_B) is 0.133 % (notes/amp-gain-match.md). The generator's power and the followers' output resistance
come from an operating point and an AC current of the generator alone with two tail references as its load
(1.8 kohm at vcm and 2.2 kohm at vrest at tt, 1.4 to 2.9 kohm over the corners).

In the core bench at tt (schematic, codes from the bench, one run) the stage made no window misses, with an
interpolation error of 0.67 mV and a span drift of 0.29 %. The span's odd part in x peaks at 0.15 % near
x = V_OFF/2 and is back to 0.01 % at the ends, so most of that figure is a level-dependent difference between A
and B rather than a drift in time. Trimming vrest up by 5 mV to the output common mode made it 0.82 mV and 0.33 %,
and was undone.

The input pair of 120 um is a compromise. A pair of 100 um would bring k to about 0.75, but its c3 at the cold
corners pushes |c3 - c2/V_OFF| to 0.047 1/V^2 (exploration deck, ss_cold and ff_cold). The cold corners, with their
larger gm, set the linearity limit, and ss_hot, where the margins add up to only 110 mV, sets the headroom limit.
