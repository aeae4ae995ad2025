talbit_cmp bank: strobe delay, thresholds and kickback
.include ../circuits/talbit_cmp.spice
.include sg13g2_stdcell.spice

.param vdd=1.2
.param vcmi={vdd-0.4}

Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vddh vddh 0 {vdd}

* strobe, high from 0.15 to 0.65 ns and from 5.15 to 5.65 ns, through a kit buffer for each bank of three, as in the
* stage
Vck ckd 0 PWL(0 0 0.15n 0 0.19n {vdd} 0.65n {vdd} 0.69n 0 5.15n 0 5.19n {vdd} 5.65n {vdd} 5.69n 0)
Vddk vddk 0 {vdd}
Xdrive_ck ck ckd vddk 0 sg13g2_buf_8
Xdrive_ckh ckh ckd vddk 0 sg13g2_buf_8

* amplifier outputs
* Each output is a DC level, set by alter in the searches below, in series with a step that puts
* +1 mV on A and on B for the first strobe and -1 mV for the second. The 600 ohm is R_D.
Vap map 0 {vcmi}
Van man 0 {vcmi}
Vbp mbp 0 {vcmi}
Vbn mbn 0 {vcmi}
Vsap sap map PWL(0 0.5m 2.9n 0.5m 2.95n -0.5m)
Vsan san man PWL(0 -0.5m 2.9n -0.5m 2.95n 0.5m)
Vsbp sbp mbp PWL(0 0.5m 2.9n 0.5m 2.95n -0.5m)
Vsbn sbn mbn PWL(0 -0.5m 2.9n -0.5m 2.95n 0.5m)
Rap sap oap 600
Ran san oan 600
Rbp sbp obp 600
Rbn sbn obn 600

* the three comparators of the stage share the amplifier outputs, so each output drives six units
X31 vddc 0 oap oan obp obn ck q31 qb31 talbit_cmp wa=3 wb=1
X22 vddc 0 oap oan obp obn ck q22 qb22 talbit_cmp wa=2 wb=2
X13 vddc 0 oap oan obp obn ck q13 qb13 talbit_cmp wa=1 wb=3

* decoder inputs
XL31 l31 q31 vdd 0 sg13g2_inv_1
XLB31 lb31 qb31 vdd 0 sg13g2_inv_1
XL22 l22 q22 vdd 0 sg13g2_inv_1
XLB22 lb22 qb22 vdd 0 sg13g2_inv_1
XL13 l13 q13 vdd 0 sg13g2_inv_1
XLB13 lb13 qb13 vdd 0 sg13g2_inv_1

* amplifier outputs of the second bank
Vaph maph 0 {vcmi}
Vanh manh 0 {vcmi}
Vbph mbph 0 {vcmi}
Vbnh mbnh 0 {vcmi}
Vsaph saph maph PWL(0 0.5m 2.9n 0.5m 2.95n -0.5m)
Vsanh sanh manh PWL(0 -0.5m 2.9n -0.5m 2.95n 0.5m)
Vsbph sbph mbph PWL(0 0.5m 2.9n 0.5m 2.95n -0.5m)
Vsbnh sbnh mbnh PWL(0 -0.5m 2.9n -0.5m 2.95n 0.5m)
Raph saph oaph 600
Ranh sanh oanh 600
Rbph sbph obph 600
Rbnh sbnh obnh 600

* the same bank started from the other state, to separate hysteresis from offset
X31h vddh 0 oaph oanh obph obnh ckh q31h qb31h talbit_cmp wa=3 wb=1
X22h vddh 0 oaph oanh obph obnh ckh q22h qb22h talbit_cmp wa=2 wb=2
X13h vddh 0 oaph oanh obph obnh ckh q13h qb13h talbit_cmp wa=1 wb=3

* decoder inputs of the second bank
XL31h l31h q31h vdd 0 sg13g2_inv_1
XLB31h lb31h qb31h vdd 0 sg13g2_inv_1
XL22h l22h q22h vdd 0 sg13g2_inv_1
XLB22h lb22h qb22h vdd 0 sg13g2_inv_1
XL13h l13h q13h vdd 0 sg13g2_inv_1
XLB13h lb13h qb13h vdd 0 sg13g2_inv_1

.ic v(x31.qi)=0 v(x31.qbi)={vdd} v(x22.qi)=0 v(x22.qbi)={vdd} v(x13.qi)=0 v(x13.qbi)={vdd}
.ic v(x31h.qi)={vdd} v(x31h.qbi)=0 v(x22h.qi)={vdd} v(x22h.qbi)=0 v(x13h.qi)={vdd} v(x13h.qbi)=0
.options method=gear reltol=1e-4
.save v(ck) v(vdd) v(q31) v(qb31) v(q22) v(qb22) v(q13) v(qb13) v(q31h) v(qb31h) v(q22h) v(qb22h)
.save v(oap) v(oan) v(sap) v(san) i(Vddc)

.control
set num_threads=1

* scalars live in the const plot so that they outlast each run
setplot const
let vh = 0
let vc = 0
let lo = 0
let hi = 0
let loh = 0
let hih = 0
let x = 0
let xh = 0
let v1 = 0
let v2 = 0
let n = 0
let step = 0
let delay = 0
let delay_thr = 0
let threshold = 0
let threshold_h = 0
let offset = 0
let offset_h = 0
let power = 0
let kick = 0
let kick_reset = 0
let kick_diff = 0
let kick_settle = 0

