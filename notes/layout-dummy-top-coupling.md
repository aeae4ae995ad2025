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

| layout | outp - outn total (fF) | dummy-top sum (fF) | interp_err_mv, core bench, tt, extracted |
|---|---|---|---|
| first cut | 0.5 | 0.08 | 0.56 |
| unit weights evened out | 0 | 1.24 | 1.27 |
| mirrored outer paths, plate under the crossing | 7 | 0.15 | 0.65 |
| the same with the track order of notes/layout-clock-track-order.md | 8 | 0.10 | 0.71 |
| vss line instead of the plate | 1.6 | 0.10 | 0.43 |
| the same, with the benches as they are now | 1.6 | 0.10 | 0.391 |
| vss plates under both ends of the N bar | 0.0 | 0.10 | 0.318 |
