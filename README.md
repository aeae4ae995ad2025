# Talbit

Talbit is the first stage of a 10-bit, 200 MS/s interpolated pipeline ADC on IHP SG13G2, for the IF receiver of a
radio chip. It samples a 0.6 Vppd differential input on a bootstrapped track-and-hold, amplifies it in two
low-gain open-loop amplifiers offset by +V_OFF and -V_OFF, and resolves two bits with one LSB of redundancy in
three gate-weighted StrongARM comparators. Two capacitive interpolators then pass the next stage a pair of residues
whose zero crossings bracket the input. The next stage interpolates between them, so the amplifiers' gain drops out
when A and B match, and the stage needs no high-gain op-amp and no gain calibration ("Design of Interpolated
Pipeline ADC using Low-Gain Open-Loop Amplifiers", section 2.1).

```
 inp ─50Ω─┐                   ┌──────────────┐ oa± ┌────────────┐ ra±  ┌──────────┐
 inn ─50Ω─┤  bootstrapped  h± │ amp A (+VOFF)├──┬──┤ CDAC a     ├─────►│ next     │
          ├─ NMOS T/H ────────┤              │  │  │ m_a : 8-m_a│      │ stage's  │
          │  (C_H per side)   │ amp B (-VOFF)├─┬┼──┤ CDAC b     ├─────►│ amp input│
          │                   └──────────────┘ ││  │ dummies    │ rb±  └──────────┘
          │                             ob±    ││  └─────▲──────┘
          │                     ┌──────────────┴┴─┐     │ sel_a sel_b sel_d
          │                     │ 3 StrongARM,    │ t   │
          │                     │ gate-weighted   ├──►[decoder]──► d (code)
          │                     └─────────────────┘
  bias generator: amplifier and offset currents, vcm (input and residue common mode), vrest (CDAC rest level)
  clock phases ck_trk ck_cmp ck_top ck_bot
```

## Results

The figures below come from one whole CI run, `bash .ci/run` on a clean clone of commit 50752f6 with an empty `HOME`,
which runs the tests and `signoff run` on `signoff/talbit.toml` and `signoff/talbit_core.toml` at the five locked
corners: tt (1.2 V, 27 C), ss_hot and ss_cold (1.14 V, 85 and -40 C) and ff_hot and ff_cold (1.26 V, 85 and -40 C).
It exited 0, with `signoff/talbit_core.toml` SIGNOFF PASS and `signoff/talbit.toml` SIGNOFF OPEN. The stage, the
mismatch run, the core bench and the transistor half of the agreement simulate the core as drawn, and every bench
that holds the bias generator simulates it as drawn: Magic's extractions, capacitance only, with equal parallel
fingers written once with m (`notes/extraction-finger-devices.md`). The track-and-hold and the comparators are
schematics. In the stage the decoder is the flow's routed netlist as kit cells; in the core, mismatch and agreement
decks it runs through d_cosim behind 100 ps bridges. The stage and the mismatch run take their decisions from the
three comparators on the amplifier outputs; the core deck and the agreement's transistor half take them from
sources at the nominal thresholds. The model takes its parameters from block runs of the same
corner on the same netlists. The other block benches simulate schematics, with the bias generator's extraction where
they hold it. The noise figure is an estimate from `.noise` plus kT/C, as ngspice has no periodic noise analysis.
`doc/datasheet.md` gives the same figures as min, typical and max, with the plots.

| row | limit | result | source | status |
|---|---|---|---|---|
| stage_works_typical, stage_works: window misses, 32 levels and 64 sine samples | 0 | 0 at every corner | extracted core and bias, decoder as cells | met |
| interp_error: interpolation error after best fit | 0.59 mV | 0.18 (ss_cold) to 0.51 mV (ss_hot), 0.27 mV at tt | extracted core and bias, decoder as cells | met |
| interp_error_mismatch: mean + 3 sigma, 24 samples at tt, decisions from the three comparators | 1.2 mV | 0.986 mV (mean 0.445, sigma 0.180 mV), no window miss | extracted core and bias, schematic comparators | met |
| power, converting the sine at tt | 6.0 mW | 6.55 mW, with the decoder's cells | extracted core and bias, decoder as cells | open |
| th_sfdr: T/H SFDR at 96.875 MHz | 60 dB | 86.4 (tt) to 96.5 dB (ss_hot) | schematic | met, stretch 68 dB met too |
| noise, input-referred (estimate, every source counted once) | 220 uV | 258 (ss_cold) to 337 uV (ff_hot), 296 uV at tt | schematic amplifiers, extracted bias | out of reach after three recorded attempts |
| bias_startup | 1000 ns | 270 (ff_cold) to 630 ns (ss_cold) | extracted bias, schematic T/H | met |
| boot_startup | 1000 ns | 0.078 (ff_cold) to 0.123 ns (ss_hot) | extracted bias, schematic T/H | met |
| sndr: converter SNDR at 96.875 MHz, ideal 8-bit back end | 54 dB | 54.84 (ff_hot) to 56.50 dB (ss_cold), 55.81 dB at tt | model | met |
| agreement: model against transistors, 32 levels | 0.3 mV | 0.071 (ss_cold) to 0.390 mV (ss_hot), 0.129 mV at tt | model, extracted core and bias | open at ss_hot |
| model_linear, model_hd3, model_enob: the model's own tests | 0.01 uV, 2 %, 0.1 bit | 1.7e-10 uV, 0.70 %, 0.009 bit | model | met |
| logic_bench: failures of the decoder's self-checking bench | 0 | 0 over 8,164 conversions | RTL, Icarus | met |
| logic_reset: unknown outputs after reset | 0 | 0 | RTL, Icarus | met |
| flow_routed: detailed-route violations | 0 | 0 | routed decoder | met |
| flow_setup: worst setup slack, 5 % derate | 0 ns | -0.14 (slow) and +0.11 ns (fast), on the path from the thermometer to sel_d | routed decoder | open at the slow corner |
| flow_hold: worst hold slack, 5 % derate | 0 ns | 0.52 (slow) and 0.17 ns (fast) | routed decoder | met |
| core_interp_error: the core alone, 32 levels | 0.59 mV | 0.21 (ff_hot) to 0.47 mV (ss_hot), 0.27 mV at tt | extracted core and bias | met |
| amp_headroom (own row): least V_DS - V_DSAT | 50 mV | 51.9 (ss_hot) to 152.0 mV (ff_cold) | schematic amplifier, extracted bias | met |
| amp_offset (own row): V_OFF | 0.315 V | 0.334 (ff_cold) to 0.369 V (ss_hot) | schematic amplifier, extracted bias | met |
| amp_linearity (own row): \|c3 - c2/V_OFF\| | 0.034 V^-2 | 0.0010 (ss_hot) to 0.0328 V^-2 (ff_cold) | schematic amplifier, extracted bias | met |
| bias_working_point (own row) | 10 % | 0.04 (ff_hot) to 0.19 % (ss_cold) | extracted bias | met |
| bias_loop_pm (own row): phase margin of the vcm and vrest buffers | 60 deg | 62.4 (ss_cold) to 76.7 deg (ff_hot) | extracted bias | met |
| stage_sine_sfdr (own row): x_hat of the sine, no noise | 60 dB | 58.7 (ff_cold) to 69.3 dB (tt) | extracted core and bias, decoder as cells | open at ff_cold |
| select_margin (own row): selects settled before ck_bot | 0 ps | +263 (ss_cold) to +657 ps (ff_cold), +484 ps at tt | extracted core and bias, decoder as cells | met |
| span_drift (own row): change of ra - rb over the levels | 0.02 % | 0.028 (ff_hot) to 0.18 % (ff_cold) | extracted core and bias, decoder as cells | open |
| cmp_decision (own row): 1 mV decision at ss_cold | 250 ps | 488 ps | schematic | open after three attempts |

The layouts of the core and the bias generator pass the kit's KLayout DRC with no violation and match their
schematics in LVS. They measure 188,116 and 46,281 um2. The four planted faults are caught in the same run: a Via3
left out on the amplifier inputs fails LVS, the T/H's boost gate on the track clock fails th_sfdr, the amplifier's
high load drawn too wide (drawn and extracted again) drops the model's sndr, and a code register whose reset is
missing from its sensitivity list leaves the code unknown from power-up to the first rising ck_trk, which the reset
test counts. The stage's sine without noise has an SNDR of 58.2 (ff_cold) to 64.8 dB (tt). Every open row stands in
`signoff/pending` with its reason, and `notes/` gives the runs behind each.

The comparators decide while ck_cmp is high, from 0.15 to 0.65 ns into the hold, and hold their decisions, and the
decoder's selects follow them through one gate. Every select settles before ck_bot rises at every corner, by
263 ps at ss_cold (`notes/decoder-select-deadline.md`). Every level bench holds level 0 for six conversions before
the first counted one, because with three the first level was converted while vcm was still falling
(`notes/bench-first-level-warm-up.md`). The mismatch run draws the three comparators, and the kit's mismatch is on
in every device. Each comparator's weighted input units share one clocked tail, so they integrate in saturation
before the latch turns on, and over the 24 samples each comparator's switching point lies within 69 mV of x of its
input's zero crossing (cmp_offset_mv, 26 to 69 mV, each known to half a level step) against the 88 mV of
redundancy; the strobe's kick on the shared amplifier outputs puts 48 and 26 mV of that on the outer two without
mismatch (`notes/cmp-mismatch-offset.md`). Of the core's own spread, the arrays' PMOS top-plate switches set the
most: each switch's channel charge follows the kit's length draw of 2 nm a device and offsets its residue, so each
top plate is held by a 32 um hold switch that opens about 1 ns after ck_bot rises and released by a 48 um switch
(`notes/cdac-top-switch-mismatch.md`).

CPU time of each bench in that run (signoff's default of eight runs at a time on an 8-core host with nothing else
running, one thread a run; each run's time from its deck to its last output, which is its CPU time because no more
runs than cores were started):

| bench | runs | each | together |
|---|---|---|---|
| stage (core and bias extracted, decoder as cells) | 5 | 13.1 to 16.0 min | 73.1 min |
| mc, mismatch (core and bias extracted, the three comparators) | 24 | 2.6 to 3.3 min | 71.8 min |
| agree (block runs and the core deck) | 5 | 3.2 to 3.5 min | 16.7 min |
| core (`talbit_core.toml`, core and bias extracted) | 5 | 2.4 to 2.6 min | 12.5 min |
| startup | 5 | 1.8 to 2.2 min | 9.6 min |
| model (block runs and the model) | 5 | 1.2 to 1.3 min | 6.3 min |
| model under the planted amplifier fault | 5 | 1.0 to 1.4 min | 5.7 min |
| th | 5 | 0.6 to 0.7 min | 3.2 min |
| th under the planted T/H fault | 5 | 0.5 to 0.7 min | 2.8 min |
| flow (OpenROAD, both Liberty corners) | 1 | 1.3 min wall | 1.3 min |
| cmp, noise, amp_dc, bias_loop, logic, model_tests, logic fault | 19 | | 1.4 min |
| sum | | | 204.4 min |

The whole `.ci/run` took 33.2 minutes of wall time and 206.6 CPU-minutes of user time (`time bash .ci/run`) on an
8-core AMD EPYC virtual machine with 24 GiB. The sum is above the 180 CPU-minutes that keep CI within 120 minutes
on a 2-core machine. Most of the rise from the run of commit 199ee4d (127.6 CPU-minutes) is the host: the core
bench, the start-up and the track-and-hold, whose decks did not change, took 1.54, 1.28 and 1.23 times as long as
there. Taken at the core bench's ratio, the mismatch run's three comparators add about 8 CPU-minutes (46.6 against
38.3) and the stage's about nothing. The budget stands open in `signoff/pending` (cpu-budget); earlier runs and
what changed their CPU time are in `notes/bench-cpu-budget.md`.

## Getting started

The project needs ngspice 45 with Verilator (`ngspice vlnggen`), Icarus Verilog, KLayout, Magic and Netgen,
OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with numpy and pytest, the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the list of open items in `signoff/pending`.

```
make stage      # the whole stage at typical, with its CPU time
make layout     # the core's and the bias generator's layouts, build/layout/talbit_core.gds and talbit_bias.gds
make ci         # what CI runs: tests, the layout, the whole sign-off of both configurations, the open items
```

`.ci/run` installs what is missing and then calls `make ci`. Other targets run one bench at typical (`make th`,
`make noise`, `make startup`, `make amp_dc`, `make cmp`), the stage at all five corners (`make corners`), the
mismatch run (`make mc`), the extraction of the core and the bias generator (`make extract`) and their pictures
(`make layout_png`). Sweeps that CI does not run, with their results in `notes/`: `make stage_reverse` (levels in
reverse order), `make stage_cm` (driver common mode 30 mV off vcm), `make stage_skew` (each clock phase 50 ps early
and late) and `make crossed` (the block benches at crossed corners, `benches/crossed.toml`). `make logic` runs the
decoder's bench, its reset test and its flow. `make model` runs the stage model at typical after the block runs that
give its parameters, and `make enob` sweeps its ENOB over the first Nyquist zone and writes `notes/model-enob.md`.

## How it works

Each conversion takes one 5 ns period. The track-and-hold follows the input for 1.6 ns and holds it for 3.4 ns.
During the hold the comparators decide between 0.15 and 0.65 ns in and hold their decisions, the decoder sets the
interpolators from them, and the interpolators' bottom plates sit on the amplifier outputs for 1.9 ns
before the top plates are released (ck_top) and the bottom plates are returned to vrest (ck_bot). The residues then
settle toward their final value for the rest of the period; the benches read them 20 ps before the next hold, and at
the slow corners they are still settling early in that interval.

| time after hold (ns) | event |
|---|---|
| 0.00 | ck_trk falls, the input is held |
| 0.05 | ck_top rises, top plates to vcm |
| 0.15 | ck_cmp rises, the comparators decide, and the selects follow each decision |
| 0.65 | ck_cmp falls, the comparators reset and their outputs hold |
| 1.15 | ck_bot rises, bottom plates onto the selected amplifiers |
| 3.06 | ck_top falls, the residue is sampled |
| 3.18 | ck_bot falls, bottom plates to vrest, the residue appears |
| 3.40 | ck_trk rises, the decoder registers the code |

Amplifier A has an input-referred offset of +V_OFF and B, the same cell with its inputs and outputs swapped, has
-V_OFF. An interpolator with m of its 8 units on A and 8 - m on B gives a residue that crosses zero at
x = V_OFF (1 - m/4). The comparators weigh A and B by 3:1, 2:2 and 1:3 and so find x against -V_OFF/2, 0 and
+V_OFF/2. The number of ones k picks the window and the code:

| k | units on A (a, b) | dummies on A | window | code d |
|---|---|---|---|---|
| 0 | 8, 4 | 0 | -V_OFF to 0 | 0 |
| 1 | 7, 3 | 2 | -3V_OFF/4 to V_OFF/4 | 1 |
| 2 | 5, 1 | 6 | -V_OFF/4 to 3V_OFF/4 | 3 |
| 3 | 4, 0 | 8 | 0 to V_OFF | 4 |

Each interpolator also has four dummy units per side, and the decoder sends to A whatever the active units leave
short, half from each interpolator, so each amplifier always drives 12 units. Incomplete settling is then a gain
that A and B share, and the interpolation cancels it. The next stage reconstructs the input as
x_hat = V_OFF (-1 + d/4 + f) with f = ra / (ra - rb); the benches do the same in numpy, clip f to 0..1, and count
every f outside 0..1 as a window miss. In the benches each residue drives the next stage's input amplifier
(`benches/next_stage.inc`): the pair, degeneration and tails of talbit_amp with equal loads, because the next
stage's two inputs already bracket the input and its amplifiers need no offset.

The amplifier is a resistor-loaded NMOS pair with rppd degeneration between split, degenerated MOS tails. Its
loads are unequal (154 and 398 ohm), so the tail current times their difference is the output offset G V_OFF, and
the offset costs no current and has no noise source of its own. B is the same cell with its inputs and outputs
swapped. Both tails mirror one V_GS over R reference through a 1 us gate filter. The reference's NMOS runs a little
below its zero-temperature-coefficient density, so V_OFF stays between 0.33 and 0.37 V at the five corners. The
same reference sets vrest, a replica of the amplifiers' output common mode, and vcm, a replica of the pair's V_GS
standing on a divider of vrest. Each comes out of a flipped voltage follower on 5 pF, which sources and sinks the
charge of the plate switches, so the switching does not move the level. The gain G is about 0.59, which is what
the loads, the pair and the tails can share at 1.14 V.

Both interpolators share one clock block (the ck_top chain and the phase generator of ck_bot), so both residues
are released by the same edge. Every path to a bottom plate is one PMOS, and the A and B switches have the same
size on both plates, so the charge they draw is common mode.

The decoder (`rtl/talbit_decoder.sv`) moves each of the variable units with one decision, so every
thermometer code gives its window from the table above. The bubbles 010 and 101 give the window between those
of k = 1 and k = 2 (6 units of a and 2 of b on A, code 2), which the redundancy absorbs. In the benches the
decoder runs in ngspice through d_cosim and Verilator, between bridges with 100 ps of delay and 40 ps edges; its
inputs are loaded like a kit cell's, and its outputs drive the interpolators' own inverters. The stage deck
instead simulates the decoder as the flow's routed kit cells (see below), so that its figures carry the decoder's
own delay at each corner.

## Decoder

The decoder drives each select from one comparator through one gate and the flow's output buffers. The comparators decide
only while ck_cmp is high, from 0.15 to 0.65 ns into the hold, and their set-reset outputs hold each decision until
the next strobe, so the selects settle before ck_bot rises at 1.15 ns and never change while the bottom plates are
connected. A comparator that has not decided when the strobe falls keeps its previous decision, and the window moves
by at most one, which the redundancy absorbs. The code register loads the thermometer on the rising ck_trk at the
end of the hold, so the code is the window that the selects used. The code of a conversion is valid from the end of its
hold until the end of the next one, the interval in which the next stage reads its residues. The benches sample the code where they
sample ra and rb, 20 ps before the next hold.

| port | direction | function |
|---|---|---|
| ck_trk | in | track-and-hold clock; the code register loads on its rising edge |
| rst_n | in | asynchronous reset, active low; clears the code register to 0 |
| thermometer[2:0] | in | the 3:1, 2:2 and 1:3 comparators (t0, t1, t2) |
| sel_a[7:0], sel_b[7:0] | out | units of interpolators a and b on amplifier A |
| sel_d[7:0] | out | dummy units on A, [3:0] in interpolator a and [7:4] in b |
| code[2:0] | out | d = t0 + 2 t1 + t2 at the end of the hold: 0, 1, 3 or 4, and 2 for a bubble |

Units 0 to 3 of interpolator a stay on A and units 4 to 7 of b stay on B. Each of the others follows one
decision, and a dummy of each interpolator takes its place on A when it leaves:

| decision | units leaving A when it is high | dummies going to A |
|---|---|---|
| t0 | sel_a[7], sel_b[3] | sel_d[4], sel_d[0] |
| t1 | sel_a[6:5], sel_b[2:1] | sel_d[6:5], sel_d[2:1] |
| t2 | sel_a[4], sel_b[0] | sel_d[7], sel_d[3] |

In the stage deck rst_n comes from a sg13g2_buf_2 and is released 1 ns into the run, during the first track
phase. In the core, mc and agree decks the reset is released at the same time and reaches the d_cosim decoder
through the same bridge as the thermometer and ck_trk. The selects have no reset and follow the comparators
throughout.

The logic bench (`benches/logic/decoder_check.sv`) drives the decoder from the stage model's comparators
(`model/talbit_comparators.sv`) with the stage's clock phases, with fixed seeds and under 24 sets of comparator
offsets up to 0.99 V_OFF/4 of input (the first eight take every sign pattern at that size). It checks 8,164
conversions. For each one the selects must be a window with twelve units on A, 1.10 ns into the hold, and must be
the window of the thermometer at the decoder's input. For a thermometer code they must also be filled from bit 0.
While the bottom plates are connected they may move only when a metastable bit resolves. The code must hold the
previous conversion's value until the end of the hold, and the rising ck_trk must load the window of the selects.

| conversions | inputs | window must contain x |
|---|---|---|
| 6,000 | whole range, and within 1 uV and V_OFF/4 of each comparator's actual threshold | yes |
| 2 | the design review's case: x = -5 mV after +0.1 V, t1 cut by the strobe, code 3 expected | yes |
| 1,440 | one comparator's decision late, at 0.20, 0.45, 0.64, 0.70 or 0.75 ns, near its threshold or across from its last decision | yes |
| 432 | one comparator cut by the strobe, keeping its last decision, within 0.5 mV of its threshold | yes |
| 144 | one comparator cut by the strobe, anywhere across from its last decision, so that its kept bit can make a bubble | no |
| 144 | within 0.5 mV of a comparator's threshold, with that comparator unknown from 0.60 ns until it resolves at 0.75 to 3.3 ns | yes, for both resolutions |
| 2 | near full scale, then an asynchronous reset in the middle of a hold that must give code 0 | yes |

Icarus cannot resolve an unknown bit as a latch would, so for the unknown bit the bench runs the decoder twice
more with the bit taken as 0 and as 1. The selects must be unknown exactly where those two differ, and both windows
must contain x. The time that the comparator's latch takes to resolve is the transistors' part
(`notes/cmp-strobe-cut.md`).

The reset test (`benches/logic/decoder_reset.sv`) samples every output bit every 50 ps from just after the reset
is asserted at power-up, through 200 conversions and a second reset, and counts each unknown bit.

The flow (`scripts/talbit_flow.py`, with `flow/config.mk` and `flow/constraint.sdc`) takes the decoder through
the stock OpenROAD flow on sg13g2_stdcell in `build/flow`, repaired at the kit's slow and fast Liberty corners,
and times the routed block at each corner alone with a 5 % derate. The constraints follow the clock phases.

| constraint | value |
|---|---|
| ck_trk | 5 ns, falling 1.6 ns after it rises |
| thermometer valid after ck_trk falls | 0.85 ns at the latest, 0.15 ns at the earliest, driven like sg13g2_inv_2 |
| selects due at the units after ck_trk falls | 1.19 ns, when ck_bot crosses mid-supply at the core, less 50 ps of skew, with 65 fF on each |
| code into the next stage's register, at the next rising ck_trk | 0.30 ns setup, 0.10 ns hold |
| rst_n | released 1.0 ns after ck_trk rises, from a sg13g2_buf_1 |

The thermometer's latest time is that of a decision still regenerating when the strobe falls, at ss_cold with the
decoder's load, and each select's load is one unit's gates, the drawn core's wiring and 20 fF between the blocks.
Timing reports propagate the clock tree of ck_trk. The flow buffers the output ports only (`BUFFER_PORTS_ARGS`), so
the comparators drive the decoder's gates directly.

The routed decoder meets its setup at the fast Liberty corner and misses it at the slow one (1.08 V, 125 C), on the
path from the thermometer through two buffers to sel_d (`notes/flow-select-path-timing.md`, and the results table
above). On transistors the same routed netlist settles the selects before ck_bot at every analog corner
(select_margin).

`make decoder_cells` runs the same flow in `build/decoder_flow` and turns its routed netlist and SPEF into
`build/decoder/talbit_decoder_cells.spice` with `scripts/decoder_netlist.py`, so that a deck can simulate the
decoder as the kit's cells at each analog corner. The subcircuit `talbit_decoder_cells` takes vdd and vss, then the
decoder's ports in the order that the Makefile gives, with bus bits as `thermometer_2`. It holds one kit cell per
instance, a capacitor to vss on each routed net with that net's wire capacitance, ground and coupling together, and
a 1 ohm resistor for each assign that joins two ports, a short wire beside a cell's output (zero-volt sources there
kept the stage deck's working point from converging by gmin stepping). The SPEF's totals leave out pin capacitance,
which the transistors already give.

## Stage model

`model/talbit_stage.sv` is a real-number model of the stage, written for Icarus (`iverilog -g2012`), and
`scripts/talbit_model.py` runs it. The track-and-hold takes x at the falling ck_trk and adds the hold capacitors'
kT/C. Each amplifier is a cubic in its input, A(x) = a0 + a1 x + a2 x^2 + a3 x^3 crossing zero at x = -V_OFF and B
crossing at +V_OFF, and its output settles toward that value with its time constant from wherever it was, so the
last sample leaves its trace exactly as in the circuit. The comparators (`model/talbit_comparators.sv`) read the
outputs at ck_cmp with their threshold errors and hold them, and the real decoder (`rtl/talbit_decoder.sv`) turns
their decisions into selects. The units take the selects when ck_bot rises, and when ck_top falls each interpolator takes
-k (m A + (8 - m) B)/8, with m the ones of its select, as the circuit does once its bottom plates return to vrest
(the sign cancels in f). Each amplifier's own noise is
drawn afresh at every instant that reads it, and each residue gets its own kT/C. The time constants scale with the
units each amplifier drives, so a decoder that loaded A and B unequally would show as an error.

The parameters come from block runs at the same corner (`scripts/model_params.py`, which writes
`model_params.json` in the run folder):

| parameter | meaning |
|---|---|
| `amp_a`, `amp_b` | a0 to a3 of each amplifier's differential output against x |
| `v_off_a`, `v_off_b` | the zero crossings, used to reconstruct x_hat |
| `tau_ps` (or `tau_a_ps`, `tau_b_ps`) | first-order time constant with twelve units of load |
| `k_array` (or `k_a`, `k_b`) | residue over amplifier output of the interpolators |
| `hold_in_uv`, `amp_active_out_uv` (or `_a_uv`, `_b_uv`), `residue_ktc_uv` | rms noise of the hold capacitors at the input, of one amplifier at its output, and of one residue |
| `cmp_offset_mv`, `cmp_hysteresis_mv` | threshold errors of the 3:1, 2:2 and 1:3 comparators in mV of (wa A + wb B)/4, and how far the last decision moves each switching point, from the three comparators on sources that follow the swept amplifier outputs behind the amplifiers' drain loads and each output's capacitance with the bottom plates at rest (`amp_out_ff`, from an AC run of the core), so that the strobe's kick is absorbed as in the stage |

Behind the model sits an ideal back end that rounds V_OFF f to the converter's 0.586 mV step, so that
x_hat = V_OFF (-1 + d/4 + f). Its benches in `signoff/talbit.toml` are:

| bench | what it runs | figures |
|---|---|---|
| model | block runs, then 4096 conversions of the 96.875 MHz sine (31 cycles in 64 samples, repeated) with noise, seed 1 | sndr_db, and the parameters used |
| agree | block runs, the core deck on transistors (core extracted) and the model over the same 32 levels without noise | agreement_mv, interp_err_mv and model_interp_err_mv, model_sine_sndr_db |
| model_tests | the model alone on made-up amplifiers (G 0.59, V_OFF 0.33 V, k 0.75, tau 450 ps) | linear_err_uv, hd3_err_pct, enob_err_bits |

The model's figures from the CI run are in the results table above, and by corner in `doc/datasheet.md`. Without
its block runs the model itself takes about 4 s of CPU time, and each of the model and agree benches spends the
rest in its block runs and, for agree, the core deck.

The model's amplifiers follow the input through the track phase with the time constant of the connected arrays, so
at the strobe their outputs lag the held value more than the transistors' do. At ss_cold that lag and the 3:1
comparator's threshold error (+24.2 mV of weighted input, 39 mV of x) put 15 of the model's 4096 sine conversions
at x = -0.265 V into window 1 just below its edge (f down to -0.0012, clipped to 0); the model run on those
parameters with a tenth of the time constant, or with no threshold errors, has none
(`notes/cmp-mismatch-offset.md`). The transistor stage has no window miss at any corner.

At ss_hot the transistors' error steps between windows, which the model cannot do. The step is made by the
amplifiers, whose settling after the bottom plates connect depends on the window, and not by the next stage's load
(`notes/model-agreement-window-steps.md`). `make enob` gives 9.02 to 9.08 bits over the first Nyquist zone at tt
(`notes/model-enob.md`, which names the commit it was run on).

In model_tests the linear case leads into the 32 levels with the same step, so the memory of the last sample is
one constant offset that the best fit removes. The cubic case has a3/a1 = 0.1 V^-2 and a 0.3 V sine, whose HD3
a3 A^2/(4 a1) is 2.25e-3. The noise case injects 150 uV at the hold, 150 uV at each amplifier output and 200 uV on
each residue, and compares the ENOB with the closed form for the conversions' own codes and fractions.

## Layout

The core (both amplifiers and both interpolators) is drawn by `layout/talbit_core.py` from the kit's PCells. It
reads every device, size and connection from the core's netlists, so the layout follows a change of sizes. A and B
are mirror images about the vertical axis, with the shared nets on spines along it. The loads and the degeneration
resistors are interleaved as half-width slices, the tails are split into groups of fingers in common-centroid
order, and the unit capacitors sit in a common-centroid grid inside a ring of dummies. `notes/layout-talbit-core.md`
gives the floorplan. `make extract` writes Magic's netlist of it and the copy that the benches simulate, in which
each set of equal parallel fingers is one device with m (`scripts/merge_fingers.py`); signoff checks that copy
against the schematic and against Magic's capacitance.

![core layout](doc/talbit_core_layout.png)

The bias generator is drawn the same way by `layout/talbit_bias.py`, with the same row helper. Its resistors stand
whole in a column beside four rows of transistors, the decoupling capacitors sit above, and the two tail references
are split into four groups each in common-centroid order, since G_A/G_B follows the ratio of their currents. The
level shifts and sense devices of the two buffers sit in wells on their own body nets. The buffers' nets run on
short tracks with empty tracks beside them, because neighbouring tracks across the block coupled them by about
100 fF and slowed vcm's settling (`notes/layout-talbit-bias.md`). Every bench that holds the bias generator
simulates its extraction.

![bias generator layout](doc/talbit_bias_layout.png)

## Files

| path | contents |
|---|---|
| `circuits/` | one block a file; `talbit_stage.spice` is the top level that the benches include |
| `layout/` | the KLayout scripts that draw the core and the bias generator from the kit's PCells, and their netlist reader and row helper |
| `rtl/talbit_decoder.sv` | sub-ADC decoder; `talbit_decoder_cosim.sv` wraps it for d_cosim |
| `flow/` | the decoder's flow configuration, constraints and timing report |
| `benches/` | ngspice decks, one a figure group, the shared parts they include, and the crossed corners; `logic/` holds the decoder's Icarus benches |
| `model/` | the stage model, its comparators and the bench that drives it |
| `scripts/` | `talbit_measure.py`, the numpy figures; `make_levels.py`, which writes `benches/levels.inc`; `model_params.py`, the stage model's parameters from block runs at one corner; `talbit_model.py`, which runs the model; `talbit_logic.py` and `talbit_flow.py`, the logic and flow benches; `decoder_netlist.py`, the routed decoder as kit cells |
| `tests/` | pytest tests of the measurements, the model, the decoder and its bench; `tests/cases/faults/` holds the planted faults |
| `signoff/` | the two sign-off configurations, the copies of the locked limits, and the open items |
| `notes/` | one note for each design failure met on the way, with its cause and fix |
| `doc/` | the review's findings and the runs that cover them, and the pictures of the two layouts |
