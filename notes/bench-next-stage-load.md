# Even error from the next stage's load

With the driver's common mode held at the working-point vcm, the stage still had 0.65 mV of interpolation error at
tt and the sine an SFDR of 56.3 dB, its spur the aliased second harmonic. A fit of x_hat over the 32 held levels
on 1, x, x^2 and x^3 left 19 uV rms, and the x^2 term was -0.0104 V^-1 in the core deck and -0.0108 V^-1 in the
stage deck. The sine's residual fitted the same -0.0104 x^2 (94 % of its power), so the spur and the level error
were one static even error. A and B are mirror images, so the stage alone cannot make one.

The benches loaded each residue with a copy of talbit_amp, both in the same orientation. Its unequal loads give
its two drains different swings, so its input capacitance and the charge it returns at the array's switching are
not symmetric in the residue. The copy on rb then does not mirror the copy on ra.

| core deck at tt, driver CM held at the working-point vcm, schematic | interp_err_mv | x^2 term | span_drift_pct |
|---|---|---|---|
| both residues on talbit_amp | 0.635 | -0.0104 | 0.63 |
| rb's copy with its inputs swapped | 1.48, a sawtooth over the windows | 0.0001 | 0.064 |
| both on the same pair and tails with equal loads | 0.034 | 0.0000 | 0.058 |

The next stage's two inputs already bracket the input, so its amplifiers need no offset and have equal loads.
benches/next_stage.inc now holds that input amplifier (talbit_amp's pair, degeneration and tails, loads of
(R_n + R_p)/2). Its sizes must follow talbit_amp's. With the driver following vcm, as it does in the benches,
the same deck gave 3.17 mV, which is now the start-up settling of vcm alone (notes/bench-working-point-shunt.md).

The input amplifier's tail gates are tied to its diode without the 1 us filter of talbit_amp. With the filter,
its tail gate moved by 1.6 mV over the run from the working point, and span_drift_pct in the same deck with vcm
and vrest held by 1 uF fell from 0.046 to 0.037 without it. A next stage in a running converter has long settled.
