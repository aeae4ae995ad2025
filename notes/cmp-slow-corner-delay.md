# Comparator misses 200 ps at 1 mV in the slow corners

At 1 mV of weighted input the comparator takes 199 ps from ck_cmp to q at tt, but 305 ps at ss_hot and 369 ps at
ss_cold (ff: 137 to 144 ps). The time goes into regeneration: a bare pair of cross-coupled 2u inverters in this
kit regenerates with a time constant of about 24 ps at tt, because the overlap capacitances are large and the
latch sits near 0.55 V, where both devices have little overdrive. Wider latch devices load their own nodes as much
as they add gm; an NMOS latch pair at 0.18u (about 50 mV lower threshold) and drain switches instead of a tail
gained 10 to 20 ps.

Not fixed: at ss_cold a decision within 1 mV of a threshold is latched about 0.37 ns after ck_cmp rises, that is
near 0.52 ns in the period, after the decoder's 0.50 ns. Near a threshold either code is acceptable, but a late
code also moves the bottom plates late.
