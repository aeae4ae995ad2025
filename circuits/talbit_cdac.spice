* talbit_cdac: 3-bit interpolating capacitor array with its switch drivers

* logic gates
.subckt talbit_cdac_inv vdd vss a y
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small local driver
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for a balanced edge
.ends talbit_cdac_inv

.subckt talbit_cdac_drv vdd vss a y
XMn y a vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives two switch gates
XMp y a vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; twice the NMOS
.ends talbit_cdac_drv

.subckt talbit_cdac_buf vdd vss a y
XMn y a vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; drives a clock net across 12 units
XMp y a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u ; twice the NMOS
.ends talbit_cdac_buf

.subckt talbit_cdac_nand2 vdd vss a b y
XMn1 y a n1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; doubled for the series stack
XMn2 n1 b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; doubled for the series stack
XMp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the inverter pull-up
XMp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the inverter pull-up
.ends talbit_cdac_nand2

.subckt talbit_cdac_nor3 vdd vss a b c y
XMn1 y a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives two switch gates
XMn2 y b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives two switch gates
XMn3 y c vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives two switch gates
XMp1 n1 a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; three in series, so wide
XMp2 n2 b n1 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; three in series, so wide
XMp3 y c n2 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; three in series, so wide
.ends talbit_cdac_nor3

* bottom-plate switch
* The plates swing from about 0.5 V to 1.1 V, where neither device alone conducts at 1.14 V, so
* every bottom-plate path is a transmission gate.
.subckt talbit_cdac_tg vdd vss x y on off
XMn x on y vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 2 kohm at 0.6 V, 110 ps with one unit
XMp x off y vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; carries the upper half of the swing
.ends talbit_cdac_tg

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
* The three paths of a bottom plate (A, B, vrest) break before they make. Each enable waits for the
* other two to be off, sensed after the inverter that drives their PMOS gates.
.subckt talbit_cdac_unit vdd vss sel ck ap an bp bn vrest topp topn
XIsel vdd vss sel selb talbit_cdac_inv
XNa vdd vss ck sel na talbit_cdac_nand2
XNb vdd vss ck selb nb talbit_cdac_nand2
XRa vdd vss na bfb rfb aon talbit_cdac_nor3
XRb vdd vss nb afb rfb bon talbit_cdac_nor3
XRr vdd vss ck afb bfb ron talbit_cdac_nor3
XIa1 vdd vss aon aoff talbit_cdac_drv
XIa2 vdd vss aoff afb talbit_cdac_inv
XIb1 vdd vss bon boff talbit_cdac_drv
XIb2 vdd vss boff bfb talbit_cdac_inv
XIr1 vdd vss ron roff talbit_cdac_drv
XIr2 vdd vss roff rfb talbit_cdac_inv

* positive side
XSap vdd vss ap botp aon aoff talbit_cdac_tg
XSbp vdd vss bp botp bon boff talbit_cdac_tg
XSrp vdd vss vrest botp ron roff talbit_cdac_tg
XCp topp botp cap_cmim w=6.05u l=6.05u ; 55 fF unit

* negative side
XSan vdd vss an botn aon aoff talbit_cdac_tg
XSbn vdd vss bn botn bon boff talbit_cdac_tg
XSrn vdd vss vrest botn ron roff talbit_cdac_tg
XCn topn botn cap_cmim w=6.05u l=6.05u ; 55 fF unit
.ends talbit_cdac_unit

.subckt talbit_cdac vdd vss oap oan obp obn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 seld0 seld1 seld2 seld3
+ ck_top ck_bot vcm vrest outp outn

* clock buffers
XIbot1 vdd vss ck_bot ckbotb talbit_cdac_drv
XIbot2 vdd vss ckbotb ckbot talbit_cdac_buf
XItop1 vdd vss ck_top cktopb0 talbit_cdac_drv
XItop2 vdd vss cktopb0 cktop talbit_cdac_buf
XItop3 vdd vss cktop cktopb talbit_cdac_buf

* active units
XU0 vdd vss sel0 ckbot oap oan obp obn vrest outp outn talbit_cdac_unit
XU1 vdd vss sel1 ckbot oap oan obp obn vrest outp outn talbit_cdac_unit
XU2 vdd vss sel2 ckbot oap oan obp obn vrest outp outn talbit_cdac_unit
XU3 vdd vss sel3 ckbot oap oan obp obn vrest outp outn talbit_cdac_unit
XU4 vdd vss sel4 ckbot oap oan obp obn vrest outp outn talbit_cdac_unit
XU5 vdd vss sel5 ckbot oap oan obp obn vrest outp outn talbit_cdac_unit
XU6 vdd vss sel6 ckbot oap oan obp obn vrest outp outn talbit_cdac_unit
XU7 vdd vss sel7 ckbot oap oan obp obn vrest outp outn talbit_cdac_unit

* dummy units
XD0 vdd vss seld0 ckbot oap oan obp obn vrest dtopp dtopn talbit_cdac_unit
XD1 vdd vss seld1 ckbot oap oan obp obn vrest dtopp dtopn talbit_cdac_unit
XD2 vdd vss seld2 ckbot oap oan obp obn vrest dtopp dtopn talbit_cdac_unit
XD3 vdd vss seld3 ckbot oap oan obp obn vrest dtopp dtopn talbit_cdac_unit

* top plates to vcm
XTp vdd vss outp vcm cktop cktopb talbit_cdac_topsw
XTn vdd vss outn vcm cktop cktopb talbit_cdac_topsw
XTdp vdd vss dtopp vcm cktop cktopb talbit_cdac_topsw_half
XTdn vdd vss dtopn vcm cktop cktopb talbit_cdac_topsw_half
.ends talbit_cdac
