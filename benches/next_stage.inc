* Talbit residue loads: the next stage's amplifier inputs
Vvdd_load vdd_load 0 {vdd}
Xnext_a vdd_load 0 rap ran next_a_p next_a_n next_a_bias next_a_off talbit_amp
Xnext_b vdd_load 0 rbp rbn next_b_p next_b_n next_b_bias next_b_off talbit_amp
Inext_a_bias vdd_load next_a_bias 100u
Inext_a_off vdd_load next_a_off 50u
Inext_b_bias vdd_load next_b_bias 100u
Inext_b_off vdd_load next_b_off 50u
