import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import model_params as params  # noqa: E402
import talbit_measure as measure  # noqa: E402

GAIN = 0.6
V_OFF = 0.35


def sweep(a2=0.0, a3=0.0, gain=GAIN, v_off=V_OFF):
    """Single-ended outputs of two mirrored amplifiers, A = G (x + V_OFF) + ..., B = G (x - V_OFF) + ..."""
    x = np.arange(-params.SWEEP_LIMIT, params.SWEEP_LIMIT + 1e-9, params.SWEEP_STEP)
    amp_a = gain * (x + v_off) + a2 * x ** 2 + a3 * x ** 3
    amp_b = gain * (x - v_off) - a2 * x ** 2 + a3 * x ** 3
    return {"x": x, "ap": 0.9 + amp_a / 2, "an": 0.9 - amp_a / 2, "bp": 0.9 + amp_b / 2, "bn": 0.9 - amp_b / 2}


# fits

def test_cubic_fit_is_exact():
    data = sweep(a2=-0.006, a3=-0.025)
    coefficients = params.fit_cubic(data["x"], data["ap"] - data["an"])
    assert coefficients == pytest.approx([GAIN * V_OFF, GAIN, -0.006, -0.025], abs=1e-12)


def test_cubic_fit_uses_only_the_input_range():
    data = sweep()
    outside = np.abs(data["x"]) > params.FIT_LIMIT + 1e-9
    bent = data["ap"] - data["an"] + np.where(outside, 0.5, 0.0)
    assert params.fit_cubic(data["x"], bent)[1] == pytest.approx(GAIN, rel=1e-9)


def test_cubic_fit_needs_the_whole_input_range():
    x = np.linspace(-0.2, 0.3, 50)
    with pytest.raises(measure.MeasureError):
        params.fit_cubic(x, x)


def test_zero_crossings_of_both_amplifiers():
    data = sweep(a2=-0.006, a3=-0.025)
    roots = np.roots([-0.025, -0.006, GAIN, GAIN * V_OFF])
    crossing = roots[np.argmin(np.abs(roots + V_OFF))].real
    assert abs(crossing + V_OFF) > 5e-4
    assert params.zero_crossing(data["x"], data["ap"] - data["an"]) == pytest.approx(crossing, abs=2e-6)
    assert params.zero_crossing(data["x"], data["bp"] - data["bn"]) == pytest.approx(-crossing, abs=2e-6)


@pytest.mark.parametrize("values", [np.ones(11), np.cos(np.linspace(0, 3 * np.pi, 11))])
def test_no_or_several_zero_crossings_fail(values):
    with pytest.raises(measure.MeasureError):
        params.zero_crossing(np.linspace(-1, 1, 11), values)


def test_corner_frequency_of_a_single_pole():
    frequency = np.logspace(3, np.log10(20e9), 294)
    magnitude = 0.58 / np.sqrt(1 + (frequency / 400e6) ** 2)
    assert params.corner_frequency(frequency, magnitude) == pytest.approx(400e6, rel=2e-3)


def test_corner_frequency_needs_the_roll_off():
    frequency = np.logspace(3, 6, 40)
    with pytest.raises(measure.MeasureError):
        params.corner_frequency(frequency, np.ones_like(frequency))


def residue_run(k_a=0.65, k_b=0.64, c_top=700e-15, c_hold=3e-12, settle=0.4e-9):
    """The residue transient of ideal arrays behind amplifiers that settle with one time constant."""
    time = np.arange(0, params.STOP + 1e-12, 10e-12)
    step = 0.6 * params.X_STEP * (1 - np.exp(-np.clip(time - params.STEP_AT, 0, None) / settle))
    oa, ob = 0.2 + step, -0.2 + step
    charge = np.clip((time - params.PULSE_AT) / params.PULSE_WIDTH, 0, 1)
    released = time >= params.RELEASE
    ra = np.where(released, k_a * (oa - oa[0]), 0.0) + 2 * params.TOP_CHARGE / c_top * charge
    ra = np.where(time >= params.REST + 0.5e-9, ra - k_a * oa, ra)
    rb = np.where(released, k_b * ((oa + ob) / 2 - (oa[0] + ob[0]) / 2), 0.0)
    hold = 0.5 + params.HOLD_CHARGE / c_hold * charge
    return time, {"oa": oa, "ob": ob, "ra": ra, "rb": rb, "hold": hold}


