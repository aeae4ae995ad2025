#!/usr/bin/env python3
"""Logic bench of the Talbit decoder: the self-checking bench and the reset test in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COMPARATORS = ROOT / "model/talbit_comparators.sv"
CHECK = ROOT / "benches/logic/decoder_check.sv"
RESET = ROOT / "benches/logic/decoder_reset.sv"

# conversions of the self-checking bench, and samples of the reset test, that a whole run reaches
CHECKED = 8164
SAMPLES = 20103


class LogicError(Exception):
    pass


def simulate(bench, decoder, folder, timeout=300):
    """Compiles one bench with the comparators and the decoder, runs it, and returns what it printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    for source in (bench, COMPARATORS, decoder):
        if not Path(source).is_file():
            raise LogicError(f"{source} is missing")
    binary = Path(folder) / (Path(bench).stem + ".vvp")
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(COMPARATORS), str(decoder)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise LogicError(f"iverilog failed on {Path(bench).name}:\n{built.stderr.strip()}")
    try:
        ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{Path(bench).name} did not finish in {timeout} s") from None
    if ran.returncode != 0:
        raise LogicError(f"vvp failed on {Path(bench).name}:\n{ran.stderr.strip()}")
    return ran.stdout


def counts(printed, names):
    """The 'name = N' lines of a bench; each name exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\d+)$", printed, re.MULTILINE)
        if len(values) != 1:
            raise LogicError(f"the bench printed {len(values)} lines '{name} = N', not one")
        found[name] = int(values[0])
    return found


def logic_figures(decoder, folder):
    check = simulate(CHECK, decoder, folder)
    checked = counts(check, ["checked", "failures"])
    if checked["checked"] != CHECKED:
        raise LogicError(f"the bench checked {checked['checked']} conversions, not {CHECKED}")
    reset = simulate(RESET, decoder, folder)
    sampled = counts(reset, ["samples", "unknown_outputs"])
    if sampled["samples"] != SAMPLES:
        raise LogicError(f"the reset test took {sampled['samples']} samples, not {SAMPLES}")
    notes = [line for line in (check + reset).splitlines() if line.startswith(("fail:", "unknown:"))]
    return {"failures": checked["failures"], "unknown_outputs": sampled["unknown_outputs"]}, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--decoder", default=str(ROOT / "rtl/talbit_decoder.sv"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/logic")))
    args = parser.parse_args(argv)
    Path(args.folder).mkdir(parents=True, exist_ok=True)
    try:
        figures, notes = logic_figures(args.decoder, args.folder)
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in notes:
        print(f"note: {line}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
