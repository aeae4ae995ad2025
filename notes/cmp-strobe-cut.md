# Comparator output left between the rails by the strobe's fall

The comparators end their decision when ck_cmp falls 0.65 ns into the hold, and the decoder's selects follow their
set-reset outputs through one gate (notes/decoder-select-deadline.md). A comparator whose latch is still
regenerating when the strobe falls is reset halfway, and its output stage has to finish or undo what the latch
had started.

## What failed

In the first stage run with the short strobe (`signoff sim signoff/talbit.toml stage --corner ss_hot`, core
extracted, decoder as its routed cells), conversion 72 of the sine had t0 fall 1.08 ns into the hold, 0.4 ns
after the strobe fell, and rise again at 1.6 ns. Its selects settled 585 ps after ck_bot, and the sine's SNDR
fell to 48.9 dB. Every other conversion had its selects in place 72 ps or more before ck_bot.

The set-reset stage then pulled q up straight from sb and held it with a keeper of 0.3/0.3 um devices on the
decoder's load. When the strobe falls, sb and rb return to vdd, so whatever q has reached by then is left to that
keeper. We ran a deck with one 3:1 comparator at ss_hot, 36 fF on q, its strobe from 0.15 to 0.80 ns, and its
input stepped by 4 uV through the point where the decision meets the strobe's fall. On the five steps closest to
that point q settled to within 10 % of its final level 1.77 to 2.86 ns into the hold.

## Fix

The latch now sits on its own light nodes (qi, qbi), set and reset by 1 um devices and held by a cross-coupled
pair of 0.4 and 0.8 um devices. q and qb are driven from it by inverters of sg13g2_inv_2's size, which is also the
driving cell in the decoder's timing constraints. The same deck settles q by 0.91 to 1.01 ns on the five closest
steps. With 2 um set and reset devices and a 0.6/1.2 um pair, the hysteresis at tt rose from 5.1 to 8.1 mV, so the
smaller ones were kept.

The cmp bench with the 0.5 ns strobe (`signoff sim signoff/talbit.toml cmp`) gives, against the old output stage
(at tt with the 0.85 ns strobe it had before):

| corner | 1 mV decision, old | 1 mV decision, now | hysteresis, old | hysteresis, now |
|---|---|---|---|---|
| tt | 285 ps | 281 ps | 5.1 mV | 4.7 mV |
| ss_cold | 461 ps | 493 ps | 1.45 mV | 1.16 mV |

The one-comparator deck at ss_cold, with the strobe falling at 0.65 ns and 36 fF on q (about the decoder's
load), put the latest q edge of a decision that the fall let through 0.90 ns after the deck's hold start, about
0.85 ns after ck_trk falls at the decoder, whose clock buffer takes about 50 ps. The decoder's constraints first
assumed 0.75 ns, an estimate from the old output stage with a light load and a later fall, and with that and 20 fF
on each select the flow met the path at the slow Liberty corner. With 0.85 ns, 65 fF and the due edge at 1.19 ns it
misses there by 0.14 ns (notes/flow-select-path-timing.md).

The benches that start from a stored decision now set qi and qbi, because an initial condition on q alone leaves
the latch at its midpoint.

A decision that lands within a few uV of the strobe's fall still takes the latch a few hundred ps to settle, as in
any register, so a conversion of a long run can miss ck_bot. The stage's 96 conversions show none at any corner.
