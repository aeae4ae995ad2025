* Talbit residue loads: the next stage's amplifier inputs
Vvdd_load vdd_load 0 {vdd}
Xnext_a vdd_load 0 rap ran next_a_p next_a_n next_a_bias talbit_amp
Xnext_b vdd_load 0 rbp rbn next_b_p next_b_n next_b_bias talbit_amp
Inext_a_bias vdd_load next_a_bias 85u
Inext_b_bias vdd_load next_b_bias 85u
