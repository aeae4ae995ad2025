# Middle comparator built at half weight

The stage built its middle comparator as `wa=1 wb=1`, two input units a side, while the cmp bench measured it as
2:2 with four, as the other two comparators have. The bench therefore did not measure the stage's middle
comparator, whose load on the amplifiers, speed and offset differ from the 2:2. This was found while reading the
bench against the stage for the comparator's third attempt on decision time.

The stage now builds it as `wa=2 wb=2`, so each amplifier output carries the same six units in every comparator
bank that the cmp bench loads it with. The stage's figures after the change are those of the CI run in the
README.