def test_residue_run_gives_attenuation_and_capacitances():
    figures = params.residue_figures(*residue_run())
    assert figures["k_a"] == pytest.approx(0.65, rel=1e-6)
    assert figures["k_b"] == pytest.approx(0.64, rel=1e-6)
    assert figures["c_top_ff"] == pytest.approx(700, rel=1e-3)
    assert figures["c_hold_ff"] == pytest.approx(3000, rel=1e-3)
    assert figures["residue_gain_a"] == pytest.approx(-0.65, rel=1e-2)


def test_residue_run_with_swapped_arrays_is_read_as_such():
    figures = params.residue_figures(*residue_run(k_a=0.64, k_b=0.65))
    assert figures["k_a"] == pytest.approx(0.64, rel=1e-6) and figures["k_b"] == pytest.approx(0.65, rel=1e-6)


def test_residue_run_without_a_step_fails():
    time, columns = residue_run()
    columns["oa"] = np.full_like(time, 0.2)
    with pytest.raises(measure.MeasureError):
        params.residue_figures(time, columns)


def test_residue_run_too_short_fails():
    time, columns = residue_run()
    keep = time < params.REST
    with pytest.raises(measure.MeasureError):
        params.residue_figures(time[keep], {name: values[keep] for name, values in columns.items()})


# comparators

@pytest.mark.parametrize("shift", [0.004, -0.004])
def test_comparator_offset_moves_the_switching_point_of_the_model(shift):
    amp_a, amp_b = [GAIN * V_OFF, GAIN, 0, 0], [-GAIN * V_OFF, GAIN, 0, 0]
    nominal = [-V_OFF / 2, 0.0, V_OFF / 2]
    thresholds = [(x + shift, x + shift) for x in nominal]
    offsets, hysteresis = params.comparator_offsets(thresholds, amp_a, amp_b)
    assert offsets == pytest.approx([-GAIN * shift] * 3, abs=1e-12)
    assert hysteresis == pytest.approx([0, 0, 0], abs=1e-12)
    for (weight_a, weight_b), x, offset in zip(params.WEIGHTS, nominal, offsets):
        def decides(value):
            return (weight_a * params.cubic(amp_a, value) + weight_b * params.cubic(amp_b, value)) / 4 + offset > 0
        assert not decides(x + shift - 1e-6) and decides(x + shift + 1e-6)


def test_comparator_hysteresis_sign_follows_the_previous_decision():
    amp_a, amp_b = [GAIN * V_OFF, GAIN, 0, 0], [-GAIN * V_OFF, GAIN, 0, 0]
    thresholds = [(-V_OFF / 2 - 0.01, -V_OFF / 2 + 0.01), (0.01, -0.01), (V_OFF / 2, V_OFF / 2)]
    offsets, hysteresis = params.comparator_offsets(thresholds, amp_a, amp_b)
    assert hysteresis == pytest.approx([GAIN * 0.01, -GAIN * 0.01, 0], abs=1e-12)
    assert offsets == pytest.approx([0, 0, 0], abs=1e-12)


def test_comparator_deck_holds_every_bank():
    data = sweep()
    centres = [-V_OFF / 2, 0.0, V_OFF / 2]
    line_f = {"oap": 300e-15, "oan": 310e-15, "obp": 320e-15, "obn": 330e-15}
    deck = params.comparator_deck("header.spice", "cells.spice", data["x"], data, centres, line_f)
    assert deck.count(" talbit_cmp ") == 18
    assert deck.count("echo \"low_") == 6 and deck.count("echo \"high_") == 6
    # strobe high from 0.15 to 0.65 ns into the hold, trial input during the next track
    assert "Vck ck 0 pulse(0 {vdd} 0.15n 40p 40p 0.46n 5n)" in deck
    assert "Vstep1 xc1 trial1 pwl(0 0.15 3.5n 0.15 3.55n 0)" in deck
    assert "Vstep0 xc0 trial0 pwl(0 -0.15 3.5n -0.15 3.55n 0)" in deck
    # each output keeps its own capacitance, in every bank
    assert deck.count("Cwap0 oap0 0 3e-13") == 1 and deck.count(" 0 3.3e-13") == 6


