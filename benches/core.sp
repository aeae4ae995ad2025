Talbit core and bias: 32 held levels with codes from the bench
.param vdd=1.2
.include ../circuits/talbit_core.spice
.include ../circuits/talbit_bias.spice

.include core_body.inc

* comparator loads on the amplifier outputs, estimated
Cload_oap oap 0 20f
Cload_oan oan 0 20f
Cload_obp obp 0 20f
Cload_obn obn 0 20f

* nominal decisions, 0.35 ns after each hold
* Levels 0 to 6 lie below -V_OFF/2, 7 to 15 below 0, 16 to 24 below +V_OFF/2 (conversion n holds at 27.2 + 5n ns).
Vt0 t0 0 pwl(0 0 62.53n 0 62.57n {vdd})
Vt1 t1 0 pwl(0 0 107.53n 0 107.57n {vdd})
Vt2 t2 0 pwl(0 0 152.53n 0 152.57n {vdd})

.include residues.inc
.end
