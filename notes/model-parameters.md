# Stage model parameters from block runs

The real-number model of the stage takes its amplifiers, arrays, noise and comparator offsets from block runs at
the same corner. `scripts/model_params.py` makes them. The `model` and `agree` command benches run it first, so it
simulates the extracted core through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, with the bias generator, the
track-and-hold and the comparators as schematics, and writes `model_params.json` in the run folder. Both benches
print every parameter (`signoff sim signoff/talbit.toml model --corner X`). The figures below were taken while the
script also stood as a bench of its own, `model_params`, which had no row and was dropped to save CI time.

## What is run

Two decks, each one ngspice run on one thread.

| parameter | run | how |
|---|---|---|
| amp_a, amp_b (a0 to a3), v_off_a, v_off_b | DC sweep of x from -0.45 to 0.45 V in 5 mV steps, core and bias generator, plates connected, each amplifier on 12 units (window 0) | least-squares cubic over x = -0.3 to 0.3 V; zero crossings interpolated |
| tau_a_ps, tau_b_ps | AC run at x = 0 with the same load | 1/(2 pi f3db) of each differential output |
| k_a, k_b, residue_gain_a | transient: top plates released, x stepped by 20 mV, bottom plates back to vrest | ratio of the released top plates' step to the amplifiers' step |
| residue_ktc_uv, hold_in_uv | same transient: 5 fC into each released top plate (out of the negative one), 20 fC into a hold capacitor | C from the charge over the step, then 2kT/C |
| amp_active_out_uv | `.noise` at each amplifier's output, 1 kHz to 20 GHz | every device's spectrum integrated, the core's devices sorted by the nets they touch |
| cmp_offset_mv, cmp_hysteresis_mv | talbit_cmp at 3:1, 2:2 and 1:3, three on each set of outputs as in the stage | bisection in x, 10 steps over 120 mV, after a real decision on the other side |

The comparators are driven by the amplifier outputs that the DC sweep found (a B-source table against x for each
output), behind the drain loads (154 and 398 ohm) and 15 fF of wiring. Each strobe follows the stage's timing,
rising at 0.15 ns and falling at 2.8 ns. The first strobe of each run decides an input 100 mV beyond the trial
level, and the second one takes the trial level. The bisection runs six searches at once: each comparator after a
low and after a high decision, each on its own set of three comparators. The offset is given in the model's
convention, so that (wa A + wb B)/4 + offset > 0 switches exactly where the circuit does. It is the mean over the
two previous decisions, and the hysteresis is half their difference.

## Parameters

`model_params` bench on the extracted core, one run a corner.

| parameter | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| a0 of A (V) | 0.2055 | 0.2166 | 0.2197 | 0.1910 | 0.1962 |
| a1 of A | 0.5845 | 0.5872 | 0.6221 | 0.5587 | 0.5890 |
| a2 of A (1/V) | -0.00627 | -0.00915 | -0.00927 | -0.00666 | -0.00486 |
| a3 of A (1/V^2) | -0.02505 | -0.02541 | -0.04128 | -0.02670 | -0.03391 |
| v_off_a = v_off_b (V) | 0.3522 | 0.3686 | 0.3542 | 0.3424 | 0.3343 |
| tau_a_ps | 406 | 499 | 487 | 333 | 322 |
| tau_b_ps | 390 | 482 | 470 | 318 | 305 |
| k_a | 0.6533 | 0.6767 | 0.6737 | 0.6308 | 0.6265 |
| k_b | 0.6525 | 0.6741 | 0.6712 | 0.6306 | 0.6264 |
| residue_gain_a | -0.6532 | -0.6752 | -0.6724 | -0.6311 | -0.6270 |
| hold_in_uv | 51.3 | 53.5 | 43.2 | 59.0 | 47.6 |
| amp_active_out_uv | 121.3 | 131.1 | 121.4 | 121.2 | 111.7 |
| residue_ktc_uv | 108.4 | 115.1 | 92.7 | 122.3 | 98.4 |
| in_noise_estimate_uv | 276.4 | 288.1 | 233.1 | 320.5 | 257.0 |
| cmp_offset_mv, 3:1 | -1.90 | 1.62 | 6.44 | -5.26 | -4.28 |
| cmp_offset_mv, 2:2 | -0.31 | -0.21 | -0.18 | -0.20 | -0.48 |
| cmp_offset_mv, 1:3 | 1.25 | -2.04 | -6.80 | 4.97 | 3.52 |
| cmp_hysteresis_mv, 3:1 | 9.84 | 5.29 | 4.50 | 16.93 | 16.55 |
| cmp_hysteresis_mv, 2:2 | 9.18 | 4.92 | 4.23 | 15.94 | 15.56 |
| cmp_hysteresis_mv, 1:3 | 9.88 | 5.29 | 4.50 | 16.89 | 16.62 |

B is A's mirror image in the layout, so its extracted netlist gives the same curve with a0 and a2 of opposite
sign to the last digit. The residue comes out as -k times the amplifier output it held, and the model gives it
the same sign, although f = ra/(ra - rb) does not see it.

