talbit_amp DC transfer with its CDAC load
.param vdd=1.2
.include ../circuits/talbit_amp.spice
.include ../circuits/talbit_cdac.spice
.include ../circuits/talbit_bias.spice

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias vdd vss ibias ibias_other vcm vrest talbit_bias
XMother_bias ibias_other ibias_other other_source vss sg13_lv_nmos w=96u l=1u ng=12 as=18.6p ad=18.6p ps=104u pd=104u
XRother_source other_source vss vss rppd w=4u l=4.35u

* differential input
* One floating source sets x, and two equal resistors hold its midpoint at vcm plus Vcm_shift.
Vx dp dn 0
Vcm_shift drive_cm vcm 0
Rcp dp drive_cm 1meg noisy=0
Rcn dn drive_cm 1meg noisy=0
Rsp dp inp 50
Rsn dn inn 50

Vdd_amp vdd_amp 0 {vdd}
Xamp vdd_amp vss inp inn outp outn ibias talbit_amp

* load: one array with all 12 units on this amplifier
Xclocks vdd vss vdd vdd cktop cktopb rest_gate connect topholdb talbit_cdac_clocks
Xcdac vdd vss outp outn vrest vrest vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ cktop cktopb topholdb rest_gate connect vcm vrest resp resn talbit_cdac
Cnext_p resp vss 100f ; next-stage input, estimate
Cnext_n resn vss 100f ; next-stage input, estimate

* The nodesets start the reference in its working state, so the operating point never needs the
* transient fallback (the reference also has a zero-current state).
.nodeset v(xbias.vs)=0.47 v(xbias.gp)={vdd-0.47}

.control
set num_threads=1
save outp outn dp dn vcm vrest vdd_amp vdd_amp#branch
+ @n.xamp.xm1.nsg13_lv_nmos[vds] @n.xamp.xm1.nsg13_lv_nmos[vdss]
+ @n.xamp.xm2.nsg13_lv_nmos[vds] @n.xamp.xm2.nsg13_lv_nmos[vdss]
+ @n.xamp.xm3.nsg13_lv_nmos[vds] @n.xamp.xm3.nsg13_lv_nmos[vdss]
+ @n.xamp.xm4.nsg13_lv_nmos[vds] @n.xamp.xm4.nsg13_lv_nmos[vdss]

* offset: zero crossing, which lies below x = -0.3 V
dc vx -0.45 -0.15 0.002
let vo = v(outp)-v(outn)
meas dc xzero when vo=0
let voff_v = -xzero
echo "voff_v = $&voff_v"
set voff_value = "$&voff_v"

* transfer over the input range, on a grid symmetric about zero that holds the 32 levels
* The step is a quarter of the level step, so level n sits at index 4 n + 2 of the 129 points.
dc vx -0.3 0.3 4.6875m
let x = v(dp)-v(dn)
let vo = v(outp)-v(outn)
let voff = $voff_value
wrdata amp_dc.txt vo

* headroom: V_DS - V_DSAT of the pair and the tails, from the PSP operating point
let m1 = vecmin(@n.xamp.xm1.nsg13_lv_nmos[vds]-@n.xamp.xm1.nsg13_lv_nmos[vdss])
let m2 = vecmin(@n.xamp.xm2.nsg13_lv_nmos[vds]-@n.xamp.xm2.nsg13_lv_nmos[vdss])
let m3 = vecmin(@n.xamp.xm3.nsg13_lv_nmos[vds]-@n.xamp.xm3.nsg13_lv_nmos[vdss])
let m4 = vecmin(@n.xamp.xm4.nsg13_lv_nmos[vds]-@n.xamp.xm4.nsg13_lv_nmos[vdss])
let headroom_mv = 1000*min(min(m1,m2),min(m3,m4))
let pair_mv = 1000*min(m1,m2)
let tail_mv = 1000*min(m3,m4)
echo "headroom_mv = $&headroom_mv"
echo "headroom_pair_mv = $&pair_mv"
echo "headroom_tail_mv = $&tail_mv"

* cubic fit vo = a0 + a1 x + a2 x^2 + a3 x^3
* On a symmetric grid the odd and even terms decouple, and means stand in for sums.
let s2 = mean(x^2)
let s4 = mean(x^4)
let s6 = mean(x^6)
let t1 = mean(x*vo)
let t3 = mean(x^3*vo)
let det = s2*s6-s4*s4
let a1 = (t1*s6-t3*s4)/det
let a3 = (s2*t3-s4*t1)/det
let e0 = mean(vo)
let e2 = mean(x^2*vo)
let a2 = (e2-s2*e0)/(s4-s2*s2)
let gain = a1
let c2_per_v = a2/a1
let c3_per_v2 = a3/a1
let cubic_per_v2 = c3_per_v2
let xhat_cubic_per_v2 = abs(c3_per_v2-c2_per_v/voff)
echo "gain = $&gain"
echo "cubic_per_v2 = $&cubic_per_v2"
echo "c2_per_v = $&c2_per_v"
echo "c3_per_v2 = $&c3_per_v2"
echo "xhat_cubic_per_v2 = $&xhat_cubic_per_v2"

* x_hat at the 32 levels from A and its mirror image B(x) = -A(-x)
* x_hat = V_OFF (A + B)/(A - B) is A's odd part over its even part; the error is left after a best-fit line.
let level = vector(32)
let xhat = vector(32)
let n = 0
repeat 32
  let j = 4*n+2
  let level[n] = x[j]
  let xhat[n] = voff*(vo[j]-vo[128-j])/(vo[j]+vo[128-j])
  let n = n+1
end
let slope = (mean(level*xhat)-mean(level)*mean(xhat))/(mean(level^2)-mean(level)^2)
let intercept = mean(xhat)-slope*mean(level)
let xhat_err_mv = 1000*vecmax(abs(xhat-intercept-slope*level))/slope
echo "xhat_err_mv = $&xhat_err_mv"

* operating point at x = 0
let mid = 64
let vcm_out_v = (v(outp)[mid]+v(outn)[mid])/2
let vcm_in_v = v(vcm)[mid]
let vrest_v = v(vrest)[mid]
let power_mw = 1000*v(vdd_amp)[mid]*(-i(vdd_amp)[mid])
echo "vcm_out_v = $&vcm_out_v"
echo "vcm_in_v = $&vcm_in_v"
echo "vrest_v = $&vrest_v"
echo "power_mw = $&power_mw"

* offset against the input common mode, from zero crossings with the driver 10 mV above and below vcm
* The sweeps span only 20 mV either side of the zero crossing found above, to keep the bench short.
let cm_low = -($voff_value)-0.02
let cm_high = -($voff_value)+0.02
set cm_low_value = "$&cm_low"
set cm_high_value = "$&cm_high"
alter vcm_shift dc = 0.01
dc vx $cm_low_value $cm_high_value 0.002
let vo = v(outp)-v(outn)
meas dc xzero_cm_up when vo=0
set cm_up_value = "$&xzero_cm_up"
alter vcm_shift dc = -0.01
dc vx $cm_low_value $cm_high_value 0.002
let vo = v(outp)-v(outn)
meas dc xzero_cm_down when vo=0
alter vcm_shift dc = 0
let voff_per_vcm = (xzero_cm_down-($cm_up_value))/0.02
echo "voff_per_vcm = $&voff_per_vcm"
.endc
.end
