Talbit bias generator: loop gains of the vcm and vrest buffers, loaded as in the stage
.param vdd=1.2
.include ../circuits/talbit_bias.spice

Vvdd vdd 0 {vdd}

* two copies, one with the plates released (hold) and one with them on vcm and vrest (reset)
Xhold vdd 0 ibias_a_hold ibias_b_hold vcm_hold vrest_hold talbit_bias
Xreset vdd 0 ibias_a_reset ibias_b_reset vcm_reset vrest_reset talbit_bias

* amplifier tail references
XMtail_a_hold ibias_a_hold ibias_a_hold tail_a_hold 0 sg13_lv_nmos w=96u l=1u ng=12 as=18.6p ad=18.6p ps=104u pd=104u
XRtail_a_hold tail_a_hold 0 0 rppd w=4u l=4.35u
XMtail_b_hold ibias_b_hold ibias_b_hold tail_b_hold 0 sg13_lv_nmos w=96u l=1u ng=12 as=18.6p ad=18.6p ps=104u pd=104u
XRtail_b_hold tail_b_hold 0 0 rppd w=4u l=4.35u
XMtail_a_reset ibias_a_reset ibias_a_reset tail_a_reset 0 sg13_lv_nmos w=96u l=1u ng=12 as=18.6p ad=18.6p ps=104u pd=104u
XRtail_a_reset tail_a_reset 0 0 rppd w=4u l=4.35u
XMtail_b_reset ibias_b_reset ibias_b_reset tail_b_reset 0 sg13_lv_nmos w=96u l=1u ng=12 as=18.6p ad=18.6p ps=104u pd=104u
XRtail_b_reset tail_b_reset 0 0 rppd w=4u l=4.35u

* plates of both arrays
* 48 top plates of 55 fF hang on vcm while ck_top is high, and 48 bottom plates on vrest while ck_bot is low,
* each set through about 0.2 kohm of switches.
XRtop vcm_reset top_plates 0 rppd w=2u l=1.54u
XCtop top_plates 0 cap_cmim w=42u l=42u
XRbottom vrest_reset bottom_plates 0 rppd w=2u l=1.54u
XCbottom bottom_plates 0 cap_cmim w=42u l=42u

* wires, as in the stage
Cwire_vcm_hold vcm_hold 0 30f
Cwire_vrest_hold vrest_hold 0 30f
Cwire_vcm_reset vcm_reset 0 30f
Cwire_vrest_reset vrest_reset 0 30f

* test currents
* Each loop runs from its output (vcm, vrest) to the sense device's drain and back through the pass device. An
* AC current goes into one of these two nodes at a time, which leaves the working point as it is.
Icm_drive_hold 0 xhold.cm_drive dc 0 ac 0
Icm_drive_reset 0 xreset.cm_drive dc 0 ac 0
Icm_out_hold 0 vcm_hold dc 0 ac 0
Icm_out_reset 0 vcm_reset dc 0 ac 0
Irest_drive_hold 0 xhold.rest_drive dc 0 ac 0
Irest_drive_reset 0 xreset.rest_drive dc 0 ac 0
Irest_out_hold 0 vrest_hold dc 0 ac 0
Irest_out_reset 0 vrest_reset dc 0 ac 0

.control
op
echo "op_vcm = $&v(vcm_hold)"
echo "op_vrest = $&v(vrest_hold)"

* one run for each driven node
alter icm_drive_hold acmag=1
alter icm_drive_reset acmag=1
ac dec 40 10k 10g
alter icm_drive_hold acmag=0
alter icm_drive_reset acmag=0
alter icm_out_hold acmag=1
alter icm_out_reset acmag=1
ac dec 40 10k 10g
alter icm_out_hold acmag=0
alter icm_out_reset acmag=0
alter irest_drive_hold acmag=1
alter irest_drive_reset acmag=1
ac dec 40 10k 10g
alter irest_drive_hold acmag=0
alter irest_drive_reset acmag=0
alter irest_out_hold acmag=1
alter irest_out_reset acmag=1
ac dec 40 10k 10g

* loop gain from the two runs of each loop
* Driving the inner node gives the forward ratio v_out/v_drive, driving the output gives the return ratio
* v_drive/v_out. The determinant of the two-node system is 1 minus their product, so T = -(product) and its
* zeros are the closed loop's poles, with all the loading of both nodes in place.
let t_cm_hold = -(ac1.v(vcm_hold) / ac1.v(xhold.cm_drive)) * (ac2.v(xhold.cm_drive) / ac2.v(vcm_hold))
let t_cm_reset = -(ac1.v(vcm_reset) / ac1.v(xreset.cm_drive)) * (ac2.v(xreset.cm_drive) / ac2.v(vcm_reset))
let t_rest_hold = -(ac3.v(vrest_hold) / ac3.v(xhold.rest_drive)) * (v(xhold.rest_drive) / v(vrest_hold))
let t_rest_reset = -(ac3.v(vrest_reset) / ac3.v(xreset.rest_drive)) * (v(xreset.rest_drive) / v(vrest_reset))

* least phase margin
let pm = 180
foreach loop t_cm_hold t_cm_reset t_rest_hold t_rest_reset
  let gain = abs($loop)
  let phase = 180 / pi * cph($loop)
  let points = length(gain)
  let k = 1
  let margin = -1
  let crossing = 0
  while k < points
    if gain[k] < 1
      let share = (log10(gain[k - 1])) / (log10(gain[k - 1]) - log10(gain[k]))
      let margin = 180 + phase[k - 1] + share * (phase[k] - phase[k - 1])
      let crossing = real(frequency[k - 1]) * (real(frequency[k]) / real(frequency[k - 1])) ^ share
      break
    end
    let k = k + 1
  end
  let low_gain = gain[0]
  echo "$loop: gain $&low_gain at 10 kHz, crossing at $&crossing Hz, phase margin $&margin degrees"
  if margin < pm
    let pm = margin
  end
end
echo "pm_deg = $&pm"
quit
.endc
.end
