# Constant-gm tail currents spread too far over the corners

The first bias generator fed the amplifier tails from a constant-gm core (rppd, K = 4) and the offset currents from
a V_GS over R reference. The tail reference came out at 66 uA at ss_cold, 105 uA at tt and 154 uA at ff_hot. With
the heavily degenerated pair, G hardly follows gm, so the spread only moved the load drop: at ff_hot V_OFF fell to
0.295 V and the tails had 21 mV of V_DS - V_DSAT, and at ss_cold the cubic term reached -0.17 V^-2
(amp_dc at each corner, schematic).

Fix: the tails now mirror the same V_GS over R reference as the offset currents (98 to 106 uA over the five
corners), which holds both currents times the rppd loads within a few percent. V_OFF is then 0.321 to 0.353 V and
the cubic term -0.025 to -0.058 V^-2 over the corners. The headroom is still short of 50 mV at four corners and
stays on the list of open items.
