* talbit_amp: degenerated NMOS pair with resistor loads and output offset injection

.subckt talbit_amp vdd vss inp inn outp outn ibias ioff

* loads
XRp vdd outp vss rppd w=4u l=5.1u ; 350 ohm, keeps R_D times the 1 pF load near 400 ps
XRn vdd outn vss rppd w=4u l=5.1u ; matches XRp

* input pair
XM1 outn inp s1 vss sg13_lv_nmos w=300u l=0.13u ng=60 as=58.5p ad=57p ps=333.4u pd=322.8u ; wide for a low V_GS, which leaves the tails some V_DS at vcm 0.75 V
XM2 outp inn s2 vss sg13_lv_nmos w=300u l=0.13u ng=60 as=58.5p ad=57p ps=333.4u pd=322.8u ; matches XM1

* degeneration
XRs1 s1 mid vss rppd w=2u l=4.2u ; 580 ohm, sets G with XRs2 and the loads
XRs2 mid s2 vss rppd w=2u l=4.2u ; 580 ohm, matches XRs1

* tails
* The degeneration sits between the sources and each side has its own tail, because a centre-tapped
* resistor would drop about 0.4 V below sources that are only 0.3 V above vss at vcm 0.75 V.
XM3 s1 gtail vss vss sg13_lv_nmos w=175u l=0.3u ng=35 as=34p ad=34p ps=193.6u pd=193.6u ; 7x the reference, 0.2 V V_DS at x = -0.3 V
XM4 s2 gtail vss vss sg13_lv_nmos w=175u l=0.3u ng=35 as=34p ad=34p ps=193.6u pd=193.6u ; matches XM3

* tail reference and gate filter
XM0 ibias ibias vss vss sg13_lv_nmos w=25u l=0.3u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u ; 100 uA diode, same fingers as the tails
XRft ibias gtail vss rppd w=0.5u l=38u ; 20 kohm filter resistor
XCft gtail vss cap_cmim w=26u l=26u ; 1 pF, filter corner near 8 MHz

* offset current sink
XM5 outn goff soff vss sg13_lv_nmos w=48u l=1u ng=12 as=10.3p ad=9.12p ps=61.2u pd=52.6u ; 12 units of XM6
XR5 soff vss vss rppd w=12u l=15u ; 330 ohm, 12 units of XR6, lowers the sink noise
XM6 ioff ioff sref vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 50 uA diode, long for low flicker noise
XR6 sref vss vss rppd w=1u l=15u ; 3.95 kohm, 0.2 V keeps the ioff port near 0.7 V
XRfo ioff goff vss rppd w=0.5u l=38u ; 20 kohm filter resistor
XCfo goff vss cap_cmim w=52u l=52u ; 4 pF, its kT/C sets the offset noise

.ends talbit_amp
