# Unit weights moved by top-plate wiring

The core bench on the extracted layout (`signoff sim signoff/talbit_core.toml core --corner tt`) gave an
interpolation error of 2.37 mV, against 0.87 mV for the same netlists as schematics. The error per level was
not noise: it sloped within each code window and jumped between windows, which is what unequal unit weights do.
A bottom plate is driven, so its own wiring does not matter, but any wiring between a unit's bottom plate and
its array's top plate adds to that unit's capacitor. The extraction gave 1.0 to 2.3 fF per unit on rap and 1.1 to
4.0 fF on ran (55 fF units). The largest came from two places:

- The units next to a ring dummy faced a dummy plate that the column's strap had tied to the top net. With four
  rows of units, the rows at the ends had that neighbour and the middle rows did not.
- The top-plate nets rose to their bars on Metal4 lines 1.5 um from the bottom-plate lines of one column, and
  jogged among them on Metal5.

The grid is now two rows of units inside the dummy ring, twelve columns wide, so every unit has exactly one
dummy of its own top net beside it. The straps are 1.8 um wide on the right of each column and run through both
dummy rows; the bottom-plate lines stay on the left of the plate. The top-plate nets rise straight from their
switches to the bars, at least 2.4 um from any other Metal4 line. The spread is now 1.4 to 2.0 fF per unit on
both top plates, and rap and ran carry 67 fF each.
