* talbit_bias: amplifier and offset currents, input and rest levels

.subckt talbit_bias vdd vss ibias_a ibias_b ioff_a ioff_b vcm vrest

* V_GS over R reference for every current
* XMV1 runs near the current density where its V_GS has no temperature coefficient, so the tail and offset
* currents times the rppd loads hold from -40 to 85 C. A constant-gm core was tried first, but its currents
* spread from 66 to 154 uA over the corners and took the amplifier out of saturation at both ends.
XMV1 va vs vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 20 uA, near zero TC of V_GS
XMV2 gp va vs vss sg13_lv_nmos w=20u l=0.5u ng=4 as=3.3p ad=2.9p ps=23.3u pd=20.6u ; wide, so it needs little V_DS under gp
XRV vs vss vss rppd w=1u l=94.7u ; V_GS of XMV1 over about 25 kohm
XMV3 va gp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=6.6p ad=5.8p ps=46.6u pd=41.2u ; feeds XMV1
XMV4 gp gp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=6.6p ad=5.8p ps=46.6u pd=41.2u ; wide for a low V_SG, since vdd must hold it, a V_DS and V_GS of XMV1

* start-up of the offset reference
XMVU kick_v vss vdd vdd sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, under 1 uA
XMVD kick_v vs vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; off until vs rises
XMVK gp kick_v vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; starts the reference

* amplifier tail references, 100 uA each
XMVTA ibias_a gp vdd vdd sg13_lv_pmos w=200u l=1u ng=40 as=31p ad=30p ps=224u pd=220u ; 5x the reference
XMVTB ibias_b gp vdd vdd sg13_lv_pmos w=200u l=1u ng=40 as=31p ad=30p ps=224u pd=220u ; 5x the reference

* offset references, 50 uA each
XMVA ioff_a gp vdd vdd sg13_lv_pmos w=100u l=1u ng=20 as=16p ad=15p ps=113u pd=108u ; 2.5x the reference
XMVB ioff_b gp vdd vdd sg13_lv_pmos w=100u l=1u ng=20 as=16p ad=15p ps=113u pd=108u ; 2.5x the reference

* vcm: the reference current over rppd
* It moves with the V_GS of XMV1 over process, which shares the amplifier's headroom between its pairs
* and its tails at the slow and fast corners.
XRCM vcm vss vss rppd w=2u l=72.3u ; 9.4 kohm, 0.75 V at 80 uA
XMCP vcm gp vdd vdd sg13_lv_pmos w=160u l=1u ng=32 as=26p ad=25p ps=180u pd=176u ; 4x the reference, for a low output resistance
XCCM vcm vss cap_cmim w=80u l=80u ; 10 pF against the top-plate resets

* vrest: replica of the amplifier's load at one tenth of its current
* ten copies of the 350 ohm load in series, so the ratio to R_D holds in every corner
XRRE0 vdd rest1 vss rppd w=4u l=5.1u ; one tenth of the replica
XRRE1 rest1 rest2 vss rppd w=4u l=5.1u ; matched to XRRE0
XRRE2 rest2 rest3 vss rppd w=4u l=5.1u ; matched to XRRE0
XRRE3 rest3 rest4 vss rppd w=4u l=5.1u ; matched to XRRE0
XRRE4 rest4 rest5 vss rppd w=4u l=5.1u ; matched to XRRE0
XRRE5 rest5 rest6 vss rppd w=4u l=5.1u ; matched to XRRE0
XRRE6 rest6 rest7 vss rppd w=4u l=5.1u ; matched to XRRE0
XRRE7 rest7 rest8 vss rppd w=4u l=5.1u ; matched to XRRE0
XRRE8 rest8 rest9 vss rppd w=4u l=5.1u ; matched to XRRE0
XRRE9 rest9 vrest vss rppd w=4u l=5.1u ; matched to XRRE0
XMRP rest_in gp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=6.6p ad=5.8p ps=46.6u pd=41.2u ; 20 uA from the reference
XMRD rest_in rest_in vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror input
XMRO vrest rest_in vss vss sg13_lv_nmos w=17u l=1u ng=4 as=2.8p ad=2.5p ps=21.7u pd=18.5u ; 100 uA, a tenth of a tail plus half of I_off, less the V_DS gain of its drain
XCRE vrest vss cap_cmim w=80u l=80u ; 10 pF against the bottom-plate resets

.ends talbit_bias
