#!/usr/bin/env python3
"""Parameters of the Talbit stage model, from block simulations at one corner."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import talbit_measure as measure  # noqa: E402
from talbit_measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

SWEEP_LIMIT = 0.45
SWEEP_STEP = 5e-3
FIT_LIMIT = 0.3
NOISE_BAND = (1e3, 20e9)

# comparator weights (A, B), from the 3:1 comparator to the 1:3, as the measurements take them
WEIGHTS = measure.COMPARATOR_WEIGHTS
SEARCH_HALF_WIDTH = 0.1
SEARCH_STEPS = 10
PREVIOUS_STEP = 0.15

# strobe as in the stage, in ns into each hold, and the hold's length
STROBE_NS = 0.15
STROBE_END_NS = 0.65
HOLD_NS = 3.4

# amplifier drain loads of talbit_amp at tt, the comparators' source resistance
LOAD_LOW_OHM = 154
LOAD_HIGH_OHM = 398

# the core deck's stand-in for the three comparators on each amplifier output, and the wire that the stage
# puts between them; the comparator deck drops the first, since it holds the comparators, and keeps the second
COMPARATOR_LOAD_F = 20e-15
WIRE_F = 15e-15
# frequency at which each output's capacitance is taken, well above the outputs' pole
PROBE_HZ = 1e9

ARRAY_NETS = {"rap", "ran", "rbp", "rbn", "cktop", "cktopb", "connect", "rest_gate", "ck_top", "ck_bot", "vcm",
              "vrest"}
AMP_NETS = {"hp", "hn", "ibias_a", "ibias_b"}
OUTPUT_NETS = ("oap", "oan", "obp", "obn")


# decks

CORE_DECK = """Talbit model parameters: core amplifiers and arrays, hold capacitors
.include {header}
.include {netlist}
.include {root}/benches/next_stage.inc

Vvdd vdd 0 {{vdd}}
Xbias vdd 0 ibias_a ibias_b vcm vrest talbit_bias

* x about vcm, 50 ohm per side, with a step for the transient
Vx dp dn dc 0 ac 1 pwl(0 0 {step_at} 0 {step_end} {step})
Rcp dp vcm 1meg noisy=0
Rcn dn vcm 1meg noisy=0
Rsp dp hp 50 noisy=0
Rsn dn hn 50 noisy=0

* plates connected and top plates at vcm, both released in the transient
Vck_top ck_top 0 dc {{vdd}} pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)
Vck_bot ck_bot 0 dc {{vdd}} pwl(0 {{vdd}} {rest} {{vdd}} {rest_end} 0)

* window 0: array a all on A, array b half on each, dummies on B, so each amplifier drives 12 units
Vsela sela 0 {{vdd}}
Vselb_low selb_low 0 {{vdd}}
Vselb_high selb_high 0 0
Vseld seld 0 0

Xcore vdd 0 hp hn ibias_a ibias_b
+ sela sela sela sela sela sela sela sela
+ selb_low selb_low selb_low selb_low selb_high selb_high selb_high selb_high
+ seld seld seld seld seld seld seld seld
+ ck_top ck_bot vcm vrest oap oan obp obn rap ran rbp rbn talbit_core

* comparator loads on the amplifier outputs, estimated
Cload_oap oap 0 {comparator_load}
Cload_oan oan 0 {comparator_load}
Cload_obp obp 0 {comparator_load}
Cload_obn obn 0 {comparator_load}

* current probes into the amplifier outputs, off but in the last AC runs
Iprobe_oap 0 oap dc 0 ac 0
Iprobe_oan 0 oan dc 0 ac 0
Iprobe_obp 0 obp dc 0 ac 0
Iprobe_obn 0 obn dc 0 ac 0

* charges into the released top plates of array a (out of the negative one) and into a hold capacitor
Itop_p 0 rap dc 0 {top_pulse}
Itop_n ran 0 dc 0 {top_pulse}
Ihold 0 hold_p dc 0 {hold_pulse}