def test_output_capacitance_swaps_the_stand_in_for_the_wire(tmp_path):
    log = tmp_path / "core.log"
    log.write_text("c_oap_f = 3.2e-13\nc_oan_f = 4.2e-13\nc_obp_f = 4.2e-13\nc_obn_f = 3.2e-13\n")
    line_f = params.output_capacitance(log)
    assert line_f["oap"] == pytest.approx(3.2e-13 - params.COMPARATOR_LOAD_F + params.WIRE_F)
    assert line_f["oan"] == pytest.approx(4.15e-13)


@pytest.mark.parametrize("text", ["c_oap_f = 3.2e-13\nc_oan_f = 4.2e-13\nc_obp_f = 4.2e-13\n",
                                  "c_oap_f = 3.2e-13\nc_oan_f = -4.2e-13\nc_obp_f = 4.2e-13\nc_obn_f = 3e-13\n",
                                  "c_oap_f = 3.2e-13\nc_oan_f = 4.2e-13\nc_obp_f = nan\nc_obn_f = 3e-13\n"])
def test_a_missing_or_unlikely_output_capacitance_fails(tmp_path, text):
    (tmp_path / "core.log").write_text(text)
    with pytest.raises(measure.MeasureError):
        params.output_capacitance(tmp_path / "core.log")


