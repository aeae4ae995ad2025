import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import talbit_measure as measure  # noqa: E402

V_OFF = measure.V_OFF_NOMINAL


def ideal_conversion(x, v_off=V_OFF, gain=0.8, k=0.8):
    """Residues of a perfect stage, and the code it picks."""
    window = np.digitize(x, [-v_off / 2, 0, v_off / 2])
    code = np.array([0, 1, 3, 4])[window]
    units = np.array([measure.WINDOW_UNITS[int(d)] for d in code])
    amp_a, amp_b = gain * (x + v_off), gain * (x - v_off)
    ra = -k * (units[:, 0] * amp_a + (8 - units[:, 0]) * amp_b) / 8
    rb = -k * (units[:, 1] * amp_a + (8 - units[:, 1]) * amp_b) / 8
    return code, ra, rb


def write_stage(path, code, ra, rb, register_ns=2.9):
    """A wrdata-like file: one conversion a period, held values, 40 ps clock edges.

    Conversion n holds at (n + 1) periods, ck_trk rises 2.8 ns later, and its code stands from register_ns
    after the hold starts until the same instant of the next conversion.
    """
    step = 10e-12
    count = len(code)
    time = np.arange(0, (count + 3) * measure.PERIOD, step)
    phase = np.mod(time, measure.PERIOD)
    ck_trk = np.where(phase > 2.8e-9, 1.2, 0.0)
    slot = np.floor((time - register_ns * 1e-9) / measure.PERIOD).astype(int) - 1
    column = {name: np.zeros_like(time) for name in ["ra", "rb", "code0", "code1", "code2"]}
    for n in range(count):
        during = slot == n
        for bit in range(3):
            column[f"code{bit}"][during] = 1.2 * ((code[n] >> bit) & 1)
        after = (time > (n + 1) * measure.PERIOD + 2.7e-9) & (time < (n + 2) * measure.PERIOD + 2.7e-9)
        column["ra"][after] = ra[n]
        column["rb"][after] = rb[n]
    data = np.column_stack([time, ck_trk] + [column[name] for name in ["ra", "rb", "code0", "code1", "code2"]])
    np.savetxt(path, data, header="time ck_trk ra rb code0 code1 code2", comments="")


# reconstruction

def test_ideal_stage_has_no_error_and_no_miss():
    x = measure.levels()
    code, ra, rb = ideal_conversion(x)
    f = measure.interpolate(ra, rb)
    assert measure.window_misses(f) == 0
    x_hat = measure.reconstruct(code, f)
    assert np.allclose(x_hat, x, atol=1e-12)
    assert measure.best_fit_error(x, x_hat) < 1e-12


def test_interpolation_fraction_runs_across_the_window():
    code, ra, rb = ideal_conversion(np.array([-0.33, -0.165 - 1e-9, 0.0]))
    f = measure.interpolate(ra, rb)
    assert np.array_equal(code[:2], [0, 0]) and np.allclose(f[:2], [0.0, 0.5])
    # x = 0 sits at the window's top edge in code 0 and its bottom edge in code 3
    assert code[2] == 3 and f[2] == pytest.approx(0.25)


def test_swapped_residues_are_caught():
    x = measure.levels()
    code, ra, rb = ideal_conversion(x)
    f = measure.interpolate(rb, ra)
    x_hat = measure.reconstruct(code, f)
    assert measure.best_fit_error(x, x_hat) > 0.05


def residues(x, code, v_off=V_OFF, gain=0.8, k=0.8):
    m_a, m_b = measure.WINDOW_UNITS[code]
    amp_a, amp_b = gain * (x + v_off), gain * (x - v_off)
    return -k * (m_a * amp_a + (8 - m_a) * amp_b) / 8, -k * (m_b * amp_a + (8 - m_b) * amp_b) / 8


def test_window_miss_count():
    inside = [residues(-0.2, 0), residues(0.1, 3), residues(0.25, 4)]
    outside = [residues(0.25, 0), residues(-0.3, 3), residues(0.1, 4)]
    for pairs, misses in ((inside, 0), (outside, 2), (inside + outside, 2)):
        ra, rb = np.array(pairs).T
        assert measure.window_misses(measure.interpolate(ra, rb)) == misses


def test_zero_span_counts_as_miss():
    assert measure.window_misses(measure.interpolate([0.1, 0.2], [0.1, 0.0])) == 1


def test_unknown_code_fails():
    for code in (5, 7):
        with pytest.raises(measure.MeasureError):
            measure.reconstruct(np.array([code]), np.array([0.5]))


def test_a_bubble_window_reconstructs_between_its_neighbours():
    # 6 units of a and 2 of b on A put the residues' zero crossings at -V_OFF/2 and +V_OFF/2
    x = np.array([-0.15, 0.0, 0.1])
    gain, k = 0.8, 0.8
    amp_a, amp_b = gain * (x + V_OFF), gain * (x - V_OFF)
    ra, rb = -k * (6 * amp_a + 2 * amp_b) / 8, -k * (2 * amp_a + 6 * amp_b) / 8
    f = measure.interpolate(ra, rb)
    assert np.allclose(f, (x + V_OFF / 2) / V_OFF)
    assert np.allclose(measure.reconstruct(np.full(3, 2), f, v_off=V_OFF), x, atol=1e-12)


