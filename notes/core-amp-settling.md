# Amplifier settling with R_D = 600 ohm

With 600 ohm loads the amplifier outputs settled with a time constant of about 0.75 ns in the core, against the 0.4 ns that the 2.0 ns window needs. The load is close to 1 pF rather than the 0.66 pF of the 12 units, because each amplifier output also carries the junctions of 24 transmission gates, the drains of the input pair and the wiring, and the bottom-plate and top-plate switches add their own resistance in series. R_D was lowered to 350 ohm with the tail raised to 1.3 mA, which keeps R_D times the tail current, and so the steering and the headroom, close to what they were. The time constant from the -3 dB bandwidth is now 443 ps at tt, 535 ps at ss_hot and 365 ps at ff_hot, and the A output is within 2.9 % of its final value when ck_top falls.

With the lean arrays' PMOS switches the A output reaches 98.5 % of its final value when ck_top falls at tt.
