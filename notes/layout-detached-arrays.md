# Arrays placed away from their spines

After the ring of dummy capacitors was added, lvs reported "300 nets in the layout, 244 in the schematic" and
every PMOS body and every array connection to vdd, vss, ck_top, ck_bot, vcm and vrest missing from the ports.
DRC still passed. A picture of the layout showed both arrays about 100 um out from the centre, with the short
Metal3 pieces from the spines ending in empty space.

The loop that draws the ring used `edge` for the outer rim of a dummy, and `array()` returned the same name as the
x of the block's inner edge, where its tracks end. The top level placed each array from that value. The rim is
now called `rim`, and lvs matched again (514 devices, 44 ports).
