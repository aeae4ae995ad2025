#!/usr/bin/env python3
"""Datasheet plots from the run folders of one sign-off run."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

import talbit_measure as measure

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]


def level_errors(stage_file, skip=measure.WARM_UP, level_count=32, sine_count=64):
    """Input levels and their x_hat error after the best-fit line, in mV."""
    _, code, f = measure.stage_figures(stage_file, skip, level_count, sine_count)
    x = measure.levels(level_count)
    x_hat = measure.reconstruct(code, f)[:level_count]
    gain, offset = np.polyfit(x, x_hat, 1)
    return x, (x_hat - (gain * x + offset)) / gain * 1e3


def sine_spectrum(stage_file, skip=measure.WARM_UP, level_count=32, sine_count=64):
    """Spectrum of the stage's x_hat over the sine, in dB below the tone, DC left out."""
    _, code, f = measure.stage_figures(stage_file, skip, level_count, sine_count)
    x_hat = measure.reconstruct(code, f)[level_count:]
    power = np.abs(np.fft.rfft(x_hat - x_hat.mean())) ** 2
    tone = power[1:].max()
    bins = np.arange(1, len(power))
    return bins / sine_count * 200.0, 10 * np.log10(power[1:] / tone)


def row_values(values_csv, row):
    """Figure of a row at each corner, from the run's values.csv."""
    path = Path(values_csv)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    found = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            if entry.get("row") == row:
                found[entry["where"]] = float(entry["value"])
    if not found:
        raise measure.MeasureError(f"{path} has no row {row}")
    return found


def corner_files(spec, bench, name):
    files = {corner: Path(spec) / bench / corner / name for corner in CORNERS}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise measure.MeasureError("missing: " + ", ".join(missing))
    return files


def plot_all(spec, out, run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)
    caption = f"{run_name}, core extracted"

    # interpolation error over the levels
    # The axis spans about twice the limit; a level beyond it is drawn at the edge and labelled with its value.
    span = 1.2
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, path in corner_files(spec, "stage", "stage.txt").items():
        x, error = level_errors(path)
        shown = np.clip(error, -span, span)
        line, = axes.plot(x * 1e3, shown, marker="o", markersize=3, label=corner)
        for level_x, value in zip(x, error):
            if abs(value) > span:
                axes.annotate(f"{corner}: {value:+.2f} mV", (level_x * 1e3, np.sign(value) * span), fontsize=7,
                              color=line.get_color(), xytext=(-90, -12 * np.sign(value)),
                              textcoords="offset points", arrowprops={"arrowstyle": "->", "color": line.get_color()})
    axes.set_ylim(-span * 1.05, span * 1.05)
    axes.axhline(0.59, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-0.59, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("held input x (mV)")
    axes.set_ylabel("error after best fit (mV)")
    axes.set_title(f"Interpolation error over the 32 levels ({caption})", fontsize=9)
    axes.legend(fontsize=7, ncol=5)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "interp_error.png")
    plt.close(figure)

    # stage sine spectrum at typical
    frequency, level = sine_spectrum(corner_files(spec, "stage", "stage.txt")["tt"])
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.stem(frequency, level, bottom=-120, basefmt=" ")
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dB below the tone")
    axes.set_title(f"Stage x_hat, 96.875 MHz sine, 64 samples, tt ({caption})", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "stage_spectrum.png")
    plt.close(figure)

    # T/H SFDR over the corners
    sfdr = row_values(Path(spec) / "values.csv", "th_sfdr")
    missing = [corner for corner in CORNERS if corner not in sfdr]
    if missing:
        raise measure.MeasureError(f"th_sfdr has no value at {', '.join(missing)}")
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.bar(CORNERS, [sfdr[corner] for corner in CORNERS], color="tab:blue")
    axes.axhline(60, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylabel("SFDR (dB)")
    axes.set_title(f"T/H SFDR at 96.875 MHz ({run_name}, schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "th_sfdr.png")
    plt.close(figure)

    # start-up at typical, each output averaged over the clock period as the start-up figures are
    names = ["ck_trk"] + measure.BIAS_OUTPUTS + ["gate_drive"]
    time, columns = measure.read_vectors(corner_files(spec, "startup", "startup.txt")["tt"], names)
    swing = columns["ck_trk"].max()
    holds = measure.falling_edges(time, columns["ck_trk"], swing / 2)
    holds = holds[holds > 100e-12]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    for name in ["vcm", "vrest"]:
        grid, averaged = measure.period_average(time, columns[name])
        upper.plot(grid * 1e9, averaged, linewidth=0.9, label=name)
    upper.plot(holds * 1e9, measure.sample(time, columns["gate_drive"], holds - 100e-12), linewidth=0.9,
               label="switch gate over input, before each hold")
    upper.set_ylabel("V")
    upper.legend(fontsize=7)
    for name in ["ibias_a", "ibias_b"]:
        grid, averaged = measure.period_average(time, np.abs(columns[name]))
        lower.plot(grid * 1e9, averaged * 1e6, linewidth=0.9, label=name)
    lower.set_ylabel("bias current (uA)")
    lower.set_xlabel("time (ns), supply ramp 0 to 1000 ns")
    lower.legend(fontsize=7)
    upper.set_title(f"Start-up from power-up at tt ({run_name}, schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "startup.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a sign-off run (build/signoff/talbit/spec)")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--run", required=True, help="the run the plots name, such as 'CI run of commit abc1234'")
    args = parser.parse_args(argv)
    try:
        plot_all(args.spec, args.out, args.run)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