The extracted amplifier agrees with the amp_dc bench on the schematic at every corner (c2 = a2/a1, c3 = a3/a1):

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| G, amp_dc on the schematic | 0.5845 | 0.5872 | 0.6221 | 0.5587 | 0.5890 |
| G, here | 0.5845 | 0.5872 | 0.6221 | 0.5587 | 0.5890 |
| c2 (1/V), amp_dc | -0.0107 | -0.0156 | -0.0149 | -0.0118 | -0.0083 |
| c2 (1/V), here | -0.0107 | -0.0156 | -0.0149 | -0.0119 | -0.0083 |
| c3 (1/V^2), amp_dc | -0.0428 | -0.0433 | -0.0664 | -0.0478 | -0.0575 |
| c3 (1/V^2), here | -0.0429 | -0.0433 | -0.0664 | -0.0478 | -0.0576 |
| V_OFF (V), amp_dc | 0.3523 | 0.3688 | 0.3543 | 0.3426 | 0.3345 |
| V_OFF (V), here | 0.3522 | 0.3686 | 0.3542 | 0.3424 | 0.3343 |

## Against the noise bench

The noise bench simulates one amplifier on the schematic with its 12 units in one array and no comparator load.
The extracted core is slower and quieter. At tt its output pole gives 406 ps against 306 ps, its active output noise
is 121 uV against 150 uV, and its k is 0.653 against 0.738. The same script on the schematic core (`--schematic`,
tt, 54 s) gave 340 ps, 143 uV and k 0.731, so the layout lowers k by 11 %. It adds about 94 fF to each top plate
(705 fF differential against 611 fF). In the sum, the extracted estimate (`in_noise_estimate_uv`, 276 uV at tt and
321 uV at ff_hot) lies 5 % below the noise bench's (295 and 336 uV), which stays the figure of the noise row.

## Comparators

A real previous decision moves each threshold by far more than the cmp bench's hysteresis shows. That bench starts
two banks from opposite output states (.ic) and finds 4.1 mV of weighted input at tt and 8 to 9 mV at the fast
corners. Here, with a decision taken one strobe earlier, the switching point moves by twice 9.8 mV at tt and
twice 16.9 mV at ff_hot. The sign is such that a high decision makes the next one switch at a higher input, so the
comparator leans towards the decision it did not take. At ff_hot the 3:1 comparator then switches anywhere from
-12 to +22 mV of weighted input. That is well inside the redundancy of V_OFF/4 (about 48 mV of weighted input at
G 0.56), but it moves decisions near a threshold from one conversion to the next.

The other two comparators on the same outputs matter too. With each searched comparator alone on its outputs, the
3:1 threshold at tt moved by 3.5 mV of x (2 mV of weighted input), so every bank holds all three.

## Failures on the way

- The first cut took k and the top plate capacitance from AC runs with the top switches opened by their DC clock.
  The working point with floating plates needed gmin stepping at tt (6.5 s) and the transient fallback at ss_hot,
  where the whole script took 111 to 146 s of CPU time. Fix: one transient from the working point with every switch
  closed, which releases the plates as the stage does (run of ss_hot: 67 s).
- A k taken with vrest moved in common mode gave 0.739 at tt against 0.654 taken differentially. The top plates
  couple to each other and to the next stage's inputs more strongly in differential mode, and the residue is
  differential. Fix: k from a differential step of the amplifiers, and the top plate capacitance from opposite
  charges on the two plates.
- In the transient, a step of x 1 ns after the release gave k_a 0.659 and k_b 0.650, while the AC run gave 0.654
  for both. The release kicks A and B apart by about 4 mV, and while they settle back the arrays' coupling to the
  other amplifier's units adds to the step. Fix: the step comes 2.5 ns after the release (k_a 0.6533, k_b 0.6525).
- The second `.noise` run's spectra were written from the first run's plot, because every noise run adds two
  plots (noise1 and noise2, then noise3 and noise4). Both amplifiers then showed 167.529 uV. Fix: the second run
  reads noise3 and noise4, and each file's integral must agree with its run's total within 2 %.
- `alter vseld dc = {vdd}` in the control section printed "Unable to determine the value", because braces are not
  evaluated there. Fix: the deck takes the number from `SIGNOFF_VDD`. The residue transient later replaced that run.
- With 5 ps steps the comparator search took 150 s at tt. 20 ps moved each threshold by up to 0.35 mV and the mean
  over the two previous decisions by 0.03 mV, so the search uses 20 ps.

## CPU time

`signoff sim signoff/talbit.toml model_params --corner X`, two corners at a time on the shared 8-core host, user
time of the whole command including signoff's own set-up (about 7 s):

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| CPU time (s) | 62.8 | 66.6 | 77.1 | 66.9 | 73.7 |

The comparator search takes about two thirds of it, the core deck (two noise runs, the sweep, the AC run and the
transient) the rest.
