# CPU time of the benches

The whole CI run of the second cut took 219 CPU-minutes over its benches, above the 180 that keep CI within
120 minutes on a 2-core machine. The stage (68.6), the mismatch run (73.2) and the extracted core (48.5) made up
most of it, and the start-up bench took 18.4.

The simulator settings were the cause, not the decks' length. Each run below is one bench at one corner on the
schematic, the same deck with one setting changed, on this machine.

| run | setting | CPU time | change of the figures |
|---|---|---|---|
| core deck, tt | reltol 1e-4, tstep 100 ps (before) | 167 s | |
| core deck, tt | reltol 3e-4 | 135 s | interp_err_mv +2 uV, residues within 75 uV |
| core deck, tt | reltol 1e-3 | 109 s | interp_err_mv -61 uV, residues within 176 uV |
| core deck, tt | reltol 3e-4, tstep 200 ps | 128 s | interp_err_mv +12 uV |
| stage deck, five corners | reltol 1e-4, tstep 100 ps (before) | 822 s a corner on average, CI run | |
| stage deck, tt | reltol 3e-4, tstep 200 ps | 586 s | interp_err_mv +12 uV, sine_sfdr_db -0.4 dB |
| start-up deck, tt | reltol 1e-4, tstep 50 ps (before) | 251 s | |
| start-up deck, tt | reltol 1e-4, tstep 200 ps | 167 s | bias_ready_ns +0.6 ns |
| start-up deck, tt | reltol 3e-4, tstep 200 ps | 114 s | bias_ready_ns +0.6 ns, bias_final_err_pct +0.03 |

ngspice limits its largest step to the .tran step when none is given, so a 50 ps step held the start-up deck's
2.2 us to at least 44,000 points although its supply ramp needs far fewer. Now every transient deck takes a
200 ps step and reltol is 3e-4. A reltol of 1e-3 would save another fifth, but moves the interpolation error by a
tenth of its limit, so it was not taken.

The next whole CI run (README) took 164 CPU-minutes, with the stage at 9.9, a mismatch sample at 2.3 and the
extracted core at 7.1 CPU-minutes a run. The vcm and vrest buffers and the 2:2 middle comparator came in between
and cost about a tenth of the mismatch run's time.

## The extracted core in every level bench

The stage and mismatch benches now simulate the core as drawn. Magic's netlist, one device a finger, took the
stage at tt to 1546 s; with the equal fingers written once with m it took 695 s, and KLU brought it to 567 s
(notes/extraction-finger-devices.md). The mismatch run costs about 3 CPU-minutes a sample, against 2.3 on the
schematic.

Two whole CI runs on the drawn core then gave 188 CPU-minutes over the benches (commit 76443a8, signoff's own
number of parallel runs, eight here) and 191 (commit 1728d47, `signoff run -j 4`), above the 180 of the budget.
In both the stage took 13.2 to 13.8 minutes a corner and a mismatch sample 3.2 minutes, where the same stage deck
run by itself beside three or four others had taken 9.5 minutes of user time. Fewer runs at a time did not lower the
CPU time and doubled the wall time, so the next commit went back to signoff's default. Why a run inside CI takes
about 40 % more CPU time than the same deck run alone was not traced. The budget is listed as open (cpu-budget).

## With the model, the agreement, the logic and the flow

The model, agree and model_tests benches, the logic bench, the decoder's flow and two more planted faults came in
together. Two whole CI runs on clean clones measured them, both with the benches' sum under the budget:

| run | benches' sum | user time of `.ci/run` | wall time | on the host at the same time |
|---|---|---|---|---|
| commit 3cb2397 | 161.0 CPU-minutes | 152.9 CPU-minutes | 25.8 min | one more ngspice run of a model check |
| commit 775d300 | 155.6 CPU-minutes | 156.3 CPU-minutes | 25.5 min | nothing else |

The new benches take about 34 CPU-minutes: agree 16.9 (its core deck is most of it), the model bench 7.0, the
planted amplifier fault's five model runs 5.8 and the flow 1.6 minutes of wall time on two threads. The stage and
the mismatch run took less than in the run of commit 1728d47 (8.8 against 13.6 minutes a stage run, 2.0 against
3.2 a mismatch sample) with the same decks. That run's -j 4 and this host may both play a part; it was not traced.
Dropping the model's parameter bench, which had no row and repeated the block runs that model and agree make
themselves, saved another 5.5 CPU-minutes.

## With the decoder as its routed cells in the stage

The stage deck now simulates the decoder as the flow's routed kit cells, 306 more kit devices beside the 690 of the
stage with its core extracted. The CI run of commit 58c5c19 (clean clone, empty `HOME`, eight runs at a time on the
8-core host) took 235.8 CPU-minutes of user time for the whole `.ci/run` and 37 minutes of wall time, above the
budget:

