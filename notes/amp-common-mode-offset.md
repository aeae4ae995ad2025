# Amplifier offset against the input common mode

The amplifier's V_OFF rises with its input common mode. An estimate of 0.36 V/V came from a core run, where a 22 mV
rise of vcm moved the span ra - rb by 2.4 %. The amp_dc bench now measures it directly as `voff_per_vcm`: the
zero crossing of A is found once with the driver's common mode 10 mV above vcm and once 10 mV below, through
`Vcm_shift`, which is 0 V for every other figure of the bench.

| corner | before (loads 162/398 ohm, degeneration 375 ohm) | after (154/398 ohm, 367 ohm) |
|---|---|---|
| tt | 0.159 V/V | 0.163 V/V |
| ss_hot | 0.182 | 0.189 |
| ss_cold | 0.164 | 0.169 |
| ff_hot | 0.147 | 0.151 |
| ff_cold | 0.144 | 0.148 |

"Before" is an exploration copy of amp_dc with the old loads and the same shifted sweeps, "after" is amp_dc itself
at each corner (schematic). Relative to V_OFF the figure is unchanged at about 0.47 /V. It rose a little only
because V_OFF is 3.5 % higher since the crossed corners (Crossed corners, "Amplifier offset, mended").

The amplifier alone gives less than half of the 0.36 V/V estimate. G V_OFF, the output offset that sets the span, is
(R_n - R_p) times the tail current, and the tail current rises by 0.39 % per 10 mV of common mode, so 22 mV of vcm
moves the span by about 0.9 %. The rest of the 2.4 % in that core run comes from outside the amplifier's DC transfer
and was not traced here.

## Which device sets it

Each cause was switched off in turn in an exploration copy of amp_dc at tt (the replacements are for diagnosis
only and are not part of any circuit):

| amplifier in the copy | dV_OFF/dV_CM |
|---|---|
| as drawn | 0.159 V/V |
| tails replaced by ideal current sources of the same current | 0.017 |
| the same, with the pair's body tied to its sources | 0.013 |
| ideal tails and ideal load resistors | 0.017 |

So the tails set about 90 % of it, the pair's body effect a few percent, and the loads nothing. When the common
mode rises, the pair's sources follow it by 0.83 V/V, each tail gets more V_DS, and its current rises. At x = 0
the tail at tt has V_DS = 0.32 V against V_DSAT = 0.13 V, where the PSP model gives it an Early voltage of only
1.35 V (gds 0.65 mS at 0.87 mA). With the 30 ohm degeneration the tail's output resistance is 2.3 kohm. A longer
tail helps little at this V_DS: the Early voltage is 1.65 V at L = 2 um and 2.0 V at L = 4 um (same W/L).

## What lowers it, and what it costs

| change (exploration copy) | tt | ss_cold | ss_hot margin, pair / tail | noise at tt |
|---|---|---|---|---|
| none (before) | 0.159 | 0.164 | 59 / 53 mV | 363 uV |
| tails 1920 um by 2 um, XM0 192 by 2 um | 0.139 | 0.145 | 58 / 51 mV | 379 uV |
| tail degeneration doubled (60 ohm) | 0.132 | 0.131 | 67 / 27 mV | |
| tails 1920 um by 1 um with 45 ohm, R_p 154 ohm, degeneration 363 ohm | 0.153 | 0.151 | 56 / 51 mV | 361 uV |

Every way of raising the tails' output resistance costs either tail margin at ss_hot, where only 3 mV are spare,
or noise (the 2 um tails lower G by 1.8 % and raise the estimate by 4 %), so none was kept. More degeneration or
more V_DS for the tails would need the margin that the pair now has at ss_hot, and moving that share is a matter of
vcm, not of the amplifier. A feedback from the output common mode to the tail gate would cut the slope too, but it
would also make the tail current follow vdd and stop vrest from being a replica of the output common mode, so it
was not tried. The reduction has to come from vcm moving less.
