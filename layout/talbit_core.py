# Talbit core layout from the kit's PCells: amplifiers A and B and their two interpolating arrays
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from talbit_rows import Canvas, Row, read_netlist, flatten, nm, picture, spines, value  # noqa: E402

OUTPUT = "build/layout/talbit_core.gds"
NETLISTS = ["circuits/talbit_core.spice", "circuits/talbit_amp.spice", "circuits/talbit_cdac.spice"]
INPUTS = ["inp", "inn"]     # amplifier inputs, taken down to buses under both amplifiers
MIM_AREA_UM2 = 5625         # the kit's largest MIM
RESISTOR_PIECE_UM = 50      # longest straight resistor piece
M4_PITCH = 1000


def free_x(used, low, high, step=M4_PITCH, near=None):
    """The x nearest `near` (default low) between low and high, on a 500 nm offset grid, that keeps
    a Metal4 pitch from every used x."""
    near = low if near is None else near
    first = (low // step) * step + step // 2
    candidates = sorted(range(first, high, step), key=lambda x: (abs(x - near), x))
    for x in candidates:
        if all(abs(x - u) >= step for u in used):
            used.append(x)
            return x
    raise RuntimeError("no free Metal4 position")


def m4_line(canvas, cell, x, y1, y2):
    canvas.box(cell, "m4", x - 130, min(y1, y2) - 150, x + 130, max(y1, y2) + 150)


# ---- amplifier ------------------------------------------------------------------------------------

def amplifier(canvas, subckts):
    """One amplifier in three rows; its inner edge, towards the other amplifier, is on the right.

    Row 1 holds the input pair and the small transistors, so the input stubs can drop straight to the
    buses underneath. The wide tails are cut into groups of fingers and spread over rows 2 and 3 in
    common-centroid order.
    """
    devices = flatten(subckts, "talbit_amp")
    by_name = {device.short: device for device in devices}
    cell = canvas.new_cell("talbit_amp")

    # loads and degeneration interdigitated as parallel slices, A B A B
    interleaved = {}
    for first, second in (("XRp", "XRn"), ("XRs1", "XRs2")):
        if first not in by_name or second not in by_name:
            continue
        halves_a = by_name.pop(first).split_parallel(2)
        halves_b = by_name.pop(second).split_parallel(2)
        interleaved[first] = [halves_a[0], halves_b[0], halves_a[1], halves_b[1]]
    rest = list(by_name.values())

    # MIMs above the kit's largest area become squares in parallel
    caps = []
    for device in [d for d in rest if d.kind == "cmim"]:
        side = nm(value(device.params["w"])) / 1000
        count = 1
        while (side / count) ** 2 > MIM_AREA_UM2:
            count += 1
        caps += device.split_square(count) if count > 1 else [device]
    # long resistors as pieces in series, so no row grows taller than the longest load
    resistors = []
    for device in [d for d in rest if d.kind == "rppd"]:
        length = nm(value(device.params["l"])) / 1000
        count = 1
        while length / count > RESISTOR_PIECE_UM or nm(value(device.params["l"])) % count:
            count += 1
        resistors += device.split_series(count) if count > 1 else [device]
    transistors = [d for d in rest if d.kind in ("nmos", "pmos")]

    # wide transistors in groups of at most 30 fingers, A B B A over two rows
    wide = [d for d in transistors if int(d.params.get("ng", "1")) > 30]
    narrow = [d for d in transistors if d not in wide]
    groups = []
    for device in wide:
        fingers = int(device.params.get("ng", "1"))
        counts = [k for k in range(2, fingers + 1) if fingers % k == 0 and fingers // k <= 30]
        counts.sort(key=lambda k: (k % 2, k))
        groups.append(device.split_fingers(counts[0]))
    second, third = [], []
    for index in range(0, len(groups), 2):
        a = groups[index]
        b = groups[index + 1] if index + 1 < len(groups) else []
        half = len(a) // 2
        for k in range(half):
            pair = [a[k], b[k]] if k % 2 == 0 else [b[k], a[k]]
            second += [d for d in pair if d]
        for k in range(half, len(a)):
            pair = [b[k], a[k]] if k % 2 == 0 else [a[k], b[k]]
            third += [d for d in pair if d]

    # pair first, the reference after it
    pair = [d for d in narrow if set(d.nets[1:2]) & set(INPUTS)]
    narrow = pair + [d for d in narrow if d not in pair]
    uppers = [interleaved.get("XRs1", []), interleaved.get("XRp", []), []]

    def width(device):
        return nm(value(device.params["w"])) + (3500 if device.kind == "cmim" else 2500)

    for device in caps + resistors:
        min(uppers, key=lambda u: sum(width(d) for d in u)).append(device)
    plans = list(zip([narrow, second, third], uppers))
    rows = []
    for lower, upper in plans:
        if not lower and not upper:
            continue
        row = Row(canvas, cell, x0=0, y0=0)
        row.upper([d for d in upper if d.kind != "nmos"], well=any(d.kind == "pmos" for d in upper))
        row.lower(lower, well=False)
        rows.append(row)
    assert all(set(INPUTS).isdisjoint(row.nets()) for row in rows[1:]), "inputs only in the first row"

    # nets between rows run on spines at the inner edge, ports reach the edge beyond them
    ports = subckts["talbit_amp"][0]
    right = max(row.right for row in rows)
    count = {}
    for row in rows:
        for net in row.nets():
            count[net] = count.get(net, 0) + 1
    internal = sorted(n for n, k in count.items() if k > 1)
    spine_x = {net: right + 1000 + k * M4_PITCH for k, net in enumerate(internal)}
    edge = right + 1000 + len(internal) * M4_PITCH + 1000
    stubs = {}
    used = []
    for net in INPUTS:
        low, high = rows[0].span(net)
        stubs[net] = free_x(used, low + 600, rows[0].right)
    y = 0
    for row in rows:
        reach = {}
        for net in row.nets():
            if net in stubs:
                reach[net] = [stubs[net]]
            elif net in ports:
                reach[net] = [edge]
            elif net in spine_x:
                reach[net] = [spine_x[net]]
        row.y0 = y
        row.finish(reach, quiet=["outp", "outn", "inp", "inn"])
        y = row.top + 500
    spines(canvas, cell, spine_x, rows)
    return cell, rows, edge, stubs, y


# ---- interpolating array --------------------------------------------------------------------------

def array(canvas, subckts):
    """One array: rows of switch logic, a jog region, then the caps. Inner edge on the right."""
    devices = flatten(subckts, "talbit_cdac")
    ports = subckts["talbit_cdac"][0]
    cell = canvas.new_cell("talbit_cdac")
    caps = [d for d in devices if d.kind == "cmim"]
    mos = [d for d in devices if d.kind in ("nmos", "pmos")]
    assert len(caps) + len(mos) == len(devices), "array holds only MOS and MIM"

    groups = {}
    for device in mos:
        groups.setdefault(device.group, []).append(device)
    units = [f"XU{k}" for k in range(8)] + [f"XD{k}" for k in range(4)]
    misc = [g for g in groups if g not in units]
    plan = [units[0:3], units[3:6], units[6:9], units[9:12], misc]

    # rows, placed in x first
    rows = []
    for names in plan:
        members = [d for g in names for d in groups[g]]
        row = Row(canvas, cell, x0=0, y0=0)
        row.upper([d for d in members if d.kind == "pmos"], well=True)
        row.lower([d for d in members if d.kind == "nmos"], well=False)
        rows.append(row)
    right = max(row.right for row in rows)

    # which nets leave a row, and how
    bottoms = {d.nets[1]: d for d in caps}
    tops = {d.nets[0] for d in caps}
    count = {}
    for row in rows:
        for net in row.nets():
            count[net] = count.get(net, 0) + 1
    outer = [n for n in ports if n.startswith("sel")]
    external = [n for n in ports if n not in outer and n not in tops]
    internal = sorted(n for n, k in count.items()
                      if k > 1 and n not in external and n not in tops and n not in bottoms)
    spine_x = {net: right + 1000 + k * M4_PITCH for k, net in enumerate(internal)}
    edge = right + 1000 + len(internal) * M4_PITCH + 1000

    # capacitors: twelve columns Dp Dp P N N P P N N P Dn Dn, two rows of units inside a ring of dummies
    # Unit k takes a P and the next N column of one pair; units 2j and 2j+1 sit on opposite sides of the
    # middle, so every pair of consecutive units has its centroid there. Each unit touches one ring dummy.
    kinds = ["Dp", "Dp", "P", "N", "N", "P", "P", "N", "N", "P", "Dn", "Dn"]
    pairs = [(2, 3), (5, 4), (6, 7), (9, 8)]
    places = {0: (0, 0), 1: (3, 1), 2: (1, 1), 3: (2, 0), 4: (2, 1), 5: (1, 0), 6: (3, 0), 7: (0, 1)}
    grid = {}
    for unit, (pair, r) in places.items():
        grid[(pairs[pair][0], r)] = (f"XU{unit}", "XCp")
        grid[(pairs[pair][1], r)] = (f"XU{unit}", "XCn")
    for k in range(4):
        grid[(k // 2, k % 2)] = (f"XD{k}", "XCp")
        grid[(11 - k // 2, k % 2)] = (f"XD{k}", "XCn")
    sizes = {(d.params["w"], d.params["l"]) for d in caps}
    assert len(sizes) == 1 and len(set(sizes.pop())) == 1, "unit capacitors must be equal squares"
    size = nm(value(caps[0].params["w"]))
    pitch = -(-(size + 1950) // 500) * 500
    xa = min(6000, edge - 1500 - (11 * pitch + size + 600))
    descender = xa - 4500
    link = descender - 3000      # outp rises here and crosses to the P bar on TopMetal1
    used = []
    targets = {}      # net -> (x, cap row or None, kind)
    lookup = {(d.name.split(".")[0], d.short): d for d in caps}
    assert len(grid) == len(caps) == 24, "24 unit capacitors"
    column_net = {}
    for (c, r), key in grid.items():
        xc = xa + c * pitch
        # The strap runs down the middle of its column and the two bottom-plate lines sit either side of
        # it, well inside the plate, so both see the same strap. A unit has both its lines on the same
        # side, and in this column order that gives every unit exactly one line facing a column of the
        # other top net. Dummy columns keep their lines away from the unit columns and the outer paths.
        offsets = {0: (1000, 1900), 1: (-1900, -1000), 10: (1000, 1900), 11: (-1000, -1900)}
        x = xc + size // 2 + offsets.get(c, (-1900, 1900))[r]
        used.append(x)
        targets[lookup[key].nets[1]] = (x, r, "plate")
        column_net[c] = lookup[key].nets[0]
    for c in (0, 11):
        x = xa + c * pitch + size // 2
        used.append(x)
        targets[column_net[c]] = (x, None, "bar")
    targets[column_net[2]] = (link, None, "link")
    targets[column_net[3]] = (descender, None, "descender")
    used += [x + dx for x in (link, descender) for dx in (-2000, -1000, 0, 1000, 2000)]

    # stubs from logic tracks: top-plate nets rise straight to their bars, bottom plates jog over
    # Both array top-plate nets rise on the outer side, and every bottom-plate stub lies beyond the
    # top-plate switches, so no stub crosses an outp or outn track and no jog crosses a riser.
    switches = 0
    for side in ("upper", "lower"):
        placed = [entry for entry in rows[-1].instances if entry[0] == side]
        for device, (_, pcell, x) in zip(rows[-1].sides[side], placed):
            if {"outp", "outn"} & set(device.nets[:3]):
                switches = max(switches, x + pcell.bbox().right + 1000)
    stubs = {}
    for row in rows:
        for net in sorted(row.nets()):
            if net in targets and targets[net][2] != "plate":
                stubs[net] = targets[net][0]
            elif net in targets:
                low, high = row.span(net)
                stubs[net] = free_x(used, switches + 1500, edge - 1500, near=(low + high) // 2)

    # outp and outn tracks over the same span
    top_span = [x for net in ("outp", "outn") for x in rows[-1].span(net) + (stubs[net],)]

    # finish rows bottom to top
    y = 0
    for index, row in enumerate(rows):
        reach = {}
        for net in row.nets():
            if net in external:
                reach[net] = [edge]
            elif net in outer:
                reach[net] = [-2000]
            elif net in spine_x:
                reach[net] = [spine_x[net]]
            elif net in stubs:
                reach[net] = [stubs[net]]
            if net in ("outp", "outn"):
                reach[net] = [min(top_span), max(top_span)]
        row.y0 = y
        # vss on to the outp riser's shields
        if row is rows[-1]:
            reach["vss"] = reach.get("vss", []) + [link - 1000]
        # A and B outputs interleaved, so a track's nearest neighbour mostly moves the same way;
        # the order turns round from row to row, for balance
        quiet = ["oap", "obp", "oan", "obn"] if index % 2 == 0 else ["obn", "oan", "obp", "oap"]
        quiet += ["vrest", "vcm", "rest_gate", "connect", "cktop", "cktopb", "topholdb"]
        # quiet nets met only by the upper (PMOS) row take the tracks next to it
        sides = {}
        for side, port in row.ports:
            sides.setdefault(port.net, set()).add(side)
        top = [n for n in quiet if sides.get(n) == {"upper"}]
        row.finish(reach, quiet=quiet, top=top)
        y = row.top + 500

    # internal spines
    spines(canvas, cell, spine_x, rows)

    # jog region: one Metal5 line a net
    jog_base = y + 1500
    order = sorted((n for n in stubs if targets[n][2] == "plate"), key=lambda n: (targets[n][0], n))
    jog_y = {net: jog_base + k * 1000 for k, net in enumerate(order)}
    ya = jog_base + len(order) * 1000 + 10500
    ring_top = ya + 3 * pitch + size

    # a vss line on Metal5 between the jogs and the top-plate paths
    axis = xa + (11 * pitch + size) // 2
    canvas.box(cell, "m5", descender - 1500, ya - 10930, 2 * axis - descender + 1500, ya - 10670)
    for row in rows:
        for net in row.nets():
            if net not in stubs:
                continue
            xs, xt = stubs[net], targets[net][0]
            track = row.track_y[net]
            canvas.square(cell, "via3", xs, track, 190)
            x, r, kind = targets[net]
            if kind == "plate":
                yj = jog_y[net]
                m4_line(canvas, cell, xs, track, yj)
                canvas.square(cell, "via4", xs, yj, 190)
                canvas.square(cell, "via4", xt, yj, 190)
                canvas.box(cell, "m5", min(xs, xt) - 150, yj - 130, max(xs, xt) + 150, yj + 130)
            else:
                yj = track
            if kind == "plate":
                # lines of both cap rows run on to the far row, past the same plates and gaps
                end = ya + (r + 1) * pitch - 300
                m4_line(canvas, cell, xt, yj, ya + 2 * pitch - 300)
                canvas.square(cell, "via4", xt, end, 190)
            else:
                end = {"bar": ya - 4600, "descender": ya - 5200, "link": ya - 8900}[kind]
                m4_line(canvas, cell, xt, yj, end)
                # vss lines beside the outp and outn risers; the descender's inner one goes on up beside
                # the dummy column, away from the TopMetal1 bar
                shields = {"link": [(xt - 1000, ya - 11000), (xt + 1000, ya - 11000)],
                           "descender": [(xt - 1000, end), (xt + 2000, ring_top)]}.get(kind, [])
                for x, high in shields:
                    m4_line(canvas, cell, x, row.track_y["vss"], high)
                    canvas.square(cell, "via3", x, row.track_y["vss"], 190)
                    if kind == "descender":
                        canvas.square(cell, "via4", x, ya - 10800, 190)
                canvas.square(cell, "via4", xt, end, 190)
                canvas.square(cell, "m5", xt, end, 620)
                canvas.square(cell, "topvia1", xt, end, 420)

    # units in rows 1 and 2, a ring of dummies in rows 0 and 3
    # A ring dummy has its plates joined through a TopVia1 just outside the MIM, so LVS drops it, and takes
    # the net of the strap over it. Every unit thus has the same strap over it and its own top net beside it.
    pcell = canvas.pcell("cmim", {"w": caps[0].params["w"], "l": caps[0].params["l"]})
    for c in range(12):
        xc = xa + c * pitch
        for r in range(4):
            cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(xc, ya + r * pitch)))
        for r, outward in ((0, -1), (3, 1)):
            y = ya + r * pitch
            rim = y if outward < 0 else y + size
            via = rim + outward * 1100
            middle = xc + size // 2
            canvas.box(cell, "m5", middle - 625, rim + outward * 600, middle + 625, rim + outward * 1700)
            canvas.square(cell, "topvia1", middle, via, 420)
            canvas.box(cell, "tm1", middle - 820, y + size // 2, middle + 820, via + outward * 820)
        low = ya - 5600 if kinds[c] != "N" else ya - 1920
        high = ring_top + 5600 if kinds[c] == "N" else ring_top + 1920
        canvas.box(cell, "tm1", xc + size // 2 - 900, low, xc + size // 2 + 900, high)

    # bars: P, Dp and Dn below the ring, N above it and down the outer side
    # the P bar spans its columns in full, so every unit's two lines pass under it
    for first, last, margin in ((0, 1, 900), (2, 9, size // 2), (10, 11, 900)):
        canvas.box(cell, "tm1", xa + first * pitch + size // 2 - margin, ya - 5600,
                   xa + last * pitch + size // 2 + margin, ya - 3600)
    # The outp and outn paths on the outer side have dead-end mirror images on the inner side, so each top
    # plate couples to dtopp and dtopn alike. The dummy top plates move with the window, in opposite
    # directions.
    def mirrored(layer, x1, y1, x2, y2):
        canvas.box(cell, layer, x1, y1, x2, y2)
        canvas.box(cell, layer, 2 * axis - x1, y1, 2 * axis - x2, y2)

    middle = xa + 2 * pitch + size // 2
    mirrored("tm1", descender - 1000, ring_top + 3600, axis, ring_top + 5600)
    mirrored("tm1", descender - 1000, ya - 6000, descender + 1000, ring_top + 5600)
    mirrored("tm1", link - 850, ya - 9800, middle + 850, ya - 8000)
    mirrored("tm1", middle - 850, ya - 9800, middle + 850, ya - 5600)
    m4_line(canvas, cell, 2 * axis - descender - 2000, ya - 10800, ring_top)
    canvas.square(cell, "via4", 2 * axis - descender - 2000, ya - 10800, 190)

    # dummy-top plates under both ends of the N bar
    # Only the P columns stand beside the dummy columns, and outp couples 2.6 fF more to the dummy tops than
    # outn does. The dummy tops follow the window, and that excess turns the outputs' common mode into residue
    # error. These plates, joined to the corner dummies, give outn the same coupling. Their length sets the
    # balance.
    corner = xa + size // 2
    mirrored("m5", descender - 500, ring_top + 3600, descender + 13300, ring_top + 5600)
    mirrored("m5", corner - 250, ring_top + 1700, corner + 250, ring_top + 3800)

    # vss under the inner end of the crossing, so outp carries as much wiring as outn again
    canvas.box(cell, "m5", 2 * axis - descender - 5000, ya - 10930, 2 * axis - link + 500, ya - 8000)
    plates = {"outp": (link, ya - 8900), "outn": (descender, ya - 5200)}
    return cell, rows, edge, external, plates


# ---- clock block and core -------------------------------------------------------------------------

def clocks(canvas, subckts, name):
    """A block shared by both arrays, as one row centred on the mirror axis."""
    devices = flatten(subckts, name)
    assert all(d.kind in ("nmos", "pmos") for d in devices), f"{name}: transistors only"
    cell = canvas.new_cell(name)
    row = Row(canvas, cell, x0=0, y0=0)
    row.upper([d for d in devices if d.kind == "pmos"], well=True)
    row.lower([d for d in devices if d.kind == "nmos"], well=False)
    return cell, row


# supplies stand between the quiet levels, the clocks and the amplifier outputs
CENTRE = 11000
SPINE_PITCH = 1500
SPINE_ORDER = ["vcm", "vrest", "vdd", "rest_gate", "connect", "cktop", "cktopb", "topholdb", "ck_top", "ck_bot", "vss",
               "oap", "oan", "obn", "obp"]


def main():
    subckts = read_netlist(NETLISTS)
    core_ports, core_instances = subckts["talbit_core"]
    canvas = Canvas("talbit_core")
    top = canvas.top

    # which block each instance is, and its port to net map
    blocks = {}
    for instance, nets, model, params in core_instances:
        blocks.setdefault(model, []).append((instance, dict(zip(subckts[model][0], nets))))
    for model in blocks:
        blocks[model].sort()
    amps = blocks.pop("talbit_amp")
    arrays = blocks.pop("talbit_cdac")
    assert len(amps) == 2 and len(arrays) == 2 and len(blocks) <= 1, "two amplifiers, two arrays, one shared block"

    amp_cell, amp_rows, amp_edge, amp_stubs, amp_top = amplifier(canvas, subckts)
    cdac_cell, cdac_rows, cdac_edge, cdac_external, cdac_plates = array(canvas, subckts)

    # nets met by more than one block, or by more than one row of an array, run on spines along the axis,
    # except the amplifier inputs
    users = {}
    for instance, ports in amps + arrays + [b for bs in blocks.values() for b in bs]:
        for port, net in ports.items():
            users.setdefault(net, set()).add(instance)
    for instance, ports in arrays:
        for port in cdac_external:
            rows = [k for k, row in enumerate(cdac_rows) if port in row.track_y or port in row.nets()]
            users.setdefault(ports[port], set()).update(f"{instance}.{k}" for k in rows)
    inputs = {ports[p] for _, ports in amps for p in INPUTS}
    shared = [n for n, u in users.items() if len(u) > 1 and n not in inputs]
    order = [n for n in SPINE_ORDER if n in shared] + sorted(n for n in shared if n not in SPINE_ORDER)
    spine_x = {net: -CENTRE + 1500 + k * SPINE_PITCH for k, net in enumerate(order)}
    assert spine_x[order[-1]] < CENTRE - 1000, "spines overflow the centre channel"
    for port in subckts["talbit_amp"][0] + subckts["talbit_cdac"][0]:
        (_, a), (_, b) = (amps if port in subckts["talbit_amp"][0] else arrays)
        if port in a and a[port] != b[port] and a[port] in spine_x and b[port] in spine_x:
            assert spine_x[a[port]] < spine_x[b[port]], f"A and B tracks of {port} would meet"

    spine_span = {}
    buses = {net: -2000 - k * 1000 for k, net in enumerate(sorted(inputs))}
    bus_span = {}

    def to_spine(net, x, y):
        canvas.box(top, "m3", min(x, spine_x[net]) - 150, y - 130, max(x, spine_x[net]) + 150, y + 130)
        canvas.square(top, "via3", spine_x[net], y, 190)
        spine_span.setdefault(net, []).append(y)

    # shared block between the amplifiers and the arrays
    y = amp_top + 3000
    for model, [(instance, ports)] in blocks.items():
        cell, row = clocks(canvas, subckts, model)
        dx = -((row.right // 2) // 1000) * 1000
        reach = {}
        for port, net in ports.items():
            if port in row.nets():
                reach[port] = [spine_x[net] - dx] if net in spine_x else [-1000]
        row.y0 = 0
        row.finish(reach, quiet=["cktop", "cktopb", "topholdb", "rest_gate", "connect"])
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(dx, y)))
        for port, net in ports.items():
            if port not in row.track_y:
                continue
            if net in spine_x:
                canvas.square(top, "via3", spine_x[net], row.track_y[port] + y, 190)
                spine_span.setdefault(net, []).append(row.track_y[port] + y)
            else:
                canvas.label(top, "m3", dx - 1000, row.track_y[port] + y, net)
        y += row.top + 3000
    cdac_y = y

    for (side, (amp, amp_nets), (array_name, array_ports)) in zip("AB", amps, arrays):
        sign = 1 if side == "A" else -1

        def at(x, y, dx, dy):
            return (sign * (x + dx), y + dy)

        def place(cell, edge, dy):
            dx = -edge - CENTRE
            trans = pya.Trans(pya.Trans.R0 if side == "A" else pya.Trans.M90, sign * dx, dy)
            top.insert(pya.CellInstArray(cell.cell_index(), trans))
            return dx

        # amplifier
        dx = place(amp_cell, amp_edge, 0)
        for port, net, track in [(p, n, row.track_y[p]) for row in amp_rows for p, n in amp_nets.items()
                                 if p in row.track_y]:
            x, y = at(amp_edge, track, dx, 0)
            if port in amp_stubs:
                xs, _ = at(amp_stubs[port], 0, dx, 0)
                canvas.square(top, "via3", xs, y, 190)
                canvas.box(top, "m4", xs - 130, buses[net] - 150, xs + 130, y + 150)
                canvas.square(top, "via3", xs, buses[net], 190)
                bus_span.setdefault(net, []).append(xs)
            elif net in spine_x:
                to_spine(net, x, y)
            else:
                canvas.label(top, "m3", x, y, net)

        # array
        dx = place(cdac_cell, cdac_edge, cdac_y)
        for row in cdac_rows:
            for port, y in row.track_y.items():
                net = array_ports.get(port)
                if port in cdac_external:
                    x, y = at(cdac_edge, y, dx, cdac_y)
                    if net in spine_x:
                        to_spine(net, x, y)
                    else:
                        canvas.label(top, "m3", x, y, net)
                elif net is not None and port not in cdac_plates:
                    x, y = at(-2000, y, dx, cdac_y)
                    canvas.label(top, "m3", x, y, net)
        for port, (x, y) in cdac_plates.items():
            x, y = at(x, y, dx, cdac_y)
            canvas.square(top, "tm1", x, y, 1640)
            canvas.label(top, "tm1", x, y, array_ports[port], size=(1000, 1000))

    # ports that nothing inside uses still get a labelled pad, on the outer side of amplifier A
    used_nets = {net for _, ports in amps + arrays + [b for bs in blocks.values() for b in bs]
                 for net in ports.values()}
    for k, net in enumerate(n for n in core_ports if n not in used_nets):
        canvas.label(top, "m3", -amp_edge - CENTRE - 4000, 2000 + k * 1000, net, size=(600, 260))

    # spines and input buses
    for net, ys in spine_span.items():
        x = spine_x[net]
        canvas.box(top, "m4", x - 200, min(ys) - 150, x + 200, max(ys) + 150)
        if net in core_ports:
            canvas.label(top, "m4", x, min(ys), net, size=(260, 400))
    for net, xs in bus_span.items():
        y = buses[net]
        canvas.box(top, "m3", min(xs) - 150, y - 130, max(xs) + 150, y + 130)
        canvas.label(top, "m3", min(xs), y, net)
    canvas.layout.write(OUTPUT)


# klayout -rd png=FILE draws a picture of the built layout instead
if "png" in globals():
    picture(OUTPUT, globals()["png"])
else:
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    main()
