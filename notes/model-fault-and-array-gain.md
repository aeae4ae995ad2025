# Stage model: the planted fault and the arrays' own attenuation

## A comparator fault cannot reach the model's figures

The first planted fault for the model sized the comparator's negative B input with the A weight, so the 3:1 and
1:3 comparators lost their threshold altogether. The cmp bench on that copy at tt found no switching point for
the 3:1 comparator (its delay measures failed). The model takes the thresholds from the bisection of
`scripts/model_params.py`, which searches 60 mV of x either side of each nominal threshold and stops with an
error when the switching point lies outside. So the model bench would have crashed, and signoff counts a crash as
no catch. A threshold error small enough for the search is also inside the redundancy of V_OFF/4, so no
comparator fault can move the model's SNDR.

The fault was moved to the amplifier: its high load drawn 38 um wide in place of 28 um
(`tests/cases/faults/amp_load_width.patch`). The core is simulated as extracted, so the fault entry draws and
extracts it again (`make extract`, 13 s). On that copy the model bench at tt gave V_OFF 0.248 V and G 0.480 (0.352 V
and 0.585 clean), 1661 window misses in 4096 conversions and an SNDR of 22.2 dB against 54.

## Each array's own k

The block runs give k_a = 0.6533 and k_b = 0.6525 at tt, apart by 0.13 %, and a single k_array as their mean. With
the mean in both arrays the model's interpolation error over the 32 levels at tt was 0.111 mV, and with each array's
own k it is 0.146 mV, against 0.191 mV on transistors (agree bench at tt). The model now takes k_a and k_b, and
also each amplifier's own time constant and noise and the comparators' hysteresis, where the block runs give them.
The agree bench then gives 0.045 mV at tt and 0.015 mV at ss_cold.
