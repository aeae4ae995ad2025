# Start-up bench working point at zero current at ss_cold

With the second-cut bias generator and the track-and-hold of the time, the operating point of the startup bench at
ss_cold failed gmin and source stepping and fell back to a transient one (startup at ss_cold, schematic). The
fallback settled the reference in its zero-current state, so the bench held the ramp against a working point of
0 A and 9 mV of vcm. The nodesets on the reference were in place and close to the real values (vs 0.50 V, gp
0.51 V below vdd). An op-only copy of the deck converged as soon as every node had a DC path, so the cause was the
track-and-hold's boost capacitor, which has none while its switch tracks, as in the stage and core benches.

Fix: `.options rshunt=1e12` in the startup bench. The op-only copy then converges through dynamic gmin stepping
(88.0 uA, vcm 0.946 V, vrest 0.880 V at ss_cold), and the ramp itself is not changed by a 1 Tohm shunt.
