# Model against transistors: the steps between windows

The agree bench meets its 0.3 mV at tt (0.045 mV), ss_cold (0.015 mV), ff_hot (0.006 mV) and ff_cold (0.163 mV),
but misses it at ss_hot with 0.399 mV. There the transistors' interpolation error over the 32 levels is 0.487 mV
and the model's 0.089 mV (agree bench, signoff sim at ss_hot, core extracted).

The transistors' error is mostly a step at each change of window. After the best-fit line the levels of each
window share an offset: about -0.3 mV in window 0, +0.17 mV in window 1, +0.25 mV in window 3 and -0.25 mV in
window 4 at ss_hot. The model cannot make such a step, because with a linear array gain the reconstruction reduces
to x_hat = V_OFF (A + B)/(A - B) in every window.

## Cause

We first blamed the next stage's input capacitance, which depends on the size of each residue (see "Step of ra - rb
at the window changes"), and planned to give each array an attenuation that falls with its own residue. The runs
below show that this is not what makes the step on the extracted core at ss_hot. The step comes from the
amplifiers. When the bottom plates are switched onto the amplifiers, 0.55 ns into the hold, both outputs are
pulled about halfway towards the plates' rest level and settle back over the rest of the connection. How far each one has settled when the top
plates are released depends on the window, so A and B reach the arrays with a window-dependent error that the
interpolation does not cancel.

The runs are decks written for this check and not kept in the project, one ngspice run each on one thread, with the ss_hot header and the extracted
core netlist that the agree bench had prepared. They hold the core, the bias generator, the clock phases of the
benches and the 20 fF comparator loads, drive x straight onto the amplifier inputs through 50 ohm a side, and set
the selects from sources, so the window changes at a known conversion without any comparator. x_hat is formed
from the residues 20 ps before the next hold with V_OFF = 0.3686 V.

| run | x | what changes | x_hat before the change | x_hat after | CPU time |
|---|---|---|---|---|---|
| 1, next stage as in the benches | -184.3 mV (-V_OFF/2) | window 0 to 1 after 11 conversions | -177.542 mV | -177.352 mV | 65 s |
| 2, 150 fF linear capacitor on each residue node in place of the next stage | -184.3 mV | window 0 to 1 | -177.575 mV | -177.374 mV | 59 s |
| 3, next stage as in the benches | 0 | windows 0, 1, 3 and 4 in turn | see below | | 76 s |

Runs 1 and 2 give the same step of +0.20 mV, which is about what the agree bench shows between levels 5 and 6
(+0.21 mV). It appears in the first conversion of the new window and then moves by no more than the slow drift of
the whole run (0.01 to 0.02 mV a conversion). So the step does not come from the next stage's load and it is not a
memory of earlier residues. In both runs ra - rb also drops by 0.26 % at the change, and A - B at the release by
about as much.

Run 3 shows where the step is made. At x = 0 it gives:

| window | x_hat (mV) | A + B at the release (mV) | x_hat from A and B with ideal arrays (mV) | A + B 1.2 ns into the hold (mV) |
|---|---|---|---|---|
| 0 | -0.525 | -1.05 | -0.940 | -5.2 |
| 1 | +0.155 | -0.20 | -0.179 | -3.2 |
| 3 | +0.267 | -0.07 | -0.061 | -6.6 |
| 4 | -0.026 | -0.45 | -0.403 | -7.0 |

The steps of x_hat (+0.68, +0.11 and -0.29 mV) follow those of the amplifier outputs alone (+0.76, +0.12 and
-0.34 mV), and the difference between the windows is largest just after the bottom plates connect and shrinks
towards the release. The pattern (windows 0 and 4 low, 1 and 3 high) is the one of the agree bench. Both outputs
are still 1 to 6 % short of their DC values at the release, and that shortfall is not proportional to the output
(A is 1.0 mV short at 108 mV and 10.6 mV short at 217 mV), so a fixed fraction per window would not describe it.

