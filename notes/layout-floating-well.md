# A row whose NWell missed vdd

When the clock chain moved out of the arrays into their own block (talbit_cdac_clocks), the top logic row of each
array kept only the four top-plate switches. lvs then failed with "port vdd lacks 8 sg13_lv_pmos body" and two
unmatched nets, `well@(72.76,244.9)dw` and its mirror image, each holding four PMOS bodies.

None of those PMOS has a source or drain on vdd, so vdd reached the row only through the jumper of its ntap strip.
That jumper was added when the channel was laid out, after the array had decided which nets leave each row, and
so the row's vdd track stopped at the jumper instead of running to the spine. The tap jumpers are now placed with
the devices, so every net of a row is known before its tracks are assigned. lvs matched again (498 devices and
44 ports).
