import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import talbit_measure as measure  # noqa: E402
import talbit_model as model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STAND_IN = CASES / "model_params_tt.json"


# back end and harmonics

def test_back_end_rounds_to_its_step():
    code = np.array([0, 3])
    exact = measure.reconstruct(code, np.array([0.5, 0.25]), v_off=0.3)
    assert np.allclose(exact, [-0.15, 0.0])
    # V_OFF f = 0.065 rounds to 0.06 with a 20 mV step and to 0.08 with 40 mV
    f = np.array([0.065 / 0.3, 0.065 / 0.3])
    assert np.allclose(measure.reconstruct(code, f, v_off=0.3, step=0.02), [-0.24, -0.015])
    assert np.allclose(measure.reconstruct(code, f, v_off=0.3, step=0.04), [-0.22, 0.005])


def test_back_end_refuses_a_step_that_is_not_positive():
    with pytest.raises(measure.MeasureError):
        measure.reconstruct(np.array([0]), np.array([0.5]), step=0.0)


def test_quantisation_noise_of_a_full_scale_sine():
    # 1031 cycles in 4096 samples, so the quantisation error takes no repeating pattern
    count = 4096
    x = 0.3 * np.sin(2 * np.pi * 1031 * np.arange(count) / count + 0.3)
    code = np.array([0, 1, 3, 4])[np.digitize(x, [-0.165, 0, 0.165])]
    f = x / 0.33 + 1 - code / 4
    x_hat = measure.reconstruct(code, f, 0.33, model.STEP)
    assert measure.enob(measure.sndr_db(x_hat, 1031)) == pytest.approx(10, abs=0.05)


def test_alias_bin_folds_harmonics():
    assert measure.alias_bin(31, 3, 64) == (29, False)
    assert measure.alias_bin(13, 3, 64) == (25, True)
    assert measure.alias_bin(5, 3, 64) == (15, False)
    assert measure.alias_bin(31 * 64, 3, 4096) == (29 * 64, False)


@pytest.mark.parametrize("signal_bin", [5, 13, 31])
@pytest.mark.parametrize("cubic", [0.1, -0.1, 0.2])
def test_hd3_has_the_size_and_sign_of_the_cubic(signal_bin, cubic):
    x = 0.3 * np.sin(2 * np.pi * signal_bin * np.arange(64) / 64 + 0.7)
    hd3 = measure.hd3_signed(x + cubic * x ** 3, signal_bin)
    # x + c x^3 has a fundamental of A + 3 c A^3/4 and a third harmonic of -c A^3/4
    assert hd3 == pytest.approx(cubic * 0.09 / 4 / (1 + 3 * cubic * 0.09 / 4), rel=1e-9)


def test_hd3_refuses_a_tone_whose_harmonic_folds_onto_it():
    x = np.sin(2 * np.pi * 16 * np.arange(64) / 64 + 0.1)
    with pytest.raises(measure.MeasureError):
        measure.hd3_signed(x, 16)
    with pytest.raises(measure.MeasureError):
        measure.hd3_signed(np.zeros(64), 31)


def test_interpolation_weights_run_across_each_window():
    x = np.array([-0.33, 0.0, 0.0, 0.33])
    f, on_a = measure.interpolation_weights(x, np.array([0, 0, 3, 4]), 0.33)
    assert np.allclose(f, [0.0, 1.0, 0.25, 1.0])
    # window 0 moves from all eight units on A to four
    assert np.allclose(on_a, [1.0, 0.5, (0.75 * 5 + 0.25 * 1) / 8, 0.0])
    # a bubble's window, 6 units of a and 2 of b, is centred on x = 0
    f, on_a = measure.interpolation_weights(np.array([0.0]), np.array([2]), 0.33)
    assert np.allclose(f, [0.5]) and np.allclose(on_a, [0.5])
    with pytest.raises(measure.MeasureError):
        measure.interpolation_weights(x, np.array([0, 5, 3, 4]), 0.33)


def test_expected_sndr_of_hold_noise_alone():
    x = np.zeros(4)
    code = np.zeros(4, dtype=int)
    sndr = measure.expected_sndr_db(0.3, x, code, 0.33, 0.6, 0.8, 300e-6, 0.0, 0.0, 1e-12)
    assert sndr == pytest.approx(10 * np.log10(0.045 / 9e-8), abs=1e-6)
    doubled = measure.expected_sndr_db(0.3, x, code, 0.33, 0.6, 0.8, 600e-6, 0.0, 0.0, 1e-12)
    assert sndr - doubled == pytest.approx(6.02, abs=0.01)


