talbit_amp DC transfer with its CDAC load
.param vdd=1.2
.include ../circuits/talbit_amp.spice
.include ../circuits/talbit_cdac.spice
.include ../circuits/talbit_bias.spice

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias vdd vss ibias ibias_other ioff ioff_other vcm vrest talbit_bias
XMother_bias ibias_other ibias_other vss vss sg13_lv_nmos w=25u l=0.3u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMother_off ioff_other ioff_other other_off_source vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRother_off other_off_source vss vss rppd w=1u l=15u

* differential input
* One floating source sets x, and two equal resistors hold its midpoint at vcm.
Vx dp dn 0
Rcp dp vcm 1meg noisy=0
Rcn dn vcm 1meg noisy=0
Rsp dp inp 50
Rsn dn inn 50

Vdd_amp vdd_amp 0 {vdd}
Xamp vdd_amp vss inp inn outp outn ibias ioff talbit_amp

* load: one array with all 12 units on this amplifier
Xcdac vdd vss outp outn vrest vrest vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vcm vrest resp resn talbit_cdac
Cnext_p resp vss 100f ; next-stage input, estimate
Cnext_n resn vss 100f ; next-stage input, estimate

.control
set num_threads=1
save outp outn dp dn vdd_amp vdd_amp#branch
+ @n.xamp.xm1.nsg13_lv_nmos[vds] @n.xamp.xm1.nsg13_lv_nmos[vdss]
+ @n.xamp.xm2.nsg13_lv_nmos[vds] @n.xamp.xm2.nsg13_lv_nmos[vdss]
+ @n.xamp.xm3.nsg13_lv_nmos[vds] @n.xamp.xm3.nsg13_lv_nmos[vdss]
+ @n.xamp.xm4.nsg13_lv_nmos[vds] @n.xamp.xm4.nsg13_lv_nmos[vdss]
+ @n.xamp.xm5.nsg13_lv_nmos[vds] @n.xamp.xm5.nsg13_lv_nmos[vdss]

* offset: zero crossing, which lies below x = -0.3 V
dc vx -0.45 -0.15 0.002
let vo = v(outp)-v(outn)
meas dc xzero when vo=0
let voff_v = -xzero
echo "voff_v = $&voff_v"

* transfer over the input range, on a grid symmetric about zero
dc vx -0.3 0.3 0.005
let x = v(dp)-v(dn)
let vo = v(outp)-v(outn)
wrdata amp_dc.txt vo

* headroom: V_DS - V_DSAT of the pair, tails and offset sink, from the PSP operating point
let m1 = vecmin(@n.xamp.xm1.nsg13_lv_nmos[vds]-@n.xamp.xm1.nsg13_lv_nmos[vdss])
let m2 = vecmin(@n.xamp.xm2.nsg13_lv_nmos[vds]-@n.xamp.xm2.nsg13_lv_nmos[vdss])
let m3 = vecmin(@n.xamp.xm3.nsg13_lv_nmos[vds]-@n.xamp.xm3.nsg13_lv_nmos[vdss])
let m4 = vecmin(@n.xamp.xm4.nsg13_lv_nmos[vds]-@n.xamp.xm4.nsg13_lv_nmos[vdss])
let m5 = vecmin(@n.xamp.xm5.nsg13_lv_nmos[vds]-@n.xamp.xm5.nsg13_lv_nmos[vdss])
let headroom_mv = 1000*min(min(min(m1,m2),min(m3,m4)),m5)
let pair_mv = 1000*min(m1,m2)
let tail_mv = 1000*min(m3,m4)
let sink_mv = 1000*m5
echo "headroom_mv = $&headroom_mv"
echo "headroom_pair_mv = $&pair_mv"
echo "headroom_tail_mv = $&tail_mv"
echo "headroom_sink_mv = $&sink_mv"

* cubic fit vo = a0 + a1 x + a2 x^2 + a3 x^3; on a symmetric grid the odd terms decouple (means stand in for sums)
let s2 = mean(x^2)
let s4 = mean(x^4)
let s6 = mean(x^6)
let t1 = mean(x*vo)
let t3 = mean(x^3*vo)
let det = s2*s6-s4*s4
let a1 = (t1*s6-t3*s4)/det
let a3 = (s2*t3-s4*t1)/det
let gain = a1
let cubic_per_v2 = a3/a1
echo "gain = $&gain"
echo "cubic_per_v2 = $&cubic_per_v2"

* operating point at x = 0
let mid = length(x)/2-0.5
let vcm_out_v = (v(outp)[mid]+v(outn)[mid])/2
* the ioff branch is counted at vdd, where its real source sits
let power_mw = 1000*v(vdd_amp)[mid]*(-i(vdd_amp)[mid])
echo "vcm_out_v = $&vcm_out_v"
echo "power_mw = $&power_mw"
.endc
.end
