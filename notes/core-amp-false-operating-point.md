# Amplifier operating point settles at a false state with an ideal ioff source

With an ideal 50 uA current source driving the ioff port, the .op of the amplifier testbench sometimes converged to a state with the ioff node near 80 V and the offset gate node near 1e15 V, while the DC sweep of the same circuit found the right point. The rppd model of the 20 kohm gate filter resistor saturates at high field, so Newton finds a solution where the ideal source pushes its current into a node that nothing clamps. The testbenches now feed ioff from a stiff voltage (10.27 V) over a large resistor, which bounds the node and still gives 50 uA at 0.74 V. In the stage the port is driven by a PMOS mirror of talbit_bias, which cannot rise above vdd.