| bench | runs | each | together |
|---|---|---|---|
| stage (core extracted, decoder as cells) | 5 | 18.6 to 22.3 min | 100.7 min |
| mc, mismatch (core extracted) | 24 | 2.9 min | 69.8 min |
| agree | 5 | 3.7 min | 18.5 min |
| core (`talbit_core.toml`) | 5 | 2.8 min | 14.0 min |
| startup | 5 | 2.2 min | 10.8 min |
| model, and model under the planted amplifier fault | 10 | 1.2 min | 12.2 min |
| th | 5 | 0.9 min | 4.4 min |
| flow, cmp and the short benches | 14 | | 3.1 min |
| sum | | | 233.5 min |

The planted T/H fault's five th runs did not run there, because its patch no longer applied to the cell. The same
stage deck with the decoder bridged had taken 8.9 minutes at ss_cold, and with the cells it took 15.1 minutes run
beside one other deck, with about as many time points (20,318 against 21,923), so each time point costs about 1.7
times as much. A mismatch sample took 2.9 minutes against 2.0 in the CI run of commit 775d300; the clock plan in
between has a fifth phase and separate edges for ck_cmp, which was not traced further. A start-up deck at tt with
KLU took the same time as without it (161 against 160 s, one deck beside another). The budget stays open
(cpu-budget).

With the port assigns written as 1 ohm wires, the stage's working point converges by gmin stepping again, and the
CI run of commit 9b9a4ef (clean clone, empty `HOME`, nothing else running on the host) took 229.0 CPU-minutes of user
time and 37.3 minutes of wall time. Its benches took 225.9 CPU-minutes: the stage 85.2 (15.3 to 18.7 a corner), the
mismatch run 69.9, agree 21.3, the core bench 13.5, startup 10.1, the model and its planted fault 14.0, th and its
planted fault 8.2, and the rest 3.8. The CI run of commit f5ad63a, with the same decks, ran beside other simulations
on the same host and took 246.2 CPU-minutes, so its times are not used.

In the CI run of commit 62edca4, with the selects driven from the comparators' held outputs and the decoder's
select buffers sized for 65 fF (288 kit transistors in its cells), the stage took 16.5 to 19.5 CPU-minutes a corner
and the benches 230.0 CPU-minutes together.

## A faster host

The CI run of commit d73d123 (clean clone, empty `HOME`, eight runs at a time, nothing else running) took 83.4
CPU-minutes of user time for the whole `.ci/run` and 13.8 minutes of wall time. Its benches took 81.9 CPU-minutes:
the stage 30.5 (5.7 to 6.8 a corner), the mismatch run 23.6 (0.9 to 1.1 a sample), agree 7.1, startup 5.3, the
core bench 4.9, the model and its planted fault 5.5, th and its planted fault 3.5, and the rest 1.5. The decks
simulate 3 to 8 % more time than in the run of commit 62edca4, and the bias generator is now its extraction, yet
every bench took about 2.8 times less CPU time. Single decks run by hand on this host agree: the core deck at tt
took 55 s alone and 60 to 67 s with eight copies running at once. The host is a different machine of the same
description, so the budget holds here and would not have held on the earlier hosts, and it stays open.

## A host in between

The CI run of commit 199ee4d (clean clone, empty `HOME`, eight runs at a time) took 129.7 CPU-minutes of user time
for the whole `.ci/run` and 21.4 minutes of wall time. Its benches took 127.6 CPU-minutes: the stage 47.0 (8.5 to
10.3 a corner), the mismatch run 38.3 (1.4 to 1.8 a sample), agree 11.4, the core bench 8.1, startup 7.5, the model
and its planted fault 7.9, th and its planted fault 5.3, and the rest 2.1. The track-and-hold bench has not changed
since the run of commit d73d123 and took 2.6 CPU-minutes against 1.7, so most of the rise is the host; the core's
top plates gained four hold switches and ten clock devices, which the stage, the mismatch, core and agree decks
simulate. A mismatch run outside CI ended two minutes before this run's first bench.

## The comparators in the mismatch run

The CI run of commit 50752f6 (clean clone, empty `HOME`, eight runs at a time, nothing else running) took 206.6
CPU-minutes of user time for the whole `.ci/run` and 33.2 minutes of wall time. Its benches took 204.4 CPU-minutes:
the stage 73.1 (13.1 to 16.0 a corner), the mismatch run 71.8 (2.6 to 3.3 a sample), agree 16.7, the core bench
12.5, startup 9.6, the model and its planted fault 12.0, th and its planted fault 6.0, and the rest 2.7. The mismatch
deck now holds the three comparators, which the core deck does not. The core bench, start-up and track-and-hold
decks did not change since the run of commit 199ee4d and took 1.54, 1.28 and 1.23 times as long, so the host is
slower again. At the core bench's ratio, the mismatch run would have taken 46.6 CPU-minutes on the earlier host
against 38.3, about 8 CPU-minutes for the comparators, and the stage, whose comparators changed, 47.5 against 47.0.
Above 180 on this host, the budget stays open.
