#!/usr/bin/env python3
"""Runs the real-number stage model in Icarus and measures what it converts."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import talbit_measure as measure
from talbit_measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["model/talbit_stage_bench.sv", "model/talbit_stage.sv", "model/talbit_comparators.sv",
           "rtl/talbit_decoder.sv"]
BENCH = "talbit_stage_bench"
STEP = 0.6 / 1024
SAMPLE_RATE = 200e6
CYCLES = 31
SAMPLES = 64
AMPLITUDE = 0.3
REPEATS = 64

# synthetic amplifiers of the model's own tests, near the typical corner
TEST_GAIN = 0.59
TEST_V_OFF = 0.33
TEST_K = 0.75
TEST_TAU_PS = 450.0
TEST_CUBIC = 0.1
TEST_NOISE_UV = {"hold_in_uv": 150.0, "amp_active_out_uv": 150.0, "residue_ktc_uv": 200.0}

NUMBERS = ["temp_c", "vdd", "v_off_a", "v_off_b", "k_array", "hold_in_uv", "amp_active_out_uv", "residue_ktc_uv"]
COEFFICIENTS = ["a0", "a1", "a2", "a3"]

# optional, for A and B apart
SIDES = ["tau_a_ps", "tau_b_ps", "k_a", "k_b", "amp_active_out_a_uv", "amp_active_out_b_uv"]


# parameters

def check_number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"parameter {name} is not a finite number: {value!r}")
    return float(value)


def load_parameters(path):
    """model_params.json, checked for every key the model takes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(params, dict):
        raise MeasureError(f"{path}: not a table of parameters")
    missing = [name for name in NUMBERS + ["corner", "amp_a", "amp_b", "cmp_offset_mv"] if name not in params]
    if "tau_ps" not in params and not {"tau_a_ps", "tau_b_ps"} <= params.keys():
        missing.append("tau_ps")
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    for name in NUMBERS:
        check_number(name, params[name])
    for amplifier in ("amp_a", "amp_b"):
        if not isinstance(params[amplifier], dict):
            raise MeasureError(f"{path}: {amplifier} is not a table of coefficients")
        for name in COEFFICIENTS:
            if name not in params[amplifier]:
                raise MeasureError(f"{path}: {amplifier} has no {name}")
            check_number(f"{amplifier}.{name}", params[amplifier][name])
    for name in ("cmp_offset_mv", "cmp_hysteresis_mv"):
        if name not in params:
            continue
        if not isinstance(params[name], list) or len(params[name]) != 3:
            raise MeasureError(f"{path}: {name} must hold a value for each of the three comparators")
        for index, value in enumerate(params[name]):
            check_number(f"{name}[{index}]", value)
    for name in SIDES:
        if name in params:
            check_number(name, params[name])
    for name in ("tau_ps", "tau_a_ps", "tau_b_ps", "k_array", "k_a", "k_b"):
        if name in params and not params[name] > 0:
            raise MeasureError(f"{path}: {name} must be positive")
    if not params["amp_a"]["a1"] > 0 or not params["amp_b"]["a1"] > 0:
        raise MeasureError(f"{path}: the amplifiers' gains must be positive")
    # A crosses zero below x = 0 and B above it, so A - B is positive across the range
    if not params["amp_a"]["a0"] > 0 > params["amp_b"]["a0"]:
        raise MeasureError(f"{path}: amp_a must have a positive a0 and amp_b a negative one")
    return params


def v_off(params):
    return (params["v_off_a"] + params["v_off_b"]) / 2


def per_side(params, name_a, name_b, common):
    """A value given for each side, or one for both."""
    if name_a in params and name_b in params:
        return params[name_a], params[name_b]
    return params[common], params[common]


def taus_ps(params):
    return per_side(params, "tau_a_ps", "tau_b_ps", "tau_ps")


