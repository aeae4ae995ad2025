#!/usr/bin/env python3
"""Figures of the Talbit benches, computed from the vectors and values that the decks write."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
PERIOD = 5e-9
V_OFF_NOMINAL = 0.33
LEVEL_STEP = 18.75e-3
# conversions of level 0 before the first counted one in the level decks (benches/levels.inc)
WARM_UP = 6

# selects that can change, as the stage deck writes them
SELECTS = ([f"sela{bit}" for bit in range(4, 8)] + [f"selb{bit}" for bit in range(4)]
           + [f"seld{bit}" for bit in range(8)])

# units of each interpolator on A, by window
# The decoder gives code 2 only for the bubbles 010 and 101, whose window lies between those of 1 and 3.
WINDOW_UNITS = {0: (8, 4), 1: (7, 3), 2: (6, 2), 3: (5, 1), 4: (4, 0)}


class MeasureError(Exception):
    pass


def levels(count=32):
    return (np.arange(count) - (count - 1) / 2) * LEVEL_STEP


# reading the decks' output

def read_vectors(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    header = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header {header}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: columns[name.lower()] for name in names}


def read_values(path, names):
    """The 'name = number' lines of a log; each name must appear and parse."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1].lower() in names:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: {match[1]} is not a number: {match[2]}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise MeasureError(f"{path}: {', '.join(bad)} is not finite")
    return found


# sampling

