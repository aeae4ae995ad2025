# Units coupled to the other top plate

Magic's netlist of the core (build/extracted/talbit_core.spice, capacitance only) gave the units of each array
differential wiring weights from 2.00 to 3.48 fF, where a unit's weight is C(botp, outp) - C(botp, outn) -
C(botn, outp) + C(botn, outn). That is a spread of 1.3 % of a 55 fF unit. On the core bench at tt (extracted
core) the error stepped by about 0.95 mV between windows 0 and 1, where U7 of array a and U3 of array b change
sides. The dummies' bottom plates, which the decoder switches with the window, coupled too, up to 1.03 fF
(D0 botp to outn).

Reading the couplings net by net pointed at four causes:

- The outp riser ran up the jog region 2.9 um from the bottom-plate line of U0 botn (0.84 fF), and the outn
  descender ran 2.2 um from the lines of D0 and D1 (1.03 and 0.35 fF).
- A bottom-plate line at the left edge of its plate faced the next column's ring dummy, which is tied to that
  column's top net. Units whose neighbour column had the other top net picked up 0.1 to 0.2 fF of cross coupling.
- The strap sat on the right of every column, so the two lines of a column saw it from different distances, and
  the units of one cap row came out about 0.5 fF heavier than those of the other.
- Stubs rose through the outp and outn tracks of the top-plate switch row, and jogs crossed the outp riser,
  about 0.05 fF each.

## Fix

| change | worst unit off its array's mean (fF) |
|---|---|
| first cut | 0.92 |
| lines moved inside the plate, vss lines beside the risers | 0.24 |
| strap down the middle of each column, both lines of a unit on one side of it | 0.11 |
| P bar across its columns in full | 0.08 |
| outp and outn both rise on the outer side, every stub beyond the top-plate switches | 0.04 |
| no Metal5 plate under the outp crossing (notes/layout-dummy-top-coupling.md) | 0.013 |

Every unit now has one line facing a column of the other top net, so the remaining cross coupling is alike for
all of them. The outp net rises on the outer side of the array next to the outn descender and crosses to the P
bar on TopMetal1 above a Metal5 vss line, so no stub, jog or line of a bottom plate passes a top-plate riser.
The dummy lines sit on the side of their column away from the unit columns and the outer paths.

The weights are now 3.45 to 3.47 fF in both arrays. Each dummy's differential weight is within 0.03 fF (D0 was
-0.97 fF). The largest single coupling of a dummy bottom plate is 0.11 fF (D2 botn to outp), where the dummy
lines pass under the TopMetal1 crossing and its mirror image, and it comes with an equal coupling on the
dummy's other plate. A Metal5 vss plate under the crossing kept these near 0.05 fF but added 7 fF to outp alone.

The core bench at tt (extracted core) gives an interpolation error of 0.43 mV with these weights, against 0.56 mV
on the first cut.
