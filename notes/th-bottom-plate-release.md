# Track-and-hold: bottom plate pulled below ground at track start

When tracking starts, the boost capacitor first shares its charge with the switch gate. If the bottom plate is released before the gate has risen far enough for XMIN to conduct, the plate is pulled to -0.3 V, and if it is lifted too early, the top plate rises above vdd while the gate is still at ground. Both broke the 1.32 V limit. A clamp released by an inverter watching a cascoded copy of the gate worked at the typical corner, but at ss_cold the copy only reaches vdd minus an NMOS threshold (about 0.56 V), the inverter never switched, the boost collapsed and the SFDR fell to 43 dB. The clamp now runs from hold_late through a 0.6 kohm RC delay, and a small NMOS (XMIN2, gate on track) ties the bottom plate to the input, so a release that comes early or late no longer matters.