* track-and-hold in hold, for its capacitance
Vck_trk ck_trk 0 0
Rhold_p vcm hold_inp 50 noisy=0
Rhold_n vcm hold_inn 50 noisy=0
Xth vdd 0 hold_inp hold_inn ck_trk hold_p hold_n talbit_th
Rhold_leak hold_p vcm 1G noisy=0

* The track-and-hold's boost capacitors have no DC path in hold, so a 1 Tohm shunt on every node lets the working
* point converge.
.options rshunt=1e12
.nodeset v(xbias.vs)=0.47 v(xbias.gp)={{vdd-0.47}}

.control
set num_threads=1
set filetype=binary
set wr_singlescale
set wr_vecnames

* output noise of each amplifier at x = 0
* Each noise run adds a plot of spectra and one of integrals, so the second run's are noise3 and noise4.
noise v(oap,oan) vx dec 20 {noise_low} {noise_high} 1
setplot noise1
write noise_a.raw
setplot noise2
echo "noise_a_total_v = $&onoise_total"
noise v(obp,obn) vx dec 20 {noise_low} {noise_high} 1
setplot noise3
write noise_b.raw
setplot noise4
echo "noise_b_total_v = $&onoise_total"

* DC transfer
dc vx {sweep_low} {sweep_high} {sweep_step}
let x = v(dp)-v(dn)
let ap = v(oap)
let an = v(oan)
let bp = v(obp)
let bn = v(obn)
wrdata amp_dc.txt x ap an bp bn

* bandwidth with the array load
ac dec 40 1k 20G
let ha = mag(v(oap)-v(oan))
let hb = mag(v(obp)-v(obn))
wrdata amp_ac.txt ha hb

* residues: top plates released, a step of x, a charge on each plate, bottom plates back to vrest
* Starting from the working point with every switch closed avoids one with floating plates, which took the
* transient fallback at ss_hot.
tran 10p {stop}
let oa = v(oap)-v(oan)
let ob = v(obp)-v(obn)
let ra = v(rap)-v(ran)
let rb = v(rbp)-v(rbn)
let hold = v(hold_p)
wrdata residue.txt oa ob ra rb hold

* capacitance of each amplifier output with the bottom plates at rest, as the comparators' strobe sees it
alter vck_bot dc = 0
alter vx ac = 0
{probes}
.endc
.end
"""

# residue transient, in s
# The release kicks A and B apart by about 4 mV, and the step comes after they have settled again, so that both
# move alike and the arrays' coupling to the other amplifier's units cannot pass for attenuation.
RELEASE = 0.5e-9
STEP_AT = 3e-9
PULSE_AT = 5.5e-9
PULSE_WIDTH = 1e-9
REST = 7.5e-9
STOP = 9.5e-9
EDGE = 40e-12
X_STEP = 0.02
TOP_CHARGE = 5e-15
HOLD_CHARGE = 20e-15


def current_pulse(charge):
    current = charge / PULSE_WIDTH
    return (f"pwl(0 0 {PULSE_AT:g} 0 {PULSE_AT + EDGE / 2:g} {current:g} {PULSE_AT + PULSE_WIDTH:g} {current:g} "
            f"{PULSE_AT + PULSE_WIDTH + EDGE / 2:g} 0)")


def output_probes():
    """Control lines that print each amplifier output's capacitance, Im(Y)/omega at PROBE_HZ."""
    lines = []
    for net in OUTPUT_NETS:
        lines += [f"alter iprobe_{net} ac = 1", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
                  f"let c_{net} = imag(1/v({net}))/(2*pi*{PROBE_HZ:g})",
                  f"echo \"c_{net}_f = $&c_{net}\"", f"alter iprobe_{net} ac = 0"]
    return "\n".join(lines)


