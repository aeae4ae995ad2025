talbit_amp noise with its CDAC load and the next stage
.param vdd=1.2
.include ../circuits/talbit_amp.spice
.include ../circuits/talbit_cdac.spice
.include ../circuits/talbit_th.spice
.include ../circuits/talbit_bias.spice

* supplies and references, with the bias generator's own noise
Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias vdd vss ibias nextbias vcm vrest talbit_bias

* differential input from a held level
* The 50 ohm source resistors are noiseless because the held input's own kT/C is counted separately.
Vx dp dn 0 ac 1
Rcp dp vcm 1meg noisy=0
Rcn dn vcm 1meg noisy=0
Rsp dp inp 50 noisy=0
Rsn dn inn 50 noisy=0

Xamp vdd vss inp inn outp outn ibias talbit_amp

* load: one array with all 12 units on this amplifier, plates connected, top plates at vcm
Vtop ck_top 0 {vdd}
Vbot ck_bot 0 {vdd}
Xclocks vdd vss ck_top ck_bot cktop cktopb rest_gate connect topholdb talbit_cdac_clocks
Xcdac vdd vss outp outn vrest vrest vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ cktop cktopb topholdb rest_gate connect vcm vrest resp resn talbit_cdac

* next stage on the top plates, as in the stage testbench
Xnext vdd vss resp resn nextp nextn nextbias talbit_amp

* probes: one unit alone, and a test current into a top plate
Vunit unit 0 dc 0 ac 0
Xunit unit 0 cap_cmim w=6.05u l=6.05u
Itop vss resp dc 0 ac 0
* Once the top switches open, these keep the top plates' operating point defined.
Rtop_p resp vcm 1G noisy=0
Rtop_n resn vcm 1G noisy=0

* track-and-hold in hold, for the capacitance that samples the input
* Only its own capacitors count, which overstates its kT/C a little, since the amplifier gates hold charge too.
Vhold ck_trk 0 0
Rhold_p vcm hold_inp 50 noisy=0
Rhold_n vcm hold_inn 50 noisy=0
Xth vdd vss hold_inp hold_inn ck_trk hold_p hold_n talbit_th
Ihold vss hold_p dc 0 ac 0
Rhold_leak hold_p vcm 1G noisy=0

* With the top switches open the plates have no DC path, so a 1 Tohm shunt on every node lets the last operating
* point converge without the transient fallback (ss_cold).
.options rshunt=1e12
* The nodesets start the reference in its working state, so the operating point never needs the
* transient fallback (the reference also has a zero-current state).
.nodeset v(xbias.vs)=0.47 v(xbias.gp)={vdd-0.47}

.control
set num_threads=1

* output noise at x = 0, 1 kHz to 20 GHz
* The summary interval of 1 makes ngspice keep every device's spectrum, which the measurement sorts by source.
* The integrated plot's total of an OSDI device (rppd, the PSP MOS) is not the sum of its own sources, so only
* the spectra are written out.
noise v(outp,outn) vx dec 20 1k 20G 1
setplot noise1
set filetype=binary
write noise.raw
setplot noise2
let amp_out_uv = 1e6*onoise_total
save outp outn resp hold_p vunit#branch

* gain and output time constant
ac dec 40 1k 20G
let h = mag(v(outp)-v(outn))
let gain = h[0]
meas ac f3db when h=0.70711*gain
let tau_ps = 1e12/(2*pi*f3db)
let amp_in_uv = noise2.amp_out_uv/gain
echo "amp_out_uv = $&noise2.amp_out_uv"
echo "amp_in_uv = $&amp_in_uv"
echo "gain = $&gain"
echo "tau_ps = $&tau_ps"

* one unit, then the top plate as it is sampled (plates at vrest, top switch open)
alter @vx[acmag] = 0
alter @vunit[acmag] = 1
alter @itop[acmag] = 1
alter @ihold[acmag] = 1
alter vtop dc = 0
alter vbot dc = 0
ac lin 1 1meg 1meg
let c_unit_ff = 1e15*mag(i(vunit))/(2*pi*1e6)
let c_top_ff = 1e15/(2*pi*1e6*mag(v(resp)))
echo "c_unit_ff = $&c_unit_ff"
let c_hold_ff = 1e15/(2*pi*1e6*mag(v(hold_p)))
echo "c_top_ff = $&c_top_ff"
echo "c_hold_ff = $&c_hold_ff"
.endc
.end
