# Comparator regeneration at ss_cold

At ss_cold (1.14 V, -40 C) the comparator needs 469 ps for a decision 1 mV from the 3:1 threshold (cmp bench,
ss_cold, schematic, `delay_thr_ps`, strobe through the kit buffer) against the 250 ps that the select timing
asks for. The waveforms of one 3:1 comparator in a copy of the bench show where the time goes. The drain
switches pull xs and xr to within 0.1 V of ground 40 ps after ck_cmp, and sb and rb fall together to about 0.6 V
in the next 60 ps. By then 1 mV of input has made only about 14 mV between them at the balanced point, and about
5 mV at the 3:1 threshold, where the B pair is far out of balance. From there the latch regenerates with a time
constant of about 65 ps, because at that common mode the 0.18u NMOS carries about 5 uA/um and the 0.13u PMOS
about 1.2 uA/um (DC sweep at ss_cold), so both sides of the latch are close to weak inversion. Three and a half
time constants bring sb and rb 0.5 V apart, and the set-reset stage adds about 50 ps.

The input pairs sit in deep triode while the latch draws its current (their drains are at 10 to 100 mV), so the
1 mV reaches the latch only as a small difference of source resistance. That is what keeps the kickback low (9
mV at ss_cold in the cmp bench), and it is also why the latch starts its slow phase from so little.

## Sizing (second attempt)

All runs are one 3:1, one 2:2 and one 1:3 comparator on 600 ohm sources, plus a 2:2 and a 3:1 at the common
mode, at ss_cold, in the exploration copy of the cmp bench. The figure is the geometric mean of the rising and
falling 1 mV delays of the 3:1 comparator at its threshold, from ck_cmp at mid-supply to q at mid-supply.

| change | delay (ps) |
|---|---|
| as drawn | 364 |
| latch NMOS at 0.3u | 361 |
| latch NMOS 0.3u, PMOS 0.2u | 393 |
| latch NMOS 0.25u 2u, PMOS 0.2u | 398 |
| latch PMOS 4u / 8u | 369 / 410 |
| latch PMOS 4u / 8u at 0.2u | 414 / 472 |
| latch NMOS 4u to 5u with smaller output stage | 371 to 388 |
| input units 6u / 2u / 1u | 355 / 393 (2:2) / 538 (2:2) |
| drain switches 4u / 20u | 383 / 380 |
| output set-reset devices 1u / 3u / 4u | 373 / 368 / 378 |
| input drains precharged to vdd as well | 359, but 0.77 mA static, because the grounded pairs then conduct during reset |
| double-tail latch (separate integrating stage on the drain switches, PMOS-tailed latch) | 470 to 740 |

The double-tail version lost because the integrating nodes discharge through the strong grounded pairs in about
50 ps, before its own latch tail turns on, so its latch starts from nothing. Every sizing change moved the delay
by less than 10 ps.

## Topologies (third attempt)

Two kinds of change were simulated: a dynamic integrating preamplifier ahead of a second latch, and a latch that
is held at a higher common mode while it decides. Each candidate ran in the cmp bench's own deck as signoff
writes it for the corner, with only the talbit_cmp subcircuit replaced, so the figures are the bench's. The
bench times q from ck_cmp at the comparators, after the kit buffer. A candidate that loads ck_cmp more gets a
later strobe edge that the figure does not see, so the tables also give q from the strobe source (the buffer
input at mid-supply), which is what the select timing sees.

The present comparator in the same decks:

| corner | delay_thr_ps | source to q (ps) | delay_ps | power (uW) | kick / reset / differential (mV) | hysteresis (mV) | threshold error (mV) |
|---|---|---|---|---|---|---|---|
| tt | 285 | 365 | 217 | 22.8 | 6.1 / 4.4 / 3.5 | 5.1 | -4.8 |
| ss_hot | 403 | 507 | 336 | 19.8 | 6.8 / 3.7 / 2.6 | 2.6 | -6.1 |
| ss_cold | 469 | 568 | 405 | 18.6 | 8.9 / 4.5 / 3.7 | 1.6 | -7.5 |
| ff_hot | 230 | 299 | 149 | 31.0 | 5.6 / 4.5 / 4.7 | 9.3 | -2.6 |
| ff_cold | 206 | 268 | 145 | 26.0 | 5.8 / 4.8 / 5.0 | 8.9 | -4.1 |

### Dynamic integrating preamplifier

The weighted grounded pairs and their drain switches were kept, so the thresholds and the kick at the strobe
stay as they are. The switches now discharge two integrating nodes that are precharged to vdd, with 20 fF added
on each (an ideal capacitor in the exploration copy). A second stage without a clock follows: a PMOS pair gated
by the integrating nodes charges a cross-coupled latch whose outputs are held at ground by NMOS gated by the
same nodes, so nothing conducts in reset. The best sizing (second-stage PMOS 4u, reset NMOS 0.5u) gave:

| corner | delay_thr_ps | source to q (ps) | delay_ps | power (uW) | kick / reset / differential (mV) | hysteresis (mV) |
|---|---|---|---|---|---|---|
| tt | 422 | 498 | 365 | 40.6 | 19.9 / 4.2 / 0.2 | 2.2 |
| ss_hot | 603 | 704 | 543 | 35.5 | 18.2 / 3.5 / 0.2 | 1.0 |
| ss_cold | 708 | 805 | 623 | 34.1 | 19.3 / 4.1 / 0.3 | 0.8 |
| ff_hot | 293 | 356 | 288 | 51.4 | 20.5 / 4.7 / 0.2 | 0.2 |
| ff_cold | 295 | 354 | 244 | 45.8 | 21.2 / 4.8 / 0.2 | 4.7 |

