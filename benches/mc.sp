Talbit core, bias and comparators: 32 held levels with codes from the three comparators
.param vdd=1.2
.include ../circuits/talbit_core.spice
.include ../circuits/talbit_bias.spice
.include ../circuits/talbit_cmp.spice

.include core_body.inc

* sub-ADC on the amplifier outputs, as in talbit_stage
Xcmp0 vdd 0 oap oan obp obn ck_cmp t0 t0b talbit_cmp wa=3 wb=1
Xcmp1 vdd 0 oap oan obp obn ck_cmp t1 t1b talbit_cmp wa=2 wb=2
Xcmp2 vdd 0 oap oan obp obn ck_cmp t2 t2b talbit_cmp wa=1 wb=3

* wires as in talbit_stage, estimated
Cw_oap oap 0 15f
Cw_oan oan 0 15f
Cw_obp obp 0 15f
Cw_obn obn 0 15f
Cw_t0b t0b 0 2f
Cw_t1b t1b 0 2f
Cw_t2b t2b 0 2f
Cw_t0 t0 0 10f
Cw_t1 t1 0 10f
Cw_t2 t2 0 10f

* the routed decoder's load on each thermometer bit, which the bridge into d_cosim does not have: 11 fF of its
* wire and the inputs of five cells (an inv_4, a nand2_2, an xor2_1 and two buf_8), estimated
Cdecoder_t0 t0 0 30f
Cdecoder_t1 t1 0 30f
Cdecoder_t2 t2 0 30f

* decisions and the comparators' inputs, for their switching points
.save v(t0) v(t1) v(t2) v(oap) v(oan) v(obp) v(obn) v(ck_cmp)
.control
set decision_vectors = ( t0 t1 t2 oap oan obp obn )
.endc

.include residues.inc
.end
