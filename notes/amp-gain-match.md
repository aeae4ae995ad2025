# Gain match of A and B set by the tail reference

With loads and degeneration of 450 to 1200 um2, the resistors alone gave sigma(G_A/G_B) of 0.09 %, but the whole
amplifier pair gave 0.34 % (30 seeds at tt, A and B with their bias generator, DC sweep, schematic). Turning the
mismatch off one group at a time (the kit's `mm_ok=0`) showed the cause: the tail reference diode XM0, then
24 um by 0.5 um at a mirror ratio of 20, alone gave 0.30 %. Its error moves the whole tail current of one
amplifier, and G follows the tail current through the pair's 1/gm and the tails' output conductance, by about
0.1 % per %.

Fix, in three steps, each checked with the same 30 seeds:

| change | sigma(G_A/G_B) |
|---|---|
| none (XM0 24/0.5 um, ratio 20, tails 480/0.5 um) | 0.34 % |
| tails 960/1 um and XM0 48/1 um, ratio 20 | 0.20 % |
| ratio 10 (XM0 96/1 um), loads and degeneration at twice the area | 0.150 % |
| bias PMOS mirrors at L = 2 um (XMVTA, XMVTB 340/2 um) | 0.132 % (60 seeds) |

What is left is XM0 (0.10 %), the pair (0.06 %), the resistors (0.06 %) and the PMOS mirrors (0.05 %). The ratio
of 10 costs 85 uA more in the bias generator than a ratio of 20 would.
