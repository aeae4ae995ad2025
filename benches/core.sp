Talbit core and bias: 32 held levels with codes from the bench
.param vdd=1.2
.include ../circuits/talbit_core.spice
.include ../circuits/talbit_bias.spice

* supplies
Vvdd vdd 0 {vdd}

.include clocks.inc

.include working_point.inc

* dummy top plates
* Their switches are open while the working point is found, and one mismatch sample failed to converge with them
* left to the shunt.
.ic v(xcore.xca.dtopp)=0.88 v(xcore.xca.dtopn)=0.88 v(xcore.xcb.dtopp)=0.88 v(xcore.xcb.dtopn)=0.88

* held levels straight onto the amplifier inputs, 50 ohm per side
.include levels.inc
Rsource_p level_p hp 50
Rsource_n level_n hn 50

Xbias vdd 0 ibias_a ibias_b vcm vrest talbit_bias

Xcore vdd 0 hp hn ibias_a ibias_b
+ sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7
+ seld0 seld1 seld2 seld3 seld4 seld5 seld6 seld7
+ ck_top ck_bot vcm vrest oap oan obp obn rap ran rbp rbn talbit_core

* comparator loads on the amplifier outputs, estimated
Cload_oap oap 0 20f
Cload_oan oan 0 20f
Cload_obp obp 0 20f
Cload_obn obn 0 20f

* nominal decisions, 0.35 ns after each hold
* Levels 0 to 6 lie below -V_OFF/2, 7 to 15 below 0, 16 to 24 below +V_OFF/2 (conversion n holds at 27.2 + 5n ns).
Vt0 t0 0 pwl(0 0 62.53n 0 62.57n {vdd})
Vt1 t1 0 pwl(0 0 107.53n 0 107.57n {vdd})
Vt2 t2 0 pwl(0 0 152.53n 0 152.57n {vdd})

.include decoder.inc

.include next_stage.inc

.tran 200p 193n
.save v(ck_trk) v(rap) v(ran) v(rbp) v(rbn) v(code0) v(code1) v(code2)

.include residues.inc
.end
