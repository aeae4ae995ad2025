# Start-up working point at zero current at ss_cold

The startup bench holds the bias outputs after the supply ramp against an operating point of the same deck. At
ss_cold that operating point did not converge, and ngspice's transient fallback settled the reference in its
zero-current state, so the bench reported a bias generator that starts (ramp end at 100 uA, 48 uA, vcm 0.789 V)
as stuck, with a deviation of 2e11 %.

Fix: nodesets on the reference's source node and PMOS gate start the operating point in the working state; the
ramp itself begins from zero supply, where the nodesets do not hold. The bench then gives 0.04 % at ss_cold.
