#!/usr/bin/env python3
"""Write the equal parallel fingers of an extracted netlist as one device with m.

Magic writes every gate finger of a drawn transistor as a device of its own: the core's 455 transistors come out as
1,331 devices, and the stage took about 2.6 times its schematic's simulation time. Fingers with the same model, nets
and parameters (width, length, junction areas and perimeters) are copies in parallel; this writes each such set once
with m = the number of copies, which the kit's model multiplies exactly (the same currents and capacitances).

What changes and what does not:
- Every net, every capacitor and every other line is kept as it is, in the same order; only transistor lines merge.
- A finger whose source and drain are written the other way round joins with its areas and perimeters swapped.
- Outer fingers, whose junctions differ, stay apart from inner ones.
- Mismatch: the kit draws delvto and factuo with a sigma of 1/sqrt(m w l), so one draw for m copies has the sigma of
  their average, as before. Its width and length draws (4 and 2 nm) count once for the set instead of once a finger,
  as they do for a multi-finger device of the schematic.

Usage: merge_fingers.py IN OUT
"""

import re
import sys

MOS = re.compile(r"^(sg13_lv_nmos|sg13_lv_pmos|sg13_hv_nmos|sg13_hv_pmos)$")


def parse_value(text):
    """A SPICE number with an optional scale suffix (f p n u m k meg g)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale[match.group(2)]


def parse_device(line):
    """(name, nets, model, params) of a transistor line, or None for any other line."""
    tokens = line.split()
    if len(tokens) < 6 or not tokens[0][0] in "xX" or not MOS.match(tokens[5].lower()):
        return None
    params = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise ValueError(f"transistor with a bare parameter: {line.strip()}")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"transistor without {key}: {line.strip()}")
    return tokens[0], tokens[1:5], tokens[5], params


def merge_lines(lines):
    """The lines with each set of equal parallel fingers written once, with m, at its first finger's place."""
    out, groups = [], {}
    for line in lines:
        if line.startswith("+"):
            raise ValueError("continuation lines are not read; the extractor writes none")
        device = parse_device(line)
        if device is None:
            if line.lower().startswith(".ends"):
                groups = {}
            out.append(line)
            continue
        name, (d, g, s, b), model, params = device
        if "m" in params:
            raise ValueError(f"transistor with m: {line.strip()}")
        if s < d:
            # the same finger written the other way round
            d, s = s, d
            for x, y in (("ad", "as"), ("pd", "ps")):
                params[x], params[y] = params.get(y, "0"), params.get(x, "0")
        key = (model.lower(), d, g, s, b) + tuple(sorted((k, parse_value(v)) for k, v in params.items()))
        group = groups.get(key)
        if group is None:
            group = {"name": name, "nets": (d, g, s, b), "model": model, "params": params, "m": 0}
            groups[key] = group
            out.append(group)
        group["m"] += 1
    return [item if isinstance(item, str) else write_device(item) for item in out]


def write_device(group):
    params = dict(group["params"])
    if group["m"] > 1:
        params["m"] = str(group["m"])
    text = " ".join(f"{k}={v}" for k, v in params.items())
    return f"{group['name']} {' '.join(group['nets'])} {group['model']} {text}\n"


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    with open(argv[1]) as handle:
        lines = handle.readlines()
    merged = merge_lines(lines)
    before = sum(parse_device(line) is not None for line in lines)
    after = sum(parse_device(line) is not None for line in merged)
    if before == 0:
        sys.exit(f"merge_fingers: no transistor in {argv[1]}")
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[2]}: written by scripts/merge_fingers.py from {argv[1]}; {before} fingers, "
                     f"{after} devices\n")
        handle.writelines(merged)
    print(f"merge_fingers: {before} fingers into {after} devices")


if __name__ == "__main__":
    main(sys.argv)
