# Next-stage loads fed through resistors upset the core bench

The residue loads in `benches/next_stage.inc` are copies of the amplifier whose tail references are fed by ideal
85 uA sources. An operating-point warning (the 100 kohm gate filter resistor of a load driven past its range during
the Newton search) suggested feeding them from the load supply through 7.5 kohm instead. The core bench at tt
(schematic, codes from the bench) then gave 8.4 mV of interpolation error and 4.3 % of span drift, against 0.67 mV
and 0.29 % with the ideal sources, and the first residues were off by up to 8 mV before they came back over the run.

The cause was not isolated. The top plates start near ground in the working point, because they float until
ck_top first closes, so the loads start far from their clocked state and recover through their 1 us gate filters;
the resistor feed (about 96 uA at tt instead of 85 uA) evidently makes that recovery larger or slower. The ideal
sources are back, since the warning concerns only intermediate Newton steps and the converged point is right.
