# Series halves raised the amplifier's resistors

To interdigitate the loads (XRp, XRn) and the degeneration (XRs1, XRs2), each resistor was first drawn as two
halves of half the length in series, Rp Rn Rp Rn. LVS merges series resistors, and it matched. But every rppd
carries a contact head at each end, 35e-6 ohm m over its width (8.75 ohm per head at 4 um), so two halves have
four heads where the schematic has two. By the kit's model the loads rise from 349 to 367 ohm (+5 %) and the
degeneration from 581 to 616 ohm (+6 %). That would have cost the amplifier about 17 mV of the drain headroom
that it is already short of.

The resistors are now split into two parallel slices of half the width and the full length. A slice has twice the
resistance of the whole, heads included, so the pair in parallel equals the drawn value exactly. LVS merges the
parallel slices and matches (514 devices and 44 ports).
