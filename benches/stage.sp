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
* The sine starts at 190 ns, after the held levels, so conversions 32 to 95 sample it coherently
* (31 cycles in 64 samples).
.include levels.inc
Vsine_p sine_p level_p sin(0 0.15 96.875meg 190n 0 0)
Rsource_p sine_p inp 50
Vsine_n sine_n level_n sin(0 -0.15 96.875meg 190n 0 0)
Rsource_n sine_n inn 50

Xstage vdd 0 inp inn ck_trk ck_cmp ck_top ck_bot vcm t0 t1 t2
+ sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7
+ seld0 seld1 seld2 seld3 seld4 seld5 seld6 seld7
+ rap ran rbp rbn talbit_stage

* sub-ADC decoder
* The decoder as routed by the flow, its cells as kit transistors with the routed wires' capacitance
* (make decoder_cells), on the stage's supply. The selects drive the arrays' own inverters.
.include ../build/decoder/talbit_decoder_cells.spice
Xdecoder vdd 0 ck_trk rst_n t2 t1 t0
+ sela7 sela6 sela5 sela4 sela3 sela2 sela1 sela0
+ selb7 selb6 selb5 selb4 selb3 selb2 selb1 selb0
+ seld7 seld6 seld5 seld4 seld3 seld2 seld1 seld0
+ code2 code1 code0 talbit_decoder_cells

* wires between the comparators, the decoder and the arrays, estimated
Cw_t0 t0 0 10f
Cw_t1 t1 0 10f
Cw_t2 t2 0 10f
Cw_sela0 sela0 0 20f
Cw_sela1 sela1 0 20f
Cw_sela2 sela2 0 20f
Cw_sela3 sela3 0 20f
Cw_sela4 sela4 0 20f
Cw_sela5 sela5 0 20f
Cw_sela6 sela6 0 20f
Cw_sela7 sela7 0 20f
Cw_selb0 selb0 0 20f
Cw_selb1 selb1 0 20f
Cw_selb2 selb2 0 20f
Cw_selb3 selb3 0 20f
Cw_selb4 selb4 0 20f
Cw_selb5 selb5 0 20f
Cw_selb6 selb6 0 20f
Cw_selb7 selb7 0 20f
Cw_seld0 seld0 0 20f
Cw_seld1 seld1 0 20f
Cw_seld2 seld2 0 20f
Cw_seld3 seld3 0 20f
Cw_seld4 seld4 0 20f
Cw_seld5 seld5 0 20f
Cw_seld6 seld6 0 20f
Cw_seld7 seld7 0 20f

* reset, released during the first track, before the first clock edge reaches the decoder
Vrst_source rst_source 0 pwl(0 0 1n 0 1.04n {vdd})
Xdrive_rst rst_n rst_source vdd_clock 0 sg13g2_buf_2

.include next_stage.inc

.tran 200p 513n
.save v(ck_trk) v(rap) v(ran) v(rbp) v(rbn) v(code0) v(code1) v(code2) i(vvdd)
.save v(ck_bot) v(sela4) v(sela5) v(sela6) v(sela7) v(selb0) v(selb1) v(selb2) v(selb3)
.save v(seld0) v(seld1) v(seld2) v(seld3) v(seld4) v(seld5) v(seld6) v(seld7)

* supply power over the sine, conversions 32 to 95
.meas tran supply_a avg i(vvdd) from=192.2n to=512.2n
.meas tran power_mw param='-supply_a*vdd*1000'

* selects that can change, for the select margin before ck_bot
.control
set select_vectors = ( sela4 sela5 sela6 sela7 selb0 selb1 selb2 selb3 seld0 seld1 seld2 seld3 seld4 seld5 seld6 seld7 )
.endc

.include residues.inc
.end
