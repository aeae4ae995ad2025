# Amplifier tails without headroom at the slow corners

At vcm = 0.75 V the sources of the input pair sit only 0.2 to 0.3 V above vss, and the side whose gate is at 0.6 V (x = -0.3 V) leaves its tail with V_DS - V_DSAT of 50 mV at tt, 14 mV at ss_hot and -7 mV at ss_cold (1.14 V, wcs resistors). This is not fixed. A centre-tapped degeneration resistor, which would make the tail noise common mode, is not possible at all here, because it would drop about 0.4 V below the sources, so each side has its own tail. The pair itself keeps 86 mV or more at every corner, and G (0.59 at tt) was chosen from it. When a tail leaves saturation its current falls on the low side only, which makes the transfer expand at the ends, so the cubic coefficient moves from -0.056 at tt to +0.049 at ss_cold. Raising vcm so that it tracks the V_GS of an NMOS (about 0.85 V at ss_cold) would give the tails their margin, since the drain side keeps the same margin when the sources stay put.
