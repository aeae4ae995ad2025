# Second harmonic in the stage's sine

With the second-cut amplifier and arrays, the stage's reconstructed sine (x_hat of the 64 samples, transistors, no
noise) has its largest spur in bin 2, the aliased second harmonic of bin 31:

| run (stage bench, schematic) | SFDR | largest spurs, dBc |
|---|---|---|
| first cut at tt, rerun with the present measurement | 64.8 dB | |
| second cut at tt | 56.8 dB | bin 2 at -56.8, the rest below -80 |
| second cut at ss_cold | 53.3 dB | bin 30 at -53.3, bin 2 at -57.1, bin 29 at -58.4 |

Both runs were made before the array clock block lost its estimated wiring. A and B are mirror images, so a
static error of x_hat is odd in x and cannot make a second harmonic. An error that depends on |x| can, for example
a gain that differs between window 0 and window 4, which the near-Nyquist sine alternates between from one sample
to the next (codes 4 0 4 0 ...). Candidates are the next stage's input capacitance, which depends on the size of
each residue (notes/cdac-window-step.md), and the unequal loads of the amplifier, whose two outputs settle with
different time constants, so the settling error is not mirrored within one amplifier. Neither was separated by a
run yet.
