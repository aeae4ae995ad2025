# A filter MIM above the kit's largest area

After the amplifier's tail filter grew to 10 pF (XCft, cap_cmim w=80u l=80u), `signoff run
signoff/talbit_core.toml --only drc` failed MIM.g twice, once in each amplifier: "Max. MIM area per MIM device
(um2) = 5625.00". One 80 um square is 6400 um2.

The script now draws any MIM above 5625 um2 as n x n equal squares in parallel, here four of 40 um, joined on
their top plates and bottom plates. LVS merges parallel devices and matched (492 devices, 44 ports). The kit's
model has an area term and a perimeter term of only 40e-18 F/m, so four squares simulate as the one.
In the same change the 190 um filter resistor XRft became four 47.5 um pieces in series, so no row grows taller
than the longest load resistor.
