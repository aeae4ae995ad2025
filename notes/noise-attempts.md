# Noise attempts

The noise row asks for 220 uV input-referred at every corner. The plan's calculation puts the floor near 300 uV at
6 mW for this block list, and the row stays open with its best figure. Each attempt below is the noise bench
(`in_noise_uv`, an estimate) on the schematic.

| attempt | what changed | tt | ss_hot | ss_cold | ff_hot | ff_cold | run | kept |
|---|---|---|---|---|---|---|---|---|
| 1 | first cut: G 0.59, offset sink, k 0.64 | 383 | | 337 | 428 | | first whole sign-off run, README | no, replaced by 2 |
| 2 | offset from unequal loads, tails degenerated and filtered (10 pF), pair 120 um (k 0.74), G 0.585 | 363 | 402 | 321 | 403 | 320 | noise at each corner, second cut | yes, until the row below |
| 3 | G 0.601 from 360 ohm of degeneration (XRs1 and XRs2 l 35.7 um), loads as in 2 | 354 | 391 | 312 | 393 | 311 | noise at each corner, exploration copy of the bench with this amplifier | no: V_OFF 0.3125 V and \|c3 - c2/V_OFF\| 0.0353 1/V^2 at ff_cold |
| 3, kept part | XRp 154 ohm and 367 ohm of degeneration, G 0.585, for V_OFF at the crossed corners | 363 | 401 | 321 | 403 | 320 | noise at each corner, schematic with the present amplifier | yes |
| 3b | as the kept part, with the pair at 135 um (27 fingers), G 0.588, k 0.724 at tt | 361 | 399 | 319 | 401 | 319 | noise at each corner, exploration copy of the bench with this amplifier | no: see below |

The last row differs from attempt 2 by less than 1 uV at every corner (362.8, 401.5, 320.7, 402.7 and 319.8 against
363.4, 402.2, 321.2, 403.3 and 320.2 uV). It is listed because it is the amplifier now in the circuits.

Attempt 2 runs with the arrays and the track-and-hold as they stood at the time (C_H of 3.15 pF), so its hold term
is 51 uV at tt where attempt 1 had 71 uV. Its parts at tt are the amplifiers 295 uV, the array's kT/C 205 uV and the
hold capacitors 51 uV.

## Where the amplifier term comes from

The amplifier term is the output noise of one amplifier with its array, integrated from 1 kHz to 20 GHz and divided
by G (216 uV at the output, 370 uV at the input, at tt). Split by source (the noise bench at tt with every device's
spectrum written out and integrated):

| source | share of the output noise power | band where it lies |
|---|---|---|
| array switches (bottom-plate and top-plate) | 34 % | almost all above 1 GHz |
| tails, with their degeneration | 25 % | mostly 0.1 to 1 GHz |
| loads | 15 % | 0.1 to 20 GHz |
| input pair | 11 % | above 1 GHz |
| degeneration | 5 % | 0.1 to 1 GHz |
| bias generator | 5 % | below 100 MHz |
| tail gate filter | 2 % | below 100 MHz |

The array switches' share is the thermal noise of their on-resistance across the unit capacitors, seen at the
amplifier's output. It is not amplifier noise, and the same charge noise is already counted once in the array's
kT/C term, so this part of the estimate is counted twice. Without it the amplifier term at tt would be about 240 uV
and the total about 320 uV. How the estimate should treat it is a question for the bench, which was left as it is.

The parts the amplifier owns are set by headroom and power, not by sizes that are still free. The tails' noise
current is about 2qI, whatever their size, and only more degeneration lowers it, which the 53 mV margin at ss_hot
does not allow. The loads and the degeneration follow from G, steering and the tail current. A quadruple gate
filter resistor (400 kohm) moved the output noise by 0.3 % (216.2 to 215.5 uV at tt).

## Attempt 3

Less degeneration raises G, and both the amplifier term and the array's kT/C term are divided by G (the latter by
k G), while the output noise hardly changes (216.0 against 216.2 uV at tt). With 360 ohm instead of 375 ohm, G is
0.601 at tt and the estimate falls by 2.7 % at every corner, to 311 to 393 uV. The same change steers more of the
tail current at full scale and lowers V_OFF, which is (R_n - R_p) I / G. At ff_cold, the corner with the least
V_OFF and the most cubic, V_OFF fell to 0.3125 V (row at least 0.315 V) and |c3 - c2/V_OFF| rose to 0.0353 1/V^2
(row at most 0.034), so attempt 3 was not kept. With XRp lowered to 155 ohm as well, V_OFF holds (0.326 V) at
G 0.594, but the cubic stays at 0.0358 1/V^2.

Other ways were checked on the way (exploration copies of amp_dc and of the noise bench at tt). Tails twice as
wide (1920 um by 1 um) give 362.7 uV, and 364.1 uV with 40 ohm of degeneration under them. Their drain capacitance
also lowers the array attenuation k by 0.7 % through the next stage's input. Tails of 2 um length give 378.6 uV.

A wider pair (attempt 3b) turned out better than expected. Its larger gm lowers the pair's own noise and raises
G by 0.5 %, which outweighs the 2 % lower k, and it cuts the cubic: |c3 - c2/V_OFF| at ff_cold falls from 0.0332
to 0.0254 1/V^2 (predicted x_hat error 0.30 to 0.23 mV), with V_OFF at least 0.332 V at the locked corners and
0.315 V at the crossed ones. It was not kept, because its lower V_GS lifts the pair's sources: the least margin at
ss_hot falls from 53.7 to 52.0 mV, and the pair at ss_hot_bcs from 33.6 to 27.8 mV. The core bench (mc, no
mismatch) gave 6.54 mV at tt and 10.39 mV at ss_cold against 6.42 and 10.29 mV, within the start-up settling that
dominates both. The pair's margin belongs to vcm: with the driver 8 mV below vcm, a 150 um pair keeps 54.6 mV at
ss_hot and |c3 - c2/V_OFF| of 0.019 1/V^2 at ff_cold, and that linearity margin could then buy G through less
degeneration (with 353 ohm, G 0.607 and 349 uV at tt, though V_OFF at the crossed corners then needs a lower XRp
again). That takes a vcm replica that follows the pair's width, and the next stage's copy of the pair in the stage
bench, together with the amplifier.

The three attempts agree with the calculation in the plan: with G held near 0.6 by headroom at ss_hot and the cubic
at ff_cold, the amplifier and array terms cannot drop by the 40 % that 220 uV needs. The best figure is 319.8
(ff_cold) to 402.7 uV (ff_hot) with the amplifier as it is now.
