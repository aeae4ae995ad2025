# Comparator regeneration at ss_cold stays near 360 ps

At ss_cold (1.14 V, -40 C) the comparator needs about 420 ps for a decision 1 mV from the 3:1 threshold
(cmp bench, schematic, `delay_thr_ps`) against the 250 ps that the select timing asks for. The waveforms of
one 3:1 comparator in a copy of the bench show where the time goes. The drain switches pull xs and xr to
within 0.1 V of ground 40 ps after ck_cmp, and sb and rb fall together to about 0.6 V in the next 60 ps. By
then the 1 mV input has made only 14 mV between them. From there the latch regenerates with a time constant
of about 65 ps, because at that common mode the 0.18u NMOS carries about 5 uA/um and the 0.13u PMOS about
1.2 uA/um (DC sweep at ss_cold), so both sides of the latch are close to weak inversion. Three and a half
time constants bring sb and rb 0.5 V apart, and the set-reset stage adds about 50 ps.

The input pairs sit in deep triode while the latch draws its current (their drains are at 10 to 100 mV),
so the 1 mV reaches the latch only as a small difference of source resistance. That is what keeps the
kickback low (15 to 20 mV), and it is also why the latch starts its slow phase from so little.

## What was tried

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

The double-tail version lost because the integrating nodes discharge through the strong grounded pairs in
about 50 ps, before its own latch tail turns on, so its latch starts from nothing. Every sizing change moved
the delay by less than 10 ps. Meeting 250 ps at ss_cold needs a preamplifier gain of about five ahead of
the latch, which a static stage cannot give at this power and bandwidth, so the design stays as it is and the
time is made up in the arrays (see the interpolating array notes on the select path).
