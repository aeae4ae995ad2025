* Sub-ADC decoder in d_cosim
* Each thermometer bit, ck_trk and the reset are taken 100 ps after they cross mid-supply, like a gate's
* delay, and the selects drive the CDAC's own inverters with 40 ps edges. The model must be irreversible, or
* ngspice 45 gives its outputs one input event late.

* reset, released during the first track, before the first clock edge reaches the decoder
Vrst_n rst_n 0 pwl(0 0 1n 0 1.04n {vdd})

Asensed [rst_n ck_trk t2 t1 t0] [digital_rst_n digital_ck_trk digital_t2 digital_t1 digital_t0]
+ sense_bridge
.model sense_bridge adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=100p fall_delay=100p)

Adecoder [digital_rst_n digital_ck_trk digital_t2 digital_t1 digital_t0]
+ [digital_code2 digital_code1 digital_code0
+  digital_seld7 digital_seld6 digital_seld5 digital_seld4 digital_seld3 digital_seld2 digital_seld1 digital_seld0
+  digital_selb7 digital_selb6 digital_selb5 digital_selb4 digital_selb3 digital_selb2 digital_selb1 digital_selb0
+  digital_sela7 digital_sela6 digital_sela5 digital_sela4 digital_sela3 digital_sela2 digital_sela1 digital_sela0]
+ decoder
.model decoder d_cosim(simulation="$ROOT/build/decoder/talbit_decoder.so" irreversible=1 delay=1p)

Aselects
+ [digital_code2 digital_code1 digital_code0
+  digital_seld7 digital_seld6 digital_seld5 digital_seld4 digital_seld3 digital_seld2 digital_seld1 digital_seld0
+  digital_selb7 digital_selb6 digital_selb5 digital_selb4 digital_selb3 digital_selb2 digital_selb1 digital_selb0
+  digital_sela7 digital_sela6 digital_sela5 digital_sela4 digital_sela3 digital_sela2 digital_sela1 digital_sela0]
+ [code2 code1 code0
+  seld7 seld6 seld5 seld4 seld3 seld2 seld1 seld0
+  selb7 selb6 selb5 selb4 selb3 selb2 selb1 selb0
+  sela7 sela6 sela5 sela4 sela3 sela2 sela1 sela0]
+ select_bridge
.model select_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
