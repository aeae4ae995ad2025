# Noise, attempt 2: offset from unequal loads, filtered tails

## What changed

- The offset comes from unequal loads, so it costs no current and adds no noise source.
- The tails are degenerated and their gate is filtered (10 pF).
- The pair is 120 um wide, which lifts the array attenuation k to 0.74. G is 0.585.

The arrays and the track-and-hold are as they stood then (C_H of 3.15 pF), so the hold term is 51 uV at tt.

## Figures

Noise bench (`in_noise_uv`, an estimate) on the schematic, at each corner, second cut:

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| in_noise_uv | 363 | 402 | 321 | 403 | 320 |

At tt the parts are the amplifiers 295 uV, the array's kT/C 205 uV and the hold capacitors 51 uV.

## Where the amplifier term comes from

The amplifier term is the output noise of one amplifier with its array, integrated from 1 kHz to 20 GHz and divided
by G (216 uV at the output, 370 uV at the input, at tt). The same bench at tt with every device's spectrum written
out and integrated splits it as follows.

| source | share of the output noise power | band |
|---|---|---|
| array switches (bottom-plate and top-plate) | 34 % | almost all above 1 GHz |
| tails, with their degeneration | 25 % | mostly 0.1 to 1 GHz |
| loads | 15 % | 0.1 to 20 GHz |
| input pair | 11 % | above 1 GHz |
| degeneration | 5 % | 0.1 to 1 GHz |
| bias generator | 5 % | below 100 MHz |
| tail gate filter | 2 % | below 100 MHz |

The switches' share is the thermal noise of their on-resistance across the unit capacitors. It is charge noise that
the array's kT/C term counts already, so this estimate counts it twice. Without it the amplifier term at tt would be
about 240 uV and the total about 320 uV.

The parts that the amplifier owns are set by headroom and power. The tails' noise current is about 2qI whatever their
size, and only more degeneration lowers it, which the 53 mV margin at ss_hot does not allow. The loads and the
degeneration follow from G, the steering and the tail current. A gate filter resistor four times larger (400 kohm)
moved the output noise by 0.3 % (216.2 to 215.5 uV at tt).

## Outcome

Kept, and still the amplifier of the circuits but for the degeneration change of attempt 3's kept part, which moves
the figures by less than 1 uV.
