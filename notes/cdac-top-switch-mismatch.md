# Mismatch figure set by the top-plate switches

The mismatch row (`signoff sim signoff/talbit.toml mc --corner tt`, core and bias generator extracted) stood at
1.499 mV (mean 0.52, sigma 0.33 mV over 24 seeds) against 1.2 mV, and notes/bench-mismatch-draws.md guessed that
the core's matched devices were too small. Runs that switch the kit's mismatch off in all but one group of devices
showed that it is not the amplifiers, the units or the bias generator, but the PMOS that returns each top plate to
vcm. Each top plate now has a narrower release switch and a hold switch that opens about 1 ns after ck_bot rises,
and the row reads 1.056 mV (mean 0.44, sigma 0.21 mV) in the CI run of commit 199ee4d.

## Which devices

Each run below is a copy of the mc deck of sample 1 (its `run.sp` and `cells.spice` from `signoff sim ... mc
--samples 2`), run by ngspice on one thread with the seed set to 1 to 8, and measured by
`scripts/talbit_measure.py stage --skip 6 --levels 32 --sine 0`. Every MOS, rppd and MIM instance outside the group
carries `mm_ok=0`, which sets the kit's mismatch draws of that instance to zero. With every group on, seed 1 gave
0.374 mV, as the signoff run's sample 1 did; with every group off, 0.179 mV.

| group left with mismatch | mean of 8 seeds | largest |
|---|---|---|
| all | 0.457 mV | 1.392 mV |
| amplifier input pairs | 0.187 | 0.213 |
| amplifier loads | 0.180 | 0.187 |
| amplifier degeneration | 0.180 | 0.199 |
| amplifier tails, their mirrors and filters | 0.192 | 0.216 |
| unit capacitors | 0.199 | 0.221 |
| bias generator | 0.191 | 0.222 |
| next stage's input copies | 0.202 | 0.226 |
| array switches, logic and clocks | 0.523 | 1.312 |
| of which the top-plate switches | 0.369 | 0.661 |
| of which the top-plate PMOS only | 0.429 | 0.919 |
| of which the top-plate NMOS only | 0.179 | 0.182 |
| bottom-plate A and B switches, vrest switches, unit logic, clock drivers (each alone) | 0.178 to 0.184 | 0.193 |

(The groups draw other values from the same seed, since an instance with `mm_ok=0` changes the draws that follow
it, so the rows are not parts of a sum.)

## How it acts

The error under mismatch is a sawtooth: each window of levels is tilted by up to 3 %, and the tilt changes from
window to window. Against the run with no mismatch, the top-plate switches alone move both residues by a constant
over all 32 levels (seed 1: ra by -0.42 mV, rb by +0.33 mV; seed 4: rb by -0.82 mV). With offsets o_a and o_b on
the residues, f = (ra + o_a) / (ra - rb + o_a - o_b) stays linear within a window but its slope changes by
(o_a - o_b) / (ra - rb), about 0.13 V, and the window offsets V_OFF d/4 do not follow, so a best-fit line cannot
take it out. An offset that both residues share only shifts x_hat.

When cktopb rises, each 80 um PMOS top switch leaves part of its channel charge on its top plate (the top plates'
common mode rises by about 50 mV at tt, from 0.877 to about 0.925 V). The kit draws each device's length with a sigma of 2 nm, not scaled with
its area, which is 1.5 % of 0.13 um; by estimate this moves the charge ten times more than the threshold draw
(about 0.7 mV over about 0.5 V of overdrive). Four separate devices release the four top plates, so o_a - o_b has the
sigma of their charge differences. The NMOS of each switch is almost off at vcm (0.88 V at tt) and adds nothing.
At minimum length the charge mismatch of a switch is proportional to its width times its overdrive, and its
resistance to the inverse of the same product, so a switch can only trade one for the other.

## What was tried, outside the project

Each row changes the extracted netlist or the clocks of the same deck copies, seeds 1 to 8 unless given.

| change | no mismatch, tt | seeds 1 to 8: mean, largest |
|---|---|---|
| none | 0.178 mV | 0.457, 1.392 mV |
| ck_bot falls 150 ps later | 0.178 | 0.456, 1.373 |
| a 20 um PMOS between the two top plates of each array, opened about 70 ps after the vcm switches, ck_bot 150 ps later | 0.673 | 0.700, 1.044 |
| the same with a 40 um PMOS | 0.647 | 0.688, 0.990 |
| cktopb's pull-up 8 um instead of 64 um (slow release), ck_bot 150 ps later | 0.526 | 0.609, 0.951 |
| top PMOS 60 um (m changed in the extraction) | 0.215 | 0.394, 1.020 |
| top PMOS 50 um | 0.244 | 0.366, 0.816 |
| top PMOS 40 um | 0.284 | 0.341, 0.598 |

The plate-to-plate switch was meant to make the release's charge common mode, but with it the residues moved by
+2 mV (ra) and -1 to -2.6 mV (rb) with no mismatch at all, in opposite directions, so the two arrays' offsets do
not cancel. Most likely its charge splits by the impedance on each side, which the amplifiers' unequal loads
(mirrored in B) make unequal; this was not traced further, nor was the slow edge's error.

Over all 24 seeds, 50 um gave 0.952 mV (mean 0.405, sigma 0.182) and 40 um 0.791 mV (mean 0.377, sigma 0.138),
with the seeds and netlist order of the 1.499 mV of 80 um in CI, so the same draws, scaled by the width. The
narrower switch costs the error without mismatch at every corner but ff_cold (core bench, extracted, one run each):

