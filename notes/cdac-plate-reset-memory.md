# Interpolating arrays carried the previous residue into the next conversion

At ss_cold the stage's x_hat depended on the previous sample. In a short exploration run of the whole stage
(schematic, ss_cold, held levels with full-scale steps and then 16 samples of an 87.5 MHz sine at 7/16 of
200 MS/s), a level of +0.29 V gave an x_hat about 2.8 mV lower after a -0.29 V sample than after +0.27 V, and a
fit of the sine's x_hat on the held value, its cube and the previous sample gave +0.77 % of the previous sample
and a cubic of +0.17 V^-2. The same runs of the core alone (core and bias, codes from the decoder fed by
thermometer sources) showed the same 3.5 mV, so the track-and-hold and the comparators were not the cause.

## Cause

The waveforms show two paths, both through the plates and both slow only at ss_cold.

1. The top plates were reset too slowly. When ck_top rises, the top plates must go from the previous residue
   to vcm. At ss_cold vcm is near 0.70 V, so the 20u NMOS of the top switch has 0.44 V of gate drive and is
   nearly off, and the 40u PMOS alone took about 250 ps per time constant. When the bottom plates were
   connected 0.8 ns after the hold, the top plates were still 20 to 60 mV from vcm, depending on the last
   residue.
2. The bottom plates were not back at vrest. The top-plate reset couples through the unit capacitors onto the
   bottom plates, and the 2u vrest switches only brought them back to within 5 to 18 mV before the A and B
   switches closed.

Both leftovers are kicked into the amplifier outputs at the connection. The amplifiers are still 3 to 5 %
short of their final value when ck_top falls at ss_cold, so a few percent of a kick that depends on the
previous sample stays in the residue. A and B are kicked differently, so the ratio does not cancel it.

## Fix

The top-switch PMOS is now 80u (40u in the dummy switch) and the vrest switches are 6u, with the rest_gate
driver and the non-overlap NOR scaled to keep their edges. The same exploration decks give:

| ss_cold, schematic | first cut | vrest 6u | and top PMOS 80u | and one shared clock generator |
|---|---|---|---|---|
| core: x_hat at +0.29 V, after -0.29 V minus after +0.27 V | -3.52 mV | -2.50 mV | -0.43 mV | -0.57 mV |
| core: the same at -0.29 V | +3.54 mV | +2.51 mV | +0.87 mV | +1.03 mV |
| stage sine: share of the previous sample | +0.77 % | | | -0.02 % |
| stage sine: cubic | +0.17 V^-2 | | | +0.078 V^-2 |
| stage sine: SFDR of x_hat, 16 samples | 49.0 dB | | | 53.4 dB |

At the other corners the same stage exploration run with the present arrays gives a previous-sample share of
+0.13 % (ss_hot), -0.04 % (tt), +0.02 % (ff_cold) and +0.04 % (ff_hot), and the same level after a full-scale
step moves x_hat by at most 0.45 mV (tt). The 16-sample SFDR of x_hat there is 62 to 76 dB, set by a cubic of
-0.03 to -0.04 V^-2 at tt and the fast corners.

The remaining cubic at ss_cold comes from settling that is still a few percent short at ss_cold and not linear, mostly in
the amplifier and in the A and B switches on the low plate (3.4 kohm at 0.64 V). Note that in these short runs vcm
still drifts by about 70 mV over the 200 ns, so the held levels also show a slow gain drift.

The wider gates cost power. The logic and clocks of both arrays, on their own supply at tt with the code
alternating between 0 and 3 every conversion, take 892 uW against 672 uW before (854 and 642 uW with a fixed
code). Sharing one clock generator between the arrays saved almost nothing, because nearly all of that power
is the switch gates themselves.