* delay at +1 mV and then -1 mV of weighted input, first bank
tran 2p 10.2n
let vh = v(vdd)[0]/2
let vc = v(vdd)[0] - 0.4
meas tran d31r trig v(ck) val=$&vh rise=1 targ v(q31) val=$&vh rise=1
meas tran d31f trig v(ck) val=$&vh rise=2 targ v(q31) val=$&vh fall=1
meas tran d22r trig v(ck) val=$&vh rise=1 targ v(q22) val=$&vh rise=1
meas tran d22f trig v(ck) val=$&vh rise=2 targ v(q22) val=$&vh fall=1
meas tran d13r trig v(ck) val=$&vh rise=1 targ v(q13) val=$&vh rise=1
meas tran d13f trig v(ck) val=$&vh rise=2 targ v(q13) val=$&vh fall=1
let delay = max(max(max(d31r, d31f), max(d22r, d22f)), max(d13r, d13f))
meas tran ic avg i(Vddc) from=0.1n to=10.1n
let power = -ic*v(vdd)[0]/3

* kickback on oap
let kickv = v(oap) - v(sap)
let kickd = v(oap) - v(oan) - (v(sap) - v(san))
meas tran kick_lo min kickv from=0.15n to=0.65n
meas tran kick_hi max kickv from=0.65n to=1.45n
meas tran kdiff_lo min kickd from=0.15n to=0.65n
meas tran kdiff_hi max kickd from=0.15n to=0.65n
meas tran kick_end when kickv=-1m rise=last from=0.15n to=2.7n
let kick = -kick_lo
let kick_reset = kick_hi
let kick_diff = max(abs(kdiff_lo), abs(kdiff_hi))
let kick_settle = kick_end - 0.17n

* threshold of the 3:1 comparators, A searched with B held at -0.33 V
let v1 = vc + (-0.33 - 1m)/2
let v2 = vc - (-0.33 - 1m)/2
alter Vbp dc = v1
alter Vbn dc = v2
alter Vbph dc = v1
alter Vbnh dc = v2
let lo = 0.05
let hi = 0.17
let loh = 0.05
let hih = 0.17
let step = 0
while step < 11
  let x = (lo + hi)/2
  let xh = (loh + hih)/2
  let v1 = vc + (x - 1m)/2
  let v2 = vc - (x - 1m)/2
  alter Vap dc = v1
  alter Van dc = v2
  let v1 = vc + (xh - 1m)/2
  let v2 = vc - (xh - 1m)/2
  alter Vaph dc = v1
  alter Vanh dc = v2
  tran 5p 1.2n
  let n = length(v(q31)) - 1
  if v(q31)[n] > v(qb31)[n]
    let hi = x
  else
    let lo = x
  end
  if v(q31h)[n] > v(qb31h)[n]
    let hih = xh
  else
    let loh = xh
  end
  let step = step + 1
end
let threshold = (lo + hi)/2
let threshold_h = (loh + hih)/2

* delay at 1 mV of weighted input about that threshold
let v1 = vc + threshold/2
let v2 = vc - threshold/2
alter Vap dc = v1
alter Van dc = v2
let v1 = vc - 0.165
let v2 = vc + 0.165
alter Vbp dc = v1
alter Vbn dc = v2
tran 2p 10.2n
meas tran t31r trig v(ck) val=$&vh rise=1 targ v(q31) val=$&vh rise=1
meas tran t31f trig v(ck) val=$&vh rise=2 targ v(q31) val=$&vh fall=1
let delay_thr = max(t31r, t31f)

* offset of the 2:2 comparators, the same input on A and B
let lo = -0.03
let hi = 0.03
let loh = -0.03
let hih = 0.03
let step = 0
while step < 11
  let x = (lo + hi)/2
  let xh = (loh + hih)/2
  let v1 = vc + (x - 1m)/2
  let v2 = vc - (x - 1m)/2
  alter Vap dc = v1
  alter Van dc = v2
  alter Vbp dc = v1
  alter Vbn dc = v2
  let v1 = vc + (xh - 1m)/2
  let v2 = vc - (xh - 1m)/2
  alter Vaph dc = v1
  alter Vanh dc = v2
  alter Vbph dc = v1
  alter Vbnh dc = v2
  tran 5p 1.2n
  let n = length(v(q22)) - 1
  if v(q22)[n] > v(qb22)[n]
    let hi = x
  else
    let lo = x
  end
  if v(q22h)[n] > v(qb22h)[n]
    let hih = xh
  else
    let loh = xh
  end
  let step = step + 1
end
let offset = (lo + hi)/2
let offset_h = (loh + hih)/2

let delay_ps = delay*1e12
let delay_thr_ps = delay_thr*1e12
let threshold_mv = (threshold + threshold_h)/2*1e3
let threshold_err_mv = (3*(threshold + threshold_h)/2 - 0.33)/4*1e3
let offset_mv = (offset + offset_h)/2*1e3
let hysteresis_mv = (offset_h - offset)/2*1e3
let power_uw = power*1e6
let kick_mv = kick*1e3
let kick_reset_mv = kick_reset*1e3
let kick_diff_mv = kick_diff*1e3
let kick_settle_ps = kick_settle*1e12
echo "delay_ps = $&delay_ps"
echo "delay_thr_ps = $&delay_thr_ps"
echo "threshold_mv = $&threshold_mv"
echo "threshold_err_mv = $&threshold_err_mv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "power_uw = $&power_uw"
echo "kick_mv = $&kick_mv"
echo "kick_reset_mv = $&kick_reset_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_settle_ps = $&kick_settle_ps"
.endc
.end
