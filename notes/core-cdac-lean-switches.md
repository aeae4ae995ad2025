# Lean CDAC switches

Each unit of talbit_cdac now has one select inverter, two NAND2 gates and six PMOS switches. That is 16 transistors, down from 52. Each bottom plate reaches A, B or vrest through a single PMOS, which closes when its gate is pulled to vss. The NAND2 of connect and sel drives the A switches of both plates of a unit, and the NAND2 of connect and the inverted sel drives the B switches. All vrest switches of an array share one gate net (rest_gate). One phase generator per array derives connect and rest_gate from ck_bot. The top-plate transmission gates, their ck_top buffers and the unit capacitors are unchanged, and so are the ports.

The old per-unit break-before-make (three NOR3 gates and six drivers) guarded A against B. That is not needed, because sel and seld change only while ck_bot is low. The only overlap left to prevent is between vrest and the A and B paths at the ck_bot edges, and the phase generator handles it for all units at once.

## Why

With PSP models the transient cost grows with the number of MOS instances. The two arrays held 1284 of the core's transistors and now hold 432 (216 per array). The old drivers also switched about twice the capacitance per cycle. Of what is left, the unit gates and the switch gates they drive take a third, and the unchanged ck_top chain a little less. The switch gates are sized by the on-resistance the plates need.

| Figure, tt | before | after |
|---|---|---|
| MOS per unit / per array / both arrays | 52 / 642 / 1284 | 16 / 216 / 432 |
| CPU time, 10 ns talbit_core transient (same machine, back to back) | 151 s | 54 s |
| Logic power of both arrays, own supply, 200 MS/s | 1.30 mW | 0.65 mW |
| Switch gates closed after ck_bot rises (50 % to 50 %) | 407 ps | 136 ps |
| A when ck_top falls, fraction of its final value | 97.1 % | 98.5 % |
| B when ck_top falls, fraction of its final value | 97.4 % | 98.6 % |
| k from array a / array b, code (5,1), x = 0.1 V | 0.8193 / 0.8205 | 0.8213 / 0.8213 |

The CPU times vary by about 30 % with the load from other jobs, but the ratio stayed near 3. Per array at tt, the phase generator takes 128 uW, the ck_top chain 93 uW and the 12 units 107 uW.

## Bottom switches at the low end

A = G (x + V_OFF) is never negative and B = G (x - V_OFF) is never positive. So oap and obn stay at or above the output common mode (vdd - 0.33 V), while oan and obp fall to about 0.64 V at ss_cold (1.14 V, -40 C). At that level an NMOS with its gate at vdd is off (100 kohm or more for 2 um), so a transmission gate gains nothing over a PMOS of the same total width. Every A and B switch is a 10 um PMOS (two fingers, amplifier side on the shared drain). Its amplifier-side junction is slightly smaller than that of the old 2 um + 4 um transmission gate.

| 10 um PMOS on-resistance | 0.62 V | 0.64 V | 0.68 V | 0.80 V | 1.00 V |
|---|---|---|---|---|---|
| tt | 1.5 k | 1.3 k | 0.94 k | 0.49 k | 0.28 k |
| ss_cold | 5.1 k | 3.4 k | 1.9 k | 0.66 k | 0.31 k |
| ss_hot | 2.1 k | 1.7 k | 1.2 k | 0.62 k | 0.34 k |

The table below gives how far a plate is still behind its amplifier output when ck_top falls, in code (4,0) at x = +0.3 V, which puts oan at its lowest. Code (8,4) at x = -0.3 V gives the same figures on obp.

| Plate lag when ck_top falls | low plate (oan) | high plate (oap) |
|---|---|---|
| tt, oan at 0.68 V | 0.13 mV | -0.22 mV |
| ss_hot, oan at 0.61 V | 0.95 mV | -0.48 mV |
| ss_cold, oan at 0.64 V, this design | 1.24 mV | -0.43 mV |
| ss_cold, old transmission gates | 14.6 mV | -1.65 mV |

At ss_cold about 0.8 mV of the low-plate lag is more than a linear settling error would give. It affects the four A units of array a, so it is about 0.65 mV input-referred at x = +0.3 V, and it shrinks quickly as the plate voltage rises. Wider low-side switches would reduce it further, at the cost of gate power and amplifier load.

The A and B switches must be the same size on both plates. A first cut had 14 um on the low side and 4 um on the high side. The charge the switches drew when they closed then came out differential. It kicked A up and B down by tens of millivolts, and at the sampling instant A was short of its final value while B overshot. The two arrays then gave k values 0.6 % apart. With equal sizes the kick is common mode, and both arrays give the same k to 1e-5.

## Timing

The rising edge of ck_bot reaches rest_gate through a NOR2 and a driver, which opens the vrest switches. It reaches connect through two inverters and then passes the unit NAND2 gates, so the A and B switches close one stage later without waiting for rest_gate. On the falling edge the NOR2 waits for connect at the far end of its net before vrest closes again, and the rest_gate driver pulls down with a weak NMOS. The gaps in the table use a conservative margin. A vrest switch counts as open once rest_gate is above 0.6 V and as closing once it falls below 0.45 V. An A or B switch counts as closing once its gate falls below 0.6 V and as open once it rises above 0.7 V.

| Corner | switch gates closed after ck_bot | gap, rising edge | gap, falling edge |
|---|---|---|---|
| tt | 138 ps | 60 ps | 51 ps |
| ss_cold | 178 ps | 79 ps | 65 ps |
| ss_hot | 184 ps | 77 ps | 63 ps |
| ff_cold | 107 ps | 47 ps | 45 ps |
| ff_hot | 113 ps | 48 ps | 49 ps |

Note that at the slow corners the connection takes about 180 ps, not 150 ps.

## Amplifier benches

amp_dc.sp and noise.sp were run at tt against the same talbit_amp, talbit_bias and talbit_th, once with each array.

| Figure | old array | new array |
|---|---|---|
| voff_v, gain, headroom_mv, cubic_per_v2 | 0.3362, 0.5928, 43.3, -0.0511 | unchanged |
| vcm_out_v, power_mw (amp_dc) | 0.868, 2.29 | unchanged |
| amp_out_uv / amp_in_uv | 259.0 / 436.8 | 227.9 / 384.5 |
| tau_ps | 443 | 452 |
| c_unit_ff / c_top_ff | 55.9 / 701.9 | 55.9 / 701.9 |
| CPU time amp_dc / noise | 11.7 s / 10.6 s | 2.9 s / 2.8 s |

The amplifier and the top switches are the same in both runs, so the lower output noise comes from the bottom-plate switches. We did not break it down further.