def stage_parameters(params, noise=True, seed=1):
    """The stage's SystemVerilog parameters from the JSON parameters."""
    tau_a, tau_b = taus_ps(params)
    k_a, k_b = per_side(params, "k_a", "k_b", "k_array")
    noise_a, noise_b = per_side(params, "amp_active_out_a_uv", "amp_active_out_b_uv", "amp_active_out_uv")
    scale = 1e-6 if noise else 0.0
    values = {f"A{i}": params["amp_a"][f"a{i}"] for i in range(4)}
    values.update({f"B{i}": params["amp_b"][f"a{i}"] for i in range(4)})
    values.update({
        "TAU_A_NS": tau_a * 1e-3,
        "TAU_B_NS": tau_b * 1e-3,
        "K_A": k_a,
        "K_B": k_b,
        "HOLD_NOISE": params["hold_in_uv"] * scale,
        "AMP_NOISE_A": noise_a * scale,
        "AMP_NOISE_B": noise_b * scale,
        "RESIDUE_NOISE": params["residue_ktc_uv"] * scale,
        "SEED": int(seed),
    })
    for index, offset in enumerate(params["cmp_offset_mv"]):
        values[f"CMP_OFFSET_{index}"] = offset * 1e-3
    for index, hysteresis in enumerate(params.get("cmp_hysteresis_mv", [0.0, 0.0, 0.0])):
        values[f"CMP_HYSTERESIS_{index}"] = hysteresis * 1e-3
    return values


def printed_parameters(params):
    """The parameters as name = number lines."""
    lines = []
    for amplifier in ("amp_a", "amp_b"):
        lines += [f"{amplifier}_{name} = {params[amplifier][name]:.6g}" for name in COEFFICIENTS]
    stage = stage_parameters(params)
    lines += [f"{name} = {params[name]:.6g}" for name in ["v_off_a", "v_off_b", "hold_in_uv", "residue_ktc_uv"]]
    lines += [f"tau_a_ps = {stage['TAU_A_NS'] * 1e3:.6g}", f"tau_b_ps = {stage['TAU_B_NS'] * 1e3:.6g}",
              f"k_a = {stage['K_A']:.6g}", f"k_b = {stage['K_B']:.6g}",
              f"amp_active_out_a_uv = {stage['AMP_NOISE_A'] * 1e6:.6g}",
              f"amp_active_out_b_uv = {stage['AMP_NOISE_B'] * 1e6:.6g}"]
    lines += [f"cmp_offset_{index}_mv = {stage[f'CMP_OFFSET_{index}'] * 1e3:.6g}" for index in range(3)]
    lines += [f"cmp_hysteresis_{index}_mv = {stage[f'CMP_HYSTERESIS_{index}'] * 1e3:.6g}" for index in range(3)]
    return lines


def synthetic_parameters(gain=TEST_GAIN, offset=TEST_V_OFF, cubic=0.0, k=TEST_K, tau_ps=TEST_TAU_PS, noise=None):
    """Matched amplifiers a1 (x + V_OFF) + a3 (x^3 + V_OFF^3), with B the mirror image of A."""
    a3 = cubic * gain
    a0 = gain * offset + a3 * offset ** 3
    noise = noise or {}
    return {
        "corner": "test", "temp_c": 27.0, "vdd": 1.2,
        "amp_a": {"a0": a0, "a1": gain, "a2": 0.0, "a3": a3},
        "amp_b": {"a0": -a0, "a1": gain, "a2": 0.0, "a3": a3},
        "v_off_a": offset, "v_off_b": offset, "tau_ps": tau_ps, "k_array": k,
        "hold_in_uv": noise.get("hold_in_uv", 0.0),
        "amp_active_out_uv": noise.get("amp_active_out_uv", 0.0),
        "residue_ktc_uv": noise.get("residue_ktc_uv", 0.0),
        "cmp_offset_mv": [0.0, 0.0, 0.0],
    }


# running the model

def verilog_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        return str(int(value))
    return repr(float(value))


def stage_defparams(stage):
    """The stage model's parameters as a module of defparams for the bench's instance."""
    lines = ["// Written by scripts/talbit_model.py for one model run", "module talbit_stage_parameters;"]
    lines += [f"    defparam {BENCH}.stage.{key} = {verilog_value(value)};" for key, value in sorted(stage.items())]
    return "\n".join(lines + ["endmodule", ""])


