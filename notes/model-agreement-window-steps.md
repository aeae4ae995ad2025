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
kicked by several mV and settle back over the rest of the connection. How far each one has settled when the top
plates are released depends on the window, so A and B reach the arrays with a window-dependent error that the
interpolation does not cancel.

The runs are decks outside signoff, one ngspice run each on one thread, with the ss_hot header and the extracted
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
memory of earlier residues. In both runs ra - rb also drops by 0.26 % at the change, and so does A - B at the
release.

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

A static attenuation that depends on the residue does not describe the transistors either. Fitted to the agree
bench's own transistor residues at ss_hot, an odd cubic k (u + c u^3) left the difference between the model's
and the transistors' level errors at 0.25 mV rms for every c from -0.2 to +0.1 V^-2.

## Fix

Not built. The model settles each amplifier from the held input only and has no ck_bot, so it cannot give a
window-dependent shortfall at the release. It needs the kick of the bottom plates at ck_bot and the settling
that follows it with each window's load on each amplifier, taken from a block run with the selects of all four
windows at two or more inputs. The agreement row stays open at ss_hot with its figure.
