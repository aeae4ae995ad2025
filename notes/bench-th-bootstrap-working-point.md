# The T/H's two working points in the stage deck

With the dummy top-plate `.ic` taken out of the stage deck (notes/extraction-finger-devices.md), the stage at tt
on the core's schematic gave 1.10 mV of interpolation error, 0.92 % span drift, 51.9 dB of sine SFDR and 6.30 mW,
against 0.31 mV, 0.12 %, 75.1 dB and 5.94 mW with it (`signoff sim` stage, tt, schematic, one change). The dummy
plates are reset by the first ck_top pulse, so they could not carry that much. The working points of the two runs
showed the cause: the T/H's switch gates xstage.xth.gp and gn sat at 1.81 V in one run and at 0.59 V in the other.

The bootstrap loop has two working points while it tracks. In one the gate sits at the boost plate, the sampling
switch conducts and pass is pulled down to the input. In the other the gate is low, pass is tied up to the plate
and the switch is off, so the amplifier inputs sit near 0.68 V instead of 1.03 V. Both are valid DC solutions,
and the `.ic` on the boost plates does not choose between them. Which one ngspice found changed with unrelated
`.ic` lines. The first track phase corrects the T/H, but the amplifiers' tail gates, behind their 1 us filters,
keep the wrong start through the whole run and draw 0.36 mW more.

The CI run of commit e03f7d9 had the same fault at three of its five corners: gp low at ff_cold, gn low at ss_cold,
and both part way at ss_hot. Only tt and ff_hot started right. The driver common-mode runs of `make stage_cm`
(notes/stage-sweeps.md) had both gates low, which is what made their extra 0.27 to 0.46 mW and 0.85 to 1.07 mV.
So the figures of those runs at ss_cold, ss_hot and ff_cold, and the common-mode sweep, came from a wrong start
and not from the design.

The stage deck now holds both switch gates at the boost plates' value with the plates, and the T/H deck does the
same. With that, all five corners start with both gates at the plate (1.76 to 1.86 V).
