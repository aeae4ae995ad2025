* talbit_amp: degenerated NMOS pair whose unequal loads make the output offset

.subckt talbit_amp vdd vss inp inn outp outn ibias

* loads
* (R_n - R_p) times the tail current is the output offset G V_OFF, so the offset needs no current of its own.
XRp vdd outp vss rppd w=42u l=24.55u ; 154 ohm, low for V_OFF with fast transistors and the largest rppd, wide for sigma(G_A/G_B)
XRn vdd outn vss rppd w=28u l=42.6u ; 398 ohm, R_n + R_p = 552 ohm sets G with the degeneration

* input pair
XM1 outn inp s1 vss sg13_lv_nmos w=120u l=0.13u ng=24 as=23.4p ad=22.8p ps=134.2u pd=129.1u ; small for the array attenuation, large enough for the cubic at the cold corners
XM2 outp inn s2 vss sg13_lv_nmos w=120u l=0.13u ng=24 as=23.4p ad=22.8p ps=134.2u pd=129.1u ; matches XM1

* degeneration
XRs1 s1 mid vss rppd w=26u l=36.4u ; 367 ohm, 41 % steering at full scale, holds G at 0.585 with the lower XRp
XRs2 mid s2 vss rppd w=26u l=36.4u ; matches XRs1

* tails
* Each side has its own tail, because a centre tap would drop I R_s below sources that sit only 0.3 V above vss.
XM3 s1 gtail t1 vss sg13_lv_nmos w=960u l=1u ng=120 as=186p ad=186p ps=1006u pd=1006u ; 0.85 mA near weak inversion, long for output resistance
XRt1 t1 vss vss rppd w=40u l=4.35u ; 30 ohm, as much as the headroom at ss_hot allows
XM4 s2 gtail t2 vss sg13_lv_nmos w=960u l=1u ng=120 as=186p ad=186p ps=1006u pd=1006u ; matches XM3
XRt2 t2 vss vss rppd w=40u l=4.35u ; matches XRt1

* tail reference and gate filter
* The mirror ratio is 10, not 20: a smaller XM0 moved G_A/G_B by 0.3 % sigma through the tail current.
XM0 ibias ibias t0 vss sg13_lv_nmos w=96u l=1u ng=12 as=18.6p ad=18.6p ps=104u pd=104u ; 85 uA diode, a tenth of a tail with the same fingers
XRt0 t0 vss vss rppd w=4u l=4.35u ; 300 ohm, ten times XRt1 with the same length
XRft ibias gtail vss rppd w=0.5u l=190u ; 100 kohm filter resistor
XCft gtail vss cap_cmim w=80u l=80u ; 10 pF, its kT/C moves both tails and with them the offset

.ends talbit_amp
