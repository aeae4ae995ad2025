# CDAC bottom plates connected 0.75 ns after ck_bot

In the first version of talbit_cdac the bottom plates reached the amplifiers about 0.75 ns after ck_bot rose, which left the amplifiers only 1.25 ns of the 2.0 ns settling window. The break-before-make chain (clock buffer, NOR3, inverter, NOR3) was built from minimum devices that drive two switch gates each, and the clock buffer fed 36 gate inputs from a 0.5 um inverter. The NOR3 pull-ups were widened to 4 um, the switch gate drivers to 1.5/3 um and the clock buffers to 8/16 um, which brings the connection to about 0.45 ns after ck_bot at tt. A simulation of one unit with sel changing while ck_bot is high shows no instant at which two of the A, B and vrest paths conduct together.

The lean arrays that replaced this chain (one non-overlap generator per array and a NAND2 per path) connect the
plates 138 ps after ck_bot at tt and 184 ps at ss_hot.
