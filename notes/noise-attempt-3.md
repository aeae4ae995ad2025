# Noise, attempt 3: more gain from less degeneration

## What changed

Less degeneration raises G, and both the amplifier term and the array's kT/C term are divided by G (the latter by
k G), while the output noise hardly changes (216.0 against 216.2 uV at tt). The degeneration went from 375 to
360 ohm (XRs1 and XRs2 at l 35.7 um), with the loads as in attempt 2, so G rose to 0.601 at tt.

## Figures

Noise bench (`in_noise_uv`, an estimate) at each corner, in an exploration copy of the bench with this amplifier:

| variant | tt | ss_hot | ss_cold | ff_hot | ff_cold | kept |
|---|---|---|---|---|---|---|
| 360 ohm, G 0.601 | 354 | 391 | 312 | 393 | 311 | no |
| XRp 154 ohm, 367 ohm, G 0.585 | 363 | 401 | 321 | 403 | 320 | yes, the schematic of the circuits |
| as above with the pair at 135 um (27 fingers), G 0.588, k 0.724 | 361 | 399 | 319 | 401 | 319 | no |

The first row is 2.7 % lower at every corner. It also steers more of the tail current at full scale and lowers
V_OFF, which is (R_n - R_p) I / G. At ff_cold, the corner with the least V_OFF and the most cubic, V_OFF fell to
0.3125 V (amp_offset asks for at least 0.315 V) and |c3 - c2/V_OFF| rose to 0.0353 1/V^2 (amp_linearity asks for at
most 0.034). With XRp lowered to 155 ohm as well, V_OFF holds (0.326 V) at G 0.594, but the cubic stays at 0.0358
1/V^2. The kept row is the step back, XRp 154 ohm and 367 ohm of degeneration, which holds V_OFF at the crossed
corners.

Tails twice as wide (1920 um by 1 um) gave 362.7 uV at tt, and 364.1 uV with 40 ohm of degeneration under them.
Their drain capacitance also lowers k by 0.7 % through the next stage's input. Tails of 2 um length gave 378.6 uV.

The wider pair of the last row lowers its own noise and raises G by 0.5 %, which outweighs the 2 % lower k, and it
cuts the cubic at ff_cold from 0.0332 to 0.0254 1/V^2. It was not kept, because its lower V_GS lifts the pair's
sources: the least margin at ss_hot falls from 53.7 to 52.0 mV, and the pair at ss_hot_bcs from 33.6 to 27.8 mV.
With the driver 8 mV below vcm, a 150 um pair keeps 54.6 mV at ss_hot, and that linearity margin could buy G through
less degeneration (353 ohm, G 0.607, 349 uV at tt). That needs a vcm replica that follows the pair's width.

## Outcome

With G held near 0.6 by headroom at ss_hot and by the cubic at ff_cold, the amplifier and array terms cannot drop by
the 40 % that 220 uV needs, which is what the plan's calculation gives. The best figure with the amplifier of the
circuits is 319.8 (ff_cold) to 402.7 uV (ff_hot), from the noise bench on the schematic.
