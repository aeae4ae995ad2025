* talbit_bias: amplifier tail references, input and rest levels from one V_GS over R reference

.subckt talbit_bias vdd vss ibias_a ibias_b vcm vrest

* V_GS over R reference, 10 uA
* XMV1 runs a little below the density where its V_GS has no temperature coefficient. The current then rises
* when cold and at the slow corner, which holds V_OFF, because G rises there with the pair's gm.
XMV1 va vs vss vss sg13_lv_nmos w=1.4u l=1u as=0.5p ad=0.5p ps=3.8u pd=3.8u ; 10 uA, 7 uA/um
XMV2 gp va vs vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.4p ad=1.9p ps=13.4u pd=10.8u ; wide, so it needs little V_DS under gp
XRV vs vss vss rppd w=0.5u l=89u ; V_GS of XMV1 over about 45 kohm
XMV3 va gp vdd vdd sg13_lv_pmos w=40u l=2u ng=8 as=6.8p ad=5.8p ps=46.8u pd=41.2u ; feeds XMV1
XMV4 gp gp vdd vdd sg13_lv_pmos w=40u l=2u ng=8 as=6.8p ad=5.8p ps=46.8u pd=41.2u ; long for the mirrors' matching

* start-up
XMVU kick_v vss vdd vdd sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, under 1 uA
XMVD kick_v vs vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; off until vs rises
XMVK gp kick_v vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; starts the reference

* NMOS mirror reference
XMNP nref gp vdd vdd sg13_lv_pmos w=40u l=2u ng=8 as=6.8p ad=5.8p ps=46.8u pd=41.2u ; 10 uA
XMND nref nref vss vss sg13_lv_nmos w=1.4u l=1u as=0.5p ad=0.5p ps=3.8u pd=3.8u ; diode at the V_DS of the sinks it feeds

* amplifier tail references, 85 uA each
XMVTA ibias_a gp vdd vdd sg13_lv_pmos w=340u l=2u ng=68 as=56p ad=52p ps=400u pd=384u ; 8.5x the reference, large for sigma(G_A/G_B)
XMVTB ibias_b gp vdd vdd sg13_lv_pmos w=340u l=2u ng=68 as=56p ad=52p ps=400u pd=384u ; matches XMVTA

* vrest: replica of the amplifier's output common mode, under a flipped voltage follower
* 40 (R_n + R_p)/2 carries a fortieth of the tail current, so the level is vdd - (R_n + R_p) I_tail / 2 in every
* corner. XMRD shifts it down by one V_SG and the buffer's sense device XMRE shifts it back up. XMRE runs at 0.8 of
* the density of XMRD, which makes up for its smaller V_SD, so vrest lands where XRRE was sized for.
XRRE vdd rest_top vss rppd w=1u l=38.5u ; 10 kohm, 40 (R_n + R_p)/2 less the sense device's offset
XMRD rest_top rest_gate rest_gate rest_top sg13_lv_pmos w=80u l=0.5u ng=16 as=13.2p ad=11.6p ps=93.2u pd=82.4u ; level shift, in its own well
XMRS rest_gate nref vss vss sg13_lv_nmos w=2.975u l=1u as=0.8p ad=0.8p ps=6u pd=6u ; 21 uA, 2.125x XMND

* vrest buffer
* The sense device's gate is filtered, so the plate kicks that reach it through its C_GS do not pump the
* diode XMRD. The lag network sets the phase margin and keeps the full loop gain at DC.
XRRF rest_gate rest_sense vss rppd w=0.5u l=96u ; 50 kohm, with XCRF about 100 ns
XCRF rest_sense vss cap_cmim w=36.5u l=36.5u ; 2 pF, well above the sense device's C_GS
XMRE rest_drive rest_sense vrest vrest sg13_lv_pmos w=96u l=0.5u ng=16 as=15.8p ad=13.9p ps=111.8u pd=98.9u ; sense, 20 uA
XMRI rest_drive nref vss vss sg13_lv_nmos w=2.8u l=1u as=0.75p ad=0.75p ps=5.7u pd=5.7u ; 20 uA, 2x XMND
XMRP vrest rest_drive vdd vdd sg13_lv_pmos w=7u l=0.5u as=2.38p ad=2.38p ps=14.68u pd=14.68u ; pass, 34 uA at V_SG near 0.6 V, so the sense device keeps V_SD
XRRZ rest_drive rest_lag vss rppd w=0.5u l=48u ; 25 kohm, the loop's gain above 6 MHz
XCRZ rest_lag vss cap_cmim w=25.8u l=25.8u ; 1 pF
XCRE vrest vss cap_cmim w=57u l=57u ; 5 pF against the bottom-plate rests