def core_deck(header, netlist, root=ROOT):
    return CORE_DECK.format(header=header, netlist=netlist, root=root, noise_low=f"{NOISE_BAND[0]:g}",
                            comparator_load=f"{COMPARATOR_LOAD_F:g}", probes=output_probes(),
                            noise_high=f"{NOISE_BAND[1]:g}", sweep_low=-SWEEP_LIMIT, sweep_high=SWEEP_LIMIT,
                            sweep_step=SWEEP_STEP, step_at=f"{STEP_AT:g}", step_end=f"{STEP_AT + EDGE:g}",
                            step=f"{X_STEP:g}", release=f"{RELEASE:g}", release_end=f"{RELEASE + EDGE:g}",
                            rest=f"{REST:g}", rest_end=f"{REST + EDGE:g}", top_pulse=current_pulse(TOP_CHARGE),
                            hold_pulse=current_pulse(HOLD_CHARGE), stop=f"{STOP:g}")


def residue_figures(time, columns):
    """Array attenuation, top plate and hold capacitances and the residue's gain from the residue transient.

    The released top plates follow their bottom plates, so k is the ratio of their steps after the step of x (array
    b has half its units on each amplifier). The charge pulse then moves each top plate by Q over its capacitance,
    less what the still settling amplifier moves it.
    """
    def at(name, instant):
        return measure.sample(time, columns[name], [instant])[0]

    before, after, charged = STEP_AT - 0.1e-9, PULSE_AT - 0.1e-9, REST - 0.1e-9
    step_a = at("oa", after) - at("oa", before)
    step_b = at("ob", after) - at("ob", before)
    if not (abs(step_a) > 0.2 * X_STEP and abs(step_b) > 0.2 * X_STEP):
        raise MeasureError(f"the amplifiers moved by {step_a:.3g} and {step_b:.3g} V after the step of x")
    k_a = (at("ra", after) - at("ra", before)) / step_a
    k_b = (at("rb", after) - at("rb", before)) / ((step_a + step_b) / 2)
    charge_step = (at("ra", charged) - at("ra", after)) - k_a * (at("oa", charged) - at("oa", after))
    hold_step = at("hold", charged) - at("hold", after)
    if not (charge_step > 0 and hold_step > 0 and 0 < k_a < 1 and 0 < k_b < 1):
        raise MeasureError(f"k {k_a:.4g} and {k_b:.4g}, charge steps {charge_step:.3g} and {hold_step:.3g} V")
    # after the bottom plates return to vrest, the residue is -k times the amplifier output it held
    residue = at("ra", STOP - 10e-12) - at("ra", before) - charge_step
    return {
        "k_a": k_a,
        "k_b": k_b,
        "c_top_ff": 2 * TOP_CHARGE / charge_step * 1e15,
        "c_hold_ff": HOLD_CHARGE / hold_step * 1e15,
        "residue_gain_a": residue / at("oa", before),
    }


def table_source(name, node, control, x, level):
    """A voltage source that follows one amplifier output, as the swept transfer gives it, against v(control)."""
    pairs = [f"{a:.6g}, {b:.9g}" for a, b in zip(x, level)]
    lines = [f"B{name} {node} 0 V = pwl(v({control}),"]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + ", ".join(pairs[start:start + 6]) + (")" if start + 6 >= len(pairs) else ","))
    return "\n".join(lines)


def comparator_banks(centres):
    """(comparator, previous decision, sign of the first input, centre) for each bank."""
    return [(index, previous, sign, centre) for index, centre in enumerate(centres)
            for previous, sign in (("low", -1), ("high", 1))]


