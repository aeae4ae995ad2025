* talbit_core: amplifiers A and B with their two interpolating arrays
.include talbit_amp.spice
.include talbit_cdac.spice

.subckt talbit_core vdd vss hp hn ibias_a ibias_b
+ sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7
+ seld0 seld1 seld2 seld3 seld4 seld5 seld6 seld7
+ ck_top ck_bot vcm vrest oap oan obp obn rap ran rbp rbn

* amplifiers
* B is the A cell with its inputs and its outputs swapped, which gives it the offset -V_OFF.
XA vdd vss hp hn oap oan ibias_a talbit_amp
XB vdd vss hn hp obn obp ibias_b talbit_amp

* arrays
XCA vdd vss oap oan obp obn sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7 seld0 seld1 seld2 seld3
+ cktop cktopb topholdb rest_gate connect vcm vrest rap ran talbit_cdac
XCB vdd vss oap oan obp obn selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 seld4 seld5 seld6 seld7
+ cktop cktopb topholdb rest_gate connect vcm vrest rbp rbn talbit_cdac
XCK vdd vss ck_top ck_bot cktop cktopb rest_gate connect topholdb talbit_cdac_clocks

.ends talbit_core