def search_log(path, thresholds, centres):
    """The last bounds of a finished search around the given switching points."""
    span = 2 * params.SEARCH_HALF_WIDTH / 2 ** params.SEARCH_STEPS
    lines = []
    for bank, value in enumerate(thresholds):
        low = centres[bank // 2] - params.SEARCH_HALF_WIDTH + span * math.floor(
            (value - centres[bank // 2] + params.SEARCH_HALF_WIDTH) / span)
        lines += [f"low_{bank} = {low:.9g}", f"high_{bank} = {low + span:.9g}"]
    path.write_text("\n".join(lines) + "\n")


def test_search_bounds_give_the_thresholds_in_order(tmp_path):
    centres = [-V_OFF / 2, 0.0, V_OFF / 2]
    found = [-0.19, -0.155, -0.015, 0.016, 0.157, 0.191]
    search_log(tmp_path / "cmp.log", found, centres)
    thresholds = params.bisection_thresholds(tmp_path / "cmp.log", centres)
    resolution = 2 * params.SEARCH_HALF_WIDTH / 2 ** params.SEARCH_STEPS
    assert np.allclose(np.ravel(thresholds), found, atol=resolution)


@pytest.mark.parametrize("edge", [-1, 1])
def test_a_threshold_outside_the_search_fails(tmp_path, edge):
    centres = [-V_OFF / 2, 0.0, V_OFF / 2]
    found = [-0.19, -0.155, edge * (params.SEARCH_HALF_WIDTH + 0.01), 0.016, 0.157, 0.191]
    search_log(tmp_path / "cmp.log", np.clip(found, -0.3, 0.3), centres)
    with pytest.raises(measure.MeasureError):
        params.bisection_thresholds(tmp_path / "cmp.log", centres)


def test_a_search_log_without_a_bound_fails(tmp_path):
    centres = [-V_OFF / 2, 0.0, V_OFF / 2]
    search_log(tmp_path / "cmp.log", [-0.19, -0.155, -0.015, 0.016, 0.157, 0.191], centres)
    text = (tmp_path / "cmp.log").read_text().replace("high_3", "hi_3")
    (tmp_path / "cmp.log").write_text(text)
    with pytest.raises(measure.MeasureError):
        params.bisection_thresholds(tmp_path / "cmp.log", centres)


def test_comparator_deck_needs_the_sweep_around_each_threshold():
    data = sweep()
    with pytest.raises(measure.MeasureError):
        params.comparator_deck("header.spice", "cells.spice", data["x"], data, [-0.4, 0.0, 0.4],
                               {"oap": 3e-13, "oan": 3e-13, "obp": 3e-13, "obn": 3e-13})


# noise sources of the extracted core

NETLIST = """* test
.subckt talbit_core vdd vss hp hn ibias_a ibias_b oap oan rap ran
X1 oan hp xa_s1 vss sg13_lv_nmos w=5u l=0.13u m=22
X2 oap vdd vss rppd l=24.55u w=21u b=0
X3 xa_gtail net_7 vss rppd l=47.5u w=0.5u b=0
X4 net_7 net_8 vss rppd l=47.5u w=0.5u b=0
X5 net_8 ibias_a vss rppd l=47.5u w=0.5u b=0
X6 oap xca_xu0_gate_a xca_xu0_botp vdd sg13_lv_pmos w=5u l=0.13u m=2
X7 rap xca_xu0_botp cap_cmim l=6.05u w=6.05u
X8 rap cktopb vcm vdd sg13_lv_pmos w=5u l=0.13u m=2
Rfloat0 net_9 0 1e15
.ends talbit_core
.subckt talbit_bias vdd vss ibias_a ibias_b vcm vrest
X1 oap vdd vss rppd l=1u w=1u
.ends talbit_bias
"""


def test_core_devices_are_sorted_by_their_nets():
    classes = params.core_noise_classes(NETLIST)
    assert classes == {"x1": "active", "x2": "load", "x3": "active", "x4": "active", "x5": "active", "x6": "array",
                       "x7": "array", "x8": "array", "rfloat0": "floating"}


def test_core_noise_sources_by_instance():
    classes = params.core_noise_classes(NETLIST)
    assert params.core_noise_source("n.xcore.x4.nr1", classes) == "active"
    assert params.core_noise_source("n.xcore.x2.nr1", classes) == "load"
    assert params.core_noise_source("r.xcore.rfloat0", classes) == "floating"
    assert params.core_noise_source("n.xbias.xmv1.nsg13_lv_nmos", classes) == "active"
    assert params.core_noise_source("n.xnext_a.xm1.nsg13_lv_nmos", classes) == "other"
    with pytest.raises(measure.MeasureError):
        params.core_noise_source("n.xcore.x99.nsg13_lv_nmos", classes)


def test_schematic_core_noise_sources_by_instance():
    assert params.core_noise_source("n.xcore.xa.xm3.nsg13_lv_nmos", {}) == "active"
    assert params.core_noise_source("n.xcore.xb.xrs1.nr1", {}) == "active"
    assert params.core_noise_source("n.xcore.xa.xrp.nr1", {}) == "load"
    assert params.core_noise_source("n.xcore.xb.xrn.nr1", {}) == "load"
    assert params.core_noise_source("n.xcore.xca.xu0.xsap.nsg13_lv_pmos", {}) == "array"
    assert params.core_noise_source("n.xcore.xck.xmt1n.nsg13_lv_nmos", {}) == "array"
    with pytest.raises(measure.MeasureError):
        params.core_noise_source("n.xcore.xz.xm1.nsg13_lv_nmos", {})


def test_a_netlist_without_the_core_fails():
    with pytest.raises(measure.MeasureError):
        params.core_noise_classes(NETLIST.replace("talbit_core", "talbit_other"))


# parameters

def results(a1_sign=1):
    data = sweep(a2=-0.006, a3=-0.025, gain=a1_sign * GAIN)
    frequency = np.logspace(3, np.log10(20e9), 294)
    response = {"frequency": frequency, "ha": 0.58 / np.sqrt(1 + (frequency / 400e6) ** 2),
                "hb": 0.58 / np.sqrt(1 + (frequency / 500e6) ** 2)}
    values = {"k_a": 0.65, "k_b": 0.66, "c_top_ff": 600.0, "c_hold_ff": 3000.0, "residue_gain_a": -0.65}
    noise = {"a": {"active": 120e-6, "load": 70e-6}, "b": {"active": 122e-6}}
    thresholds = [(-V_OFF / 2, -V_OFF / 2), (0.0, 0.0), (V_OFF / 2, V_OFF / 2)]
    return values, data, response, noise, thresholds


def test_parameters_of_an_ideal_stage():
    result = params.parameters(*results(), "tt", 27.0, 1.2)
    assert result["amp_a"]["a1"] == pytest.approx(GAIN, rel=1e-9)
    assert result["amp_b"]["a0"] == pytest.approx(-GAIN * V_OFF, rel=1e-9)
    assert result["amp_b"]["a2"] == pytest.approx(0.006, rel=1e-6)
    assert result["v_off_a"] > 0 and result["v_off_b"] > 0
    assert result["tau_a_ps"] == pytest.approx(1e12 / (2 * math.pi * 400e6), rel=2e-3)
    assert result["tau_b_ps"] == pytest.approx(1e12 / (2 * math.pi * 500e6), rel=2e-3)
    assert result["k_array"] == pytest.approx(0.655)
    assert result["amp_active_out_uv"] == pytest.approx(121.0)
    kt = measure.BOLTZMANN * 300.15
    assert result["hold_in_uv"] == pytest.approx(math.sqrt(2 * kt / 3e-12) * 1e6, rel=1e-9)
    assert result["residue_ktc_uv"] == pytest.approx(math.sqrt(2 * kt / 600e-15) * 1e6, rel=1e-9)
    # the amplifiers' a2 and a3 alone move the weighted inputs at -V_OFF/2 and +V_OFF/2
    bend = (-0.006 * V_OFF ** 2 + 0.025 * V_OFF ** 3) / 8 * 1e3
    assert result["cmp_offset_mv"] == pytest.approx([-bend, 0, bend], abs=1e-9)
    json.dumps(result)


@pytest.mark.parametrize("gain", [0.65, -0.33])
def test_parameters_with_a_wrong_residue_fail(gain):
    values, data, response, noise, thresholds = results()
    values["residue_gain_a"] = gain
    with pytest.raises(measure.MeasureError):
        params.parameters(values, data, response, noise, thresholds, "tt", 27.0, 1.2)


def test_parameters_of_an_inverted_amplifier_fail():
    with pytest.raises(measure.MeasureError):
        params.parameters(*results(a1_sign=-1), "tt", 27.0, 1.2)


def test_parameters_without_active_noise_fail():
    values, data, response, noise, thresholds = results()
    noise["b"] = {"load": 70e-6}
    with pytest.raises(measure.MeasureError):
        params.parameters(values, data, response, noise, thresholds, "tt", 27.0, 1.2)


def test_printed_figures_flatten_tables_and_lists():
    lines = params.printed_figures({"corner": "tt", "amp_a": {"a0": 0.2, "a1": 0.58}, "cmp_offset_mv": [1.0, -2.0],
                                    "tau_ps": 400.0, "notes": ["words"]})
    assert lines == ["amp_a_a0 = 0.2", "amp_a_a1 = 0.58", "cmp_offset_0_mv = 1", "cmp_offset_1_mv = -2",
                     "tau_ps = 400"]


# running

def test_outside_signoff_it_fails(monkeypatch, tmp_path):
    for name in ["HEADER", "NETLIST", "CORNER", "TEMP", "VDD"]:
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert params.main(["--folder", str(tmp_path)]) == 1


def test_a_missing_netlist_fails(monkeypatch, tmp_path):
    for name, value in {"HEADER": "h.spice", "NETLIST": str(tmp_path / "none.spice"), "CORNER": "tt",
                        "TEMP": "27", "VDD": "1.2"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert params.main(["--folder", str(tmp_path)]) == 1


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_a_failed_simulation_fails(tmp_path):
    good = "test\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"va = $&v(a)\"\n.endc\n.end\n"
    log = params.run_ngspice(tmp_path, "good", good)
    assert measure.read_values(log, ["va"])["va"] == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        params.run_ngspice(tmp_path, "bad", good.replace("R1 a 0 1k", "R1 a 0 1k\nX1 a b nosuchcell"))
    with pytest.raises(measure.MeasureError):
        params.run_ngspice(tmp_path, "measure", good.replace("op\n", "op\nmeas op nothing find v(zz) at=1\n"))
    with pytest.raises(measure.MeasureError):
        params.run_ngspice(tmp_path, "fallback", good.replace("op\n", "op\necho \"Note: Transient op started\"\n"))