def run_model(folder, name, stage, **bench):
    """Compiles and runs the model bench; returns x, code, ra and rb of each counted conversion."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise MeasureError("Icarus Verilog (iverilog, vvp) is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{name}.txt"
    if output.exists():
        output.unlink()
    values = {key.upper(): value for key, value in bench.items()}
    values["OUTPUT"] = output.name
    overrides = [f"-P{BENCH}.{key}={verilog_value(value)}" for key, value in sorted(values.items())]
    parameters = folder / f"{name}_parameters.sv"
    parameters.write_text(stage_defparams(stage))
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + overrides
                              + [str(ROOT / source) for source in SOURCES] + [str(parameters)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", binary.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "error" in ran.stdout.lower():
        raise MeasureError(f"the model run {name} failed: {(ran.stdout + ran.stderr).strip()[-400:]}")
    return read_conversions(output, bench.get("count"))


def read_conversions(path, count=None):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["conversion", "x", "code", "ra", "rb"]:
        raise MeasureError(f"{path}: no header line")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != 5 or (count is not None and len(data) != count):
        raise MeasureError(f"{path}: {len(data)} conversions, not the {count} asked for")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    if not np.array_equal(data[:, 0], np.arange(len(data))):
        raise MeasureError(f"{path}: conversions are missing or out of order")
    return data[:, 1], data[:, 2].astype(int), data[:, 3], data[:, 4]


# figures

def sine_figures(params, folder, name="sine", cycles=CYCLES, repeats=REPEATS, noise=True, step=STEP, seed=1,
                 amplitude=AMPLITUDE, time_step_ns=0.05):
    """A coherent sine, cycles in 64 samples repeated, through the model and the ideal back end."""
    count = SAMPLES * repeats
    x, code, ra, rb = run_model(folder, name, stage_parameters(params, noise, seed), mode="sine", count=count,
                                cycles=cycles * repeats, samples=count, amplitude=amplitude,
                                step_ns=time_step_ns)
    f = measure.interpolate(ra, rb)
    x_hat = measure.reconstruct(code, f, v_off(params), step)
    signal_bin = cycles * repeats
    figures = {
        "sndr_db": measure.sndr_db(x_hat, signal_bin),
        "sfdr_db": measure.sfdr_db(x_hat, signal_bin),
        "window_misses": measure.window_misses(f),
    }
    figures["enob_bits"] = measure.enob(figures["sndr_db"])
    return figures, x, code, x_hat


def level_figures(params, folder, name="levels", noise=False, ramp_lead=False, count=32, skip=3, seed=1):
    """The 32 held levels of the transistor benches, with no back end, as the stage measurement takes them."""
    x, code, ra, rb = run_model(folder, name, stage_parameters(params, noise, seed), mode="levels", count=count,
                                skip=skip, ramp_lead=int(ramp_lead))
    if not np.allclose(x, measure.levels(count), atol=1e-12):
        raise MeasureError("the model's levels are not those of the transistor benches")
    f = measure.interpolate(ra, rb)
    x_hat = measure.reconstruct(code, f, v_off(params))
    return {"interp_err_mv": measure.best_fit_error(x, x_hat) * 1e3,
            "window_misses": measure.window_misses(f)}, code, x_hat


def relative_error_pct(measured, expected):
    if expected == 0:
        raise MeasureError("the expected value is zero, so a relative error has no meaning")
    return 100 * abs(measured - expected) / abs(expected)


def model_tests(folder):
    """The model's own checks on synthetic amplifiers: linear, pure cubic and injected noise."""
    linear, _, _ = level_figures(synthetic_parameters(), folder, "linear", ramp_lead=True)

    # pure cubic, sign and size of the third harmonic
    cubic = synthetic_parameters(cubic=TEST_CUBIC)
    _, _, _, x_hat = sine_figures(cubic, folder, "cubic", repeats=1, noise=False, step=None)
    a1, a3 = cubic["amp_a"]["a1"], cubic["amp_a"]["a3"]
    hd3_expected = a3 * AMPLITUDE ** 2 / (4 * a1)
    hd3 = measure.hd3_signed(x_hat, CYCLES)

    # injected noise against its closed form
    noisy = synthetic_parameters(noise=TEST_NOISE_UV)
    figures, x, code, _ = sine_figures(noisy, folder, "noise", seed=7)
    expected_sndr = measure.expected_sndr_db(AMPLITUDE, x, code, TEST_V_OFF, TEST_GAIN, TEST_K,
                                             TEST_NOISE_UV["hold_in_uv"] * 1e-6,
                                             TEST_NOISE_UV["amp_active_out_uv"] * 1e-6,
                                             TEST_NOISE_UV["residue_ktc_uv"] * 1e-6, STEP)
    return {
        "linear_err_uv": linear["interp_err_mv"] * 1e3,
        "hd3": hd3,
        "hd3_expected": hd3_expected,
        "hd3_err_pct": relative_error_pct(hd3, hd3_expected),
        "enob_bits": figures["enob_bits"],
        "enob_expected_bits": measure.enob(expected_sndr),
        "enob_err_bits": abs(figures["enob_bits"] - measure.enob(expected_sndr)),
    }


