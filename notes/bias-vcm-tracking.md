# vcm that leaves the pair and the tails equal margins

The amplifier's pair and its tails share what is left of the supply below the loads' drop. The input common mode
vcm decides the share: a higher vcm gives the tails more V_DS and the pair less. The vcm at which both keep the same
margin moves from 0.82 V (ff_hot) to 0.94 V (ss_cold), and at ss_hot the two margins together are only about
110 mV, so vcm must land within about 5 mV of its best value there.

The first try took vcm from the reference current through a resistor and a PMOS follower, that is one NMOS V_GS
scaled up plus one PMOS V_SG. It moved twice as much as needed over the corners: the tails had -15 mV at ff_hot and
the pair 14 mV at ss_hot (amp_dc at all five corners, schematic, runs r1 and r2 of the second cut).

The pair's sources must sit where both margins are equal, about 0.33 V at 1.14 V and 0.40 V at 1.26 V. That level
rises with vdd and falls with the loads' drop, just like vrest, the replica of the output common mode, and 0.4 vrest
lands within 20 mV of it at every corner. vcm is now an NMOS at the pair's current density, standing on a divider of
vrest, and buffered by a PMOS follower whose V_SG a matched diode takes out first. The divider sees none of the
replica's current, because an NMOS sink takes it back out, so only the mirrors' errors reach it. The margins are
now 53 to 144 mV over the corners (amp_dc, schematic), with 53 and 59 mV at ss_hot.

vcm and vrest come out of PMOS followers at about 2 kohm (1.8 and 2.2 kohm at tt, from an AC current into each
node with its 10 pF), where the first cut had 9.4 kohm at vcm.
