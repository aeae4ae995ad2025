* talbit_stage: the first pipeline stage, without its decoder

.include talbit_th.spice
.include talbit_core.spice
.include talbit_cmp.spice
.include talbit_bias.spice

.subckt talbit_stage vdd vss inp inn ck_trk ck_cmp ck_top ck_bot vcm t0 t1 t2
+ sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7
+ seld0 seld1 seld2 seld3 seld4 seld5 seld6 seld7
+ rap ran rbp rbn

Xth vdd vss inp inn ck_trk hp hn talbit_th

Xbias vdd vss ibias_a ibias_b vcm vrest talbit_bias

Xcore vdd vss hp hn ibias_a ibias_b
+ sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7
+ seld0 seld1 seld2 seld3 seld4 seld5 seld6 seld7
+ ck_top ck_bot vcm vrest oap oan obp obn rap ran rbp rbn talbit_core

* sub-ADC, thresholds at -V_OFF/2, 0 and +V_OFF/2
Xcmp0 vdd vss oap oan obp obn ck_cmp t0 t0b talbit_cmp wa=3 wb=1
Xcmp1 vdd vss oap oan obp obn ck_cmp t1 t1b talbit_cmp wa=2 wb=2
Xcmp2 vdd vss oap oan obp obn ck_cmp t2 t2b talbit_cmp wa=1 wb=3

* wire loads, estimated
Cw_hp hp vss 20f
Cw_hn hn vss 20f
Cw_oap oap vss 15f
Cw_oan oan vss 15f
Cw_obp obp vss 15f
Cw_obn obn vss 15f
Cw_t0b t0b vss 2f
Cw_t1b t1b vss 2f
Cw_t2b t2b vss 2f
Cw_ibias_a ibias_a vss 10f
Cw_ibias_b ibias_b vss 10f
Cw_vcm vcm vss 30f
Cw_vrest vrest vss 30f

.ends talbit_stage