# block runs and the transistors

def parameter_script(folder):
    """Runs the block simulations of this corner; they write model_params.json in the run folder."""
    script = ROOT / "scripts/model_params.py"
    if not script.is_file():
        raise MeasureError(f"{script.relative_to(ROOT)} is missing, so there are no block runs to take parameters from")
    command = [sys.executable, str(script), "--folder", str(Path(folder).resolve())]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (Path(folder) / "model_params.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"the parameter script failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return Path(folder) / "model_params.json"


def spiceinit(folder):
    """ngspice's start-up file for the kit's compact models, one thread."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    osdi = kit / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
    return kit


def core_deck(folder, header, netlist):
    """benches/core.sp with its parts written out and the cells of this corner.

    The deck's own includes of circuits/ give way to the header and netlist, and its parts under benches/ are
    written into the deck, with the project's root in place of $ROOT, which signoff fills in for a deck. An inner
    net of the core is renamed as in the extracted netlist (xca.dtopp is xca_dtopp there).
    """
    folder = Path(folder)
    kit = spiceinit(folder)
    netlist_text = Path(netlist).read_text()

    def rename(match):
        flat = match[2].replace(".", "_")
        inner = flat if re.search(rf"\b{re.escape(flat)}\b", netlist_text) else match[2]
        return f"v({match[1]}.{inner})"

    def body(lines, seen):
        out = []
        for line in lines:
            include = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
            if include:
                part = include[1]
                if part.startswith("../circuits/"):
                    continue
                source = ROOT / "benches" / part
                if not source.is_file():
                    raise MeasureError(f"the core deck includes {part}, which is missing")
                if source in seen:
                    raise MeasureError(f"the core deck includes {part} within itself")
                text = source.read_text().replace("$ROOT", str(ROOT))
                out += body(text.splitlines(), seen | {source})
            elif re.match(r"\.param\s+vdd\s*=", line, re.IGNORECASE):
                continue
            elif line.lower().startswith(".ic"):
                out.append(re.sub(r"v\((xcore)\.([\w.]+)\)", rename, line))
            elif line.lower().strip() == ".end":
                continue
            else:
                out.append(line)
        return out

    lines = (ROOT / "benches/core.sp").read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}",
            f".include {kit / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}"]
    deck += body(lines[1:], frozenset()) + [".end"]
    path = folder / "core_agree.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def transistor_levels(folder):
    """The core deck at this corner and the stage measurement of its 32 levels."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set, so the core has no corner")
    if not (ROOT / "build/decoder/talbit_decoder.so").is_file():
        raise MeasureError("build/decoder/talbit_decoder.so is missing (make decoder)")
    deck = core_deck(folder, header, netlist)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / "core_agree.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on the core deck: {(result.stdout + result.stderr).strip()[-400:]}")
    figures, code, _ = measure.stage_figures(Path(folder) / "stage.txt", measure.WARM_UP, 32, 0)
    return figures, code


# commands

def parameters_for(args, folder):
    return load_parameters(args.params if args.params else parameter_script(folder))


def command_model(args, folder):
    params = parameters_for(args, folder)
    for line in printed_parameters(params):
        print(line)
    figures, _, _, _ = sine_figures(params, folder, seed=args.seed)
    levels, _, _ = level_figures(params, folder)
    print(f"note: model at corner {params['corner']}, {SAMPLES * REPEATS} conversions of a "
          f"{CYCLES / SAMPLES * SAMPLE_RATE / 1e6:g} MHz sine with noise, ideal back end of {STEP * 1e3:.3f} mV")
    figures["levels_interp_err_mv"] = levels["interp_err_mv"]
    return figures


