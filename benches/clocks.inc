* Talbit clock phases, 200 MS/s, 40 ps edges
* The first hold starts at 2.2 ns; each pattern is drawn from 1 ns before a hold and repeated.
Vck_trk ck_trk 0 pwl(0 {vdd} 0.98n {vdd} 1.02n 0 3.78n 0 3.82n {vdd} 5n {vdd}) td=1.2n r=0
Vck_top ck_top 0 pwl(0 0 1.03n 0 1.07n {vdd} 3.54n {vdd} 3.58n 0 5n 0) td=1.2n r=0
Vck_cmp ck_cmp 0 pwl(0 0 1.13n 0 1.17n {vdd} 3.78n {vdd} 3.82n 0 5n 0) td=1.2n r=0
Vck_bot ck_bot 0 pwl(0 0 1.53n 0 1.57n {vdd} 3.66n {vdd} 3.70n 0 5n 0) td=1.2n r=0
