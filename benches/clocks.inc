* Talbit clock phases, 200 MS/s, 40 ps edges into kit buffers
* The first hold starts near 2.2 ns. Pulse sources, because a repeated pwl glitches at some of its repeats.
* Each phase can be moved as a whole by a parameter in ps (make stage_skew). The buffers run from their own
* supply, so the stage's power leaves them out.
.param trk_shift_ps=0 top_shift_ps=0 cmp_shift_ps=0 bot_shift_ps=0

* sources
* ck_cmp falls 0.65 ns into the hold. A comparator that has not decided by then keeps its last decision, so the
* selects settle before ck_bot rises 0.5 ns later and the comparators reset before the bottom plates connect.
* ck_top and ck_bot fall 340 ps and 220 ps before ck_trk rises. With 100 ps less each, the track-and-hold's
* step at the start of tracking reached the residues at the slow corners (notes/core-residue-release-timing.md).
Vck_trk ck_trk_source 0 pulse({vdd} 0 {2.18n+trk_shift_ps*1p} 40p 40p 3.36n 5n)
Vck_top ck_top_source 0 pulse(0 {vdd} {2.23n+top_shift_ps*1p} 40p 40p 2.97n 5n)
Vck_cmp ck_cmp_source 0 pulse(0 {vdd} {2.33n+cmp_shift_ps*1p} 40p 40p 0.46n 5n)
Vck_bot ck_bot_source 0 pulse(0 {vdd} {3.33n+bot_shift_ps*1p} 40p 40p 1.99n 5n)

* drivers
Vvdd_clock vdd_clock 0 {vdd}
Xdrive_trk ck_trk ck_trk_source vdd_clock 0 sg13g2_buf_4
Xdrive_top ck_top ck_top_source vdd_clock 0 sg13g2_buf_4
Xdrive_cmp ck_cmp ck_cmp_source vdd_clock 0 sg13g2_buf_8
Xdrive_bot ck_bot ck_bot_source vdd_clock 0 sg13g2_buf_4
