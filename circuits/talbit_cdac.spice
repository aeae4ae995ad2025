* talbit_cdac: 3-bit interpolating capacitor array, its switch drivers and the clock phases it shares

* logic gates
.subckt talbit_cdac_inv vdd vss a y
XMn y a vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.44p ad=0.44p ps=3.58u pd=3.58u ; selb within about 35 ps at ss_cold, on the path to the B switches
XMp y a vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u ; twice the NMOS
.ends talbit_cdac_inv

* The select input sits next to vss, so the stack node is already low when the clock arrives.
.subckt talbit_cdac_nand2 vdd vss a b y
XMn1 y a n1 vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u ; pulls 20 um of switch gates low in about 50 ps
XMn2 n1 b vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u ; matches XMn1
XMp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; opening the switches is not critical
XMp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; matches XMp1
.ends talbit_cdac_nand2

* top-plate switches to vcm
* The release switch opens when cktopb rises and leaves part of its PMOS's channel charge on the plate; the kit draws
* that channel's length with a sigma of 2 nm a device, so the charge, and with it the residue's offset, is only as
* small as the switch. The hold switch carries the plate while the bottom plates land on the amplifiers and opens
* about 1 ns later, so that the release switch has the rest of the hold to take its charge back to vcm.
.subckt talbit_cdac_topsw vdd vss x y on off
XMn x on y vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; helps at the fast corners only
XMp x off y vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u ; carries the plate at vcm (0.83 to 0.95 V over the corners), where the NMOS is almost off; 80 um alone gave a mismatch figure of 1.5 mV
.ends talbit_cdac_topsw

.subckt talbit_cdac_topsw_hold vdd vss x y offb
XMp x offb y vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; with the release switch the 80 um that the plate needs at ss_hot while the bottom plates land
.ends talbit_cdac_topsw_hold

.subckt talbit_cdac_topsw_half vdd vss x y on off
XMn x on y vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; half of the active switches for 4 dummies
XMp x off y vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43.0u ; half of the active release and hold PMOS together, on cktopb alone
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
XSrp vrest rest_gate botp vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u ; returns the plate to vrest after the top plate is reset
XCp topp botp cap_cmim w=6.05u l=6.05u ; 55 fF unit

* negative side
XSan an gate_a botn vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; matches XSap
XSbn bn gate_b botn vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; matches XSap
XSrn vrest rest_gate botn vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u ; matches XSrp
XCn topn botn cap_cmim w=6.05u l=6.05u ; 55 fF unit
.ends talbit_cdac_unit

.subckt talbit_cdac vdd vss oap oan obp obn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 seld0 seld1 seld2 seld3
+ cktop cktopb topholdb rest_gate connect vcm vrest outp outn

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
XHp vdd vss outp vcm topholdb talbit_cdac_topsw_hold
XTn vdd vss outn vcm cktop cktopb talbit_cdac_topsw
XHn vdd vss outn vcm topholdb talbit_cdac_topsw_hold
XTdp vdd vss dtopp vcm cktop cktopb talbit_cdac_topsw_half
XTdn vdd vss dtopn vcm cktop cktopb talbit_cdac_topsw_half
.ends talbit_cdac

* clock phases for both arrays
* One chain drives the two arrays, so both residues are released by the same cktopb edge.
* rest_gate is high while the plates may leave vrest, and connect is high while the A and B paths may
* close. On the rising edge of ck_bot connect does not wait for rest_gate, but the A and B switches still
* close after the vrest switches open, because their path has one stage more. On the falling edge the
* NOR waits for connect at the far end of its net, and the weak pull-down closes the vrest switches slowly.
.subckt talbit_cdac_clocks vdd vss ck_top ck_bot cktop cktopb rest_gate connect topholdb

* top-plate phase
XMt1n cktop0b ck_top vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; one kit-buffer load on ck_top
XMt1p cktop0b ck_top vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u ; twice the NMOS
XMt2n cktop cktop0b vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u ; 120 um of NMOS switch gates and the next stage
XMt2p cktop cktop0b vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u ; twice the NMOS
XMt3n cktopb cktop vss vss sg13_lv_nmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u ; 480 um of PMOS switch gates
XMt3p cktopb cktop vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16 as=10.44p ad=9.28p ps=77.22u pd=68.64u ; its rise releases the top plates

* non-overlap NOR
XMn1 rest ck_bot vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u ; drives the rest_gate driver
XMn2 rest connect vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u ; matches XMn1
XMp1 p1 ck_bot vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=1.74p ps=25.16u pd=12.58u ; series pair
XMp2 rest connect p1 vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=1.74p ps=25.16u pd=12.58u ; series pair, late input next to the output

* rest_gate driver
XMrn rest_gate rest vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u ; slow on purpose
XMrp rest_gate rest vdd vdd sg13_lv_pmos w=72u l=0.13u ng=12 as=12.18p ad=10.44p ps=88.06u pd=75.48u ; 48 vrest switch gates and the wire, about 0.55 pF

* connect driver
XMcn ck_botb ck_bot vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u ; drives the connect driver
XMcp ck_botb ck_bot vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=1.74p ps=25.16u pd=12.58u ; twice the NMOS
XMdn connect ck_botb vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u ; 48 NAND inputs and the wire, about 0.3 pF
XMdp connect ck_botb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=7.25p ad=5.8p ps=52.9u pd=42.32u ; twice the NMOS

* hold-switch phase: topholdb is low while cktop is high, until ck_bot has been high for about 1 ns
* Two long-channel inverters delay ck_bot, so that the hold switches open 0.76 (ff_cold) to 1.52 ns (ss_hot) after
* ck_bot rises, 0.54 ns or more before the release; if the delay ran out, the NAND would open them with cktop.
XMh1n ckd1 ck_bot vss vss sg13_lv_nmos w=0.5u l=0.7u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; slow on purpose
XMh1p ckd1 ck_bot vdd vdd sg13_lv_pmos w=1u l=0.7u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; twice the NMOS
XMh2n ckd ckd1 vss vss sg13_lv_nmos w=0.5u l=0.7u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; slow on purpose
XMh2p ckd ckd1 vdd vdd sg13_lv_pmos w=1u l=0.7u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; twice the NMOS
XMh3n ckdb ckd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; squares the slow edge
XMh3p ckdb ckd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; twice the NMOS
XMh4n topholdb cktop h1 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u ; closes the hold switches with the release switches
XMh5n h1 ckdb vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u ; matches XMh4n
XMh4p topholdb cktop vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u ; 128 um of hold-switch gates and the wire
XMh5p topholdb ckdb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=1.74p ps=25.16u pd=12.58u ; opens the hold switches

.ends talbit_cdac_clocks
