Talbit stage at 200 MS/s: 32 held levels, then 64 samples of a 96.875 MHz sine
.param vdd=1.2
.include ../circuits/talbit_stage.spice

* supplies
Vvdd vdd 0 {vdd}

.include clocks.inc

.include working_point.inc

* boost plates and switch gates
* The shunt alone leaves the boost capacitors empty, so the working point had the hold switches off and the
* amplifier inputs at ground. The first track phase then kicked the tail gates, whose 1 us filters carried the
* kick through every level. The boost plates are held near their tracking values while the working point is
* found. With the plates alone the bootstrap loop still has two working points, gate at the plate or gate low
* with the switch off, and which one ngspice found changed with unrelated .ic lines, so the gates are held too.
.ic v(xstage.xth.xsp.top)={0.85+0.8*vdd} v(xstage.xth.xsn.top)={0.85+0.8*vdd}
.ic v(xstage.xth.gp)={0.85+0.8*vdd} v(xstage.xth.gn)={0.85+0.8*vdd}

* The dummy top plates are left to the shunt here. The core deck holds them (a mismatch sample failed to converge
* without), but in this deck the core sits one level down, and signoff renames only a top instance's inner nets
* for its extracted netlist, so xstage.xcore.xca.dtopp would name no node.

* input driver, 50 ohm per side
* The sine starts at 175 ns, after the held levels, so conversions 32 to 95 sample it coherently
* (31 cycles in 64 samples).
.include levels.inc
Vsine_p sine_p level_p sin(0 0.15 96.875meg 175n 0 0)
Rsource_p sine_p inp 50
Vsine_n sine_n level_n sin(0 -0.15 96.875meg 175n 0 0)
Rsource_n sine_n inn 50

Xstage vdd 0 inp inn ck_trk ck_cmp ck_top ck_bot vcm t0 t1 t2
+ sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7
+ seld0 seld1 seld2 seld3 seld4 seld5 seld6 seld7
+ rap ran rbp rbn talbit_stage

* comparator outputs see a kit cell's input
Xload_t0 load_t0 t0 vdd 0 sg13g2_inv_1
Xload_t1 load_t1 t1 vdd 0 sg13g2_inv_1
Xload_t2 load_t2 t2 vdd 0 sg13g2_inv_1

.include decoder.inc

.include next_stage.inc

.tran 200p 498n
.save v(ck_trk) v(rap) v(ran) v(rbp) v(rbn) v(code0) v(code1) v(code2) i(vvdd)

* supply power over the sine, conversions 32 to 95
.meas tran supply_a avg i(vvdd) from=177.2n to=497.2n
.meas tran power_mw param='-supply_a*vdd*1000'

.include residues.inc
.end
