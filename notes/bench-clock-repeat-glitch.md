# Clock phases glitched at some repeats of a pwl

The first clock phases were pwl sources repeated with `r=0 td=1.2n`. In the first whole sign-off run the stage
figures could not be read: ck_trk showed a single point at 0 V at 301.2 ns, in the middle of a tracking phase, and
the measurement script stopped with "a conversion has no residue sample before the next hold". ngspice inserted the
first point of the pattern at a repeat boundary.

Fix: the four phases are pulse sources with the same 40 ps edges and edge times (checked with measures of every
edge over the 493 ns of the stage bench).
