# Noise bench capacitance step through the transient fallback at ss_cold

The noise bench measures c_top with the top-plate switches open and the bottom plates at vrest. At ss_cold that
operating point went through ngspice's transient fallback ("Transient op started" in the noise run at ss_cold,
schematic, second cut), after dynamic and true gmin stepping and source stepping had failed. Nodesets on the
reference did not help, and neither did a reset before the step or the switches opened in the netlist itself, so
the state, not the order of the analyses, was the cause. With the switches open the top plates of the active and
dummy units have no DC path except through junction leakage, which is smallest when cold.

Fix: `.options rshunt=1e12` in the noise bench, as in the stage and core benches. The step then converges without
any stepping, the figures at tt did not move (366.6 uV), and c_top at ss_cold moved from 648.6 to 651.4 fF, because
the fallback had left the plates at a slightly different voltage. The nodesets on the reference stay, so the first
operating point never starts the bias generator from its zero-current state.