def falling_edges(time, clock, threshold):
    """Times at which the clock falls through the threshold, interpolated."""
    above = clock > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (clock[index] - threshold) / (clock[index] - clock[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, vector, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, vector)


# reconstruction

def interpolate(ra, rb):
    """f = ra / (ra - rb); a zero denominator is reported as NaN."""
    ra, rb = np.asarray(ra, dtype=float), np.asarray(rb, dtype=float)
    span = ra - rb
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(span != 0, ra / span, np.nan)


def window_misses(f):
    f = np.asarray(f, dtype=float)
    return int(np.sum(~((f >= 0) & (f <= 1))))


def reconstruct(code, f, v_off=V_OFF_NOMINAL, step=None):
    """x_hat = V_OFF (-1 + d/4 + f), with f clipped to 0..1.

    With a step, the back end is an ideal quantiser that rounds V_OFF f to a whole number of steps.
    """
    code = np.asarray(code)
    unknown = sorted(set(code.tolist()) - set(WINDOW_UNITS))
    if unknown:
        raise MeasureError(f"codes {unknown} are not stage codes")
    clipped = np.clip(np.nan_to_num(np.asarray(f, dtype=float), nan=0.0), 0.0, 1.0)
    fine = v_off * clipped
    if step is not None:
        if not step > 0:
            raise MeasureError(f"the back end's step must be positive, not {step}")
        fine = np.round(fine / step) * step
    return v_off * (-1 + code / 4) + fine


def best_fit_error(x, x_hat):
    """Largest deviation of x_hat from its least-squares line, in units of x."""
    x, x_hat = np.asarray(x, dtype=float), np.asarray(x_hat, dtype=float)
    if x.size < 3 or x.size != x_hat.size:
        raise MeasureError("a best fit needs at least three matching points")
    gain, offset = np.polyfit(x, x_hat, 1)
    if gain <= 0:
        raise MeasureError(f"the fitted gain is {gain:g}: x_hat does not rise with x")
    return float(np.max(np.abs(x_hat - (gain * x + offset))) / gain)


def sfdr_db(samples, signal_bin):
    """Spurious-free dynamic range of coherently sampled data, DC left out."""
    samples = np.asarray(samples, dtype=float)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    if not 0 < signal_bin < len(power):
        raise MeasureError(f"bin {signal_bin} is outside the spectrum")
    spurs = np.delete(power[1:], signal_bin - 1)
    largest = spurs.max()
    if power[signal_bin] <= 0:
        raise MeasureError("the signal bin is empty")
    if largest <= power[signal_bin] * 1e-20:
        raise MeasureError("no spur above rounding: the data cannot be a simulation")
    return float(10 * np.log10(power[signal_bin] / largest))


def sndr_db(samples, signal_bin):
    """Signal over everything else but DC, for coherently sampled data."""
    samples = np.asarray(samples, dtype=float)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    if not 0 < signal_bin < len(power):
        raise MeasureError(f"bin {signal_bin} is outside the spectrum")
    if power[signal_bin] <= 0:
        raise MeasureError("the signal bin is empty")
    rest = power[1:].sum() - power[signal_bin]
    if rest <= power[signal_bin] * 1e-20:
        raise MeasureError("nothing but the tone: the data cannot be a simulation")
    return float(10 * np.log10(power[signal_bin] / rest))


def span_drift(span, x):
    """Change of the span ra - rb from the first to the last conversion, in % of its mean.

    The span of mirrored amplifiers is even in x, so a fit on the conversion index and x^2 leaves the
    index term to what changed with time (settling bias, a drifting reference).
    """
    span, x = np.asarray(span, dtype=float), np.asarray(x, dtype=float)
    if span.size < 4 or span.size != x.size:
        raise MeasureError("a span drift needs at least four matching conversions")
    index = np.arange(span.size) - (span.size - 1) / 2
    basis = np.column_stack([np.ones_like(index), index, x ** 2])
    (mean, slope, _), *_ = np.linalg.lstsq(basis, span, rcond=None)
    if mean == 0:
        raise MeasureError("the span is zero")
    return float(100 * slope * (span.size - 1) / mean)


def enob(sndr):
    return (sndr - 1.76) / 6.02


def alias_bin(signal_bin, order, length):
    """Bin of the order-th harmonic of a tone in bin signal_bin, folded into 0..length/2, and whether it is
    the conjugate of the harmonic (folded from the upper half)."""
    folded = (order * signal_bin) % length
    if folded > length // 2:
        return length - folded, True
    return folded, False


def hd3_signed(samples, signal_bin):
    """Third harmonic over the fundamental, with its sign.

    The sign is that of c in x + c x^3 driven by a sine, whose third harmonic is -c A^3/4 sin(3 wt); the
    ratio is taken against the fundamental's own phase, so it needs no knowledge of the input's phase.
    """
    samples = np.asarray(samples, dtype=float)
    length = samples.size
    if length < 8 or not 0 < signal_bin < length // 2:
        raise MeasureError(f"bin {signal_bin} of {length} samples leaves no room for harmonics")
    spectrum = np.fft.fft(samples - samples.mean()) / (length / 2)
    third, conjugate = alias_bin(signal_bin, 3, length)
    if third in (0, signal_bin) or 2 * third == length:
        raise MeasureError(f"the third harmonic of bin {signal_bin} folds onto the tone, DC or Nyquist")
    fundamental = spectrum[signal_bin]
    harmonic = np.conj(spectrum[third]) if conjugate else spectrum[third]
    if abs(fundamental) == 0:
        raise MeasureError("the signal bin is empty")
    return float(np.real(harmonic / fundamental ** 3) * abs(fundamental) ** 2)


def interpolation_weights(x, code, v_off):
    """f of each conversion, and the share of the residues' amplifier noise that comes from A."""
    x, code = np.asarray(x, dtype=float), np.asarray(code)
    unknown = sorted(set(code.tolist()) - set(WINDOW_UNITS))
    if unknown:
        raise MeasureError(f"codes {unknown} are not stage codes")
    units = np.array([WINDOW_UNITS[int(d)] for d in code], dtype=float).reshape(-1, 2)
    f = x / v_off + (units[:, 0] - 4) / 4
    on_a = ((1 - f) * units[:, 0] + f * units[:, 1]) / 8
    return f, on_a


def expected_sndr_db(amplitude, x, code, v_off, gain, k, hold, amplifier, residue, step):
    """SNDR of matched linear amplifiers with the model's three noise sources and an ideal quantiser.

    x_hat moves by -((1 - f) n_ra + f n_rb) / (k G) for residue noise, and by the A and B shares of each
    amplifier's noise over G, since both residues take the same sample of an amplifier.
    """
    for name, value in (("gain", gain), ("k", k), ("v_off", v_off), ("step", step)):
        if not value > 0:
            raise MeasureError(f"{name} must be positive, not {value}")
    f, on_a = interpolation_weights(x, code, v_off)
    power = (hold ** 2
             + np.mean(on_a ** 2 + (1 - on_a) ** 2) * amplifier ** 2 / gain ** 2
             + np.mean((1 - f) ** 2 + f ** 2) * residue ** 2 / (k * gain) ** 2
             + step ** 2 / 12)
    return float(10 * np.log10(amplitude ** 2 / 2 / power))


# noise

def read_raw(path):
    """Vectors of a real-valued ngspice raw file, binary or ASCII, by name in file order.

    A name can occur twice (PSP writes two flicker sources), so the result is a list of (name, values).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    data = path.read_bytes()
    header, marker, body = None, None, None
    for candidate in (b"Binary:\n", b"Values:\n"):
        index = data.find(candidate)
        if index >= 0:
            header, marker, body = data[:index].decode(errors="replace"), candidate, data[index + len(candidate):]
            break
    if header is None:
        raise MeasureError(f"{path}: not an ngspice raw file")
    lines = header.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: unreadable header") from None
    if "complex" in header.split("Variables:")[0]:
        raise MeasureError(f"{path}: complex data, not a noise spectrum")
    names = [line.split("\t")[2] for line in lines[start:start + count] if line.count("\t") >= 3]
    if len(names) != count or points < 2:
        raise MeasureError(f"{path}: {len(names)} of {count} variable names, {points} points")
    if marker == b"Binary:\n":
        if len(body) < 8 * count * points:
            raise MeasureError(f"{path}: holds {len(body)} bytes, fewer than its header promises")
        values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        words = body.split()
        try:
            numbers = [float(word) for position, word in enumerate(words) if position % (count + 1)]
        except ValueError:
            raise MeasureError(f"{path}: unreadable value") from None
        if len(numbers) < count * points:
            raise MeasureError(f"{path}: fewer values than its header promises")
        values = np.array(numbers[:count * points]).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return [(name, values[:, index].copy()) for index, name in enumerate(names)]


def trapezoid(values, grid):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def device_noise(vectors, low=1e3, high=20e9):
    """Output noise power of each device over the band, and of the whole circuit.

    The raw file holds each device's density (onoise_DEVICE) and the densities of its sources
    (onoise_DEVICE_SOURCE). Only the device's own densities are integrated, and their powers must add up to
    the total spectrum, so that no source is missed or counted twice.
    """
    table = dict(vectors)
    if "frequency" not in table or "onoise_spectrum" not in table:
        raise MeasureError("the noise spectra have no frequency or no onoise_spectrum")
    frequency = table["frequency"]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise frequencies do not rise")
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if band.sum() < 2 or frequency[band][0] > low * 1.01 or frequency[band][-1] < high * 0.99:
        raise MeasureError(f"the noise run does not span {low:g} to {high:g} Hz")
    names = {name for name, _ in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}

    def is_source(name):
        return any(name[:cut] in names for cut in range(len(name)) if name[cut] == "_" and cut > len("onoise"))

    powers = {}
    for name, density in vectors:
        if name in names and not is_source(name) and name not in powers:
            powers[name[len("onoise_"):]] = trapezoid(density[band] ** 2, frequency[band])
    total = trapezoid(table["onoise_spectrum"][band] ** 2, frequency[band])
    if not powers:
        raise MeasureError("the noise run kept no device spectra (summary interval missing)")
    share = sum(powers.values()) / total if total > 0 else math.nan
    if not abs(share - 1) < 1e-3:
        raise MeasureError(f"the devices' noise adds up to {share:.4f} of the total")
    return powers, total


def instance_path(device):
    """Instance names above a device, and its own name: 'n.xamp.xrp.nr1' gives ['xamp', 'xrp'], 'nr1'."""
    words = device.lower().split(".")
    if len(words) == 1:
        return [], words[0]
    return words[1:-1], words[-1]


def schematic_noise_source(device):
    """Group of a device of the noise bench: active, load, array or other."""
    path, _ = instance_path(device)
    if path[:1] == ["xamp"]:
        return "load" if path[1:2] in (["xrp"], ["xrn"]) else "active"
    if path[:1] == ["xbias"]:
        return "active"
    if path[:1] in (["xcdac"], ["xclocks"]):
        return "array"
    return "other"


def grouped_noise(powers, source_of):
    groups = {}
    for device, power in powers.items():
        group = source_of(device)
        groups[group] = groups.get(group, 0.0) + power
    return groups


def input_noise(temperature_c, amp_out_v, gain, c_unit, c_top, c_hold, count=32, v_off=V_OFF_NOMINAL):
    """Mean squares over the held levels of the input-referred noise of x_hat, by source.

    With f = (x - x_a) / V_OFF, a noise on the residues moves x_hat by
    -((1 - f) n_a + f n_b) / (k G), where each residue carries the CDAC's kT/C and
    k / 8 times its amplifiers' noise, k = 8 c_unit / c_top.
    """
    for name, value in (("gain", gain), ("c_unit", c_unit), ("c_top", c_top), ("c_hold", c_hold)):
        if not value > 0:
            raise MeasureError(f"{name} must be positive, not {value}")
    kt = BOLTZMANN * (temperature_c + 273.15)
    k = 8 * c_unit / c_top
    x = levels(count)
    window = np.digitize(x, [-v_off / 2, 0, v_off / 2])
    code = np.array([0, 1, 3, 4])[window]
    units = np.array([WINDOW_UNITS[int(d)] for d in code])
    f = np.clip((x + v_off * (1 - code / 4)) / v_off, 0, 1)
    on_a = ((1 - f) * units[:, 0] + f * units[:, 1]) / 8
    return {
        "amplifiers": float(np.mean((on_a ** 2 + (1 - on_a) ** 2) * amp_out_v ** 2 / gain ** 2)),
        "cdac": float(np.mean(((1 - f) ** 2 + f ** 2) * 2 * kt / c_top / (k * gain) ** 2)),
        "hold": 2 * kt / c_hold,
    }


# benches

def stage_figures(path, skip, level_count, sine_count, level_sign=1, sine_bin=31, selects=None):
    time, columns = read_vectors(path, ["ck_trk", "ra", "rb", "code0", "code1", "code2"])
    swing = columns["ck_trk"].max()
    holds = falling_edges(time, columns["ck_trk"], swing / 2)
    wanted = level_count + sine_count
    if len(holds) < skip + wanted + 1:
        raise MeasureError(f"{len(holds)} holds, fewer than the {skip + wanted + 1} needed")
    holds = holds[skip:skip + wanted + 1]

    # the code register, loaded at the rising ck_trk, and the residues both hold until the next hold starts
    ends = holds[1:] - 20e-12
    bits = [sample(time, columns[f"code{bit}"], ends) > swing / 2 for bit in range(3)]
    code = bits[0] * 1 + bits[1] * 2 + bits[2] * 4
    ra = sample(time, columns["ra"], ends)
    rb = sample(time, columns["rb"], ends)
    f = interpolate(ra, rb)
    x_hat = reconstruct(code, f)
    if level_sign not in (1, -1):
        raise MeasureError(f"the level order is {level_sign}, neither 1 nor -1")
    x = level_sign * levels(level_count)
    span = ra - rb
    change = span_drift(span[:level_count], x)
    figures = {
        "window_misses": window_misses(f),
        "interp_err_mv": best_fit_error(x, x_hat[:level_count]) * 1e3,
        "span_drift_pct": abs(change),
        "span_change_pct": change,
    }
    if sine_count:
        figures["sine_sfdr_db"] = sfdr_db(x_hat[level_count:], sine_bin)
        figures["sine_sndr_db"] = sndr_db(x_hat[level_count:], sine_bin)
    if selects is not None:
        select_time, select_columns = read_vectors(selects, ["ck_bot"] + SELECTS)
        least = select_margin(select_time, select_columns["ck_bot"], [select_columns[name] for name in SELECTS],
                              holds)
        if least is None:
            raise MeasureError("no select moved in the counted conversions")
        figures["select_margin_ps"] = least[0] * 1e12
        figures["select_margin_conversion"] = least[1]
    return figures, code, f


def rising_edges(time, clock, threshold):
    """Times at which the clock rises through the threshold, interpolated."""
    below = clock < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    share = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + share * (time[index + 1] - time[index])


def settled_at(time, vector, low, high, start, end):
    """Last instant in start..end at which the vector leaves the band between low and high; None if it never
    enters the band there."""
    inside = (time >= start) & (time <= end) & (vector > low) & (vector < high)
    index = np.nonzero(inside)[0]
    if index.size == 0:
        return None
    last = index[-1]
    if last + 1 >= len(time) or time[last + 1] > end:
        return float(min(end, time[last]))
    level = high if vector[last + 1] >= high else low
    share = (level - vector[last]) / (vector[last + 1] - vector[last])
    return float(time[last] + share * (time[last + 1] - time[last]))


def select_margin(time, connect, selects, holds):
    """Least time by which the selects have settled within 10 % of their rails before ck_bot rises.

    Conversion k runs from holds[k] to holds[k + 1]. Its selects may move from its hold until ck_bot falls again;
    the margin of a conversion is ck_bot's rise less the last instant at which any select is still between 10
    and 90 % of the swing. Conversions in which no select moves are left out. The result is the least margin
    and the index of its conversion, or None if no select moved.
    """
    swing = connect.max()
    if not swing > 0:
        raise MeasureError("ck_bot never rises")
    rises = rising_edges(time, connect, swing / 2)
    falls = falling_edges(time, connect, swing / 2)
    least = None
    for index in range(len(holds) - 1):
        start, end = holds[index], holds[index + 1]
        rise = rises[(rises > start) & (rises < end)]
        if rise.size != 1:
            raise MeasureError(f"ck_bot rises {rise.size} times in conversion {index}, not once")
        fall = falls[(falls > rise[0]) & (falls < end)]
        if fall.size != 1:
            raise MeasureError(f"ck_bot falls {fall.size} times after its rise in conversion {index}, not once")
        last = [settled_at(time, vector, 0.1 * swing, 0.9 * swing, start, fall[0]) for vector in selects]
        last = [value for value in last if value is not None]
        if not last:
            continue
        margin = float(rise[0] - max(last))
        if least is None or margin < least[0]:
            least = (margin, index)
    return least


# input weights (wa, wb) of the comparators that make t0, t1 and t2
COMPARATOR_WEIGHTS = [(3, 1), (2, 2), (1, 3)]


def switching_point(x, high, step=LEVEL_STEP):
    """Where a decision that rises with x switches, from how many levels it put high.

    x holds levels one step apart in any order. The point lies half a step below the lowest level that a monotonic
    decision puts high, so it is known to half a step. A decision that never switches gives the range's edge
    beyond which the point lies, and False.
    """
    x, high = np.asarray(x, dtype=float), np.asarray(high, dtype=bool)
    ordered = np.sort(x)
    if ordered.size < 2 or not np.allclose(np.diff(ordered), step, rtol=1e-6, atol=1e-12):
        raise MeasureError("the levels are not one step apart")
    along = high[np.argsort(x)]
    if along[0] and not along[-1]:
        raise MeasureError("the decision is high at the lowest level and low at the highest")
    low_count = int(np.sum(~high))
    return float(ordered[0] - step / 2 + low_count * step), 0 < low_count < x.size


def reversals(x, high):
    """How many more times than once the decision changes along rising x."""
    ordered = np.asarray(high, dtype=bool)[np.argsort(x)]
    return max(0, int(np.sum(ordered[1:] != ordered[:-1])) - 1)


def input_crossing(x, weighted):
    """x at which a comparator's weighted input crosses zero, interpolated between levels."""
    order = np.argsort(x)
    x, weighted = np.asarray(x, dtype=float)[order], np.asarray(weighted, dtype=float)[order]
    change = np.nonzero((weighted[:-1] <= 0) & (weighted[1:] > 0))[0]
    if change.size != 1 or np.any(np.diff(weighted) <= 0):
        raise MeasureError("the comparator's weighted input does not rise once through zero over the levels")
    i = change[0]
    return float(x[i] + (x[i + 1] - x[i]) * (0 - weighted[i]) / (weighted[i + 1] - weighted[i]))


def decision_figures(path, skip, level_count, level_sign=1):
    """Switching points of the three comparators against their own inputs, in mV of x.

    Each strobe's inputs A = oap - oan and B = obp - obn are taken 20 ps before ck_cmp crosses mid-supply on its
    rise, and the decision 20 ps before the next strobe. A comparator's offset is where its decisions switch less
    where (wa A + wb B) crosses zero, both in x; the first is known to half a level step. One that never switches
    over the levels gives the least offset it can have, with a note.
    """
    names = ["ck_cmp", "t0", "t1", "t2", "oap", "oan", "obp", "obn"]
    time, columns = read_vectors(path, names)
    swing = columns["ck_cmp"].max()
    if not swing > 0:
        raise MeasureError("ck_cmp never rises")
    strobes = rising_edges(time, columns["ck_cmp"], swing / 2)
    if len(strobes) < skip + level_count + 1:
        raise MeasureError(f"{len(strobes)} strobes, fewer than the {skip + level_count + 1} needed")
    strobes = strobes[skip:skip + level_count + 1]
    before = strobes[:-1] - 20e-12
    amp_a = sample(time, columns["oap"] - columns["oan"], before)
    amp_b = sample(time, columns["obp"] - columns["obn"], before)
    if level_sign not in (1, -1):
        raise MeasureError(f"the level order is {level_sign}, neither 1 nor -1")
    x = level_sign * levels(level_count)
    figures, notes = {}, []
    for index, (wa, wb) in enumerate(COMPARATOR_WEIGHTS):
        high = sample(time, columns[f"t{index}"], strobes[1:] - 20e-12) > swing / 2
        crossing = input_crossing(x, (wa * amp_a + wb * amp_b) / (wa + wb))
        point, switched = switching_point(x, high)
        figures[f"cmp{index}_offset_mv"] = (point - crossing) * 1e3
        if not switched:
            notes.append(f"comparator {index} ({wa}:{wb}) decides {'high' if high[0] else 'low'} at every level, so "
                         f"its offset is at least the printed one")
        extra = reversals(x, high)
        if extra:
            notes.append(f"comparator {index} ({wa}:{wb}) changes its decision {extra} more times than once "
                         f"along the levels")
    figures["cmp_offset_mv"] = max(abs(figures[f"cmp{index}_offset_mv"]) for index in range(3))
    return figures, notes


def th_figures(path, skip, count, at, signal_bin):
    time, columns = read_vectors(path, ["ck_trk", "vh"])
    holds = falling_edges(time, columns["ck_trk"], columns["ck_trk"].max() / 2)
    if len(holds) < skip + count:
        raise MeasureError(f"{len(holds)} holds, fewer than the {skip + count} needed")
    held = sample(time, columns["vh"], holds[skip:skip + count] + at)
    return {"sfdr_db": sfdr_db(held, signal_bin)}


def noise_figures(folder, temperature):
    """Input-referred noise with every source counted once.

    The array switches and the loads are in the loop that the top plates sample, so their noise is the residue's
    kT/C and is left out of the amplifier term, which keeps the pair, tails, degeneration, gate filter and bias.
    """
    folder = Path(folder)
    values = read_values(folder / "run.log", ["amp_out_uv", "gain", "c_unit_ff", "c_top_ff", "c_hold_ff"])
    powers, total = device_noise(read_raw(folder / "noise.raw"))
    measured = math.sqrt(total) * 1e6
    if not abs(measured / values["amp_out_uv"] - 1) < 0.02:
        raise MeasureError(f"the spectra give {measured:.4g} uV, ngspice's integral {values['amp_out_uv']:.4g} uV")
    groups = grouped_noise(powers, schematic_noise_source)
    active = math.sqrt(groups.get("active", 0.0))
    if not active > 0:
        raise MeasureError("no noise from the amplifier's own devices")
    c_unit, c_top, c_hold = (values[name] * 1e-15 for name in ("c_unit_ff", "c_top_ff", "c_hold_ff"))
    parts = input_noise(temperature, active, values["gain"], c_unit, c_top, c_hold)
    kt = BOLTZMANN * (temperature + 273.15)
    figures = {
        "amp_out_uv": measured,
        "amp_active_out_uv": active * 1e6,
        "amp_load_out_uv": math.sqrt(groups.get("load", 0.0)) * 1e6,
        "amp_array_out_uv": math.sqrt(groups.get("array", 0.0)) * 1e6,
        "amp_other_out_uv": math.sqrt(groups.get("other", 0.0)) * 1e6,
        "gain": values["gain"],
        "k_array": 8 * c_unit / c_top,
        "hold_in_uv": math.sqrt(2 * kt / c_hold) * 1e6,
        "residue_ktc_uv": math.sqrt(2 * kt / c_top) * 1e6,
    }
    figures.update({f"{name}_uv": math.sqrt(value) * 1e6 for name, value in parts.items()})
    figures["in_noise_uv"] = math.sqrt(sum(parts.values())) * 1e6
    return figures


def settled_after(time, values, final, tolerance):
    """Time of the first sample after the last one outside the band around final; inf if the last is outside."""
    outside = np.nonzero(np.abs(values - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == len(time) - 1:
        return math.inf
    return float(time[outside[-1] + 1])


def period_average(time, values, period=PERIOD, step=50e-12):
    """Each value averaged over the clock period that ends at it, on a uniform grid."""
    grid = np.arange(time[0], time[-1], step)
    uniform = np.interp(grid, time, values)
    width = int(round(period / step))
    if len(grid) <= width:
        raise MeasureError("the run is shorter than one clock period")
    averaged = np.convolve(uniform, np.ones(width) / width, mode="valid")
    return grid[width - 1:], averaged


BIAS_OUTPUTS = ["ibias_a", "ibias_b", "vcm", "vrest"]


def startup_figures(path, log, ramp_end, tail=100e-9, tolerance=0.02, working=0.10):
    """Start-up times after the supply ramp, held against the working point of the same corner.

    The bias outputs are averaged over each clock period, so the track-and-hold's clock kicks do not
    count as start-up. An output that settles away from its working value (a reference stuck at zero current) has
    not started, and its start-up time is reported as 1e6 ns.
    """
    time, columns = read_vectors(path, ["ck_trk"] + BIAS_OUTPUTS + ["gate_drive"])
    targets = read_values(log, [f"op_{name}" for name in BIAS_OUTPUTS])
    if time[-1] < ramp_end + 2 * tail:
        raise MeasureError("the run ends too soon after the supply ramp")
    ready, errors, stuck = [], [], []
    for name in BIAS_OUTPUTS:
        grid, averaged = period_average(time, columns[name])
        final = float(np.mean(averaged[grid >= grid[-1] - tail]))
        target = targets[f"op_{name}"]
        if target == 0:
            raise MeasureError(f"the working value of {name} is zero")
        errors.append(abs(final - target) / abs(target))
        if errors[-1] > working:
            stuck.append(name)
        after = grid >= ramp_end
        ready.append(settled_after(grid[after], averaged[after], final, tolerance) - ramp_end)
    swing = columns["ck_trk"][time >= time[-1] - tail].max()
    holds = falling_edges(time, columns["ck_trk"], swing / 2)
    holds = holds[holds > 100e-12]
    drive = sample(time, columns["gate_drive"], holds - 100e-12)
    steady = float(np.mean(drive[-5:]))
    figures = {"bias_final_err_pct": 100 * max(errors)}
    figures["bias_ready_ns"] = 1e6 if stuck else min(1e6, max(0.0, max(ready)) * 1e9)
    late = holds >= ramp_end
    if steady < 0.5 * swing or not np.any(late):
        figures["boot_ready_ns"] = 1e6
        stuck.append("gate_drive")
    else:
        settled = settled_after(holds[late], drive[late], steady, tolerance)
        figures["boot_ready_ns"] = min(1e6, max(0.0, settled - ramp_end) * 1e9)
    return figures, stuck


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["stage", "th", "noise", "startup"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--skip", type=int, default=2, help="holds before the first counted conversion")
    parser.add_argument("--levels", type=int, default=32)
    parser.add_argument("--sine", type=int, default=64)
    parser.add_argument("--samples", type=int, default=64)
    parser.add_argument("--at-ns", type=float, default=2.5, help="sampling instant after each hold")
    parser.add_argument("--bin", type=int, default=31, help="signal bin of the sine")
    parser.add_argument("--selects", action="store_true", help="the stage deck also wrote selects.txt")
    parser.add_argument("--decisions", action="store_true", help="the deck also wrote decisions.txt")
    parser.add_argument("--ramp-ns", type=float, default=1000, help="end of the supply ramp")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        if args.bench == "stage":
            order = read_values(folder / "run.log", ["level_sign"])["level_sign"]
            selects = folder / "selects.txt" if args.selects else None
            figures, code, f = stage_figures(folder / "stage.txt", args.skip, args.levels, args.sine, order, args.bin,
                                             selects)
            print("note: codes by conversion: " + " ".join(str(value) for value in code))
            if args.decisions:
                decisions, notes = decision_figures(folder / "decisions.txt", args.skip, args.levels, order)
                figures.update(decisions)
                for line in notes:
                    print(f"note: {line}")
                print("note: cmp_offset_mv is the largest of the three comparators' offsets, in mV of x, each known "
                      f"to half a level step ({LEVEL_STEP * 500:.3g} mV)")
        elif args.bench == "startup":
            figures, stuck = startup_figures(folder / "startup.txt", folder / "run.log", args.ramp_ns * 1e-9)
            for name in stuck:
                print(f"note: {name} never reached its working value")
        elif args.bench == "th":
            figures = th_figures(folder / "th.txt", args.skip, args.samples, args.at_ns * 1e-9, args.bin)
        else:
            temperature = os.environ.get("SIGNOFF_TEMP")
            if temperature is None:
                raise MeasureError("SIGNOFF_TEMP is not set, so kT is unknown")
            figures = noise_figures(folder, float(temperature))
            print("note: in_noise_uv is an estimate: the amplifiers' own devices from .noise, the residues' and hold "
                  "capacitors' kT/C, each source once")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