A static attenuation that depends on the residue does not describe the transistors either. We reconstructed the
32 levels at ss_hot from the block runs' amplifier curves and the transistor bench's codes, with each residue an
odd cubic k (u + c u^3) of its ideal value u. For c from -0.2 to +0.1 V^-2 the difference from the transistors'
level errors stayed between 0.25 and 0.29 mV rms, and it was smallest with no cubic at all.

## First fix, taken back

We gave the model a shift of each amplifier's output at the release for each window, measured against window 0,
where the amplifier curves and k are taken: ra = -k_a (m_a (A + s_A,w) + (8 - m_a) (B + s_B,w))/8, and rb
likewise. The block runs took the shifts without a deck of their own. After the residue transient the same
transient went on for five conversions in the stage's clock phases at x = +20 mV, one to settle the plates and
then one in each of windows 0, 1, 3 and 4 with the decoder's selects. The two residues of each conversion give
both outputs, because ra = -k_a (m_a A + (8 - m_a) B)/8 and rb = -k_b (m_b A + (8 - m_b) B)/8 with m_a - m_b = 4.

| corner | s_A in windows 1, 3, 4 (mV) | s_B in windows 1, 3, 4 (mV) | agreement_mv | model_interp_err_mv | model_sine_sndr_db | agree CPU time (s) |
|---|---|---|---|---|---|---|
| tt | 0.030, 0.159, 0.269 | 0.350, 0.236, 0.025 | 0.157 | 0.348 | 62.52 | 227 |
| ss_hot | -0.014, 0.347, 0.773 | 0.413, 0.081, -0.333 | 0.001 | 0.489 | 58.98 | 226 |
| ss_cold | -0.028, 0.307, 0.720 | 0.414, 0.092, -0.327 | **0.394** | 0.692 | 57.43 | 277 |
| ff_hot | 0.020, 0.049, 0.077 | 0.280, 0.265, 0.141 | 0.094 | 0.227 | 65.81 | 228 |
| ff_cold | -0.050, -0.076, -0.055 | 0.342, 0.373, 0.251 | 0.114 | 0.351 | 61.32 | 212 |

These are `signoff sim signoff/talbit.toml agree --corner X` on the extracted core, one ngspice run at a time,
with the shifts in the model (the transistors' errors are those of the first section). At ss_hot the model took
the transistors' window offsets and met the row with 0.001 mV. At the other corners it overshot, and at ss_cold it
missed the row it had met with 0.015 mV. There the model's error rose to 0.69 mV in window 4, where the
transistors stay within 0.26 mV. The shifts were taken at one x and used at every x, while runs 1 and 3
had already shown that the settling error at the release does not scale with the output. The conversions also cost about
29 s of CPU time a corner (agree at ss_hot 226 s against 197 s without them, both on the same shared host), far more than the few seconds the
block runs were meant to add. The model bench at ss_hot gave
an SNDR of 54.19 dB against 55.83 dB without the shifts, and the SFDR of the agree bench's noise-free sine fell from
79.3 to 59.5 dB there, below the 61.8 dB that the stage bench's sine gives at its worst corner.

So the shifts were taken out of the model again, and the model and its block runs are as they were before. The
attempt stands in the project's history as the commit "Model: each amplifier's output shift at the release by
window".

## What is left

The model needs the amplifiers' settling after the bottom plates connect as a function of the output and of the
window, not one number a window. A first-order kick at ck_bot followed by the model's own time constant would
not do either, because the shortfall is not proportional to the output. The next step is a block run of the
shortfall at the release at two or more x in each window (for instance a straight line in the output for each
amplifier and window), with the CPU time kept down by a coarser time step in those conversions. Until then the
agreement row stays open at ss_hot with its figure.

## With the top plates' hold switches

The CI run of commit 199ee4d, after the top plates gained their hold switches (notes/cdac-top-switch-mismatch.md),
gives 0.402 mV at ss_hot (transistors 0.473, model 0.070 mV) and 0.069 to 0.128 mV at the other corners. The
transistors' window steps grew, and the model, which has none, does not follow them.