def test_best_fit_error_is_exact_and_not_doubled():
    x = measure.levels()
    pattern = np.resize([1.0, -1.0, -1.0, 1.0], x.size)
    assert np.sum(pattern) == 0 and abs(np.dot(pattern, x)) < 1e-12
    x_hat = 1.7 * x + 0.02 + 1.7 * 0.3e-3 * pattern
    assert measure.best_fit_error(x, x_hat) == pytest.approx(0.3e-3, rel=1e-6)


@pytest.mark.parametrize("order", [(0.2e-3, -0.4e-3), (-0.4e-3, 0.2e-3)])
def test_best_fit_error_picks_the_worst_level(order):
    x = measure.levels()
    x_hat = x.copy()
    # a symmetric pair around the centre keeps the fit line close to the ideal one
    x_hat[10] += order[0]
    x_hat[21] += order[1]
    error = measure.best_fit_error(x, x_hat)
    assert 0.36e-3 < error < 0.42e-3


def test_falling_gain_fails():
    x = measure.levels()
    with pytest.raises(measure.MeasureError):
        measure.best_fit_error(x, -x)


# sampling

def test_falling_edges_not_rising():
    time = np.linspace(0, 10e-9, 1001)
    clock = np.where((time > 2e-9) & (time < 7e-9), 1.2, 0.0)
    edges = measure.falling_edges(time, clock, 0.6)
    assert len(edges) == 1 and edges[0] == pytest.approx(7e-9, abs=2e-11)


def test_sampling_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])


# SFDR

def tone(bin_, amplitude, count=64, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(count) / count + phase)


def test_sfdr_of_a_known_spur():
    samples = tone(31, 0.3) + tone(3, 0.3e-3)
    assert measure.sfdr_db(samples, 31) == pytest.approx(60.0, abs=1e-6)
    samples = tone(31, 0.3) + tone(3, 0.6e-3)
    assert measure.sfdr_db(samples, 31) == pytest.approx(60.0 - 20 * math.log10(2), abs=1e-6)


@pytest.mark.parametrize("spurs", [((5, 1e-3), (9, 3e-3)), ((5, 3e-3), (9, 1e-3))])
def test_sfdr_takes_the_largest_spur(spurs):
    samples = tone(31, 1.0) + sum(tone(b, a) for b, a in spurs)
    assert measure.sfdr_db(samples, 31) == pytest.approx(20 * math.log10(1 / 3e-3), abs=1e-6)


def test_sfdr_ignores_dc():
    assert measure.sfdr_db(tone(31, 1.0) + 0.5 + tone(7, 1e-4), 31) == pytest.approx(80.0, abs=1e-6)


def test_sfdr_of_a_pure_tone_fails():
    with pytest.raises(measure.MeasureError):
        measure.sfdr_db(np.cos(2 * np.pi * 16 * np.arange(64) / 64), 16)


def test_sndr_of_a_known_spur_and_floor():
    samples = tone(31, 1.0) + tone(3, 1e-3) + tone(9, 1e-3)
    assert measure.sndr_db(samples, 31) == pytest.approx(60.0 - 10 * math.log10(2), abs=1e-6)
    assert measure.sfdr_db(samples, 31) == pytest.approx(60.0, abs=1e-6)


