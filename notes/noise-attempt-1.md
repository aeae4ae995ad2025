# Noise, attempt 1: the first cut

The noise row asks for 220 uV input-referred at every corner. The plan's calculation puts the floor near 300 uV at
6 mW for this block list, and this attempt is the first of three that confirm it.

## What was built

The first cut of the stage: amplifiers with a gain G of 0.59 and their offset set by a current sink, array
attenuation k of 0.64, and the first hold capacitor. The estimate is the noise bench (`in_noise_uv`, `.noise` of the
amplifier and array path plus kT/C of every sampling capacitor) on the schematic.

## Figures

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| in_noise_uv | 383 | not run | 337 | 428 | not run |

Run: the first whole sign-off run of the first cut. Its hold term was 71 uV at tt.

## Outcome

Not kept. The offset sink is a noise source of its own, and the low k divides the array's kT/C by less. Attempt 2
replaced both.