At ss_cold the versions with a clocked PMOS tail on an inverted ck_cmp (885 ps) and with the drain switches on a
delayed clock, so that the tail is on first (870 ps), were slower still. The waveforms show why. Even with the
added 20 fF the integrating nodes fall from 1.2 V to 0.2 V in about 100 ps, and the pairs' drains rise to only
0.22 V, so the pairs are in saturation only briefly. The first stage makes 4 mV between the integrating nodes
from 1 mV of input, not the 5 to 9 that gm/I and the common-mode swing would allow, and without the added
capacitance the difference shrank and even reversed once the pairs entered triode. The second-stage outputs then
rise together to the same 0.5 V midpoint with 10 to 20 mV between them, and the latch regenerates from there as
slowly as the present one. Slowing the integrating nodes takes capacitance that doubles the power, and the
larger drain swing raised the common-mode kick from 9 to 19 mV.

### What a larger start could buy

In a copy of the bench with the present comparator at ss_cold, raising the first strobe's input step (the
balanced point, `d31r`) from 1 mV to 5 mV and 20 mV cut the delay from 394 ps to 331 ps and 252 ps. A noiseless
gain of 5 that took no time of its own would therefore save about 60 ps, and 250 ps at the threshold would need
a start of well over 20 mV. The time is spent at the latch midpoint (sb and rb near 0.53 V, xs and xr near
ground), where the differential grows with a time constant of 55 to 80 ps. Two runs point at what sets it. With
the latch PMOS wells held 0.35 V below vdd by an ideal source, the figure fell to 411 ps, so the devices'
overdrive at the midpoint is the lever. With the 2:2 and 1:3 comparators removed from the first bank, the 3:1
alone took 416 ps instead of 469 ps. At that input the other two decide early, and their kick on the shared 600
ohm outputs delays the 3:1. A reservoir of 10 fF on xs and xr, which lifts the pairs' drains at the strobe so
that they start in saturation, gave 447 ps but raised the common-mode kick to 15 mV and the power to 24 uW.

### Latch held at a higher common mode

A PMOS load of 1.5u on each of sb and rb is turned on by an inverted ck_cmp and released by that side's own
output inverter (s or r), in series. While both sides are undecided it holds sb and rb near 0.7 V, where the
NMOS carry far more current than at 0.53 V, and the differential grows with a time constant of 45 to 50 ps
instead of about 70 ps. The load current flows through the input pairs and raises the differential kick, so an
NMOS of 4u on ck_cmp also ties xs and xr to ground during the decision. The ports stay as they are, and the
subcircuit gains two loads, two release devices in series with them, two ground devices and a clock inverter.

| corner | delay_thr_ps | source to q (ps) | delay_ps | power (uW) | kick / reset / differential (mV) | hysteresis (mV) | threshold error (mV) |
|---|---|---|---|---|---|---|---|
| tt | 273 | 372 | 246 | 32.6 | 4.5 / 2.7 / 3.4 | 6.5 | -3.9 |
| ss_hot | 396 | 522 | 374 | 29.2 | 4.8 / 2.1 / 2.8 | 3.6 | -4.9 |
| ss_cold | 391 | 505 | 381 | 28.6 | 6.2 / 2.5 / 3.6 | 2.6 | -5.8 |
| ff_hot | 188 | 282 | 161 | 40.6 | 4.2 / 2.9 / 4.1 | 11.0 | -2.0 |
| ff_cold | 195 | 271 | 167 | 36.9 | 4.4 / 3.2 / 5.0 | 11.2 | -3.3 |

The figure falls by 78 ps at ss_cold, but the ground devices load ck_cmp, and from the strobe source q comes 63
ps earlier at ss_cold and 17 ps earlier at ff_hot, but 3 to 15 ps later at tt, ss_hot and ff_cold. The
hysteresis grows by 1 to 2 mV at every corner, and the differential kick at ss_hot by 0.3 mV. Driving the ground
devices from a delayed copy of ck_cmp, and precharging through a PMOS that the same delayed clock switches, so
that the ground devices neither load ck_cmp nor fight the precharge, gave the best timing: 368 ps at ss_cold and
267 ps at tt, with q 95 ps and 14 ps earlier from the strobe source and the hysteresis at 1.0 and 3.2 mV. That
version draws 35.6 uW at ss_cold and 40.5 uW at tt, and its common-mode kick is 10.7 mV at ss_cold (8.9 now) and
7.8 mV at tt (6.1 now).

## Result

None of the topologies reaches 250 ps, and the present comparator stays. The held latch is the only candidate
that moved the figure by a useful amount. Its price is 10 to 18 uW more per comparator at tt, that is 30 to 53
uW for the stage, which stands at 5.92 mW against 6.0 mW, and either more hysteresis or more common-mode kick.
It would be worth taking if the stage's power is freed elsewhere. With the preamplifier route bounded as above,
250 ps at ss_cold needs a latch that regenerates with about 25 ps at 1.14 V and -40 C, that is more overdrive at
the midpoint than these devices have at that supply. The time is made up in the arrays (see the interpolating
array notes on the select path).
