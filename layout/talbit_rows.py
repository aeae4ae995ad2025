# Netlist reading, PCells and rows of devices around a channel of tracks, for the Talbit core and bias layouts
import os
import re

import pya

SLOT = 1000          # jumper pitch in one row; the other row sits half a pitch off
TRACK = 500          # channel track pitch
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["via1", "via2", "via3", "via4"]
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def nm(metres):
    return int(round(metres * 1e9))


# ---- netlist --------------------------------------------------------------------------------------

class Device:
    def __init__(self, name, model, nets, params):
        self.name = name
        self.model = model
        self.nets = nets
        self.params = params
        self.kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd",
                     "cap_cmim": "cmim"}[model]

    @property
    def short(self):
        return self.name.split(".")[-1]

    @property
    def group(self):
        return self.name.split(".")[0]

    def split_parallel(self, count):
        """Equal slices side by side, which keep the resistance, head contacts included."""
        width = nm(value(self.params["w"]))
        assert width % count == 0
        return [Device(f"{self.name}.{k}", self.model, list(self.nets), dict(self.params, w=f"{width // count}n"))
                for k in range(count)]

    def split_fingers(self, count):
        """Equal groups of fingers in parallel, which LVS merges back into one device."""
        fingers = int(self.params.get("ng", "1"))
        width = nm(value(self.params["w"]))
        assert fingers % count == 0 and width % count == 0
        params = {k: v for k, v in self.params.items() if k not in ("as", "ad", "ps", "pd")}
        return [Device(f"{self.name}.{k}", self.model, list(self.nets),
                       dict(params, w=f"{width // count}n", ng=str(fingers // count))) for k in range(count)]

    def split_square(self, count):
        """A MIM as count x count equal squares in parallel, for the kit's largest MIM area."""
        side = nm(value(self.params["w"]))
        assert side == nm(value(self.params["l"])) and side % count == 0
        piece = f"{side // count}n"
        return [Device(f"{self.name}.{k}", self.model, list(self.nets), dict(self.params, w=piece, l=piece))
                for k in range(count * count)]

    def split_series(self, count):
        """Equal pieces in series, which LVS merges back into the drawn resistor."""
        pieces = []
        length = nm(value(self.params["l"]))
        assert length % count == 0
        ends = [self.nets[0]] + [f"{self.name}.mid{k}" for k in range(1, count)] + [self.nets[1]]
        for k in range(count):
            params = dict(self.params, l=f"{length // count}n")
            pieces.append(Device(f"{self.name}.{k}", self.model, [ends[k], ends[k + 1], self.nets[2]],
                                 params))
        return pieces


def read_netlist(paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in open(path):
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = (words[2:], [])
                subckts[words[1]] = current
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                nets = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                current[1].append((words[0], nets[:-1], nets[-1], params))
            elif current is not None and head.startswith("cw_"):
                continue     # estimated wiring, which the extracted netlist replaces
            elif current is not None and not head.startswith("."):
                raise ValueError(f"{path}: element not drawn: {line.strip()}")
    return subckts


def flatten(subckts, name, netmap=None, prefix=""):
    ports, instances = subckts[name]
    netmap = netmap if netmap is not None else {p: p for p in ports}
    devices = []
    for instance, nets, model, params in instances:
        mapped = [netmap.get(n, prefix + n) for n in nets]
        if model in subckts:
            inner = dict(zip(subckts[model][0], mapped))
            devices += flatten(subckts, model, inner, prefix + instance + ".")
        else:
            devices.append(Device(prefix + instance, model, mapped, params))
    return devices


# ---- drawing --------------------------------------------------------------------------------------

class Canvas:
    def __init__(self, top):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.library = pya.Library.library_by_name("SG13_dev")
        assert self.library is not None, "SG13_dev not found: set KLAYOUT_PATH"
        self.top = self.layout.create_cell(top)
        self.index = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
        self.pcells = {}

    def new_cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.index[layer]).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, cell, layer, x, y, size):
        half = size // 2
        self.box(cell, layer, x - half, y - half, x + half, y + half)

    def label(self, cell, metal, x, y, text, size=(400, 260)):
        number = LAYERS[metal][0]
        box = pya.Box(x - size[0] // 2, y - size[1] // 2, x + size[0] // 2, y + size[1] // 2)
        self.box(cell, metal, box.left, box.bottom, box.right, box.top)
        cell.shapes(self.layout.layer(number, 2)).insert(box)
        cell.shapes(self.layout.layer(number, 25)).insert(pya.Text(text, x, y))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            pid = self.library.layout().pcell_id(name)
            index = self.layout.add_pcell_variant(self.library, pid, params)
            self.pcells[key] = self.layout.cell(index)
        return self.pcells[key]

    def stack(self, cell, x, y, low, high):
        """Vias from metal `low` to metal `high` (indices 1 to 5) with landing pads between."""
        for level in range(low, high):
            self.square(cell, VIAS[level - 1], x, y, 190)
            for metal in (level, level + 1):
                self.square(cell, METALS[metal - 1], x, y, 400)

    def shapes_of(self, pcell, layer):
        return [s.box for s in pcell.shapes(self.index[layer]).each() if s.is_box()]


class Port:
    def __init__(self, net, x, v, via):
        self.net = net
        self.x = x
        self.v = v
        self.via = via        # metal at the port: 1 takes a Via1, 2 is the jumper itself, 5 a via stack


class Row:
    """Two rows of devices facing a channel of Metal3 tracks; Metal2 jumpers join ports to tracks.

    Coordinates inside a row are (x, v), v counted away from the channel. Upper-row jumpers sit on
    x = 0 mod SLOT and lower-row jumpers half a slot off, so jumpers of the two rows never meet.
    """

    def __init__(self, canvas, cell, x0, y0):
        self.canvas = canvas
        self.cell = cell
        self.x0 = x0
        self.y0 = y0
        self.sides = {"upper": [], "lower": []}
        self.ports = []
        self.shapes = []        # (side, layer, x1, v1, x2, v2)
        self.instances = []     # (side, pcell, x)
        self.extent = {"upper": [0, 0], "lower": [0, 0]}
        self.wells = {}
        self.tap_right = {}
        self.tap_high = {}
        self.right = x0

    def slot(self, side, x):
        offset = 0 if side == "upper" else SLOT // 2
        return ((x - offset + SLOT - 1) // SLOT) * SLOT + offset

    def draw(self, side, layer, x1, v1, x2, v2):
        self.shapes.append((side, layer, x1, v1, x2, v2))
        low, high = self.extent[side]
        self.extent[side] = [min(low, v1, v2), max(high, v1, v2)]

    def upper(self, devices, well, body=None):
        self._place("upper", devices, well, body)

    def lower(self, devices, well, body=None):
        self._place("lower", devices, well, body)

    def _place(self, side, devices, well, body=None):
        """Transistors first, next to their tap strip and well; resistors and MIMs after them.

        body names the net of the side's well or substrate tap, by default vdd for PMOS and vss for NMOS.
        """
        self.wells[side] = well
        cursor = self.x0 + SLOT      # first slot holds the tap jumper
        transistors = [d for d in devices if d.kind in ("nmos", "pmos")]
        if transistors:
            # the tap strip's jumper, placed once the strip's height is known
            net = body or ("vdd" if transistors[0].kind == "pmos" else "vss")
            self.ports.append((side, Port(net, self.slot(side, self.x0 + 500), None, 1)))
        for device in transistors:
            cursor = self._mos(side, device, cursor, body) + 300
        self.tap_right[side] = cursor + SLOT
        self.tap_high[side] = self.extent[side][1]
        if transistors and len(transistors) < len(devices):
            cursor += 3000
        for device in devices:
            if device.kind == "rppd":
                cursor = self._resistor(side, device, cursor) + 300
            elif device.kind == "cmim":
                cursor = self._cap(side, device, cursor) + 300
        self.right = max(self.right, cursor + SLOT)
        self.sides[side] = devices

    def _mos(self, side, device, cursor, body=None):
        canvas = self.canvas
        params = {"w": device.params["w"], "l": device.params["l"], "ng": device.params.get("ng", "1")}
        pcell = canvas.pcell(device.kind, params)
        bulk = body or ("vdd" if device.kind == "pmos" else "vss")
        assert device.nets[3] == bulk, f"{device.name}: bulk must be {bulk}"
        drain, gate, source = device.nets[:3]
        active = max(canvas.shapes_of(pcell, "activ"), key=lambda b: b.area())
        height = active.height()
        strips = sorted({(b.left + b.right) // 2 for b in canvas.shapes_of(pcell, "m1")
                         if b.bottom == active.bottom and b.top == active.top})
        fingers = sorted({(b.left, b.right) for b in canvas.shapes_of(pcell, "poly")})

        gate_x = self.slot(side, cursor + 200)
        x = gate_x + 450
        self.instances.append((side, pcell, x))
        strips = [x + s for s in strips]

        # gate bar, contact and pad
        self.draw(side, "poly", gate_x - 150, height + 180, x + fingers[-1][1], height + 480)
        self.draw(side, "cont", gate_x - 80, height + 250, gate_x + 80, height + 410)
        self.draw(side, "m1", gate_x - 200, height + 200, gate_x + 200, height + 460)
        self.ports.append((side, Port(gate, gate_x, height + 330, 1)))

        # drain bus on Metal2 over the active area
        drains = strips[1::2]
        middle = height // 2 // 5 * 5       # on the 5 nm grid for a width such as 2.975 um
        for s in drains:
            self.draw(side, "m1", s - 105, middle - 145, s + 105, middle + 145)
            self.draw(side, "via1", s - 95, middle - 95, s + 95, middle + 95)
        drain_x = self.slot(side, (drains[0] + drains[-1]) // 2 - SLOT // 2)
        self.draw(side, "m2", min(drains[0] - 150, drain_x - 130), middle - 150,
                  max(drains[-1] + 150, drain_x + 130), middle + 150)
        self.ports.append((side, Port(drain, drain_x, middle, 2)))

        # source bus on Metal1 below the device
        sources = strips[0::2]
        source_x = self.slot(side, max(strips[-1] + 350, drain_x + 1))
        for s in sources:
            self.draw(side, "m1", s - 80, -750, s + 80, 0)
        self.draw(side, "m1", sources[0] - 80, -750, source_x + 200, -470)
        self.ports.append((side, Port(source, source_x, -610, 1)))
        return source_x + 200

    def _resistor(self, side, device, cursor):
        canvas = self.canvas
        width = nm(value(device.params["w"]))
        length = nm(value(device.params["l"]))
        assert device.nets[2] == "vss", f"{device.name}: body must be on vss"
        assert device.params.get("b", "0") == "0", f"{device.name}: drawn straight, without bends"
        pcell = canvas.pcell("rppd", {"w": device.params["w"], "l": device.params["l"], "b": "0"})
        a_x = self.slot(side, cursor + 600 + width // 2)
        x = a_x - width // 2
        self.instances.append((side, pcell, x))
        self.draw(side, "m1", x + 20, -430, x + width - 20, -130)
        self.ports.append((side, Port(device.nets[0], a_x, -280, 1)))
        b_x = self.slot(side, x + width + 400)
        self.draw(side, "m1", x + width - 200, length + 130, b_x + 200, length + 430)
        self.ports.append((side, Port(device.nets[1], b_x, length + 280, 1)))
        self.extent[side] = [min(self.extent[side][0], -650), max(self.extent[side][1], length + 650)]
        return b_x + 200

    def _cap(self, side, device, cursor):
        canvas = self.canvas
        size = nm(value(device.params["w"]))
        assert size == nm(value(device.params["l"]))
        pcell = canvas.pcell("cmim", {"w": device.params["w"], "l": device.params["l"]})
        # Some sizes have their TopMetal1 plate reach past the MIM, so the gap grows by that much to keep
        # TM1.b to the strap on the left.
        plate = min(canvas.shapes_of(pcell, "tm1"), key=lambda b: b.left)
        x = cursor + 1200 + max(0, 150 - plate.left)
        self.instances.append((side, pcell, x))
        top, bottom = device.nets[0], device.nets[1]

        # bottom plate from the Metal5 margin
        bottom_x = self.slot(side, x + 200)
        self.ports.append((side, Port(bottom, bottom_x, -300, 5)))

        # top plate out to the right on TopMetal1, down past the Metal5 plate
        top_x = self.slot(side, x + size + 600 + 240 + 310)
        self.draw(side, "tm1", x + size // 2, size // 2 - 820, top_x + 820, size // 2 + 820)
        self.draw(side, "topvia1", top_x - 210, size // 2 - 210, top_x + 210, size // 2 + 210)
        self.draw(side, "m5", top_x - 310, size // 2 - 310, top_x + 310, size // 2 + 310)
        self.ports.append((side, Port(top, top_x, size // 2, 5)))
        self.extent[side] = [min(self.extent[side][0], -700), max(self.extent[side][1], size + 650)]
        return top_x + 820

    def span(self, net):
        xs = [port.x for side, port in self.ports if port.net == net]
        return (min(xs), max(xs)) if xs else None

    def nets(self):
        return {port.net for side, port in self.ports}

    # ---- channel ----

    def finish(self, reach=None, quiet=(), top=()):
        """Assign tracks, then draw. reach maps a net to x positions its track must also cover.

        Quiet nets come first, each with an empty track on either side, which halves their
        coupling to the neighbours. Nets in top are quiet nets that go last instead, next to the
        upper row, so the jumpers of a net whose ports are all in the upper row stay short.
        """
        reach = reach or {}
        spans = {}
        for side, port in self.ports:
            low, high = spans.get(port.net, (port.x, port.x))
            spans[port.net] = (min(low, port.x), max(high, port.x))
        for net, xs in reach.items():
            low, high = spans.get(net, (xs[0], xs[0]))
            spans[net] = (min([low] + list(xs)), max([high] + list(xs)))

        # left-edge packing
        ends = []
        self.track_of = {}
        top = [n for n in top if n in spans]
        for net in [n for n in quiet if n in spans and n not in top]:
            self.track_of[net] = len(ends) + 1
            ends += [float("inf")] * 2
        if ends:
            ends.append(float("inf"))
        for net in sorted(set(spans) - set(self.track_of) - set(top), key=lambda n: (spans[n][0], n)):
            low, high = spans[net]
            for index, end in enumerate(ends):
                if end + 700 < low:
                    ends[index] = high
                    self.track_of[net] = index
                    break
            else:
                self.track_of[net] = len(ends)
                ends.append(high)
        for net in top:
            self.track_of[net] = len(ends) + 1
            ends += [float("inf")] * 2
        if top:
            ends.append(float("inf"))
        self.spans = spans

        # vertical positions
        lower_low, lower_high = self.extent["lower"]
        upper_low, upper_high = self.extent["upper"]
        taps = 1000 + 1000 + 300
        self.lower_base = self.y0 + (lower_high + taps if self.sides["lower"] else 0)
        first = self.lower_base - lower_low + 600
        self.track_y = {net: first + index * TRACK for net, index in self.track_of.items()}
        self.upper_base = first + (len(ends) - 1) * TRACK + 600 - upper_low
        self.top = self.upper_base + (upper_high + taps if self.sides["upper"] else 0)
        self._draw_all()

    def y(self, side, v):
        return self.upper_base + v if side == "upper" else self.lower_base - v

    def _draw_all(self):
        canvas, cell = self.canvas, self.cell
        for side, layer, x1, v1, x2, v2 in self.shapes:
            canvas.box(cell, layer, x1, self.y(side, v1), x2, self.y(side, v2))
        for side, pcell, x in self.instances:
            if side == "upper":
                transform = pya.Trans(pya.Trans.R0, x, self.upper_base)
            else:
                transform = pya.Trans(pya.Trans.M0, x, self.lower_base)
            cell.insert(pya.CellInstArray(pcell.cell_index(), transform))

        # taps and wells
        for side in ("upper", "lower"):
            kinds = {d.kind for d in self.sides[side]}
            if not ({"pmos", "nmos"} & kinds):
                continue
            v_tap = self.tap_high[side] + 1000
            length = self.tap_right[side] - self.x0
            name = "ntap1" if "pmos" in kinds else "ptap1"
            size = 1000 if name == "ntap1" else 780
            tap = canvas.pcell(name, {"w": f"{length}n", "l": f"{size}n"})
            if side == "upper":
                cell.insert(pya.CellInstArray(tap.cell_index(),
                                              pya.Trans(pya.Trans.R0, self.x0, self.y(side, v_tap))))
            else:
                cell.insert(pya.CellInstArray(tap.cell_index(),
                                              pya.Trans(pya.Trans.R0, self.x0, self.y(side, v_tap + size))))
            for s, port in self.ports:
                if s == side and port.v is None:
                    port.v = v_tap + size // 2
            if self.wells.get(side):
                canvas.box(cell, "nwell", self.x0 - 500, self.y(side, -1100),
                           self.tap_right[side] + 500, self.y(side, v_tap + size + 300))

        # jumpers from ports to tracks
        for side, port in self.ports:
            track = self.track_y[port.net]
            end = self.y(side, port.v)
            x = port.x
            if port.via == 1:
                canvas.square(cell, "via1", x, end, 190)
            elif port.via == 5:
                canvas.stack(cell, x, end, 2, 5)
            grow = 150 if end > track else -150
            canvas.box(cell, "m2", x - 130, track - grow, x + 130, end + grow)
            canvas.square(cell, "via2", x, track, 190)

        for net, (low, high) in self.spans.items():
            y = self.track_y[net]
            if high - low < 400:
                low, high = (low + high) // 2 - 200, (low + high) // 2 + 200
            canvas.box(cell, "m3", low - 150, y - 130, high + 150, y + 130)


def spines(canvas, cell, spine_x, rows, end=150):
    """A Metal4 spine a net, landing on that net's track in every row that has one and reaching end past the
    outermost tracks."""
    for net, x in spine_x.items():
        ys = [row.track_y[net] for row in rows if net in row.track_y]
        canvas.box(cell, "m4", x - 130, min(ys) - end, x + 130, max(ys) + end)
        for track in ys:
            canvas.square(cell, "via3", x, track, 190)


def picture(gds, path, size=(1200, 900)):
    """A PNG of a built layout in the kit's layer colours."""
    view = pya.LayoutView()
    view.load_layout(gds, "sg13g2")
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, *size)
