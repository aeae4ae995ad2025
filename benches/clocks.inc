* Talbit clock phases, 200 MS/s, 40 ps edges
* The first hold starts at 2.2 ns. Pulse sources, because a repeated pwl glitches at some of its repeats.
Vck_trk ck_trk 0 pulse({vdd} 0 2.18n 40p 40p 2.76n 5n)
Vck_top ck_top 0 pulse(0 {vdd} 2.23n 40p 40p 2.47n 5n)
Vck_cmp ck_cmp 0 pulse(0 {vdd} 2.33n 40p 40p 2.61n 5n)
Vck_bot ck_bot 0 pulse(0 {vdd} 2.73n 40p 40p 2.09n 5n)
