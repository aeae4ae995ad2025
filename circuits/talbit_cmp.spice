* talbit_cmp: gate-weighted StrongARM comparator with set-reset output

.subckt talbit_cmp vdd vss ap an bp bn ck_cmp q qb wa=3 wb=1

* weighted input pairs
* Each pair is wa or wb unit fingers of 3u x 0.13u, so the weight is a unit count and every unit
* runs at the same current density. The sb side takes ap and bp.
* All units share one clocked tail. While the strobe is high they run in saturation and integrate their
* difference on xs and xr before the latch NMOS turn on, so the latch's own mismatch is divided by that gain.
* Pairs on vss behind clocked drain switches sit in deep triode and leave the decision to the switches and
* the latch, whose mismatch then exceeds the redundancy (notes/cmp-mismatch-offset.md).
XMAP xs ap tail vss sg13_lv_nmos w={wa*3u} l=0.13u ng={wa} as={wa*0.87p} ad={wa*0.87p} ps={wa*6.58u} pd={wa*6.58u} ; unit sigma(Vt) about 6 mV
XMAN xr an tail vss sg13_lv_nmos w={wa*3u} l=0.13u ng={wa} as={wa*0.87p} ad={wa*0.87p} ps={wa*6.58u} pd={wa*6.58u} ; matched to XMAP
XMBP xs bp tail vss sg13_lv_nmos w={wb*3u} l=0.13u ng={wb} as={wb*0.87p} ad={wb*0.87p} ps={wb*6.58u} pd={wb*6.58u} ; same unit as A
XMBN xr bn tail vss sg13_lv_nmos w={wb*3u} l=0.13u ng={wb} as={wb*0.87p} ad={wb*0.87p} ps={wb*6.58u} pd={wb*6.58u} ; matched to XMBP

* clocked tail
* The tail's fall draws the pairs' channel charge from the amplifier outputs. On the shared outputs that
* kick moves the outer thresholds outward, by 48 and 26 mV of x in the mismatch deck at tt without mismatch,
* inside the 88 mV of redundancy; a weaker tail kicks less but took the 1 mV decision at ss_cold past the strobe.
XMT tail ck_cmp vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=2.32p ps=17.16u pd=17.16u ; 4u took 17 ps longer at ss_cold, 16u saved 2 ps

* regenerative latch
* sb falls first when wa (ap - an) + wb (bp - bn) > 0.
* The NMOS pair is drawn at 0.18u because its threshold is about 50 mV lower than at 0.13u,
* which shortens regeneration near the 0.55 V midpoint where the latch spends its time.
XMNS sb rb xs vss sg13_lv_nmos w=3u l=0.18u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; wider loads sb as much as it adds gm
XMNR rb sb xr vss sg13_lv_nmos w=3u l=0.18u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; matched to XMNS
XMPS sb rb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; restores the losing side to vdd
XMPR rb sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; matched to XMPS

* precharge
XMRS sb ck_cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; recharges sb well inside 2 ns
XMRR rb ck_cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; matched to XMRS
XMXS xs ck_cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; starts the integration from vdd, no memory of the last decision
XMXR xr ck_cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; matched to XMXS

* sense inverters
XMIS s sb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u ; trips low, stays off at the latch midpoint
XMIS2 s sb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u ; drives XMBD only
XMIR r rb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u ; matched to XMIS
XMIR2 r rb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u ; matched to XMIS2

* set-reset stage
* The latch sits on its own light nodes and drives the decoder through inverters. A decision that is still
* regenerating when the strobe falls leaves these nodes between the rails, and this latch settles them within
* about 0.2 ns of the fall. Driving q straight from sb saved two gate delays, but its weak keeper on the decoder's
* load took up to 2 ns after such a cut.
XMQU qi sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; sets qi one gate after the latch; with 2u the hysteresis at tt was 8.1 mV, not 4.7
XMQD qi r vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; resets qi one gate after r
XMBU qbi rb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; mirror image of XMQU
XMBD qbi s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; mirror image of XMQD

* latch
XMKQP qi qbi vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u ; loses to XMBD by about 3:1
XMKQN qi qbi vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u ; about as strong as XMQU, which XMBD helps
XMKBP qbi qi vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u ; matched to XMKQP
XMKBN qbi qi vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u ; matched to XMKQN

* outputs
* The sizes of sg13g2_inv_2, the driving cell in the decoder's timing constraints.
XMOQN q qbi vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.503p ad=0.281p ps=4.32u pd=2.24u
XMOQP q qbi vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.762p ad=0.426p ps=5.84u pd=3u
XMOBN qb qi vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.503p ad=0.281p ps=4.32u pd=2.24u
XMOBP qb qi vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.762p ad=0.426p ps=5.84u pd=3u

.ends talbit_cmp