def command_agree(args, folder):
    params = parameters_for(args, folder)
    for line in printed_parameters(params):
        print(line)
    transistors, transistor_code = transistor_levels(folder)
    model, model_code, _ = level_figures(params, folder)
    sine, _, _, _ = sine_figures(params, folder, "sine_64", repeats=1, noise=False, step=None)
    # The model's x_hat does not depend on the window for held levels, so differing codes change nothing
    # in the model's error, but the transistors' error can move with them.
    for level in np.nonzero(np.asarray(transistor_code) != np.asarray(model_code))[0]:
        print(f"note: level {level} has code {model_code[level]} in the model and {transistor_code[level]} "
              "in the transistor bench")
    print("note: interpolation errors over the 32 levels, transistors (core extracted) and model without noise")
    return {
        "interp_err_mv": transistors["interp_err_mv"],
        "model_interp_err_mv": model["interp_err_mv"],
        "agreement_mv": abs(transistors["interp_err_mv"] - model["interp_err_mv"]),
        "model_sine_sndr_db": sine["sndr_db"],
        "model_sine_sfdr_db": sine["sfdr_db"],
        "window_misses": transistors["window_misses"],
        "model_window_misses": model["window_misses"],
    }


def command_tests(args, folder):
    print("note: model alone, synthetic amplifiers (G 0.59, V_OFF 0.33 V, k 0.75, tau 450 ps)")
    return model_tests(folder)


def command_enob(args, folder):
    params = parameters_for(args, folder)
    rows = []
    for cycles in range(1, SAMPLES // 2, 2):
        figures, _, _, _ = sine_figures(params, folder, f"enob_{cycles}", cycles=cycles, repeats=args.repeats,
                                        seed=args.seed)
        frequency = cycles / SAMPLES * SAMPLE_RATE / 1e6
        rows.append((frequency, figures["sndr_db"], figures["enob_bits"]))
        print(f"note: {frequency:8.3f} MHz  SNDR {figures['sndr_db']:6.2f} dB  ENOB {figures['enob_bits']:5.2f} bits")
    if args.note:
        write_enob_note(Path(args.note), params, rows, args)
    return {"enob_min_bits": min(row[2] for row in rows), "enob_max_bits": max(row[2] for row in rows)}


def write_enob_note(path, params, rows, args):
    source = params.get("source", f"the block runs of `scripts/model_params.py` at {params['corner']} "
                                  f"(core {params.get('core', 'as the run gave it')})")
    lines = [
        "# Stage model: ENOB over the first Nyquist zone",
        "",
        "Generated by `make enob` (`scripts/talbit_model.py enob`), so edit the script rather than this file.",
        f"The figures come from the model, with the parameters of {source}, in {args.run}.",
        f"Each point is a {AMPLITUDE} V sine, an odd number of cycles in 64 samples repeated {args.repeats} times at",
        f"200 MS/s, with noise seed {args.seed} and an ideal back end of {STEP * 1e3:.3f} mV steps. With",
        f"{SAMPLES * args.repeats} conversions a point, the noise alone moves each SNDR by about 0.1 dB.",
        "",
        "| input (MHz) | SNDR (dB) | ENOB (bits) |",
        "|---|---|---|",
    ]
    lines += [f"| {frequency:.3f} | {sndr:.2f} | {bits:.2f} |" for frequency, sndr, bits in rows]
    path.write_text("\n".join(lines) + "\n")


COMMANDS = {"model": command_model, "agree": command_agree, "tests": command_tests, "enob": command_enob}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--params", help="a model_params.json to use in place of the block runs")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--repeats", type=int, default=32, help="repeats of 64 samples in the ENOB sweep")
    parser.add_argument("--note", help="file for the ENOB sweep's table")
    parser.add_argument("--run", default="a run of make enob", help="the run that the ENOB note names")
    args = parser.parse_args(argv)
    try:
        figures = COMMANDS[args.command](args, Path(args.folder))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
