* talbit_bias: amplifier and offset currents, input and rest levels

.subckt talbit_bias vdd vss ibias_a ibias_b ioff_a ioff_b vcm vrest

* constant-gm core for the amplifier tails
XMG1 gn gn vss vss sg13_lv_nmos w=10u l=1u ng=2 as=1.8p ad=1.5p ps=13.8u pd=7.2u ; K = 1 side
XMG2 gx gn sg vss sg13_lv_nmos w=40u l=1u ng=8 as=6.6p ad=5.8p ps=46.6u pd=41.2u ; K = 4 side
XRG sg vss vss rppd w=2u l=24.1u ; sets 25 uA with K = 4
XMG3 gn gx vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=1.8p ad=1.5p ps=13.8u pd=7.2u ; mirror into the K = 1 side
XMG4 gx gx vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=1.8p ad=1.5p ps=13.8u pd=7.2u ; diode of the core mirror

* start-up of the constant-gm core
* kick stays high while gn is low and pulls the PMOS gate down; once the core runs, XMGD holds kick low.
XMGU kick_g vss vdd vdd sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, under 1 uA
XMGD kick_g gn vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strong against XMGU once gn is up
XMGK gx kick_g vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; starts the core

* amplifier tail references, 100 uA each
XMGA ibias_a gx vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=6.6p ad=5.8p ps=46.6u pd=41.2u ; 4x the core
XMGB ibias_b gx vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=6.6p ad=5.8p ps=46.6u pd=41.2u ; 4x the core

* V_GS over R reference for the offset currents
* XMV1 runs near the current density where its V_GS has no temperature coefficient, so I_off R_D
* follows the rppd load and V_OFF holds from -40 to 85 C.
XMV1 va vs vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 20 uA, near zero TC of V_GS
XMV2 gp va vs vss sg13_lv_nmos w=20u l=0.5u ng=4 as=3.3p ad=2.9p ps=23.3u pd=20.6u ; wide, so it needs little V_DS under gp
XRV vs vss vss rppd w=1u l=94.7u ; V_GS of XMV1 over about 25 kohm
XMV3 va gp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=6.6p ad=5.8p ps=46.6u pd=41.2u ; feeds XMV1
XMV4 gp gp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=6.6p ad=5.8p ps=46.6u pd=41.2u ; wide for a low V_SG, since vdd must hold it, a V_DS and V_GS of XMV1

* start-up of the offset reference
XMVU kick_v vss vdd vdd sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, under 1 uA
XMVD kick_v vs vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; off until vs rises
XMVK gp kick_v vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; starts the reference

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
XRRE1 rest1 rest2 vss rppd w=4u l=5.1u ;
XRRE2 rest2 rest3 vss rppd w=4u l=5.1u ;
XRRE3 rest3 rest4 vss rppd w=4u l=5.1u ;
XRRE4 rest4 rest5 vss rppd w=4u l=5.1u ;
XRRE5 rest5 rest6 vss rppd w=4u l=5.1u ;
XRRE6 rest6 rest7 vss rppd w=4u l=5.1u ;
XRRE7 rest7 rest8 vss rppd w=4u l=5.1u ;
XRRE8 rest8 rest9 vss rppd w=4u l=5.1u ;
XRRE9 rest9 vrest vss rppd w=4u l=5.1u ;
XMRB vrest gn vss vss sg13_lv_nmos w=20u l=1u ng=4 as=3.3p ad=2.9p ps=25.3u pd=21.8u ; 70 uA, a tenth of one tail
XMRO vrest rest_o vss vss sg13_lv_nmos w=6u l=1u ng=2 as=1.1p ad=0.9p ps=8.6u pd=4.6u ; 30 uA, a tenth of half of I_off
XMRD rest_o rest_o vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror input
XMRP rest_o gp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=6.6p ad=5.8p ps=46.6u pd=41.2u ; 20 uA from the reference
XCRE vrest vss cap_cmim w=80u l=80u ; 10 pF against the bottom-plate resets

.ends talbit_bias
