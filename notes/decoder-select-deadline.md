# Selects settled before ck_bot

The interpolators' units take their side (A or B) from the decoder's selects, and the selects must stand at the units
before ck_bot puts the bottom plates on the amplifiers. A unit whose select moves after that starts on the wrong
amplifier, shorts A to B for a moment while its two switches change over, and has too little of the 1.9 ns left to
settle.

## What the stage showed

Until now the stage, core and agree benches ran the decoder through d_cosim behind 100 ps bridges, so its selects
reached the units 14 to 68 ps ahead of ck_bot, and the stage read 0.29 to 0.51 mV. The decoder's own cells are much
slower. `make decoder_cells` now writes the flow's routed netlist as kit cells with the routed wires' capacitance
(`scripts/decoder_netlist.py`), and the stage deck simulates that netlist on the stage's supply, with 20 fF of
estimated wire on each select and 10 fF on each thermometer bit. The stage also prints `select_margin_ps`, the least
time over its 96 conversions by which every select that moves has settled within 10 % of its rail before ck_bot
crosses mid-supply at the core's pin.

The combinational decoder of commit 16def87 in that deck, with its own flow's netlist and the clock plan of the time
(ck_bot 0.55 ns into the hold), gave (`signoff sim signoff/talbit.toml stage`, core extracted):

| corner | interpolation error | select margin | stage sine SFDR, SNDR |
|---|---|---|---|
| tt | 2.80 mV | -478 ps | 52.0 dB, 47.2 dB |
| ss_hot | 9.61 mV | -927 ps | 44.5 dB, 38.1 dB |
| ss_cold | 9.81 mV | -856 ps | 46.5 dB, 39.9 dB |

The select path is the comparators' decision and the decoder's cells in series, and neither fits in the 0.4 ns
between ck_cmp and ck_bot. At ss_cold the comparators decide 0.35 to 0.65 ns after the hold starts on most
conversions and up to 0.97 ns next to a threshold (a copy of the stage deck that saved t0 to t2, 300 ns at ss_cold),
and the routed decoder adds 0.3 to 0.4 ns at the slow corners.

## First fix: a register at a select deadline