def test_expected_sndr_weights_residue_and_amplifier_noise():
    # at f = 0 in window 0 only ra counts, with all of A: n_x = n_ra / (k G) and n_A / G
    x = np.array([-0.33])
    code = np.array([0])
    residue = measure.expected_sndr_db(0.3, x, code, 0.33, 0.5, 0.5, 0.0, 0.0, 100e-6, 1e-12)
    assert residue == pytest.approx(10 * np.log10(0.045 / (400e-6) ** 2), abs=1e-6)
    amplifier = measure.expected_sndr_db(0.3, x, code, 0.33, 0.5, 0.5, 0.0, 100e-6, 0.0, 1e-12)
    assert amplifier == pytest.approx(10 * np.log10(0.045 / (200e-6) ** 2), abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.expected_sndr_db(0.3, x, code, 0.33, -0.5, 0.5, 0.0, 0.0, 0.0, 1e-12)


# parameters

def write_parameters(folder, change):
    params = json.loads(STAND_IN.read_text())
    change(params)
    path = folder / "model_params.json"
    path.write_text(json.dumps(params))
    return path


def test_stand_in_parameters_load():
    params = model.load_parameters(STAND_IN)
    stage = model.stage_parameters(params)
    assert stage["A1"] == pytest.approx(0.58454)
    assert stage["TAU_A_NS"] == pytest.approx(0.30612)
    assert stage["HOLD_NOISE"] == pytest.approx(51.3e-6)
    assert model.stage_parameters(params, noise=False)["AMP_NOISE_A"] == 0.0
    assert model.v_off(params) == pytest.approx(0.35233)


@pytest.mark.parametrize("change", [
    lambda p: p.pop("k_array"),
    lambda p: p.pop("tau_ps"),
    lambda p: p["amp_a"].pop("a3"),
    lambda p: p.update(hold_in_uv="51 uV"),
    lambda p: p.update(tau_ps=float("nan")),
    lambda p: p.update(cmp_offset_mv=[0.0, 0.0]),
    lambda p: p["amp_b"].update(a0=0.2),
    lambda p: p.update(k_array=-0.7),
])
def test_bad_parameters_fail(tmp_path, change):
    with pytest.raises(measure.MeasureError):
        model.load_parameters(write_parameters(tmp_path, change))


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.load_parameters(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "amp_a": ')
    with pytest.raises(measure.MeasureError):
        model.load_parameters(garbled)


def test_tau_per_amplifier(tmp_path):
    def change(params):
        del params["tau_ps"]
        params["tau_a_ps"], params["tau_b_ps"] = 300.0, 320.0
    stage = model.stage_parameters(model.load_parameters(write_parameters(tmp_path, change)))
    assert (stage["TAU_A_NS"], stage["TAU_B_NS"]) == pytest.approx((0.3, 0.32))


# model output

def test_garbled_model_output_fails(tmp_path):
    path = tmp_path / "conversions.txt"
    path.write_text("conversion x code ra rb\n0 0.1 3 0.2 -0.1\n1 0.1 three 0.2 -0.1\n")
    with pytest.raises(measure.MeasureError):
        model.read_conversions(path)
    path.write_text("conversion x code ra rb\n0 0.1 3 0.2 -0.1\n")
    with pytest.raises(measure.MeasureError):
        model.read_conversions(path, count=2)
    path.write_text("0 0.1 3 0.2 -0.1\n")
    with pytest.raises(measure.MeasureError):
        model.read_conversions(path)
    with pytest.raises(measure.MeasureError):
        model.read_conversions(tmp_path / "none.txt")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.shutil, "which", lambda name: None)
    with pytest.raises(measure.MeasureError):
        model.run_model(tmp_path, "none", model.stage_parameters(model.synthetic_parameters()), mode="levels",
                        count=32)


def test_unknown_bench_mode_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.run_model(tmp_path, "bad", model.stage_parameters(model.synthetic_parameters()), mode="ramp",
                        count=4)


# the model's own checks, each shown to fail on a wrong case

@pytest.fixture(scope="module")
def checks(tmp_path_factory):
    return model.model_tests(tmp_path_factory.mktemp("model_tests"))


def test_model_checks_pass(checks):
    assert checks["linear_err_uv"] <= 0.01
    assert checks["hd3_err_pct"] <= 2
    assert checks["enob_err_bits"] <= 0.1


def test_linear_check_catches_a_gain_twice_as_large(tmp_path):
    params = model.synthetic_parameters()
    params["amp_b"]["a1"] *= 2
    figures, _, _ = model.level_figures(params, tmp_path, ramp_lead=True)
    assert figures["interp_err_mv"] * 1e3 > 100


def test_linear_check_catches_a_swapped_offset(tmp_path):
    params = model.synthetic_parameters()
    params["amp_b"]["a0"] = -params["amp_b"]["a0"]
    try:
        figures, _, _ = model.level_figures(params, tmp_path, ramp_lead=True)
        error_uv = figures["interp_err_mv"] * 1e3
    except measure.MeasureError:
        error_uv = math.inf
    assert error_uv > 100


def test_hd3_check_catches_wrong_expectations(checks):
    assert model.relative_error_pct(checks["hd3"], 2 * checks["hd3_expected"]) > 2
    assert model.relative_error_pct(checks["hd3"], -checks["hd3_expected"]) > 2


def test_hd3_check_catches_a_swapped_cubic(tmp_path, checks):
    params = model.synthetic_parameters(cubic=-model.TEST_CUBIC)
    _, _, _, x_hat = model.sine_figures(params, tmp_path, "cubic", repeats=1, noise=False, step=None)
    assert model.relative_error_pct(measure.hd3_signed(x_hat, model.CYCLES), checks["hd3_expected"]) > 2


def test_enob_check_catches_wrong_expectations(checks, tmp_path):
    # closed form with twice the noise, and with the sign of 1.76 dB swapped
    params = model.synthetic_parameters(noise=model.TEST_NOISE_UV)
    x, code, _, _ = model.run_model(tmp_path, "noise", model.stage_parameters(params), mode="sine", count=4096,
                                    cycles=31 * 64, samples=4096)
    doubled = {name: 2e-6 * value for name, value in model.TEST_NOISE_UV.items()}
    sndr = measure.expected_sndr_db(model.AMPLITUDE, x, code, model.TEST_V_OFF, model.TEST_GAIN, model.TEST_K,
                                    doubled["hold_in_uv"], doubled["amp_active_out_uv"], doubled["residue_ktc_uv"],
                                    model.STEP)
    assert abs(checks["enob_bits"] - measure.enob(sndr)) > 0.1
    swapped = (measure.enob(sndr) * 6.02 + 1.76 + 1.76) / 6.02
    assert abs(checks["enob_bits"] - swapped) > 0.1


def test_enob_check_catches_noise_injected_twice(tmp_path, checks):
    doubled = {name: 2 * value for name, value in model.TEST_NOISE_UV.items()}
    figures, _, _, _ = model.sine_figures(model.synthetic_parameters(noise=doubled), tmp_path, "noise", seed=7)
    assert abs(figures["enob_bits"] - checks["enob_expected_bits"]) > 0.1


# model behaviour

def test_comparator_offset_inside_the_redundancy_changes_nothing(tmp_path):
    params = model.synthetic_parameters()
    clean, _, _ = model.level_figures(params, tmp_path, "clean", ramp_lead=True)
    params["cmp_offset_mv"] = [30.0, -30.0, 30.0]
    shifted, code, _ = model.level_figures(params, tmp_path, "shifted", ramp_lead=True)
    assert shifted["window_misses"] == 0
    assert shifted["interp_err_mv"] == pytest.approx(clean["interp_err_mv"], abs=1e-9)


def test_comparator_offset_past_the_redundancy_misses_windows(tmp_path):
    params = model.synthetic_parameters()
    # the 2:2 comparator sees G x, so 120 mV of weighted input moves its threshold by about 200 mV
    params["cmp_offset_mv"] = [0.0, 120.0, 0.0]
    figures, _, _ = model.level_figures(params, tmp_path, ramp_lead=True)
    assert figures["window_misses"] > 0


def test_core_deck_writes_out_its_parts(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt talbit_core a b\nC1 xca_dtopp 0 1f\n.ends talbit_core\n")
    deck = model.core_deck(tmp_path, header, netlist).read_text()
    assert ".include ../" not in deck and "../circuits" not in deck
    assert f".include {header}" in deck and f".include {netlist}" in deck
    # the parts that the deck's body includes in turn are there too, clocks and decoder among them
    assert "Vck_cmp ck_cmp_source" in deck and "d_cosim" in deck and "Vt0 t0 0" in deck
    assert "v(xcore.xca_dtopp)=0.88" in deck and "v(xcore.xca.dtopn)=0.88" in deck
    assert "$ROOT" not in deck and str(model.ROOT) in deck
    assert deck.count(".end\n") == 1 and deck.rstrip().endswith(".end")
    assert (tmp_path / ".spiceinit").is_file()


def test_core_deck_with_a_missing_part_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/core.sp").write_text("title\n.include nothere.inc\n.end\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("\n")
    netlist.write_text("\n")
    with pytest.raises(measure.MeasureError, match="nothere.inc"):
        model.core_deck(tmp_path, header, netlist)


def test_missing_parameter_script_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(measure.MeasureError):
        model.parameter_script(tmp_path)


def test_agree_without_a_corner_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(measure.MeasureError):
        model.transistor_levels(tmp_path)


def test_stage_parameters_reach_the_model_instance(tmp_path):
    written = model.stage_defparams({"A1": 0.5, "SEED": 7})
    assert "defparam talbit_stage_bench.stage.A1 = 0.5;" in written
    assert "defparam talbit_stage_bench.stage.SEED = 7;" in written
    # a gain twice as large doubles the model's residues
    params = model.synthetic_parameters()
    _, _, ra, _ = model.run_model(tmp_path, "single", model.stage_parameters(params, noise=False), mode="levels",
                                  count=32)
    params["amp_a"]["a1"] *= 2
    params["amp_b"]["a1"] *= 2
    params["amp_a"]["a0"] *= 2
    params["amp_b"]["a0"] *= 2
    _, _, doubled, _ = model.run_model(tmp_path, "double", model.stage_parameters(params, noise=False),
                                       mode="levels", count=32)
    assert np.allclose(doubled, 2 * ra, rtol=1e-3, atol=1e-6)
