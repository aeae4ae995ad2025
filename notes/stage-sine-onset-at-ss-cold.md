# Sine error after its onset at ss_cold

With the vcm and vrest buffers in place, the stage's sine has 76 dB SFDR at tt and 73.5 dB at ff_hot, but 54.2 dB
at ss_cold (stage bench, schematic). With the earlier follower bias the same corner gave 72.9 dB. The error of
x_hat against a fitted sine is not a harmonic. It alternates in sign from one sample to the next, starts near
1.2 mV and decays over the first 12 samples, so it is a gain change of about 0.4 % that recovers in about 60 ns
after the input changes from the slow levels to the full-scale sine. Its spectrum sits next to the signal bin
(bins 30, 29 and 28).

| stage bench at ss_cold, schematic, one change each | interp_err_mv | span_drift_pct | sine_sfdr_db |
|---|---|---|---|
| as built | 1.02 | 0.49 | 54.2 |
| ck_top high at the working point, no initial conditions on the plates | 1.49 | 0.35 | 54.4 |
| the same with 10 pF on vcm and vrest | 0.42 | 0.48 | 54.4 |
| the buffers' gate filters at 10 kohm instead of 50 kohm | 0.88 | 0.67 | 53.0 |
| the buffers' gate filter capacitors at 8 pF instead of 2 pF | 1.22 | 0.49 | 54.1 |

A copy of the first deck with vcm, vrest, the buffers' sense and gate nodes, the tail gates and the held inputs
saved shows the period averages of vcm and vrest still within 0.2 mV across the onset, and the tail gates within
0.2 mV. The common mode of the held inputs rises by 1.6 mV at the onset and falls back over about 80 ns, which
points at the track-and-hold's charge into its hold capacitors. The earlier follower bias did not show the error
with the same track-and-hold, though, so the two interact in a way that no run has separated yet. After the clock
change of notes/core-residue-release-timing.md the CI run gave 54.3 dB at ss_cold, and the row stays open.

## The start of those runs

The CI run behind the 54.3 dB had started at ss_cold with the T/H's gn low, the second working point of the
bootstrap loop (notes/bench-th-bootstrap-working-point.md), and the variants above were copies of its deck. A
held-input common mode that moves at the onset and tails that stay put fit a T/H that came up wrong on one side.
With the gates held at the working point, the stage at ss_cold gives 65.4 dB of sine SFDR (CI run of commit
76443a8, core extracted), and the largest spur is the second harmonic at -65.4 dBc, not the bins next to the
signal. Whether the schematic core alone would also have recovered was not run.
