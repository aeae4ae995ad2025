# Comparator offsets under mismatch exceeded the redundancy

## What failed

The mismatch row was judged on the core deck, whose decisions were ideal sources at the nominal thresholds and
whose comparators were 20 fF loads. The mismatch deck now holds the three comparators on the amplifier outputs,
with the stage's wires, and their decisions reach the decoder (`benches/mc.sp`). Its first run, with the comparator
as it then was (`signoff sim signoff/talbit.toml mc --corner tt`, core and bias generator extracted, 24 samples):

| figure | value |
|---|---|
| interpolation error, mean + 3 sigma | 68.1 mV against 1.2 mV |
| errors of the samples | 0.15 to 65.4 mV |
| samples with window misses | 9 of 24, up to 6 misses in one |
| switching points less the input's zero crossing, sigma | 64, 108 and 86 mV of x (3:1, 2:2, 1:3) |

The same deck without mismatch (`--samples 0`) gave 0.32 mV, no miss, and offsets of -10, -1 and -11 mV of x,
each known to half a level step (9.4 mV).

## Cause

The input pairs had their sources at vss, and two clocked switches connected their drains to the latch. The pairs
sat in deep triode while the latch drew its current, so 1 mV of input reached the latch only as a small
difference of source resistance, and the decision was set by the drain switches' turn-on and the latch NMOS as
much as by the input.

Runs outside the project, in a deck with the three comparators alone on sources that follow A = 0.58 (x + 0.352)
and B = 0.58 (x - 0.352) through 276 ohm and 15 fF, the strobe from sg13g2_buf_8, and each switching point found
by bisection to 0.3 mV (12 seeds at tt): the comparator as it was gave sigma of 92, 109 and 108 mV of x. Drain
switches of 20u x 0.26u and latch NMOS of 6u x 0.36u, four times the area at the same W/L, gave 57 to 76 mV,
so no sizing of that circuit comes near.

## Fix

The input units now share one clocked tail, as in the usual StrongARM. While the strobe is high the pairs run in
saturation and integrate their difference on xs and xr before the latch NMOS turn on, and the latch's mismatch is
divided by that gain. In the same deck, with mismatch in one group of devices at a time (8 seeds, a 2u tail),
the input pairs alone gave sigma of 8 to 11 mV of x, the latch alone 4 to 10 mV, and the tail, precharge,
set-reset stage and output inverters together about 1 mV.

The tail's fall draws the pairs' channel charge from the amplifier outputs, which all three comparators share. The
kick moves the outer thresholds outward: in the comparator-only deck by -36 and +29 mV of x with the 8u tail and by
-3 and -5 mV with 1 ohm sources, so the shared 276 ohm is the cause. A weaker tail kicked less (2u: -17 and +13 mV;
1u: +3 and -6 mV), but in the cmp bench at ss_cold the 1 mV decision took 545 ps with the 2u tail and did not
finish within the strobe with the 1u one, against 493 ps for the comparator as it was. With 8u it took 489 ps (16u:
487 ps), so 8u was kept. A double-tail variant (an integrating first stage and a PMOS-tailed latch) bent the
thresholds as much (-20 and +14 mV) with 28 mV of sigma and took 563 ps.

With the 8u tail, the stage's own deck (the first cut of this comparator):

| run | result |
|---|---|
| mismatch deck, 24 samples at tt | 0.987 mV at mean + 3 sigma, errors 0.17 to 0.88 mV, no window miss; offsets -69 to -10, -57 to +19 and -6 to +66 mV of x |
| mismatch deck, no mismatch, tt | 0.28 mV; offsets -48, -1 and +26 mV of x |
| stage deck at the five corners | no window miss; interp_error 0.18 (ss_cold) to 0.51 mV (ss_hot); select margin 262 ps or more |

The CI run of commit 50752f6 (the committed circuit, whose tail differs from the first cut only in its drawn
junction areas) gave the same mismatch figure, 0.986 mV (mean 0.445, sigma 0.180 mV), with the largest offset of
a sample 26 to 69 mV of x; the stage's figures at the five corners are those of the README.

## The model's comparator parameters

The model takes each comparator's offset from a deck of the three comparators on sources that follow the swept
amplifier outputs behind the amplifiers' drain loads. With 15 fF on each output there, the kick moved the outer
thresholds past the deck's search span (over 100 mV of x), far more than in the stage. Each output there now has
the capacitance that the extracted core presents at that output with the bottom plates at rest, as at the strobe,
taken from an AC run in the parameters' core deck (less the core deck's 20 fF stand-in for the comparators, plus
the stage's 15 fF of wire), and the search spans 100 mV about each threshold.

In that CI run the model's parameters put the 3:1 and 1:3 comparators' threshold errors at +13.0 to +24.2 and
-12.9 to -24.1 mV of weighted input over the corners (22 to 39 mV of x), against 48 and 26 mV of x at tt in the
stage, each known there to half a level step.

At ss_cold the model's sine then had 15 window misses in 4096 conversions, all at x = -0.265 V in window 1 with f
between -0.0012 and 0, which the reconstruction clips to 0. The model's amplifiers settle with the connected
arrays' time constant through the track phase as well, so their outputs at the strobe lag the held value. Runs of
`scripts/talbit_model.py model` on that run's ss_cold parameters: as they are, 15 misses and 56.50 dB; with a tenth
of the time constants, none and 56.39 dB; with the three threshold errors at zero, none and 56.55 dB. The transistor
stage had no window miss at ss_cold, sine included.
