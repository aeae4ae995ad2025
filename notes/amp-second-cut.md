# Amplifier and bias generator, second cut

The amplifier is a source-degenerated NMOS pair with one MOS tail per side, loaded by two unequal rppd resistors.
The loads set the output offset: with 0.85 mA in each tail, XRn (398 ohm) drops 0.2 V more than XRp (162 ohm), which
is G V_OFF at G = 0.585 and V_OFF = 0.34 V. The degeneration (2 x 375 ohm) steers 40 % of the tail current at full
scale. The tails are 960 um by 1 um over 30 ohm, mirrored at a ratio of 10 from XM0, whose gate reaches them through
a 100 kohm and 10 pF filter. An amplifier takes 2.10 mW at tt, and its tail reference takes another 85 uA from the
bias generator.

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

amp_dc and noise at each corner, schematic; sigma(G_A/G_B) from 60 seeds at tt (A and B with the bias generator,
DC sweep).

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| G | 0.584 | 0.587 | 0.622 | 0.559 | 0.589 |
| V_OFF, V | 0.340 | 0.357 | 0.342 | 0.329 | 0.322 |
| least drain or tail margin, mV | 99 | 53 | 74 | 109 | 144 |
| c2, 1/V | -0.0106 | -0.0154 | -0.0146 | -0.0117 | -0.0081 |
| c3, 1/V^2 | -0.041 | -0.042 | -0.064 | -0.046 | -0.055 |
| \|c3 - c2/V_OFF\|, 1/V^2 | 0.010 | 0.001 | 0.021 | 0.011 | 0.030 |
| predicted x_hat error, mV | 0.08 | 0.04 | 0.17 | 0.11 | 0.26 |
| amplifier power, mW | 2.10 | 1.91 | 1.95 | 2.25 | 2.34 |
| in_noise_uv (estimate) | 363 | 402 | 321 | 403 | 320 |
| k = 8 c_unit / c_top | 0.739 | 0.757 | 0.753 | 0.718 | 0.714 |
| vcm, V | 0.882 | 0.879 | 0.944 | 0.817 | 0.889 |
| vrest, V (output common mode at x = 0) | 0.951 (0.957) | 0.886 (0.882) | 0.875 (0.881) | 1.023 (1.034) | 1.014 (1.029) |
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