| top PMOS | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 80 um (drawn before) | 0.192 | 0.431 | 0.293 | 0.150 | 0.483 mV |
| 60 um, m changed in the extraction | 0.216 | 0.463 | 0.349 | 0.140 | 0.447 |
| 50 um, the same | 0.245 | 0.478 | 0.387 | 0.164 | 0.433 |
| 40 um, the same | 0.284 | 0.544 | 0.438 | 0.194 | 0.413 |
| 48 um drawn (layout regenerated) | 0.325 | 0.617 | 0.506 | 0.190 | 0.462 |
| 48 um drawn, bottom-plate stubs kept where 80 um left them | 0.216 | 0.606 | 0.324 | 0.148 | 0.364 |

With 48 um drawn, the regenerated layout moved the bottom-plate stubs of the units (the stubs start beyond the
switches), which changed their coupling by up to 6 fF and raised the window steps; keeping the stubs in place
recovered tt and ss_cold but not ss_hot. The mc deck of the first 48 um layout gave 1.399 mV (mean 0.60, sigma
0.27 mV): the new layout numbers its devices differently, so it draws other values, and its higher error without
mismatch raises the mean. A narrower switch alone that cuts the sigma enough leaves the core near or over 0.59 mV
at ss_hot.

## Where the narrow switch loses

With the 50 um switch of the table, a second PMOS of 30 um from each top plate to vcm, its gate driven by an
ideal source in the deck, was opened at two times (core bench, extracted core with m changed, no mismatch):

| 30 um switch opens | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 1.0 ns after ck_bot rises (0.9 ns before the release) | 0.195 | 0.428 | 0.296 | 0.146 | 0.459 mV |
| 0.5 ns before the release | 0.184 | 0.439 | 0.306 | 0.125 | 0.470 mV |

Both give the errors of the 80 um switch, so what the narrow switch loses is the start of the hold, when the bottom
plates land on the amplifiers and kick the top plates, not the release. With mismatch, opening the 30 um switch
1.0 ns after ck_bot gave 0.41, 0.24, 0.21, 0.32, 0.84, 0.32, 0.28 and 0.19 mV for seeds 1 to 8, about what the
50 um switch alone gave: the release switch has the rest of the hold to take the charge of the early one back to
vcm.

## The hold switch

Each top plate now has a release switch (the 20 um NMOS and a 48 um PMOS, still on cktop and cktopb) and a
32 um PMOS hold switch on topholdb. The array clocks make topholdb from ck_bot through two long-channel inverters
(0.5 and 1 um wide, 0.7 um long), an inverter and a NAND with cktop: it goes low with cktop at the start of the
reset, and high about 1 ns after ck_bot rises, or when cktop falls if that comes first. The dummy top plates keep their
40 um switch on cktopb. In the core deck (`signoff sim signoff/talbit_core.toml core`, waveforms of one conversion
at each corner) the hold switches open 0.76 (ff_cold) to 1.52 ns (ss_hot) after ck_bot rises, and 1.23 to 0.54 ns
before cktopb rises.

A first cut with 1 um long delay devices and a 6 um pull-up opened them 1.53 ns (tt) and 1.68 ns (ss_cold) after
ck_bot rose, 0.48 and 0.37 ns before the release, and gave 0.280, 0.416, 0.468, 0.178 and 0.417 mV at tt, ss_hot,
ss_cold, ff_hot and ff_cold, and 1.098 mV under mismatch (`signoff sim`, one run each). A later trial with the same
total width in 5 um fingers, 50 um to release and 30 um to hold, so that the row of switches kept its old length,
gave 0.282, 0.509, 0.396, 0.197 and 0.515 mV and was not kept.

## Figures of the CI run

The CI run of commit 199ee4d (clean clone, empty HOME) gives, against the CI run of commit d73d123 with the 80 um
switch:

| row | before | now |
|---|---|---|
| interp_error_mismatch, tt | 1.499 mV (open) | 1.056 mV (met) |
| interp_error, stage, tt / ss_hot / ss_cold / ff_hot / ff_cold | 0.220 / 0.417 / 0.235 / 0.223 / 0.521 mV | 0.425 / 0.498 / 0.219 / 0.356 / 0.492 mV |
| core_interp_error, same order | 0.192 / 0.431 / 0.293 / 0.150 / 0.483 mV | 0.267 / 0.475 / 0.369 / 0.206 / 0.427 mV |
| stage_sine_sfdr, ff_cold | 59.7 dB (open) | 58.8 dB (open) |
| agreement, ss_hot | 0.336 mV (open) | 0.402 mV (open) |
| agreement, tt | 0.033 mV | 0.127 mV |
| span_drift, worst | 0.33 % (open) | 0.20 % (open) |
| power, tt | 6.51 mW (open) | 6.56 mW (open) |

Every row met before is still met. In the stage the error without mismatch is now mostly window steps: at tt the
last level (-0.43 mV, the level that the sine's first sample follows) and levels whose comparator decision put them
in the neighbouring window (-0.31 mV at x = -178 mV) set it, and at ss_hot windows 1 and 3 disagree by about
0.35 mV near x = 0. The hold switch's release also moved the amplifier time constant that the model takes from the
core's block run (406 to 449 ps at tt), and the model's agreement at ss_hot, which was open, by 0.07 mV. The cost of
the steps, and of the 0.9 dB of sine SFDR at ff_cold, was not traced further.
