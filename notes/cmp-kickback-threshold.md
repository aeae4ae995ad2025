# Comparator kickback bent the 3:1 threshold

The first comparator was a StrongARM with a clocked tail under the weighted pairs. With the three comparators
of the stage on shared 600 ohm amplifier outputs, each strobe pulled the outputs down by about 240 mV, and the
3:1 threshold (B held at -0.33 V) moved from the expected 110 mV of A to 72 mV, an error of -29 mV of weighted
input. With ideal sources the same comparator was within 2 mV, so the cause was the kick, not the pairs.
The kick is set by the channel charge the input devices draw as the tail node falls from about 0.78 V, and that
charge depends on each device's own gate voltage, so the disturbed outputs no longer add up in the 3:1 ratio.
Smaller input units, longer input channels, a slower tail and kick-cancelling dummies each helped by less than half.

Fix: the input sources go to vss and two clocked switches sit between the pairs' drains and the latch, so the
input channels exist throughout the reset and the strobe only moves their drains. The kick fell to 15 mV and the
threshold error to -8.7 mV at tt (cmp bench, schematic); the remainder is mostly the pairs' own compression at
0.33 V of differential input.
