# Track-and-hold: switch turn-on for the shorter track phase

The hold grew to 3.4 ns so that the decoder's selects can settle before ck_bot (notes/decoder-select-deadline.md),
which leaves 1.6 ns of tracking in the 5 ns period, and the switch has to conduct about 0.3 ns after ck_trk rises.
The first cut needed 0.9 ns at ss_hot and lost 10.7 mV of a 0.58 V step with 1.7 ns of tracking. The th_step bench
measures this memory of the previous sample. Its differential input alternates between +0.29 and -0.29 V every
period, the held amplitude is read 0.3 ns into holds 4 and 5, and the memory is the amplitude lost with the stage's
track time against 3.0 ns. The cell was worked out at a 1.7 ns track and then kept at 1.6 ns.

## Turn-on

When ck_trk rises, track_early opens the start path (XMA) directly and hold falls with pass. The 32 um XMT then
charges the gate from the 4 pF boost capacitor while XMB, now 32 um, keeps the bottom plate near ground. XMR pulls
clear down from track_early, so XMB lets go as the gate passes a threshold, and XMIN2 (on track) and XMIN lift the
bottom plate to the input. The times below are mid-supply crossings after ck_trk at ss_hot, from the th_step circuit
with every node of the cell saved (schematic, probe deck not kept).

| event | first cut | now |
|---|---|---|
| track_early rises | 0.12 ns | 0.10 ns |
| hold falls | 0.21 ns | 0.15 ns |
| pass falls | 0.30 ns | 0.14 ns |
| clear falls | 0.48 ns | 0.29 ns |
| gate at 1.0 V | 0.70 ns | 0.24 ns |
| gate at 1.4 V | 0.88 ns | 0.31 ns |

The boost capacitor went from 2 to 4 pF, which raises the gate drive from 0.8 to 0.9 vdd (1.08 V at tt). That takes
the switch from 10.0 to 7.6 ohm at tt with the input at vcm, and from 13.6 to 10.3 ohm at ss_hot with the input at the
top of its range.

Memory from `signoff sim signoff/talbit.toml th_step` (schematic), on the first cut at 16def87 with both track times
and on the new cell at aa35e15:

| corner | first cut, 1.7 ns | first cut, 2.2 ns | now, 1.7 ns |
|---|---|---|---|
| tt | 2.090 mV | 0.218 mV | 0.148 mV |
| ss_hot | 10.711 mV | 1.378 mV | 0.769 mV |
| ss_cold | 10.502 mV | 1.311 mV | 0.732 mV |
| ff_hot | 0.602 mV | 0.062 mV | 0.058 mV |
| ff_cold | 0.551 mV | 0.060 mV | 0.063 mV |

The slow corners stay at 0.73 to 0.77 mV, above the 0.3 mV we aimed for. We replaced the bootstrap with an ideal gate
drive of the input plus 0.9 V, switched on at a set delay after ck_trk, on the same switch, hold capacitor and load
(behavioural deck, schematic, not kept). At ss_hot it left 0.75 mV with a 0.3 ns delay and still 0.24 mV with none.
With 1.1 V of drive the figures were 0.40 and 0.13 mV. The 50 ohm source and the switch against about 3.4 pF per side
settle with a time constant near 0.2 ns, and 1.7 ns less the turn-on does not reach 0.3 mV at the slow corners.

The 3.0 ns reference leaves only 2.0 ns of hold, which by itself lowers the held value by about 0.04 mV at tt, so
memories below about 0.05 mV are not resolved by this bench.

## Other figures

th_sfdr from `signoff sim signoff/talbit.toml th` and boot_startup from `startup` (schematic). The first cut is shown
on the old clock (2.2 ns of tracking) and on the new one.

| corner | th_sfdr, first cut, 2.2 ns | th_sfdr, first cut, 1.7 ns | th_sfdr now | boot_startup, first cut | boot_startup now |
|---|---|---|---|---|---|
| tt | 96.1 dB | 91.4 dB | 86.5 dB | 0.086 ns | 0.097 ns |
| ss_hot | 87.9 dB | 72.5 dB | 91.5 dB | 0.109 ns | 0.123 ns |
| ss_cold | 92.1 dB | 72.8 dB | 91.5 dB | 0.107 ns | 0.119 ns |
| ff_hot | 93.6 dB | 90.7 dB | 85.9 dB | 0.072 ns | 0.081 ns |
| ff_cold | 94.1 dB | 95.0 dB | 84.5 dB | 0.070 ns | 0.078 ns |

The cell's own supply current at tt, averaged over four periods of the step input with a separate supply for the cell,
rose from 352 to 402 uA (60 uW). XMT, XMB, the wider clock inverters and the two kick capacitors account for most of
it. The planted fault on XMIN, with XMIN2 back at 2 um and the 1.6 ns track, still fails th_sfdr at every corner
(th bench on the patched copy: 59.95 dB at tt, 53.9 at ss_hot, 45.2 at ss_cold, 59.1 at ff_hot, 57.5 at ff_cold), but
with little margin at tt and ff_hot, because XMIN2 lifts the bottom plate during tracking on its own.

## Peak voltages

We saved every node of the cell for eight periods of the step input, which holds the input at the ends of its range,
and took the largest difference between the drain, gate and source of each MOS. The bulk is left out, because the
switch gate and the n-wells on the top plate sit far above ground by design. The same check with the th bench's sine
at ss_cold, ff_hot and ff_cold gave the same or lower peaks.

