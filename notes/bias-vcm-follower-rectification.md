# vcm pumped up by the top-plate switches through a one-sided follower

Once the clocks ran after the working point, the period average of vcm rose by 22 mV and took about 40 ns to
settle (mc bench at tt, schematic, bias of the second cut). The input driver follows vcm and the amplifiers' offset
follows their input common mode, so the span ra - rb drifted over the 32 levels. We first suspected a net current
drawn by the plate resets. An ammeter between the bias generator and the core showed otherwise: the period average
of that current was 2.5 uA while vcm rose, which is just the plates following vcm, and -0.5 uA once settled.
Through the follower's 2 kohm that moves vcm by a few millivolts at most.

The waveform within one period shows the cause. When cktopb falls, the 480 um of PMOS top-plate switches draw their
channel charge from vcm, which drops by 25 mV, and the bottom plates' move at ck_bot takes about 10 mV more. A PMOS
follower can only sink, so it was cut off for the whole reset phase while the 25 uA current source recharged the
10 pF at 2.5 mV/ns. When the switches open the charge comes back and vcm jumps by 20 mV. The follower thus
conducted only during the hold half of each period, at about twice its static current and so at a higher V_SG. The
same kicks also reached cm_gate through the follower's C_GS (100 um of gate), and the level-shift diode XMCD can only
source, so cm_gate was pumped up by 19 mV within 15 ns. A 5 pF capacitor on cm_gate alone made the rise slower
(19 mV after 90 ns) but not smaller, so the follower itself rectifies. vrest has the same structure and drifted by
5.7 mV after 10 ns, which reaches vcm through its 0.405 divider.

## Fix

vcm and vrest now each come out of a flipped voltage follower. The sense PMOS (XMCE, XMRE) carries a fixed 20 uA
from its drain sink, and its drain drives the gate of a small PMOS pass device from vdd (XMCP, XMRP), so vcm is held
from both sides. A small PMOS follower on the same gate (XMCF, 5 uA) still sinks the charge that comes back when the
switches open. The sense gates are filtered (50 kohm, 2 pF), so the kicks that leak through C_GS no longer pump the
level shifts. The current is what the old current sources took (25 uA for vcm, 34 uA for vrest with its divider),
so the bias power does not change. The loop and its compensation are described in the note on the buffer loops.

| bias generator (mc bench, tt, schematic) | interp_err_mv | span_drift_pct | vcm period average, worst from 10 ns |
|---|---|---|---|
| second cut, PMOS followers | 3.81 | 1.80 | 23.6 mV |
| same, 5 pF on cm_gate | | | 18.8 mV |
| vcm from a flipped voltage follower, 10 uA sense | 2.33 | 0.93 | 10.6 mV |
| and vrest too | 2.46 | 0.86 | 10.4 mV |
| both with 20 uA sense current | 1.74 | 0.68 | 6.1 mV |
| lag resistor doubled | 1.00 | 0.65 | 2.4 mV |
| vcm capacitor 5 pF, vcm lag resistor 62 kohm | 0.63 | 0.62 | 0.9 mV |
| vrest capacitor 5 pF as well, 1 pF lag capacitors (this cut) | 0.61 | 0.60 | 1.3 mV |

These runs used the benches of the time (1 Tohm shunt, the next stage's load a copy of talbit_amp), and the last
row was an exploration deck. With the benches' shared working point and the next stage's own input model, the mc
bench (schematic) gives:

| corner | second-cut followers | flipped voltage followers |
|---|---|---|
| tt | 6.42 mV, 2.68 % | 0.421 mV, 0.182 % |
| ss_cold | 10.29 mV, 4.99 % | 3.50 mV, 0.061 % |
| ff_hot | 0.427 mV, 0.221 % | 0.227 mV, 0.075 % |

The stage bench at tt now gives 0.328 mV and 0.128 % (6.71 mV and 2.86 % before), at 5.94 mW against 5.92 mW.

What is left of vcm's settling at tt is a drift of 2.8 mV over the 150 ns after the first two periods. It comes from
the lag network: when clocked, the pass device's gate sits about 12 mV higher on average than at the working point,
and the 1 pF lag capacitor follows it with about 70 ns. At ss_cold the first two periods also pull vcm down by up to
65 mV, because the bench starts the residue plates at 0.88 V while vcm is 0.945 V there, and the buffer then
recovers at the current its pass device can give in triode. The first counted level carries -3.2 mV of the 3.5 mV
error there.
