* talbit_th: bootstrapped NMOS track-and-hold, differential

* one side: switch, boost capacitor and its control
.subckt talbit_th_side vdd vss in out gate track_early hold track clear

* sampling switch and hold capacitor
XMS out gate in vss sg13_lv_nmos w=120u l=0.13u ng=24 as=18.85p ad=17.4p ps=137.5u pd=127u ; 9 to 10 ohm at the 0.97 V gate drive, 5 um fingers
XCH out vss cap_cmim w=44.6u l=44.6u ; 3.0 pF including fringe, 57 uV of differential kT/C noise at 85 C

* common-mode lift
* The switch leaves about 30 mV of injection and feedthrough on both sides,
* which costs the amplifier tails their headroom at the slow corner. The clear
* edge arrives after the switch is off and lifts the held value back.
XCK clear out cap_cmim w=8.1u l=8.1u ; 0.1 pF, 30 mV against about 3.4 pF on the node

* boost capacitor
XCB top bottom cap_cmim w=36.45u l=36.45u ; 2.0 pF, about 5x the gate node, keeps the drive near 0.8 vdd

* precharge during hold
* The bottom plate is grounded only well after the gate is low, because
* grounding it earlier pulls on the input through XMIN at the sampling instant.
XMC vdd gate top top sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u ; recharges the boost capacitor well within the hold
XMB bottom clear vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u ; clears the bottom plate well within the hold

* boost during tracking
* XMIN2 keeps the bottom plate from being pulled below ground while the top
* plate shares its charge with the gate and XMIN is still off.
XMIN bottom gate in vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u ; lifts the bottom plate to the input
XMIN2 bottom track in vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; small, so the top plate is not lifted before the gate follows
XMT gate pass top top sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u ; first charge share in about 0.1 ns, slow enough for XMIN2 to hold the bottom plate

* gate of the pass device
* The start path is on only while both track phases are high. It opens before
* the gate is discharged, so the falling bottom plate cannot hold pass low.
XMA pass track start vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u ; must overpower XMP1 at track start
XMA1 start track_early bottom vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u ; as above
XMP1 pass gate top top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; ties pass to top once the gate is low
XMP2 pass track_early vdd top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; lifts pass as soon as tracking ends, node load only

* gate discharge
* The midpoint is left to float near vdd minus a threshold while tracking,
* because a pull-up to vdd would be kicked above the oxide limit by hold.
XMD1 gate vdd middle vss sg13_lv_nmos w=80u l=0.13u ng=16 as=13.05p ad=11.6p ps=95.22u pd=84.64u ; wide cascode, so the midpoint stays up while the gate is high
XMD2 middle hold vss vss sg13_lv_nmos w=24u l=0.13u ng=6 as=4.64p ad=3.48p ps=34.32u pd=25.74u ; gate falls in about 45 ps
.ends talbit_th_side

.subckt talbit_th vdd vss inp inn ck_trk hp hn

* clock buffer
XI1N hold_early ck_trk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; small load on ck_trk
XI1P hold_early ck_trk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; as above
XI2N track_early hold_early vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u ; taper of 3
XI2P track_early hold_early vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u ; as above

* hold phase
* Its rise sets the sampling instant and is made fast. Its fall is kept slow,
* so it does not kick the switch gates below ground through the discharge path.
XI3N hold track_early vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; slow fall
XI3P hold track_early vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u ; fast rise into both discharge paths

* track phase
* It is taken from track_early through its own pair, because an inverter fed
* by the sharp hold edge kicks its output above vdd.
XI4N hold_slow track_early vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; light load
XI4P hold_slow track_early vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; light load
XI5N track hold_slow vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; drives the start paths
XI5P track hold_slow vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; slower rise, so pass is not kicked up

* bottom plate clock
XI6N hold_late track vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; holds hold_late against the lift capacitors
XI6P hold_late track vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u ; as above
XRD hold_late clear vss rppd w=0.5u l=0.9u ; 0.6 kohm, about 0.15 ns with the lift capacitors and clamp gates

* switches, boosted gates gp and gn
XSP vdd vss inp hp gp track_early hold track clear talbit_th_side
XSN vdd vss inn hn gn track_early hold track clear talbit_th_side
.ends talbit_th