| corner | first cut | where | now | where |
|---|---|---|---|---|
| tt | 1.41 V | XMD1 drain to source at hold start | 1.26 V | XMD2 gate, hold kicked above vdd |
| ss_hot | 1.41 V | XMD1 drain to source | 1.20 V | XMD2 gate |
| ss_cold | 1.49 V | XMD1 drain to source | 1.22 V | XMD2 gate |
| ff_hot | 1.33 V | XMT and XMC, top plate above the gate at track start | 1.31 V | XMC, gate kicked 50 mV below ground by the bench's input step |
| ff_cold | 1.39 V | XMD1 drain to source | 1.32 V (1.3197) | XI4N and XI5N, hold_slow kicked above vdd |

The clock at the cell's input, from the bench's kit buffer, overshoots to 1.336 V on the first cut and 1.325 V now at
ff_cold, which XI1N sees. The lowest node went from -0.136 V (bottom plate at hold start, ss_cold) to -0.095 V (bottom
plate at track start, ff_hot).

## Failures on the way

**Top plate drained at hold start.** With XMT at 24 um, the bottom plate went to -0.35 V at ss_hot just after each
hold started. XMT stays on while hold discharges the gate, because pass can only be lifted to vdd, and with XMP2 at
1 um pass still sat near the input level when hold rose. XMT carried the top plate's charge into the discharge path
and the floating bottom plate followed it down. XMP2 at 4 um lifts pass to vdd before hold rises, and the bottom plate
then stays above -0.09 V. Lifting pass higher is not possible, because XMA and XMP2 have track_early at 0 V on their
gates at that time.

**Bottom plate pushed below ground at track start.** Once clear fell with pass, the fast charge share from the top
plate to the gate took the bottom plate to -0.16 V at ss_hot. XMIN2 on track_early held it, but lifted the top plate
before the gate had risen, 1.41 V from top plate to gate at ff_cold. XMIN2 went back on track, and XMB was widened to
32 um to hold the plate through the charge share, which leaves -0.094 V at ff_cold.

**Discharge cascode over 1.32 V.** The first cut already had 1.41 V (tt) to 1.49 V (ss_cold) from drain to source of
XMD1 at the start of hold with the input at 1.025 V, while its gate stayed within vdd of drain and source. Its source
floats at vdd less a threshold, and hold pulls it down before the gate can follow. With XMD1's gate on the top plate
(a three-device stack) the peak fell to 0.85 V, but th_sfdr dropped to 79 dB at ff_cold and 84 dB at 15.6 MHz, a
static error. Our reading is that the top plate, drained through XMT at hold start by an amount that grows with the
input, took XMD1's drive with it. The diode-connected XMD1 with XMD4 on vdd to finish the discharge brought ff_cold
back to 89 dB in that run and keeps XMD1 within 1.04 V.

**Miller kicks at ff_cold.** With the faster edges, hold_slow, hold_late and hold were kicked 65 to 80 mV past the
rails at ff_cold, up to 1.34 V across XI5N and XI6P. Capacitors of 14 fF on hold_slow and 25 fF on hold_late, XI6 at
3/6 um and XI3P at 20 um bring the peaks to 1.32 V. A larger capacitor on hold_slow delayed track, and the bottom
plate then went to -0.10 V.

**Working point of the stage at ss_cold.** With XMIN2 at 8 um the stage deck's working point at ss_cold did not
converge (gmin and source stepping failed, then the transient fallback) in a 6 ns copy of the stage deck, while the
old cell converged in the same copy. The same copy converged with XMIN2 at 2 um, and also with the kick capacitors
left out. XMIN2 went back to 2 um, which costs at most 0.06 mV of memory. Later the stage deck's working point was
found to fail at four corners with XMIN2 at 2 um too, from the decoder netlist's zero-volt sources
(notes/decoder-select-deadline.md). With those written as 1 ohm wires, a copy of the stage deck at ss_cold cut to
0.4 ns converged by gmin stepping with XMIN2 at 8 um as well; 8 um has not been run through the benches since.

The planted fault's patch carries the line of XMIN2 as context, so it stopped applying when XMIN2 went back to 2 um
(CI run of commit 58c5c19: the fault errored, the patch's hunk failed). The patch now carries the 2 um line. The runs below are on that cell, at the
stage's 1.6 ns track (th_step, th and a copy of th_step that saves every node of the cell, schematic):

| corner | memory, 1.6 ns | th_sfdr | largest terminal-to-terminal voltage | lowest node |
|---|---|---|---|---|
| tt | 0.29 mV | 85.9 dB | 1.27 V (XI1N, ck_trk from the bench's buffer) | -0.084 V |
| ss_hot | 1.17 mV | 93.6 dB | 1.21 V | -0.074 V |
| ss_cold | 1.08 mV | 93.1 dB | 1.23 V | -0.087 V |
| ff_hot | 0.14 mV | 89.9 dB | 1.32 V (1.3192, XMA) | -0.099 V |
| ff_cold | 0.14 mV | 96.8 dB | 1.33 V (1.3252, XI1N, the bench buffer's overshoot on ck_trk) | -0.097 V |

With the first cell the same bench lost 1.38 mV at ss_hot and 0.22 mV at tt after 2.2 ns of tracking, so the slow
corners lose less than they did with the longer track, and tt 0.07 mV more.
