* Talbit residue loads: the next stage's amplifier inputs

* next stage's input amplifier
* The pair, degeneration and tails of talbit_amp, with equal loads of (R_n + R_p)/2. The next stage's two inputs
* already bracket the input, so its amplifiers need no offset of their own. A copy of talbit_amp with its unequal
* loads had an input capacitance that was not symmetric in the residue, and gave the stage an error of
* -0.0104 x^2 (notes/bench-next-stage-load.md). Its tail gates have no filter, because a filtered gate settled
* over the whole run from the working point, which the next stage in a running converter does not do.
.subckt next_input vdd vss inp inn outp outn ibias
XRp vdd outp vss rppd w=34u l=35.8u ; 276 ohm, (R_n + R_p)/2
XRn vdd outn vss rppd w=34u l=35.8u ; matches XRp
XM1 outn inp s1 vss sg13_lv_nmos w=120u l=0.13u ng=24 as=23.4p ad=22.8p ps=134.2u pd=129.1u ; as talbit_amp
XM2 outp inn s2 vss sg13_lv_nmos w=120u l=0.13u ng=24 as=23.4p ad=22.8p ps=134.2u pd=129.1u ; as talbit_amp
XRs1 s1 mid vss rppd w=26u l=36.4u ; as talbit_amp
XRs2 mid s2 vss rppd w=26u l=36.4u ; as talbit_amp
XM3 s1 ibias t1 vss sg13_lv_nmos w=960u l=1u ng=120 as=186p ad=186p ps=1006u pd=1006u ; as talbit_amp
XRt1 t1 vss vss rppd w=40u l=4.35u ; as talbit_amp
XM4 s2 ibias t2 vss sg13_lv_nmos w=960u l=1u ng=120 as=186p ad=186p ps=1006u pd=1006u ; as talbit_amp
XRt2 t2 vss vss rppd w=40u l=4.35u ; as talbit_amp
XM0 ibias ibias t0 vss sg13_lv_nmos w=96u l=1u ng=12 as=18.6p ad=18.6p ps=104u pd=104u ; as talbit_amp
XRt0 t0 vss vss rppd w=4u l=4.35u ; as talbit_amp
.ends next_input

Vvdd_load vdd_load 0 {vdd}
Xnext_a vdd_load 0 rap ran next_a_p next_a_n next_a_bias next_input
Xnext_b vdd_load 0 rbp rbn next_b_p next_b_n next_b_bias next_input
Inext_a_bias vdd_load next_a_bias 85u
Inext_b_bias vdd_load next_b_bias 85u