* vcm: replica of the pair's V_GS over a divider of vrest, under a flipped voltage follower
* The pair's sources must sit where its drains and the tails leave the same margin. The replica follows the
* pair's V_GS, and the divider puts the sources at 0.4 vrest, so the level also rises with vdd and falls with the
* loads' drop, which the drains see. XMCB takes the replica's current back out of the divider.
XMCT cm_top gp vdd vdd sg13_lv_pmos w=80u l=2u ng=16 as=13.2p ad=11.6p ps=93.2u pd=82.4u ; 20 uA, half into the replica
XMCN cm_top cm_top cm_src vss sg13_lv_nmos w=2.5u l=0.13u as=0.6p ad=0.6p ps=4.2u pd=4.2u ; replica of XM1, 10 uA
XMCB cm_src nref vss vss sg13_lv_nmos w=1.4u l=1u as=0.5p ad=0.5p ps=3.8u pd=3.8u ; 10 uA, matches XMND
XRCA vrest cm_src vss rppd w=0.5u l=80u ; 42 kohm, with XRCB a divider of 0.405
XRCB cm_src vss vss rppd w=0.5u l=54.4u ; 28 kohm
XMCD cm_top cm_gate cm_gate cm_top sg13_lv_pmos w=40u l=0.5u ng=8 as=6.8p ad=5.8p ps=46.8u pd=41.2u ; level shift, in its own well
XMCK cm_gate nref vss vss sg13_lv_nmos w=1.4u l=1u as=0.5p ad=0.5p ps=3.8u pd=3.8u ; 10 uA, matches XMND

* vcm buffer
* XMCF sinks the charge that the top-plate switches give back when they open, and XMCP sources what they take
* when they close, so neither edge cuts the buffer off. A one-sided follower here rectified those kicks and
* moved vcm by 22 mV over the first 40 ns.
XRCF cm_gate cm_sense vss rppd w=0.5u l=96u ; 50 kohm, with XCCF about 100 ns
XCCF cm_sense vss cap_cmim w=36.5u l=36.5u ; 2 pF, well above the C_GS of XMCE and XMCF
XMCE cm_drive cm_sense vcm vcm sg13_lv_pmos w=92u l=0.5u ng=16 as=15.2p ad=13.3p ps=107.2u pd=94.8u ; sense, 20 uA at 0.87 of the density of XMCD, which puts vcm where the replica wants it
XMCI cm_drive nref vss vss sg13_lv_nmos w=2.8u l=1u as=0.75p ad=0.75p ps=5.7u pd=5.7u ; 20 uA, 2x XMND
XMCP vcm cm_drive vdd vdd sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; pass, 25 uA at V_SG near 0.6 V, so the sense device keeps V_SD
XMCF vss cm_sense vcm vcm sg13_lv_pmos w=23u l=0.5u ng=4 as=5p ad=3.3p ps=37u pd=24.7u ; sink, 5 uA at the density of XMCE
XRCZ cm_drive cm_lag vss rppd w=0.5u l=120u ; 62 kohm, the loop's gain above 2.5 MHz
XCCZ cm_lag vss cap_cmim w=25.8u l=25.8u ; 1 pF
XCCM vcm vss cap_cmim w=57u l=57u ; 5 pF against the top-plate resets

.ends talbit_bias