def comparator_deck(header, netlist, x, outputs, centres, line_f):
    """A bank of the three comparators for each searched threshold and previous decision.

    Every bank's outputs follow the swept amplifier outputs (oap, oan, obp, obn in outputs) against its own x, behind
    the amplifiers' drain loads, with each output's own capacitance (line_f, in F, by output) to absorb the strobe's
    kick as the amplifier does. The first strobe decides an input beyond the threshold, and the second one takes the
    trial input.
    """
    x = np.asarray(x, dtype=float)
    reach = SEARCH_HALF_WIDTH + PREVIOUS_STEP + 0.02
    # the trial input arrives after the strobe has fallen, as the next input does in tracking
    step_at = HOLD_NS + 0.1
    lines = ["Talbit model parameters: comparator thresholds at nominal", f".include {header}", f".include {netlist}",
             "", "Vvdd vdd 0 {vdd}", "",
             f"* strobe as in the stage, rising {STROBE_NS:g} ns into each hold and falling {STROBE_END_NS:g} ns into it",
             f"Vck ck 0 pulse(0 {{vdd}} {STROBE_NS:g}n 40p 40p {STROBE_END_NS - STROBE_NS - 0.04:g}n 5n)", ""]
    banks = comparator_banks(centres)
    resistance = {"ap": LOAD_LOW_OHM, "an": LOAD_HIGH_OHM, "bp": LOAD_HIGH_OHM, "bn": LOAD_LOW_OHM}
    for bank, (index, previous, sign, centre) in enumerate(banks):
        near = np.abs(x - centre) <= reach
        if x[near].min() > centre - reach + SWEEP_STEP or x[near].max() < centre + reach - SWEEP_STEP:
            raise MeasureError(f"the sweep does not reach {reach * 1e3:.0f} mV about {centre:.4g} V")
        lines += [f"* bank {bank}: comparator {index} searched, previous decision {previous}",
                  f"Vtrial{bank} trial{bank} 0 {centre:.6g}",
                  f"Vstep{bank} xc{bank} trial{bank} "
                  f"pwl(0 {sign * PREVIOUS_STEP:g} {step_at:g}n {sign * PREVIOUS_STEP:g} {step_at + 0.05:g}n 0)"]
        for column in ["ap", "an", "bp", "bn"]:
            lines.append(table_source(f"{column}{bank}", f"s{column}{bank}", f"xc{bank}", x[near],
                                      outputs[column][near]))
            lines.append(f"R{column}{bank} s{column}{bank} o{column}{bank} {resistance[column]}")
            lines.append(f"Cw{column}{bank} o{column}{bank} 0 {line_f['o' + column]:.6g}")
        for slot, (weight_a, weight_b) in enumerate(WEIGHTS):
            q, qb = f"q{slot}_{bank}", f"qb{slot}_{bank}"
            lines += [f"X{slot}_{bank} vdd 0 oap{bank} oan{bank} obp{bank} obn{bank} ck {q} {qb} talbit_cmp "
                      f"wa={weight_a} wb={weight_b}",
                      f"Cq{slot}_{bank} {q} 0 3f", f"Cqb{slot}_{bank} {qb} 0 2f",
                      f".ic v(x{slot}_{bank}.qi)=0 v(x{slot}_{bank}.qbi)={{vdd}}"]
        lines.append("")
    searched = [(bank, f"q{index}_{bank}", f"qb{index}_{bank}", centre, sign)
                for bank, (index, _, sign, centre) in enumerate(banks)]
    saved = " ".join(["v(ck)", "v(vdd)"] + [f"v({q}) v({qb})" for _, q, qb, _, _ in searched])
    lines += [f".save {saved}", "", ".control", "set num_threads=1", "",
              "* scalars live in the const plot, so that they outlast each run", "setplot const",
              "let vh = 0", "let m = 0", "let step = 0"]
    for bank, _, _, centre, _ in searched:
        lines += [f"let lo{bank} = {centre - SEARCH_HALF_WIDTH:.6g}",
                  f"let hi{bank} = {centre + SEARCH_HALF_WIDTH:.6g}", f"let x{bank} = 0"]

    lines += ["", "* bisection",
              "* Close to the threshold a decision can still be regenerating at the end of the run, so its sign",
              "* is taken.",
              f"while step < {SEARCH_STEPS}"]
    for bank, _, _, _, _ in searched:
        lines += [f"  let x{bank} = (lo{bank} + hi{bank})/2", f"  alter vtrial{bank} dc = x{bank}"]
    # A 20 ps step moved each threshold by up to 0.35 mV against 5 ps, and their mean by 0.03 mV.
    lines += ["  tran 20p 6n", "  let m = length(v(ck)) - 1", "  let vh = v(vdd)[0]/2"]
    for bank, q, qb, _, sign in searched:
        wrong = f"prev{bank} > vh" if sign < 0 else f"prev{bank} < vh"
        lines += [f"  meas tran prev{bank} find v({q}) at=5n",
                  f"  if {wrong}", f"    echo \"error: bank {bank} missed its previous decision\"", "  end",
                  f"  if v({q})[m] > v({qb})[m]", f"    let hi{bank} = x{bank}", "  else",
                  f"    let lo{bank} = x{bank}", "  end"]
    lines += ["  let step = step + 1", "end", ""]
    for bank, _, _, _, _ in searched:
        lines += [f"echo \"low_{bank} = $&lo{bank}\"", f"echo \"high_{bank} = $&hi{bank}\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# running

# A working point that only the transient fallback found can leave latches and references in a wrong state.
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                        r"no such command|unable to|undefined parameter|failed!|is not available|"
                        r"transient op started", re.I)


