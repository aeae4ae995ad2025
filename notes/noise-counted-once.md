# Noise estimate counted the switches and the loads twice

The noise estimate adds three terms at the input: each amplifier's output noise over G, each residue's kT/C over
k G, and the hold capacitors' kT/C. Until now the amplifier term was the whole `.noise` integral at the amplifier
output with its array load, so it held the thermal noise of the array switches and of the load resistors. Both sit
in the loop that the top plates sample. By equipartition the charge frozen on a top plate carries kT/C from every
resistor in that loop, whatever its value, so the residue's kT/C term already counts them. The estimate counted
that noise a second time.

## Fix

The noise bench now keeps every device's spectrum (`.noise` with a summary interval of 1), writes the spectra to
`noise.raw`, and the measurement integrates them device by device from 1 kHz to 20 GHz. The amplifier term keeps
only the amplifier's own devices: the pair, the tails and their degeneration, the source degeneration, the tail
gate filter and the bias generator. The loads and the array go into the residue's kT/C, and the next stage's
input stays out, since it is the next stage's own noise. The devices' powers must add up to ngspice's total
within 0.1 %, and the integral must agree with ngspice's own within 2 %, or the bench fails.

Two ngspice 45 facts were checked first, on a 398 ohm rppd with 1 pF to ground at 85 C:
- rppd (R3_CMC through OSDI) makes thermal noise. Its density at 1 kHz was 2.820 nV/rtHz against 2.813 for 4kTR
  at 400 ohm, and the integral was 68.4 uV against kT/C of 70.3 uV for 1 pF (the resistor's own capacitance adds
  a few percent).
- Per-device results need the summary interval (`noise v(out) src dec 20 1k 20G 1`). Each device then gets a
  density `onoise_DEVICE` and one per noise source (`onoise_DEVICE_SOURCE`, PSP writes its flicker source twice).
  In the integrated plot the total of an OSDI device is wrong: 192 uV for the pair device XM1 whose sources add up
  to 54.6 uV, and 196 uV for XRp whose sources add up to 61.3 uV. The measurement therefore integrates the
  densities itself.

## Split at tt

Noise bench on the schematic, output noise of one amplifier with its 12 units, 1 kHz to 20 GHz:

| source | rms at the output (uV) | share of the power |
|---|---|---|
| pair, tails, degeneration, gate filter, bias generator | 150.0 | 49 % |
| array switches and clock block | 126.9 | 35 % |
| loads | 84.4 | 16 % |
| next stage's input | 10.0 | 0.2 % |
| all | 214.1 | |

This matches the split of the second attempt (`notes/noise-attempt-2.md`), where the switches took 34 % and the
loads 15 %.

## Figures

Noise bench (`in_noise_uv`, an estimate) on the schematic, before and after, with the parts of the new estimate at
the input. Each run took 4 to 5 s of CPU time.

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| before (uV) | 361.0 | 399.5 | 318.1 | 401.8 | 317.9 |
| counted once (uV) | 294.8 | 313.5 | 256.5 | 335.6 | 271.4 |
| amplifiers, active devices | 204.9 | 225.9 | 195.0 | 214.9 | 185.1 |
| residues' kT/C | 205.6 | 210.7 | 160.9 | 250.9 | 192.6 |
| hold capacitors' kT/C | 51.3 | 53.5 | 43.2 | 59.0 | 47.6 |
| amp_active_out_uv | 150.0 | 166.1 | 151.9 | 150.3 | 136.5 |
| residue_ktc_uv | 117.0 | 123.4 | 99.3 | 132.6 | 106.7 |

The worst corner is still ff_hot, at 335.6 uV against the 220 uV of the noise row, which stays open and out of
reach. The fast corners' smaller unit capacitors make the residue term the larger one there.

The stage model takes the same split from `scripts/model_params.py`, which runs `.noise` on the extracted core and
sorts its devices by the nets they touch (`notes/model-parameters.md`).
