# Decoder outputs one event late in d_cosim

The decoder's outputs in ngspice followed the comparator outputs one input event late: the first change of the
thermometer code produced the outputs of the reset state, the second produced those of the first, and so on. A
combinational module built by `ngspice vlnggen` without `--timing` is evaluated by d_cosim as a reversible model by
default, which in ngspice 45 leaves the last evaluation out of the accepted time step.

Fix: the benches give the d_cosim model `irreversible=1` (with `delay=1p`), after which each output changes with
its input. `--timing` was tried and does not link with this Verilator (`verilated_timing.o` is not built).
