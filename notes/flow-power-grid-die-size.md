# Stock power grid too wide for the decoder's own floorplan

The first run of the decoder's flow stopped in the power grid step (PDN-0185): a core area set from
CORE_UTILIZATION = 20 was 45 um wide, and the platform's grid needs room for its TopMetal1 ring and straps (40 um
of strap with a 13.6 um offset). The decoder synthesizes to 36 cells of 412 um2.

Fix: `flow/config.mk` sets the die to 120 by 120 um with an 85 um core, which the stock grid fills without a
change. The cells then sit at a low density, which costs nothing in a block this small, and the routed block has
no violation (`make logic`, flow bench).
