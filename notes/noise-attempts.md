# Noise attempts

The noise row asks for 220 uV input-referred at every corner. The plan's calculation puts the floor near 300 uV at
6 mW for this block list, and the row stays open with its best figure. Each attempt below is the noise bench
(`in_noise_uv`, an estimate) on the schematic.

| attempt | what changed | tt | ss_hot | ss_cold | ff_hot | ff_cold | run |
|---|---|---|---|---|---|---|---|
| 1 | first cut: G 0.59, offset sink, k 0.64 | 383 | | 337 | 428 | | first whole sign-off run, README |
| 2 | offset from unequal loads, tails degenerated and filtered (10 pF), pair 120 um (k 0.74), G 0.585 | 363 | 402 | 321 | 403 | 320 | noise at each corner, second cut |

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
filter resistor (400 kohm) moved the output noise by 0.3 % (216.2 to 215.5 uV at tt), and raising G to 0.60 with
360 ohm of degeneration would gain about 3 % while leaving V_OFF at ff_cold at 0.316 V and |c3 - c2/V_OFF| at
0.033 1/V^2. Neither was kept, and no third attempt was made.