def test_sndr_ignores_dc_and_not_the_signal_bin():
    samples = tone(31, 1.0) + 0.4 + tone(5, 1e-2)
    assert measure.sndr_db(samples, 31) == pytest.approx(40.0, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(samples, 40)


def test_sndr_of_a_pure_tone_fails():
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(np.cos(2 * np.pi * 16 * np.arange(64) / 64), 16)


# span drift

def test_span_drift_of_a_known_ramp():
    x = measure.levels()
    span = 0.2 * (1 + 0.004 * np.arange(32) / 31)
    assert measure.span_drift(span, x) == pytest.approx(0.4 / 1.002, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_span_drift_sign_follows_time_not_x(sign):
    x = sign * measure.levels()
    span = 0.2 * (1 - 0.002 * np.arange(32) / 31)
    assert measure.span_drift(span, x) == pytest.approx(-0.2 / 0.999, rel=1e-9)


def test_span_curvature_is_not_drift():
    x = measure.levels()
    assert abs(measure.span_drift(0.2 * (1 + 0.05 * x ** 2), x)) < 1e-9


def test_span_drift_needs_matching_conversions():
    with pytest.raises(measure.MeasureError):
        measure.span_drift(np.ones(32), measure.levels(31))


# noise

def test_hold_noise_alone():
    parts = measure.input_noise(27.0, 0.0, 1.0, 55e-15, 440e-15, 1.5e-12)
    expected = 2 * measure.BOLTZMANN * 300.15 / 1.5e-12
    assert parts["hold"] == pytest.approx(expected, rel=1e-9)
    assert 74e-6 < math.sqrt(parts["hold"]) < 75e-6
    assert parts["amplifiers"] == 0


def test_cdac_noise_at_unity_scale():
    # k = 1 and G = 1: each residue carries 2kT/C, and x_hat takes (1 - f)^2 + f^2 of it
    parts = measure.input_noise(27.0, 0.0, 1.0, 55e-15, 440e-15, 1.5e-12)
    raw = 2 * measure.BOLTZMANN * 300.15 / 440e-15
    assert 0.5 * raw < parts["cdac"] < raw
    halved = measure.input_noise(27.0, 0.0, 2.0, 55e-15, 440e-15, 1.5e-12)
    assert halved["cdac"] == pytest.approx(parts["cdac"] / 4, rel=1e-9)


def test_amplifier_noise_divides_by_gain():
    one = measure.input_noise(27.0, 100e-6, 1.0, 55e-15, 440e-15, 1.5e-12)
    two = measure.input_noise(27.0, 100e-6, 2.0, 55e-15, 440e-15, 1.5e-12)
    assert math.sqrt(one["amplifiers"]) == pytest.approx(2 * math.sqrt(two["amplifiers"]), rel=1e-9)
    # A and B average: between 1/sqrt(2) and 1 of the raw amplifier noise
    assert 0.70 * 100e-6 < math.sqrt(one["amplifiers"]) < 100e-6


def test_noise_rejects_missing_capacitance():
    with pytest.raises(measure.MeasureError):
        measure.input_noise(27.0, 1e-4, 0.8, 55e-15, 0.0, 1.5e-12)


# files

def test_stage_file_round_trip(tmp_path):
    x = np.concatenate([measure.levels(), 0.29 * np.sin(2 * np.pi * 31 / 64 * np.arange(64) + 0.4)])
    # a slight cubic, because a sine without any spur cannot come from a simulation
    code, ra, rb = ideal_conversion(x + 1e-3 * x ** 3)
    write_stage(tmp_path / "stage.txt", code, ra, rb)
    figures, read_code, f = measure.stage_figures(tmp_path / "stage.txt", 0, 32, 64)
    assert figures["window_misses"] == 0
    assert figures["interp_err_mv"] < 0.01
    assert figures["span_drift_pct"] < 1e-9
    assert figures["sine_sfdr_db"] == pytest.approx(93.5, abs=0.1)
    assert np.array_equal(read_code, code)


def test_stage_sine_distortion_is_measured(tmp_path):
    x = np.concatenate([measure.levels(), 0.29 * np.sin(2 * np.pi * 31 / 64 * np.arange(64) + 0.4)])
    code, ra, rb = ideal_conversion(x + 0.1 * x ** 3)
    write_stage(tmp_path / "stage.txt", code, ra, rb)
    figures, _, _ = measure.stage_figures(tmp_path / "stage.txt", 0, 32, 64)
    # HD3 of x + c x^3 is c A^2 / 4 against the tone
    expected = -20 * math.log10(0.1 * 0.29 ** 2 / 4 / (1 + 0.75 * 0.1 * 0.29 ** 2))
    assert figures["sine_sfdr_db"] == pytest.approx(expected, abs=0.05)
    assert figures["sine_sndr_db"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_stage_levels_in_either_order(tmp_path, sign):
    x = sign * measure.levels()
    code, ra, rb = ideal_conversion(x)
    write_stage(tmp_path / "stage.txt", code, ra, rb)
    figures, _, _ = measure.stage_figures(tmp_path / "stage.txt", 0, 32, 0, level_sign=sign)
    assert figures["interp_err_mv"] < 1e-6
    with pytest.raises(measure.MeasureError):
        measure.stage_figures(tmp_path / "stage.txt", 0, 32, 0, level_sign=-sign)


def test_stage_drifting_span_is_measured(tmp_path):
    x = measure.levels()
    code, ra, rb = ideal_conversion(x)
    scale = 1 + 0.001 * np.arange(32) / 31
    write_stage(tmp_path / "stage.txt", code, ra * scale, rb * scale)
    figures, _, _ = measure.stage_figures(tmp_path / "stage.txt", 0, 32, 0)
    assert figures["span_drift_pct"] == pytest.approx(0.1 / 1.0005, rel=1e-6)
    assert figures["interp_err_mv"] < 1e-6


def test_stage_without_level_order_fails(tmp_path):
    x = measure.levels()
    code, ra, rb = ideal_conversion(x)
    write_stage(tmp_path / "stage.txt", code, ra, rb)
    assert measure.main(["stage", "--folder", str(tmp_path), "--sine", "0"]) == 1
    (tmp_path / "run.log").write_text("level_sign = 1\n")
    assert measure.main(["stage", "--folder", str(tmp_path), "--sine", "0", "--skip", "0"]) == 0


def test_stage_file_with_a_wrong_code_shows_misses(tmp_path):
    x = measure.levels()
    code, ra, rb = ideal_conversion(x)
    code = code.copy()
    code[5] = 4
    write_stage(tmp_path / "stage.txt", code, ra, rb)
    figures, _, _ = measure.stage_figures(tmp_path / "stage.txt", 0, 32, 0)
    assert figures["interp_err_mv"] > 50


def test_stage_code_is_read_after_the_register_loads_it(tmp_path):
    # before the rising ck_trk (at the falling ck_top, say) the register still holds the previous code
    x = measure.levels()
    code, ra, rb = ideal_conversion(x)
    write_stage(tmp_path / "stage.txt", code, ra, rb, register_ns=4.5)
    figures, read_code, _ = measure.stage_figures(tmp_path / "stage.txt", 0, 32, 0)
    assert np.array_equal(read_code, code)
    assert figures["interp_err_mv"] < 1e-6


def test_stage_code_one_conversion_late_is_caught(tmp_path):
    x = measure.levels()
    code, ra, rb = ideal_conversion(x)
    write_stage(tmp_path / "stage.txt", code, ra, rb, register_ns=2.9 + 5)
    figures, read_code, _ = measure.stage_figures(tmp_path / "stage.txt", 0, 32, 0)
    assert np.array_equal(read_code[1:], code[:-1])
    assert figures["interp_err_mv"] > 50


def test_stage_code_with_swapped_bits_fails(tmp_path):
    x = measure.levels()
    code, ra, rb = ideal_conversion(x)
    write_stage(tmp_path / "stage.txt", code, ra, rb)
    lines = (tmp_path / "stage.txt").read_text().splitlines()
    header = lines[0].replace("code0", "swap").replace("code2", "code0").replace("swap", "code2")
    (tmp_path / "stage.txt").write_text("\n".join([header] + lines[1:]) + "\n")
    with pytest.raises(measure.MeasureError, match="not stage codes"):
        measure.stage_figures(tmp_path / "stage.txt", 0, 32, 0)


def test_stage_file_with_a_stuck_clock_fails(tmp_path):
    x = measure.levels()
    code, ra, rb = ideal_conversion(x)
    write_stage(tmp_path / "stage.txt", code, ra, rb)
    lines = (tmp_path / "stage.txt").read_text().splitlines()
    header, rows = lines[0], [line.split() for line in lines[1:]]
    # ck_trk falls once and never rises again
    for row in rows:
        row[1] = "1.2" if float(row[0]) < 4.9e-9 else "0.0"
    (tmp_path / "stage.txt").write_text(header + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(measure.MeasureError, match="holds"):
        measure.stage_figures(tmp_path / "stage.txt", 0, 32, 0)


def test_missing_file_fails(tmp_path):
    assert measure.main(["stage", "--folder", str(tmp_path)]) == 1
    assert measure.main(["th", "--folder", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "th.txt").write_text("time ck_trk vh\n0 0 0\n1e-9 1.2 zz\n2e-9 0 0\n")
    assert measure.main(["th", "--folder", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    (tmp_path / "th.txt").write_text("time ck_trk\n0 0\n1e-9 1.2\n2e-9 0\n")
    with pytest.raises(measure.MeasureError):
        measure.th_figures(tmp_path / "th.txt", 0, 1, 0.0, 1)


NOISE_LOG = "amp_out_uv = {total}\ngain = 0.5\nc_unit_ff = 55\nc_top_ff = 440\nc_hold_ff = 1500\n"


def write_raw(path, names, columns, binary=True):
    """An ngspice raw file of real vectors, as 'write' makes it."""
    columns = np.column_stack(columns)
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {columns.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    if binary:
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + columns.astype("<f8").tobytes())
    else:
        rows = [f" {row}\t" + "\n\t".join(f"{value:.12e}" for value in values) for row, values in enumerate(columns)]
        path.write_text("\n".join(header) + "\nValues:\n" + "\n".join(rows) + "\n")


def white_noise_raw(path, densities, low=1e3, high=20e9, binary=True):
    """Flat spectra of the given devices, each with two sources of equal power, over exactly the band."""
    frequency = np.logspace(np.log10(low), np.log10(high), 141)
    names, columns = ["frequency"], [frequency]
    for device, density in densities.items():
        names += [f"onoise_{device}", f"onoise_{device}_thermal"] + [f"onoise_{device}_flicker"] * 2
        columns += [np.full_like(frequency, density)] + [np.full_like(frequency, density / math.sqrt(3))] * 3
    names.append("onoise_spectrum")
    columns.append(np.full_like(frequency, math.sqrt(sum(value ** 2 for value in densities.values()))))
    write_raw(path, names, columns, binary)
    return high - low


@pytest.mark.parametrize("binary", [True, False])
def test_raw_file_round_trip(tmp_path, binary):
    frequency = np.array([1.0, 10.0, 100.0])
    columns = [frequency, 2 * frequency, 3 * frequency]
    write_raw(tmp_path / "n.raw", ["frequency", "onoise_a", "onoise_a"], columns, binary)
    vectors = measure.read_raw(tmp_path / "n.raw")
    assert [name for name, _ in vectors] == ["frequency", "onoise_a", "onoise_a"]
    assert np.allclose(vectors[2][1], [3, 30, 300])


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / "n.raw").write_text("Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tfrequency\tf\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "n.raw")
    write_raw(tmp_path / "n.raw", ["frequency", "onoise_a"], [np.arange(1.0, 4.0), np.ones(3)])
    (tmp_path / "n.raw").write_bytes((tmp_path / "n.raw").read_bytes()[:-8])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "n.raw")


def test_device_noise_counts_each_device_once(tmp_path):
    width = white_noise_raw(tmp_path / "n.raw", {"n.xamp.xm1.nmos": 3e-9, "n.xamp.xrp.nr1": 4e-9})
    powers, total = measure.device_noise(measure.read_raw(tmp_path / "n.raw"))
    assert set(powers) == {"n.xamp.xm1.nmos", "n.xamp.xrp.nr1"}
    assert powers["n.xamp.xm1.nmos"] == pytest.approx(9e-18 * width, rel=1e-9)
    assert total == pytest.approx(25e-18 * width, rel=1e-9)


def test_device_noise_with_a_missing_device_fails(tmp_path):
    white_noise_raw(tmp_path / "n.raw", {"n.xamp.xm1.nmos": 3e-9})
    vectors = measure.read_raw(tmp_path / "n.raw")
    vectors = [(name, 2 * values if name == "onoise_spectrum" else values) for name, values in vectors]
    with pytest.raises(measure.MeasureError):
        measure.device_noise(vectors)


def test_device_noise_needs_the_whole_band(tmp_path):
    white_noise_raw(tmp_path / "n.raw", {"n.xamp.xm1.nmos": 3e-9}, high=2e9)
    with pytest.raises(measure.MeasureError):
        measure.device_noise(measure.read_raw(tmp_path / "n.raw"))


def test_schematic_noise_sources():
    assert measure.schematic_noise_source("n.xamp.xm1.nsg13_lv_nmos") == "active"
    assert measure.schematic_noise_source("n.xamp.xrft.nr1") == "active"
    assert measure.schematic_noise_source("n.xbias.xmv1.nsg13_lv_nmos") == "active"
    assert measure.schematic_noise_source("n.xamp.xrp.nr1") == "load"
    assert measure.schematic_noise_source("n.xamp.xrn.nr1") == "load"
    assert measure.schematic_noise_source("n.xcdac.xu3.xsap.nsg13_lv_pmos") == "array"
    assert measure.schematic_noise_source("n.xnext.xm1.nsg13_lv_nmos") == "other"


def test_noise_log_with_a_missing_value_fails(tmp_path, monkeypatch):
    white_noise_raw(tmp_path / "noise.raw", {"n.xamp.xm1.nmos": 1e-9})
    (tmp_path / "run.log").write_text("amp_out_uv = 120\ngain = 0.8\nc_unit_ff = 55\nc_top_ff = 500\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert measure.main(["noise", "--folder", str(tmp_path)]) == 1


def test_noise_log_without_temperature_fails(tmp_path, monkeypatch):
    width = white_noise_raw(tmp_path / "noise.raw", {"n.xamp.xm1.nmos": 1e-9})
    (tmp_path / "run.log").write_text(NOISE_LOG.format(total=1e-3 * math.sqrt(width)))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert measure.main(["noise", "--folder", str(tmp_path)]) == 1


def test_noise_without_spectra_fails(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(NOISE_LOG.format(total=100))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert measure.main(["noise", "--folder", str(tmp_path)]) == 1


def test_noise_spectra_that_disagree_with_the_log_fail(tmp_path, monkeypatch):
    width = white_noise_raw(tmp_path / "noise.raw", {"n.xamp.xm1.nmos": 1e-9})
    (tmp_path / "run.log").write_text(NOISE_LOG.format(total=2e-3 * math.sqrt(width)))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert measure.main(["noise", "--folder", str(tmp_path)]) == 1


def test_noise_counts_loads_and_switches_once(tmp_path, monkeypatch, capsys):
    # 3 and 4 nV/rtHz from the pair and bias, 4 from a load and 12 from the switches: only the first two count
    densities = {"n.xamp.xm1.nmos": 3e-9, "n.xbias.xm9.nmos": 4e-9, "n.xamp.xrn.nr1": 4e-9,
                 "n.xcdac.xu0.xsap.pmos": 12e-9}
    width = white_noise_raw(tmp_path / "noise.raw", densities)
    total = math.sqrt(sum(value ** 2 for value in densities.values()) * width)
    (tmp_path / "run.log").write_text(NOISE_LOG.format(total=total * 1e6))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert measure.main(["noise", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    value = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}
    active = 5e-9 * math.sqrt(width)
    assert value["amp_active_out_uv"] == pytest.approx(active * 1e6, rel=1e-5)
    assert value["amp_load_out_uv"] == pytest.approx(4e-9 * math.sqrt(width) * 1e6, rel=1e-5)
    assert value["amp_array_out_uv"] == pytest.approx(12e-9 * math.sqrt(width) * 1e6, rel=1e-5)
    kt = measure.BOLTZMANN * 300.15
    assert value["hold_in_uv"] == pytest.approx(math.sqrt(2 * kt / 1.5e-12) * 1e6, rel=1e-4)
    assert value["residue_ktc_uv"] == pytest.approx(math.sqrt(2 * kt / 440e-15) * 1e6, rel=1e-4)
    assert value["k_array"] == pytest.approx(1.0, rel=1e-4)
    parts = measure.input_noise(27.0, active, 0.5, 55e-15, 440e-15, 1.5e-12)
    assert value["amplifiers_uv"] == pytest.approx(math.sqrt(parts["amplifiers"]) * 1e6, rel=1e-4)
    assert value["in_noise_uv"] == pytest.approx(math.sqrt(sum(parts.values())) * 1e6, rel=1e-4)
    assert value["in_noise_uv"] == pytest.approx(math.hypot(value["amplifiers_uv"], value["cdac_uv"], value["hold_uv"]),
                                                 rel=1e-4)


def test_th_file_round_trip(tmp_path):
    step = 10e-12
    time = np.arange(0, 70 * measure.PERIOD, step)
    phase = np.mod(time, measure.PERIOD)
    ck_trk = np.where(phase > 2.8e-9, 1.2, 0.0)
    holds = np.arange(1, 70) * measure.PERIOD
    samples = 0.3 * np.sin(2 * np.pi * 31 / 64 * np.arange(69) + 0.3)
    samples = samples + 0.3e-3 * np.sin(2 * np.pi * 3 / 64 * np.arange(69))
    held = np.zeros_like(time)
    for n, start in enumerate(holds):
        held[(time >= start) & (time < start + measure.PERIOD)] = samples[n]
    np.savetxt(tmp_path / "th.txt", np.column_stack([time, ck_trk, held]), header="time ck_trk vh", comments="")
    figures = measure.th_figures(tmp_path / "th.txt", 0, 64, 2.5e-9, 31)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)


# start-up

WORKING = {"ibias_a": 85e-6, "ibias_b": 85e-6, "vcm": 0.88, "vrest": 0.95}


def write_startup(folder, delays, stuck=(), boot_tau=50e-9, boot_level=0.95):
    """Outputs that start at the ramp's end plus a delay and settle with 10 ns; a clock for the boost."""
    time = np.arange(0, 2.2e-6, 0.1e-9)
    columns = {}
    phase = np.mod(time - 2.2e-9, measure.PERIOD)
    columns["ck_trk"] = np.where(phase < 2.8e-9, 0.0, 1.2)
    for name, final in WORKING.items():
        start = 1e-6 + delays.get(name, 0.0)
        rise = np.where(time > start, 1 - np.exp(-(time - start) / 10e-9), 0.0)
        columns[name] = (1e-3 if name in stuck else 1.0) * final * rise
    columns["gate_drive"] = boot_level * (1 - np.exp(-np.maximum(time - 0.5e-6, 0) / boot_tau))
    names = ["ck_trk"] + measure.BIAS_OUTPUTS + ["gate_drive"]
    np.savetxt(folder / "startup.txt", np.column_stack([time] + [columns[name] for name in names]),
               header="time " + " ".join(names), comments="")
    (folder / "run.log").write_text("".join(f"op_{name} = {value}\n" for name, value in WORKING.items()))


def test_startup_time_of_the_slowest_output(tmp_path):
    write_startup(tmp_path, {"ibias_b": 300e-9})
    figures, stuck = measure.startup_figures(tmp_path / "startup.txt", tmp_path / "run.log", 1e-6)
    # averaged over a 5 ns period, 10 ns x ln(0.5 / (0.02 (e^0.5 - 1))) = 41.7 ns after the start
    assert figures["bias_ready_ns"] == pytest.approx(300 + 41.7, abs=0.3)
    assert not stuck and figures["bias_final_err_pct"] < 1


@pytest.mark.parametrize("delays", [{"vcm": 100e-9, "ibias_a": 400e-9}, {"vcm": 400e-9, "ibias_a": 100e-9}])
def test_startup_takes_the_later_output_in_either_order(tmp_path, delays):
    write_startup(tmp_path, delays)
    figures, _ = measure.startup_figures(tmp_path / "startup.txt", tmp_path / "run.log", 1e-6)
    assert figures["bias_ready_ns"] == pytest.approx(400 + 41.7, abs=0.3)


def test_a_stuck_reference_fails_although_it_is_settled(tmp_path):
    write_startup(tmp_path, {}, stuck=("ibias_a",))
    figures, stuck = measure.startup_figures(tmp_path / "startup.txt", tmp_path / "run.log", 1e-6)
    assert stuck == ["ibias_a"]
    assert figures["bias_ready_ns"] == 1e6
    assert figures["bias_final_err_pct"] > 90


def test_boost_settling_after_the_ramp(tmp_path):
    write_startup(tmp_path, {}, boot_tau=200e-9)
    figures, _ = measure.startup_figures(tmp_path / "startup.txt", tmp_path / "run.log", 1e-6)
    # within 2 % at 0.5 us + 200 ns x ln(50) = 1.282 us, on the next sampled hold
    assert 280 < figures["boot_ready_ns"] < 288


def test_a_boost_that_never_pumps_fails(tmp_path):
    write_startup(tmp_path, {}, boot_level=0.1)
    figures, stuck = measure.startup_figures(tmp_path / "startup.txt", tmp_path / "run.log", 1e-6)
    assert figures["boot_ready_ns"] == 1e6 and "gate_drive" in stuck


def test_startup_without_working_point_fails(tmp_path):
    write_startup(tmp_path, {})
    (tmp_path / "run.log").write_text("op_vcm = 0.75\n")
    assert measure.main(["startup", "--folder", str(tmp_path)]) == 1


def test_period_average_removes_clock_kicks():
    time = np.arange(0, 100e-9, 10e-12)
    kicks = 1.0 + np.where(np.mod(time, measure.PERIOD) < 0.1e-9, 0.5, 0.0)
    grid, averaged = measure.period_average(time, kicks)
    assert np.allclose(averaged, 1.0 + 0.5 * 0.1 / 5, atol=6e-3)
    assert grid[0] == pytest.approx(measure.PERIOD - 50e-12, abs=1e-12)


# select margin

def ramp(time, start, level_from, level_to, edge=40e-12):
    share = np.clip((time - start) / edge, 0.0, 1.0)
    return level_from + (level_to - level_from) * share


def select_file(path, edges_ns, conversions=4, bot_rise_ns=1.15, bot_fall_ns=3.18, hold_ns=5.0):
    """ck_bot and the sixteen variable selects, conversion n holding at (n + 1) periods; edges_ns maps a select to
    (conversion, ns after its hold) pairs at which it toggles with a 40 ps ramp."""
    time = np.arange(0, (conversions + 2) * measure.PERIOD, 5e-12)
    ck_bot = np.zeros_like(time)
    for n in range(conversions + 1):
        hold = (n + 1) * measure.PERIOD
        ck_bot = np.maximum(ck_bot, ramp(time, hold + bot_rise_ns * 1e-9 - 20e-12, 0, 1.2)
                            - ramp(time, hold + bot_fall_ns * 1e-9 - 20e-12, 0, 1.2))
    columns = [ck_bot]
    for name in measure.SELECTS:
        level = np.zeros_like(time)
        state = 0.0
        for conversion, at_ns in sorted(edges_ns.get(name, []), key=lambda pair: pair[0] * hold_ns + pair[1]):
            start = (conversion + 1) * measure.PERIOD + at_ns * 1e-9
            later = time >= start
            level[later] = ramp(time[later], start, state, 1.2 - state)
            state = 1.2 - state
        columns.append(level)
    np.savetxt(path, np.column_stack([time] + columns), header="time ck_bot " + " ".join(measure.SELECTS),
               comments="")
    holds = (np.arange(conversions + 1) + 1) * measure.PERIOD
    return holds


def read_margin(path, holds):
    time, columns = measure.read_vectors(path, ["ck_bot"] + measure.SELECTS)
    return measure.select_margin(time, columns["ck_bot"], [columns[name] for name in measure.SELECTS], holds)


def test_select_margin_is_the_least_over_the_conversions(tmp_path):
    # a select settles 36 ps after its edge starts (90 % of a 40 ps ramp), and ck_bot crosses mid-supply 1.15 ns
    # into the hold, so an edge at 0.6 ns leaves 514 ps and one at 0.9 ns leaves 214 ps
    holds = select_file(tmp_path / "selects.txt", {"sela7": [(0, 0.6)], "seld3": [(2, 0.9)], "selb1": [(2, 0.5)]})
    margin, conversion = read_margin(tmp_path / "selects.txt", holds)
    assert margin == pytest.approx(214e-12, abs=2e-12)
    assert conversion == 2


@pytest.mark.parametrize("first, second", [(0.9, 0.6), (0.6, 0.9)])
def test_select_margin_picks_the_worst_in_either_order(tmp_path, first, second):
    holds = select_file(tmp_path / "selects.txt", {"sela4": [(0, first)], "selb0": [(1, second)]})
    margin, conversion = read_margin(tmp_path / "selects.txt", holds)
    assert margin == pytest.approx(214e-12, abs=2e-12)
    assert conversion == (0 if first > second else 1)


def test_a_select_moving_after_ck_bot_gives_a_negative_margin(tmp_path):
    holds = select_file(tmp_path / "selects.txt", {"selb3": [(1, 0.5)], "seld6": [(1, 1.3)]})
    margin, conversion = read_margin(tmp_path / "selects.txt", holds)
    assert margin == pytest.approx(-186e-12, abs=2e-12)
    assert conversion == 1


def test_selects_that_never_move_give_no_margin(tmp_path):
    holds = select_file(tmp_path / "selects.txt", {})
    assert read_margin(tmp_path / "selects.txt", holds) is None


def test_select_margin_needs_one_ck_bot_pulse_a_conversion(tmp_path):
    holds = select_file(tmp_path / "selects.txt", {"sela7": [(0, 0.6)]}, bot_fall_ns=5.5)
    with pytest.raises(measure.MeasureError, match="ck_bot falls 0 times"):
        read_margin(tmp_path / "selects.txt", holds)


def test_select_file_without_a_select_fails(tmp_path):
    select_file(tmp_path / "selects.txt", {"sela7": [(0, 0.6)]})
    lines = (tmp_path / "selects.txt").read_text().splitlines()
    (tmp_path / "selects.txt").write_text("\n".join([lines[0].replace("seld5", "seldx")] + lines[1:]) + "\n")
    with pytest.raises(measure.MeasureError, match="no column seld5"):
        measure.read_vectors(tmp_path / "selects.txt", ["ck_bot"] + measure.SELECTS)


def test_stage_with_selects_prints_the_margin(tmp_path):
    x = measure.levels()
    code, ra, rb = ideal_conversion(x)
    write_stage(tmp_path / "stage.txt", code, ra, rb)
    select_file(tmp_path / "selects.txt", {"seld0": [(n, 0.7) for n in range(0, 40, 3)]}, conversions=40)
    figures, _, _ = measure.stage_figures(tmp_path / "stage.txt", 0, 32, 0, selects=tmp_path / "selects.txt")
    assert figures["select_margin_ps"] == pytest.approx(414, abs=2)


def test_stage_with_a_missing_selects_file_fails(tmp_path):
    x = measure.levels()
    code, ra, rb = ideal_conversion(x)
    write_stage(tmp_path / "stage.txt", code, ra, rb)
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.stage_figures(tmp_path / "stage.txt", 0, 32, 0, selects=tmp_path / "selects.txt")


# comparator switching points

def write_decisions(path, x, offsets_mv, skip=2, swap=None, keep=None):
    """A wrdata-like decisions file: one strobe a period, 0.15 to 0.65 ns into it.

    A = 0.58 (x + V_OFF) and B = 0.58 (x - V_OFF) stand on the outputs; comparator k decides high from the
    first strobe whose x lies above its input crossing plus offsets_mv[k], and holds that until the next strobe.
    swap names a comparator whose decision is inverted; keep maps a comparator to a fixed decision.
    """
    x = np.concatenate([np.full(skip, x[0]), np.asarray(x, dtype=float)])
    step = 10e-12
    count = len(x)
    time = np.arange(0, (count + 2) * measure.PERIOD, step)
    period = np.floor(time / measure.PERIOD).astype(int)
    phase = time - period * measure.PERIOD
    ck = np.where((phase > 0.15e-9) & (phase < 0.65e-9), 1.2, 0.0)
    held = x[np.clip(period, 0, count - 1)]
    amp_a, amp_b = 0.58 * (held + V_OFF), 0.58 * (held - V_OFF)
    columns = [ck]
    decided = np.clip(np.floor((time - 0.4e-9) / measure.PERIOD).astype(int), 0, count - 1)
    for index, (wa, wb) in enumerate(measure.COMPARATOR_WEIGHTS):
        crossing = V_OFF * (wb - wa) / (wa + wb)
        high = x[decided] > crossing + offsets_mv[index] * 1e-3
        if swap == index:
            high = ~high
        if keep and index in keep:
            high = np.full_like(high, keep[index])
        columns.append(np.where(high, 1.2, 0.0))
    columns += [0.8 + amp_a / 2, 0.8 - amp_a / 2, 0.8 + amp_b / 2, 0.8 - amp_b / 2]
    data = np.column_stack([time] + columns)
    np.savetxt(path, data, header="time ck_cmp t0 t1 t2 oap oan obp obn", comments="")


def test_switching_points_of_known_offsets(tmp_path):
    # offsets of two and a half, zero and minus four level steps; the levels lie half a step from x = 0
    offsets = [2.5 * 18.75, 0.0, -4 * 18.75]
    write_decisions(tmp_path / "decisions.txt", measure.levels(), offsets)
    figures, notes = measure.decision_figures(tmp_path / "decisions.txt", 2, 32)
    assert notes == []
    for index, offset in enumerate(offsets):
        # the switching point is known to half a level step
        assert abs(figures[f"cmp{index}_offset_mv"] - offset) <= 18.75 / 2 + 1e-6
    # the first high levels are -103.125 and +103.125 mV, so the points lie at -112.5 and +93.75 mV
    assert figures["cmp0_offset_mv"] == pytest.approx(52.5, abs=1e-3)
    assert figures["cmp2_offset_mv"] == pytest.approx(-71.25, abs=1e-3)
    assert figures["cmp_offset_mv"] == pytest.approx(71.25, abs=1e-3)


@pytest.mark.parametrize("offsets", [[-60.0, 20.0, 0.0], [20.0, 0.0, -60.0]])
def test_the_largest_offset_is_taken_in_either_place(tmp_path, offsets):
    write_decisions(tmp_path / "decisions.txt", measure.levels(), offsets)
    figures, _ = measure.decision_figures(tmp_path / "decisions.txt", 2, 32)
    assert 50 < figures["cmp_offset_mv"] < 70


def test_levels_in_reverse_order_give_the_same_offsets(tmp_path):
    offsets = [30.0, -30.0, 10.0]
    write_decisions(tmp_path / "up.txt", measure.levels(), offsets)
    write_decisions(tmp_path / "down.txt", -measure.levels(), offsets)
    up, _ = measure.decision_figures(tmp_path / "up.txt", 2, 32)
    down, _ = measure.decision_figures(tmp_path / "down.txt", 2, 32, level_sign=-1)
    for index in range(3):
        assert down[f"cmp{index}_offset_mv"] == pytest.approx(up[f"cmp{index}_offset_mv"], abs=1e-6)


def test_a_swapped_decision_fails(tmp_path):
    write_decisions(tmp_path / "decisions.txt", measure.levels(), [0.0, 0.0, 0.0], swap=1)
    with pytest.raises(measure.MeasureError, match="high at the lowest level"):
        measure.decision_figures(tmp_path / "decisions.txt", 2, 32)


def test_a_comparator_that_never_switches_gives_a_bound_and_a_note(tmp_path):
    write_decisions(tmp_path / "decisions.txt", measure.levels(), [0.0, 0.0, 0.0], keep={2: False})
    figures, notes = measure.decision_figures(tmp_path / "decisions.txt", 2, 32)
    # the highest level is 290.6 mV; the 1:3 comparator's input crosses zero at +165 mV
    assert figures["cmp2_offset_mv"] == pytest.approx(290.625 + 9.375 - 165.0, abs=1e-3)
    assert any("comparator 2" in line and "at least" in line for line in notes)


def test_missing_or_garbled_decisions_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.decision_figures(tmp_path / "decisions.txt", 2, 32)
    write_decisions(tmp_path / "decisions.txt", measure.levels(), [0.0, 0.0, 0.0])
    text = (tmp_path / "decisions.txt").read_text().replace("t1", "tx", 1)
    (tmp_path / "garbled.txt").write_text(text)
    with pytest.raises(measure.MeasureError, match="no column t1"):
        measure.decision_figures(tmp_path / "garbled.txt", 2, 32)


def test_too_few_strobes_fail(tmp_path):
    write_decisions(tmp_path / "decisions.txt", measure.levels()[:20], [0.0, 0.0, 0.0])
    with pytest.raises(measure.MeasureError, match="strobes"):
        measure.decision_figures(tmp_path / "decisions.txt", 2, 32)
