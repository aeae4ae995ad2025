# Talbit bias generator layout from the kit's PCells: rows of devices beside a column of resistors and Metal4 spines
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from talbit_rows import Canvas, Row, read_netlist, flatten, nm, picture, spines, value  # noqa: E402

OUTPUT = "build/layout/talbit_bias.gds"
NETLIST = "circuits/talbit_bias.spice"
M4_PITCH = 1000
TAIL_GROUPS = 4       # each tail reference in groups of 17 fingers

# nets whose neighbours should move little
QUIET = ["vcm", "vrest", "cm_sense", "rest_sense", "cm_drive", "rest_drive", "cm_gate", "rest_gate", "gp", "nref",
         "ibias_a", "ibias_b"]


def main():
    subckts = read_netlist([NETLIST])
    ports = subckts["talbit_bias"][0]
    devices = {d.short: d for d in flatten(subckts, "talbit_bias")}
    canvas = Canvas("talbit_bias")
    cell = canvas.top

    def take(*names):
        return [devices.pop(name) for name in names]

    # tail references in common centroid, A B B A over B A A B
    tail_a = devices.pop("XMVTA").split_fingers(TAIL_GROUPS)
    tail_b = devices.pop("XMVTB").split_fingers(TAIL_GROUPS)
    tails_upper = [tail_a[0], tail_b[0], tail_b[1], tail_a[1]]
    tails_lower = [tail_b[2], tail_a[2], tail_a[3], tail_b[3]]

    # buffer devices nearest the spines, the gp mirrors together next to the tails
    mirrors = take("XMRP", "XMCP", "XMNP", "XMV3", "XMV4", "XMCT", "XMVU")
    # the nref mirrors together, then the reference and its start-up
    sinks = take("XMRI", "XMCI", "XMRS", "XMCK", "XMND", "XMCB", "XMV1", "XMV2", "XMCN", "XMVD", "XMVK")

    # level shifts and sense devices, each in a well on its own body net
    rest_shift, rest_sense = take("XMRD"), take("XMRE")
    cm_shift, cm_sense = take("XMCD"), take("XMCE", "XMCF")

    # resistors whole, in a column beside the transistor rows, with the 1 pF caps after them; the other caps
    # above the channel
    resistors = take("XRV", "XRRE", "XRRF", "XRRZ", "XRCA", "XRCB", "XRCF", "XRCZ")
    small_caps = take("XCCZ", "XCRZ")
    caps = take("XCCM", "XCRE", "XCCF", "XCRF")
    assert not devices, f"devices not placed: {sorted(devices)}"

    passives = Row(canvas, cell, x0=0, y0=0)
    passives.lower(resistors + small_caps, well=False)
    passives.upper(caps, well=False)
    # the column ends where the first 1 pF cap's margin begins
    column = passives.instances[len(resistors)][2] - 1200
    x0 = (column // 1000 + 2) * 1000

    rows = []

    def row(lower, upper, gap, lower_body=None, upper_body=None):
        new = Row(canvas, cell, x0=x0, y0=0)
        new.lower(lower, well=any(d.kind == "pmos" for d in lower), body=lower_body)
        new.upper(upper, well=any(d.kind == "pmos" for d in upper), body=upper_body)
        rows.append((new, gap))

    # gap above each row: wells of one net need NW.b and NBL.b, of two nets NW.b1 and NBL.c
    row(sinks, mirrors, 2000)
    row(tails_lower, tails_upper, 3500)
    row(rest_sense, rest_shift, 3500, lower_body="vrest", upper_body="rest_top")
    row(cm_sense, cm_shift, 2000, lower_body="vcm", upper_body="cm_top")

    # Every net met by two rows, and every port, runs on a spine left of the resistor column, ports outermost.
    # The transistor rows' tracks cross the column on Metal3, which keeps the buffer nets short.
    count = {}
    for r in [passives] + [r for r, _ in rows]:
        for net in r.nets():
            count[net] = count.get(net, 0) + 1
    shared = sorted(n for n, k in count.items() if k > 1 and n not in ports) + [n for n in ports if n in count]
    spine_x = {net: -1000 - k * M4_PITCH for k, net in enumerate(shared)}

    def finish(r, y):
        reach = {net: [spine_x[net]] for net in r.nets() if net in spine_x}
        r.y0 = y
        r.finish(reach, quiet=[n for n in QUIET if n in r.nets()])

    y = 0
    for r, gap in rows:
        finish(r, y)
        y = r.top + gap

    # the passive row's channel just clears the transistor rows under its 1 pF caps
    depth = max(nm(value(d.params["w"])) for d in small_caps) + 700
    finish(passives, max(0, y + depth - passives.extent["lower"][1] - 2300))
    rows = [passives] + [r for r, _ in rows]
    # at least 0.6 um long, for the Metal4 area rule on a net with one track
    spines(canvas, cell, spine_x, rows, end=300)

    # port labels on the spines
    for net in ports:
        ys = [r.track_y[net] for r in rows if net in r.track_y]
        canvas.label(cell, "m4", spine_x[net], min(ys), net, size=(260, 400))
    canvas.layout.write(OUTPUT)


# klayout -rd png=FILE draws a picture of the built layout instead
if "png" in globals():
    picture(OUTPUT, globals()["png"], size=(900, 850))
else:
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    main()
