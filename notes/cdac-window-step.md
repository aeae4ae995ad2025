# Step of ra - rb at the window changes

The first whole run showed ra - rb stepping by about 0.2 % at tt where the code changes from 0 to 1 and from 2
to 3, but not from 1 to 2. We looked for a cause in the arrays first and found none there.

## Arrays alone

The test deck holds one pair of arrays with their clock generator, drives the amplifier outputs from sources
through 350 ohm, keeps a fixed code with 12 units on each amplifier, and moves both residues together by up to
±120 mV while ra - rb should stay constant (tt, schematic).

| top-plate load | ra - rb over ±120 mV | same residue after a different one |
|---|---|---|
| 0.25 pF linear capacitor per plate | within 0.03 % | within 0.002 % |
| next stage's amplifier input, as in the stage bench (first-cut amplifier) | 0.15 % | up to 0.19 % |
| linear capacitors, but 10 units on A and 14 on B | 0.95 %, linear in the residue | within 0.002 % |

So the arrays make no step as long as each amplifier drives the same number of units, which the decoder keeps
true in every code. The load does make one. Its input capacitance depends on the residue, and it also
remembers earlier residues for several conversions, through the slow bias nodes of its tails.

## Why only at two of the three thresholds

At the threshold between windows 0 and 1 the stage puts ra and rb at +S/2 and -S/2 in window 0, but at +S/4 and
-3S/4 in window 1 (S is the span). Between windows 1 and 2 the two residues only swap their magnitudes
(+3S/4 and -S/4 against +S/4 and -3S/4). A load whose effect depends on the size of each residue, and not on its
sign, therefore changes the span at the outer thresholds and cancels at the middle one, which is the pattern
of the finding. A smaller input pair in the amplifier, and so in its copy that loads the residues, makes the
step smaller. In the stage exploration runs with the present arrays the steps fitted across the three
thresholds are +0.04, -0.06 and -0.13 % at ss_hot, within the slow gain drift of those short runs.

On the extracted core at ss_hot the load is not what steps. There the step from window 0 to 1 stays at +0.20 mV
with the next stage replaced by linear capacitors, and it comes from the amplifiers' settling after the bottom
plates connect ("Model against transistors: the steps between windows", section Cause).
