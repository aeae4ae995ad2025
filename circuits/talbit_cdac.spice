* talbit_cdac: 3-bit interpolating capacitor array with its switch drivers

* logic gates
.subckt talbit_cdac_inv vdd vss a y
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one select input
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS
.ends talbit_cdac_inv

.subckt talbit_cdac_clock_inv vdd vss a y
XMn y a vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u ; clock input, drives about 30 um of gates
XMp y a vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u ; twice the NMOS
.ends talbit_cdac_clock_inv

* The vrest switches are closed slowly and opened fast, which widens the gap on both edges.
.subckt talbit_cdac_rest_driver vdd vss a y
XMn y a vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; slow on purpose
XMp y a vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; 24 switch gates and the wire, about 100 fF
.ends talbit_cdac_rest_driver

.subckt talbit_cdac_connect_driver vdd vss a y
XMn y a vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 24 gate inputs and the wire, about 170 fF
XMp y a vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; twice the NMOS
.ends talbit_cdac_connect_driver

.subckt talbit_cdac_buf vdd vss a y
XMn y a vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; top-switch gates of one array
XMp y a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; twice the NMOS
.ends talbit_cdac_buf

* The select input sits next to vss, so the stack node is already low when the clock arrives.
.subckt talbit_cdac_nand2 vdd vss a b y
XMn1 y a n1 vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u ; pulls 20 um of switch gates low in about 50 ps
XMn2 n1 b vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u ; matches XMn1
XMp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; opening the switches is not critical
XMp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; matches XMp1
.ends talbit_cdac_nand2

* non-overlap phases from ck_bot
* rest is high while the plates sit at vrest, and connect is high while the A and B paths may close.
* On the rising edge connect does not wait for rest, but the A and B switches still close 45 to 80 ps
* after the vrest switches open, because their path has one stage more. On the falling edge rest waits
* for connect at the far end of its net.
.subckt talbit_cdac_phase vdd vss ck rest_gate connect
XMn1 rest ck vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u ; drives XIrest
XMn2 rest connect vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u ; matches XMn1
XMp1 p1 ck vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u ; series pair
XMp2 rest connect p1 vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u ; series pair, late input next to the output
XIrest vdd vss rest rest_gate talbit_cdac_rest_driver
XIck vdd vss ck ckb talbit_cdac_clock_inv
XIconnect vdd vss ckb connect talbit_cdac_connect_driver
Cw_rest_gate rest_gate vss 30f ; runs along 12 units
Cw_connect connect vss 30f ; runs along 12 units
.ends talbit_cdac_phase

* top-plate switch to vcm
.subckt talbit_cdac_topsw vdd vss x y on off
XMn x on y vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; carries the charge of 8 units, adds about 45 ps
XMp x off y vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43.0u ; vcm 0.75 V is weak for the NMOS alone
.ends talbit_cdac_topsw

.subckt talbit_cdac_topsw_half vdd vss x y on off
XMn x on y vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; half of the active switch for 4 dummies
XMp x off y vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; half of the active switch
.ends talbit_cdac_topsw_half

* one unit, both sides
* The bottom plates stay between about 0.6 and 1.1 V, where an NMOS with its gate at vdd adds almost
* nothing, so every path is a single PMOS. The A and B switches are the same size on both sides, so the
* charge they draw when they close is common mode.
.subckt talbit_cdac_unit vdd vss sel connect rest_gate ap an bp bn vrest topp topn
XIsel vdd vss sel selb talbit_cdac_inv
XNa vdd vss connect sel gate_a talbit_cdac_nand2
XNb vdd vss connect selb gate_b talbit_cdac_nand2

* positive side
XSap ap gate_a botp vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 0.9 kohm at 0.68 V (tt), 3.4 kohm at 0.64 V (ss_cold)
XSbp bp gate_b botp vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; matches XSap
XSrp vrest rest_gate botp vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 10 time constants at ss_cold before the residue is read
XCp topp botp cap_cmim w=6.05u l=6.05u ; 55 fF unit

* negative side
XSan an gate_a botn vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; matches XSap
XSbn bn gate_b botn vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; matches XSap
XSrn vrest rest_gate botn vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; matches XSrp
XCn topn botn cap_cmim w=6.05u l=6.05u ; 55 fF unit
.ends talbit_cdac_unit

.subckt talbit_cdac vdd vss oap oan obp obn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 seld0 seld1 seld2 seld3
+ ck_top ck_bot vcm vrest outp outn

* clocks
XPh vdd vss ck_bot rest_gate connect talbit_cdac_phase
XItop1 vdd vss ck_top cktopb0 talbit_cdac_clock_inv
XItop2 vdd vss cktopb0 cktop talbit_cdac_buf
XItop3 vdd vss cktop cktopb talbit_cdac_buf

* active units
XU0 vdd vss sel0 connect rest_gate oap oan obp obn vrest outp outn talbit_cdac_unit
XU1 vdd vss sel1 connect rest_gate oap oan obp obn vrest outp outn talbit_cdac_unit
XU2 vdd vss sel2 connect rest_gate oap oan obp obn vrest outp outn talbit_cdac_unit
XU3 vdd vss sel3 connect rest_gate oap oan obp obn vrest outp outn talbit_cdac_unit
XU4 vdd vss sel4 connect rest_gate oap oan obp obn vrest outp outn talbit_cdac_unit
XU5 vdd vss sel5 connect rest_gate oap oan obp obn vrest outp outn talbit_cdac_unit
XU6 vdd vss sel6 connect rest_gate oap oan obp obn vrest outp outn talbit_cdac_unit
XU7 vdd vss sel7 connect rest_gate oap oan obp obn vrest outp outn talbit_cdac_unit

* dummy units
XD0 vdd vss seld0 connect rest_gate oap oan obp obn vrest dtopp dtopn talbit_cdac_unit
XD1 vdd vss seld1 connect rest_gate oap oan obp obn vrest dtopp dtopn talbit_cdac_unit
XD2 vdd vss seld2 connect rest_gate oap oan obp obn vrest dtopp dtopn talbit_cdac_unit
XD3 vdd vss seld3 connect rest_gate oap oan obp obn vrest dtopp dtopn talbit_cdac_unit

* top plates to vcm
XTp vdd vss outp vcm cktop cktopb talbit_cdac_topsw
XTn vdd vss outn vcm cktop cktopb talbit_cdac_topsw
XTdp vdd vss dtopp vcm cktop cktopb talbit_cdac_topsw_half
XTdn vdd vss dtopn vcm cktop cktopb talbit_cdac_topsw_half
.ends talbit_cdac
