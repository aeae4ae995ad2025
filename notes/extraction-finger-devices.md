# The extracted core, one device a finger

The stage and mismatch benches simulated the core's schematic, because its extraction made them too slow for the
CI budget. Magic writes every gate finger of a drawn transistor as a device of its own, so the core's 455
transistors came out as 1,331 devices (the four tails alone are 480 fingers). Each run below is one bench at tt.

| run | netlist of the core | CPU time | figures |
|---|---|---|---|
| core deck (talbit_core.toml) | schematic | 128 s | |
| core deck | Magic's, one device a finger | 425 s | interp_err_mv 0.5629, span_drift_pct 0.2664 |
| same deck and netlist | with `.options klu` | 360 s | the same to the last digit |
| same deck | fingers merged into one device with ng = N, summed w and junctions | 169 s | 0.5385, 0.2347 |
| same deck | equal fingers written once with m | 178 s | 0.5578, 0.2662 |
| stage deck (talbit.toml) | schematic | 586 s (earlier run) | |
| stage deck | Magic's, one device a finger | 1546 s | voided, see below |
| stage deck | equal fingers written once with m | 695 s | its T/H started wrong (notes/bench-th-bootstrap-working-point.md) |

The ng form is not the same circuit. A tail of 120 fingers simulated as drawn and as one ng = 120 device
(a plain deck with both, `op` and a 100 MHz `ac`) gave the same drain current but 5 % less gate and 6 % less
junction capacitance for the ng device: the kit's model treats a multi-finger device differently from its fingers
apart. So it was not taken.

Fingers with the same model, nets, width, length and junction areas are copies in parallel, and the kit's model
multiplies m exactly. `scripts/merge_fingers.py` writes each such set once with m; outer fingers, whose junctions
differ, stay in sets of their own. `make extract` writes Magic's netlist (with the configuration's own extraction
set empty for that one run) and then the merged one, which both configurations simulate through `extracted`.
Signoff's pex check compares it with the schematic and with Magic's capacitance, and passed it. The file keeps
Magic's 30 ties of floating nets (1e15 ohm to ground), which the check counts as resistors of wiring. The 5 uV left
between the m netlist and Magic's comes from the time-step control; reltol and the .tran step moved the same figure
by 2 and 12 uV (notes/bench-cpu-budget.md). Under mismatch, one draw of delvto and factuo for m copies has the
sigma of their average, as before, but the width and length draws now count once a set, as they do for a
multi-finger device of the schematic. KLU was not added: it saved 6 % on the merged netlist, and it breaks `.noise`.

The stage deck held the dummy top plates of the arrays at 0.88 V with `.ic v(xstage.xcore.xca.dtopp)`. Signoff
renames the inner nets of a cell's top instance for its extracted netlist (xcore.xca.dtopp becomes xcore.xca_dtopp
in the core deck), but not of one nested in talbit_stage, so ngspice found no such node and the run was voided.
The stage deck now leaves those plates to the shunt, as it did before the mismatch run needed them.
