# Top plates coupled to the dummies' top plates

With the unit weights evened out to within 0.12 fF, the core bench at tt (extracted core) gave an interpolation
error of 1.27 mV instead of 0.56 mV. The error stepped by +0.8 mV between windows 0 and 1 and by +1.65 mV between
windows 1 and 3, the opposite of what unequal units did before.

The dummies' top plates (dtopp, dtopn) float once ck_top falls, like outp and outn, and follow their own bottom
plates, which the decoder connects to A or B with the window. dtopp and dtopn move in opposite directions, so
what reaches the residue is

    C(outp, dtopp) - C(outn, dtopp) - C(outp, dtopn) + C(outn, dtopn)

which was 0.08 fF on the first cut and 1.24 fF on this layout. Moving the outn descender 2 um out had cut its
coupling to dtopp from 3.3 to 2.1 fF, and that balance was only an accident before. The outp structures on the
outer side (riser, crossing) and the outn descender sit next to the Dp columns, and nothing matches them on the
Dn side.

## Fix

Every outp and outn path on the outer side now has a dead-end mirror image on the inner side, about the array's
axis: the TopMetal1 crossing and its drop to the P bar, and the outn descender with the N bar running across the
full width. The sum above is now 0.10 fF, and the core bench at tt (extracted core) gave 0.65 mV.

## Top-plate totals

The same layout carried 86 fF of wiring on outp and 78 fF on outn (67 and 67 on the first cut), and the core bench
at tt (extracted core) gave 0.71 mV with the error sloping within every window. Unequal top-plate capacitance
makes the two halves of the array attenuate differently, so the common mode of the amplifier outputs, which
changes with the window, leaks into the residue. Most of the difference was a Metal5 vss plate under the outp
crossing and its mirror image (6 fF on outp alone). The plate is now a 0.26 um vss line below the crossing, and
outp and outn carry 79 and 78 fF. The core bench at tt (extracted core) then gave 0.43 mV.

The remaining 1.6 fF still mattered. With the benches as they now are, the core bench at tt (extracted core) gave
0.391 mV, and the same run with 1.6 fF added from outn to vss in the extracted netlist gave 0.315 mV, with a
smaller error in every window. A dead-end load on outn is the simplest change that leaves the unit weights and
the dummy tops alone, so outn now has a Metal5 vss plate under each end of the N bar above the ring (1.6 um by
9.6 um, mirrored about the array's axis, tied to the vss lines beside the descenders). The plates sit 2 um beyond
the ring dummies' top-plate contacts and change no unit weight, and no coupling to dtopp or dtopn by more than
0.02 fF. outp and outn now carry 79.40 and 79.41 fF, and the core bench at tt (extracted core) gave 0.318 mV.

## Common-mode coupling to the dummy tops

The sum above cancels only when dtopp and dtopn move in opposite directions. They also share the common mode of
whichever amplifier the window connects them to, and the common modes of A and B differ with the input. What
that common mode sends into the residue is

    C(outp, dtopp) + C(outp, dtopn) - C(outn, dtopp) - C(outn, dtopn)

which was +2.63 fF on the layout above (outp 3.39 and 3.28 fF, outn 2.02 and 2.01 fF). Only the P columns stand
beside the dummy columns, and outp sees more of them. The core bench at tt (extracted core) showed the bow this
predicts, about -0.2 mV in the outer windows and up to +0.3 mV in the inner ones.

The vss plates under both ends of the N bar are now dummy-top plates. Each is joined by a short Metal5 strip to
the ring dummy in the corner below it, dtopp on the outer end and dtopn on the inner end, and is as wide as the N
bar and 13.8 um long. That gives outn 3.34 and 3.33 fF to the dummy tops and brings the sum to -0.02 fF. Since
they replace the vss plates, outn gains only 0.7 fF in all. A Metal5 vss plate under the inner end of the
crossing's dead-end mirror image (8.5 um by 2.9 um, merged with the vss line below it) adds the same to outp.
outp and outn now carry 80.10 and 80.13 fF, the differential sum is +0.11 fF, and the unit weights are unchanged
(3.45 to 3.47 fF). The core bench (extracted core) gave 0.194 mV at tt and 0.298 mV at ss_cold,
against 0.318 and 0.411 mV before, and the bow shrank to about -0.15 and +0.18 mV. The schematic core gives
0.173 mV at tt.

## Runs

| layout | outp - outn total (fF) | dummy-top sum (fF) | interp_err_mv, core bench, tt, extracted |
|---|---|---|---|
| first cut | 0.5 | 0.08 | 0.56 |
| unit weights evened out | 0 | 1.24 | 1.27 |
| mirrored outer paths, plate under the crossing | 7 | 0.15 | 0.65 |
| the same with the track order of notes/layout-clock-track-order.md | 8 | 0.10 | 0.71 |
| vss line instead of the plate | 1.6 | 0.10 | 0.43 |
| the same, with the benches as they are now | 1.6 | 0.10 | 0.391 |
| vss plates under both ends of the N bar | 0.0 | 0.10 | 0.318 |
| dummy-top plates under the N bar, vss under the crossing | 0.0 | 0.11 | 0.194 |