def run_ngspice(folder, name, text):
    """Runs one deck in the folder; a non-zero exit or an error line in its log fails."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    lines = log.read_text(errors="replace").splitlines()
    bad = [line.strip() for line in lines if ERROR_LINE.search(line)]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit {result.returncode}"
        raise MeasureError(f"{log}: {detail}")
    return log


# figures

def fit_cubic(x, y, limit=FIT_LIMIT):
    """a0..a3 of the least-squares cubic over |x| <= limit."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    inside = np.abs(x) <= limit * (1 + 1e-9)
    if inside.sum() < 8:
        raise MeasureError(f"only {inside.sum()} points within +/-{limit} V")
    if x[inside].min() > -limit * 0.99 or x[inside].max() < limit * 0.99:
        raise MeasureError(f"the sweep does not cover +/-{limit} V")
    return [float(value) for value in np.polynomial.polynomial.polyfit(x[inside], y[inside], 3)]


def zero_crossing(x, y):
    """The one x at which y changes sign, interpolated."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    change = np.nonzero(np.sign(y[:-1]) * np.sign(y[1:]) <= 0)[0]
    change = change[~((y[change] == 0) & (change > 0) & np.isin(change - 1, change))]
    if change.size != 1:
        raise MeasureError(f"{change.size} zero crossings in the sweep, not one")
    index = change[0]
    if y[index] == y[index + 1]:
        return float(x[index])
    return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


def corner_frequency(frequency, magnitude):
    """Where the magnitude first falls to 1/sqrt(2) of its low-frequency value, interpolated on log scales."""
    frequency, magnitude = np.asarray(frequency, dtype=float), np.asarray(magnitude, dtype=float)
    if frequency.size < 3 or not magnitude[0] > 0:
        raise MeasureError("no frequency response to read")
    target = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the response never falls by 3 dB within the run")
    index = below[0]
    share = math.log(magnitude[index - 1] / target) / math.log(magnitude[index - 1] / magnitude[index])
    return float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share)


def cubic(coefficients, x):
    return float(np.polynomial.polynomial.polyval(x, coefficients))


def output_capacitance(log):
    """Each amplifier output's capacitance for the comparator deck, in F.

    The core deck's probe holds its stand-in for the comparators, which the comparator deck replaces with the
    comparators themselves, so that is taken off and the stage's wire put on.
    """
    found = measure.read_values(log, [f"c_{net}_f" for net in OUTPUT_NETS])
    line_f = {}
    for net in OUTPUT_NETS:
        measured = found[f"c_{net}_f"]
        if not 2 * COMPARATOR_LOAD_F < measured < 10e-12:
            raise MeasureError(f"the capacitance of {net} reads {measured:.4g} F")
        line_f[net] = measured - COMPARATOR_LOAD_F + WIRE_F
    return line_f


def bisection_thresholds(log, centres):
    """Each comparator's switching x after a low and after a high previous decision, from the search's last bounds.

    A bound that never moved means that the threshold lies outside the searched span.
    """
    banks = comparator_banks(centres)
    found = measure.read_values(log, [f"{side}_{bank}" for bank in range(len(banks)) for side in ("low", "high")])
    thresholds = []
    for bank, (index, previous, _, centre) in enumerate(banks):
        low, high = found[f"low_{bank}"], found[f"high_{bank}"]
        span = 2 * SEARCH_HALF_WIDTH / 2 ** SEARCH_STEPS
        if not (0 < high - low < 1.5 * span):
            raise MeasureError(f"comparator {index} after a {previous} decision: bounds {low:.6g} and {high:.6g} V")
        if low <= centre - SEARCH_HALF_WIDTH + span / 2 or high >= centre + SEARCH_HALF_WIDTH - span / 2:
            raise MeasureError(f"comparator {index} after a {previous} decision switches outside "
                               f"{centre:.4g} +/- {SEARCH_HALF_WIDTH} V")
        thresholds.append((low + high) / 2)
    return [(thresholds[2 * index], thresholds[2 * index + 1]) for index in range(len(centres))]


def comparator_offsets(thresholds, amp_a, amp_b):
    """Offsets in V of weighted input, so that (wa A + wb B)/4 + offset > 0 switches where the circuit does.

    thresholds holds, for each comparator, its switching x after a low and after a high decision.
    """
    offsets, hysteresis = [], []
    for (weight_a, weight_b), (after_low, after_high) in zip(WEIGHTS, thresholds):
        weighted = [(weight_a * cubic(amp_a, x) + weight_b * cubic(amp_b, x)) / 4 for x in (after_low, after_high)]
        offsets.append(-(weighted[0] + weighted[1]) / 2)
        hysteresis.append((weighted[1] - weighted[0]) / 2)
    return offsets, hysteresis


def core_noise_classes(netlist_text, cell="talbit_core"):
    """Source group of every device of the extracted core: active, load, array or floating.

    A device on unnamed nets only (the pieces of the tail gate filter) takes the group of the named devices it
    is wired to.
    """
    inside, devices = False, {}
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0][0] not in "XxRr":
            continue
        if words[0][0] in "Xx":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise MeasureError(f"unreadable device line: {line}")
            nets, model = plain[:-1], plain[-1]
        else:
            nets, model = words[1:3], "r"
        devices[words[0].lower()] = ([net.lower() for net in nets], model)
    if not devices:
        raise MeasureError(f"no devices of {cell} in the netlist")

    def named_class(nets, model):
        if model == "rppd" and "vdd" in nets and set(OUTPUT_NETS) & set(nets):
            return "load"
        for net in nets:
            if net in ARRAY_NETS or net.startswith(("xca_", "xcb_", "xck_", "sel")):
                return "array"
        for net in nets:
            if net in AMP_NETS or net in OUTPUT_NETS or net.startswith(("xa_", "xb_")):
                return "active"
        return None

    parent = {}

    def find(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for nets, _ in devices.values():
        loose = [net for net in nets if net.startswith("net_")]
        for net in loose[1:]:
            parent[find(net)] = find(loose[0])
    group_of_net = {}
    for nets, model in devices.values():
        found = named_class(nets, model)
        for net in nets:
            if net.startswith("net_") and found:
                root = find(net)
                if group_of_net.get(root) != "array":
                    group_of_net[root] = found
    classes = {}
    for name, (nets, model) in devices.items():
        found = named_class(nets, model)
        if found is None:
            linked = [group_of_net.get(find(net)) for net in nets if net.startswith("net_")]
            found = "array" if "array" in linked else "active" if "active" in linked else "floating"
        classes[name] = found
    return classes


def core_noise_source(device, classes):
    """Group of a noise device: the extracted core's devices by their nets, the schematic core's by instance."""
    path, own = measure.instance_path(device)
    if path[:1] == ["xcore"] and len(path) > 2:
        if path[1] in ("xa", "xb"):
            return "load" if path[2] in ("xrp", "xrn") else "active"
        if path[1] in ("xca", "xcb", "xck"):
            return "array"
        raise MeasureError(f"noise device {device} is in no known block of the core")
    if path[:1] == ["xcore"]:
        key = path[1] if len(path) > 1 else own
        if key not in classes:
            raise MeasureError(f"noise device {device} is not in the core's netlist")
        return classes[key]
    if path[:1] == ["xbias"]:
        return "active"
    return "other"


def amplifier_noise(raw, classes, total_uv):
    powers, total = measure.device_noise(measure.read_raw(raw), *NOISE_BAND)
    measured = math.sqrt(total) * 1e6
    if not abs(measured / total_uv - 1) < 0.02:
        raise MeasureError(f"{raw}: the spectra give {measured:.4g} uV, ngspice's integral {total_uv:.4g} uV")
    groups = measure.grouped_noise(powers, lambda device: core_noise_source(device, classes))
    return {name: math.sqrt(value) for name, value in groups.items()}


def parameters(values, sweep, response, noise, thresholds, corner, temperature, vdd):
    """The model's parameters from the runs' results; every figure is checked before it is used."""
    x = sweep["x"]
    amp_a = fit_cubic(x, sweep["ap"] - sweep["an"])
    amp_b = fit_cubic(x, sweep["bp"] - sweep["bn"])
    v_off_a = -zero_crossing(x, sweep["ap"] - sweep["an"])
    v_off_b = zero_crossing(x, sweep["bp"] - sweep["bn"])
    if not (amp_a[1] > 0 and amp_b[1] > 0 and v_off_a > 0 and v_off_b > 0):
        raise MeasureError(f"unexpected signs: gains {amp_a[1]:.4g}, {amp_b[1]:.4g}, offsets {v_off_a:.4g}, "
                           f"{v_off_b:.4g} V")
    tau_a = 1e12 / (2 * math.pi * corner_frequency(response["frequency"], response["ha"]))
    tau_b = 1e12 / (2 * math.pi * corner_frequency(response["frequency"], response["hb"]))
    kt = measure.BOLTZMANN * (temperature + 273.15)
    active = [noise[side].get("active", 0.0) for side in ("a", "b")]
    if not min(active) > 0:
        raise MeasureError("no noise from an amplifier's own devices")
    offsets, hysteresis = comparator_offsets(thresholds, amp_a, amp_b)
    k_array = (values["k_a"] + values["k_b"]) / 2
    if not abs(values["residue_gain_a"] + values["k_a"]) < 0.05 * values["k_a"]:
        raise MeasureError(f"the residue is {values['residue_gain_a']:.4g} times the amplifier output, not "
                           f"-k = {-values['k_a']:.4g}")
    gain = (amp_a[1] + amp_b[1]) / 2
    c_top = values["c_top_ff"] * 1e-15
    c_hold = values["c_hold_ff"] * 1e-15
    parts = measure.input_noise(temperature, (active[0] + active[1]) / 2, gain, k_array * c_top / 8, c_top, c_hold)
    result = {
        "corner": corner, "temp_c": temperature, "vdd": vdd,
        "amp_a": dict(zip(["a0", "a1", "a2", "a3"], amp_a)),
        "amp_b": dict(zip(["a0", "a1", "a2", "a3"], amp_b)),
        "v_off_a": v_off_a, "v_off_b": v_off_b,
        "tau_ps": (tau_a + tau_b) / 2, "tau_a_ps": tau_a, "tau_b_ps": tau_b,
        "k_array": k_array, "k_a": values["k_a"], "k_b": values["k_b"], "residue_gain_a": values["residue_gain_a"],
        "hold_in_uv": math.sqrt(2 * kt / c_hold) * 1e6,
        "amp_active_out_uv": (active[0] + active[1]) / 2 * 1e6,
        "amp_active_out_a_uv": active[0] * 1e6, "amp_active_out_b_uv": active[1] * 1e6,
        "residue_ktc_uv": math.sqrt(2 * kt / c_top) * 1e6,
        "cmp_offset_mv": [value * 1e3 for value in offsets],
        "cmp_hysteresis_mv": [value * 1e3 for value in hysteresis],
        "in_noise_estimate_uv": math.sqrt(sum(parts.values())) * 1e6,
        "notes": [
            "Amplifiers, arrays and noise from the core named in 'core', with the bias generator and "
            "track-and-hold as schematics; comparators as schematics, driven by the swept amplifier outputs behind "
            "the amplifiers' loads.",
            "The noise split is taken on the same core, each extracted device sorted by the nets it touches.",
            "in_noise_estimate_uv is an estimate, as ngspice has no periodic noise analysis.",
            "A comparator with weights wa:wb decides high when (wa A + wb B)/4 + cmp_offset > 0, with A and B from "
            "amp_a and amp_b; each offset is the mean over a low and a high previous decision.",
            "The residues are ra = -k (m_a A + (8 - m_a) B)/8 once the bottom plates are back at vrest "
            "(residue_gain_a is ra over A when array a, all on A, was released); the sign cancels in "
            "f = ra/(ra - rb).",
            "cmp_hysteresis is half the shift of that switching point from a low to a high previous decision, "
            "positive when a high decision makes the next one switch at a higher input.",
        ],
    }
    return result


def printed_figures(result):
    """Every number of the parameters as name = value, lists and tables flattened."""
    lines = []
    for name, value in result.items():
        if isinstance(value, dict):
            lines += [f"{name}_{key} = {number:.6g}" for key, number in value.items()]
        elif isinstance(value, list) and value and isinstance(value[0], (int, float)):
            lines += [f"{name.replace('_mv', '')}_{index}_mv = {number:.6g}" if name.endswith("_mv")
                      else f"{name}_{index} = {number:.6g}" for index, number in enumerate(value)]
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            lines.append(f"{name} = {value:.6g}")
    return lines


def read_sweep(path):
    x, columns = measure.read_vectors(path, ["x", "ap", "an", "bp", "bn"])
    return {"x": columns["x"], **{name: columns[name] for name in ["ap", "an", "bp", "bn"]}}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        names = ["HEADER", "NETLIST", "CORNER", "TEMP", "VDD"]
        environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in names}
        missing = [name for name, value in environment.items() if not value]
        if missing or not args.folder:
            raise MeasureError(f"run by signoff as a command bench: SIGNOFF_{', SIGNOFF_'.join(missing or ['DIR'])} "
                               "not set")
        folder = Path(args.folder)
        netlist = Path(environment["NETLIST"])
        if not netlist.is_file():
            raise MeasureError(f"{netlist} is missing")
        temperature, vdd = float(environment["TEMP"]), float(environment["VDD"])

        log = run_ngspice(folder, "params_core", core_deck(environment["HEADER"], netlist))
        values = measure.read_values(log, ["noise_a_total_v", "noise_b_total_v"])
        line_f = output_capacitance(log)
        time, columns = measure.read_vectors(folder / "residue.txt", ["oa", "ob", "ra", "rb", "hold"])
        values.update(residue_figures(time, columns))
        sweep = read_sweep(folder / "amp_dc.txt")
        frequency, response = measure.read_vectors(folder / "amp_ac.txt", ["ha", "hb"])
        response["frequency"] = frequency
        classes = core_noise_classes(netlist.read_text())
        noise = {side: amplifier_noise(folder / f"noise_{side}.raw", classes, values[f"noise_{side}_total_v"] * 1e6)
                 for side in ("a", "b")}

        v_off = (zero_crossing(sweep["x"], sweep["bp"] - sweep["bn"])
                 - zero_crossing(sweep["x"], sweep["ap"] - sweep["an"])) / 2
        centres = [-v_off / 2, 0.0, v_off / 2]
        outputs = {name: sweep[name] for name in ["ap", "an", "bp", "bn"]}
        log = run_ngspice(folder, "params_cmp", comparator_deck(environment["HEADER"], netlist, sweep["x"], outputs,
                                                                centres, line_f))
        thresholds = bisection_thresholds(log, centres)

        result = parameters(values, sweep, response, noise, thresholds, environment["CORNER"], temperature, vdd)
        result["core"] = "schematic" if "xa" in classes else "extracted"
        result["amp_out_ff"] = {net: value * 1e15 for net, value in line_f.items()}
        for side in ("a", "b"):
            for group in ("load", "array", "other", "floating"):
                result[f"amp_{group}_out_{side}_uv"] = noise[side].get(group, 0.0) * 1e6
        for raw in folder.glob("noise_*.raw"):
            raw.unlink()
        (folder / "model_params.json").write_text(json.dumps(result, indent=2) + "\n")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in printed_figures(result):
        print(line)
    print(f"note: model_params.json written in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
