* Talbit core deck's body: the core and bias generator on 32 held levels, the decoder, the next stage
* The core deck (benches/core.sp) adds decisions from sources, the mismatch deck (benches/mc.sp) the three
* comparators. Each holds the circuits' includes and the residues' section.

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

.include decoder.inc

.include next_stage.inc

.tran 200p 193n
.save v(ck_trk) v(rap) v(ran) v(rbp) v(rbn) v(code0) v(code1) v(code2)