The decoder registered the three decisions at a select deadline, the rising edge of a fifth clock phase, ck_sel, and
every unit that could change sides followed one register bit through an inverter or a buffer. The selects then
moved only once a period, one register delay after ck_sel, whatever the comparators did later. A
comparator that had not decided by the deadline left its previous decision in the register, which moved the window
by one, and the redundancy absorbed that. The code was loaded from the same register at the end of the hold. Counting ones needed two gate levels after the register (0.42 ns at the
kit's slow Liberty corner, flow run with the register and the count), so each unit followed one decision directly,
which gives the same selects for every thermometer code.

The register path still took about 0.8 ns at the slow corners from ck_sel at the decoder's pin to selects settled
at the units: two clock buffers from the flow's clock tree, the flip-flop, an inverter and the select buffer with
four units and their wires on it. The comparators need until about 0.5 to 0.6 ns after the hold at ss_cold. So the
hold grew from 2.8 to 3.4 ns, ck_bot moved from 0.55 to 1.15 ns, and the 1.9 ns that the bottom plates spend on the
amplifiers stayed as it was, because less of it costs interpolation error (the core bench at ss_hot gave 0.50, 0.72
and 0.93 mV with ck_bot's rising edge 0, 300 and 500 ps later). Tracking fell from 2.2 to 1.6 ns, which the
track-and-hold could only take once its switch turned on in 0.3 ns instead of 0.9 ns (notes/th-turn-on.md). A
stage run that only lengthened the hold by 0.6 ns, with the old track-and-hold and the 100 ps decoder, gave a stage
sine SFDR of 51.9 dB at ss_hot and 51.1 dB at ss_cold.

ck_cmp fell 1.0 ns into the hold, once the decisions were registered, so the comparators reset before the plates
connected. The decoder went through the flow without port buffers, which took 0.1 ns off the select path at the
slow Liberty corner.

| time after ck_trk falls (ns) | before | registered |
|---|---|---|
| ck_cmp rises | 0.15 | 0.15 |
| ck_sel rises | - | 0.50 |
| ck_cmp falls | 2.80 | 1.00 |
| ck_bot rises | 0.55 | 1.15 |
| ck_top falls | 2.46 | 3.06 |
| ck_bot falls | 2.58 | 3.18 |
| ck_trk rises | 2.80 | 3.40 |

## Failures on the way

- With the deadline at 0.45 ns, ck_bot at 1.10 ns and port buffers on the decoder, the stage at ss_cold gave a select
  margin of -772 ps, a window miss and a sine SFDR of 47.7 dB. The copy that saved t0 to t2 showed the register
  sampling while t1 was still moving on several sine conversions, and the flip-flop then took 0.3 to 0.6 ns more to
  settle.
- The first netlist without port buffers put the wrong names in the decoder's .subckt line, because the flow joins
  several select ports by assigns and the converter let the group's root port take the shared name. Every select
  then moved 2 ns late in the stage. The converter keeps each port's own name now, and a test covers it.
- The converter first wrote each assign between two ports as a zero-volt source. With those, the stage deck's
  working point converged only by ngspice's transient fallback at four corners (CI run of commit 58c5c19), and that
  fallback leaves out the deck's .ic, so the boost plates started at 1.20 V instead of 1.81 V at tt. Copies of the
  deck cut to 0.4 ns at tt converged by gmin stepping with the selects driven by sources, with the decoder's outputs
  left unconnected, or with the zero-volt sources replaced by 1 mohm resistors, and did not with nodesets on every
  decoder node, .ic on the selects and codes, nodesets on the comparators' outputs, or more gmin or source steps.
  The converter now writes each assign as a 1 ohm resistor.
- The new track-and-hold with an 8 um XMIN2 left the stage's working point at ss_cold unconverged. XMIN2 went back
  to 2 um (notes/th-turn-on.md).
- Three other clock plans, each a copy of the stage deck run at ss_hot and ss_cold with the decoder as cells and
  its working point from the transient fallback (see above), did not close the select margin at ss_cold (select
  margin at ss_hot, ss_cold; interpolation error and sine SFDR at ss_cold):

  | deadline, ck_bot after the hold starts | ss_hot | ss_cold | ss_cold |
  |---|---|---|---|
  | 0.45, 1.10 ns | -158 ps | -225 ps | 0.588 mV, 56.8 dB |
  | 0.40, 1.00 ns | -215 ps | -327 ps | 0.596 mV, 57.1 dB |
  | 0.45, 1.15 ns | -114 ps | -134 ps | 0.600 mV, 56.8 dB |

  Over the sine's conversions the median margin at ss_cold was -13, -37 and +35 ps, so most conversions met it
  and a few missed it by much more; the thermometer of those few was not saved in these runs.
- A flow run that built no clock tree for ck_sel (`CTS_ARGS` with `-clk_nets ck_trk`, outside the bench) met the
  path from ck_sel to the selects at the slow Liberty corner (+0.03 ns) but missed the thermometer's setup at the
  register by 0.23 ns, and the fast corner went from +0.03 to -0.08 ns. The flip-flop's setup (0.19 ns) and clock
  to output (0.38 ns) with a select buffer (0.19 ns) take 0.76 ns between the thermometer's latest arrival and the
  selects, against 0.60 ns, whichever side of the register the clock tree's delay falls on. It was not kept.
- A latch transparent while ck_sel is low, in place of the flip-flops, with ck_sel high until 0.1 ns into tracking,
  was run in copies of the stage deck at tt, ss_hot and ss_cold. The flow made its reset a NAND on the latch's
  enable and an AND on its input, and put the enable behind a clock tree, so the latch closed about 0.35 ns after
  ck_sel and passed late decisions on: the selects moved 1.06 to 1.55 ns into the hold next to the middle
  threshold at tt, and the select margin was -1.03 ns at tt and -1.7 ns at the slow corners (interpolation error
  1.24, 13.3 and 9.7 mV). With ck_sel 150 ps earlier the windows missed 24 times at the slow corners. It was not
  kept.
- While the cells' working point still came from the transient fallback, the same stage deck at ss_cold with the
  decoder bridged at 100 ps gave 0.216 mV, 66.0 dB of sine SFDR and a
  select margin of +555 ps, and with the decoder as cells and the strobe held high until the end of the hold it
  gave 0.572 mV and 56.1 dB, as with the short strobe. So the loss at ss_cold is the cells' late selects, and the
  short strobe costs nothing.

## Results of the registered decoder

The stage deck on the clock plan above, with the decoder as its routed cells and the working point found by gmin
stepping at every corner (`signoff sim signoff/talbit.toml stage`, core extracted, one run a corner; the CI run of commit
f5ad63a gave the same figures):

| corner | interpolation error | select margin | stage sine SFDR, SNDR | power |
|---|---|---|---|---|
| tt | 0.34 mV | +62 ps | 68.6 dB, 63.9 dB | 6.46 mW |
| ss_hot | 0.41 mV | -254 ps | 64.6 dB, 61.6 dB | 5.81 mW |
| ss_cold | 4.62 mV | -564 ps | 64.4 dB, 61.2 dB | 5.93 mW |
| ff_hot | 0.29 mV | +197 ps | 65.8 dB, 63.5 dB | 7.04 mW |
| ff_cold | 0.60 mV | +227 ps | 59.5 dB, 58.6 dB | 7.23 mW |

Against the decoder of commit 16def87 in the same deck (2.80, 9.61 and 9.81 mV at tt, ss_hot and ss_cold) the
registered selects took the error back under the limit at tt and ss_hot, and the sine's SFDR at tt, ss_hot and
ss_cold from 52.0, 44.5 and 46.5 dB to 68.6, 64.6 and 64.4 dB. At ss_cold one level was still off: level 26 (x =
+196.9 mV), the first whose window moves from 3 to 4, lies 4.6 mV off because its selects settle 564 ps after
ck_bot, while every other level is within 0.65 mV. Which level that is depends on how the comparators decided the
conversions before it: the same deck with its working point from the transient fallback moved the window one level
later at ss_cold and gave 0.58 mV there. At ff_cold the selects are in time, and the largest error is level 0 (x =
-290.6 mV, +0.60 mV) at the bottom of window 0, where the core bench alone gives +0.50 mV. A copy of the core bench
with four more periods before the first level gave the same errors there (+0.52 mV), so that is not the start of the
run. interp_error, select_margin and stage_sine_sfdr (59.5 dB at ff_cold) stayed open with this decoder.

## Second fix: comparators that hold, selects through one gate

The register's setup, clock to output and select buffer took about 0.76 ns at the slow Liberty corner, and no clock
plan left that much between the comparators' decisions and ck_bot. The comparators already hold a decision on their
set-reset outputs, so the deadline moved into them. ck_cmp now falls 0.65 ns into the hold. A comparator that has
not decided by then resets without changing its output and keeps its previous decision, which moves the window by
one, as the register's deadline did. The decoder drives each select from one comparator through one gate and an
output buffer, and registers only the code, on the rising ck_trk. ck_sel is gone, and ck_cmp's fall at 0.65 ns
still resets the comparators before the bottom plates connect.

| time after ck_trk falls (ns) | registered | now |
|---|---|---|
| ck_cmp rises | 0.15 | 0.15 |
| ck_sel rises | 0.50 | - |
| ck_cmp falls | 1.00 | 0.65 |
| ck_bot rises | 1.15 | 1.15 |

The first stage run of this plan, with the comparator as it was, moved every select in time but one: a decision
that met the strobe's fall at ss_hot left t0 between the rails and settled 585 ps after ck_bot. The comparator's
latch now sits on its own light nodes behind output inverters (notes/cmp-strobe-cut.md). A second run showed the
sel_d outputs rising in 0.9 ns at ss_hot, because the flow had sized their buffers for 20 fF while each select
carries about 65 fF. The constraints now give the selects that load and the comparators' real drive
(notes/flow-select-path-timing.md).

The stage deck with the decoder as its routed cells gives (`signoff sim signoff/talbit.toml stage`, core extracted,
one run a corner; the CI run of commit 62edca4 gave the same figures):

| corner | interpolation error | select margin | stage sine SFDR, SNDR | power |
|---|---|---|---|---|
| tt | 0.33 mV | +448 ps | 68.8 dB, 64.1 dB | 6.52 mW |
| ss_hot | 0.42 mV | +209 ps | 65.4 dB, 62.1 dB | 5.85 mW |
| ss_cold | 0.23 mV | +117 ps | 66.0 dB, 61.5 dB | 5.97 mW |
| ff_hot | 0.26 mV | +607 ps | 66.0 dB, 63.6 dB | 7.12 mW |
| ff_cold | 0.588 mV | +612 ps | 59.9 dB, 58.8 dB | 7.29 mW |

The selects settle before ck_bot on every conversion at every corner, and the interpolation error meets 0.59 mV at
each. At ff_cold it does so by 2.5 uV: the largest error is still level 0 at the bottom of window 0, where the core
bench alone gives 0.51 mV, and the sine's SFDR of 59.9 dB there stays open with the same cause untraced. Power at tt
rose from 6.46 to 6.52 mW. A decision that lands within a few uV of the strobe's fall can
still hold its comparator's latch for a few hundred ps, and such a conversion would miss ck_bot; none of the 96
conversions does at any corner.
