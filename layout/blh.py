# Baseline holder layout from the kit's PCells, written to build/layout/blh.gds

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python/pycell4klayout-api/source/python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

NETLISTS = ["circuits/blh_amp.spice", "circuits/blh_buffer.spice"]
PORTS = ["out", "vbl", "fb", "vdd", "vss", "ibamp", "ibbuf"]
OUTPUT = os.path.join(ROOT, "build/layout/blh.gds")

GAP = 0.7          # between fingers, pSD.b
WELL_GAP = 6.0     # between wells on different nets
TAP_EVERY = 36.0   # P+ run between well taps, LU.a allows 20 to the nearer one
TRACK = 0.7        # Metal2 track pitch
TRUNK = 2.0        # Metal4 trunk pitch
ROW_GAP = 1.5      # from the last track to the next row

LAYERS = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), via1=(19, 0), m2=(10, 0),
              via2=(29, 0), m3=(30, 0), via3=(49, 0), m4=(50, 0), via4=(66, 0), m5=(67, 0),
              topvia1=(125, 0), topmetal1=(126, 0), nwell=(31, 0),
              m2pin=(10, 2), m2text=(10, 25), m4pin=(50, 2), m4text=(50, 25))


# sizes from the netlist

def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_devices():
    devices = {}
    for path in NETLISTS:
        for line in open(os.path.join(ROOT, path)):
            words = line.split(";")[0].split()
            if not words or not words[0].startswith("X") or "cparasitic" in words:
                continue
            params = dict(word.split("=") for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            device = dict(model=nodes.pop(), nodes=nodes, ng=int(params.get("ng", 1)),
                          b=int(params.get("b", 0)))
            device.update({key: number(params[key]) * 1e6 for key in ("w", "l")})
            devices[words[0][1:]] = device
    return devices


DEVICES = read_devices()


def fingers(*names):
    return [name for name in names for _ in range(DEVICES[name]["ng"])]


def mix(major, *minors):
    """Spread the minor devices' fingers evenly through the major device's."""
    many, few = fingers(major), fingers(*minors)
    total = len(many) + len(few)
    slots = [int((index + 0.5) * total / len(few)) for index in range(len(few))]
    return [few[slots.index(slot)] if slot in slots else many.pop() for slot in range(total)]


# floorplan, bottom row first
# "|net" starts a well on that net, "dummy:M" is a dummy finger the size of M.
# Idp's output fingers sit among diode fingers at the end of the row nearest the trunks,
# because every femtofarad on vl slows the follower pole tau1.
outputs = fingers("Midp")
diodes = fingers("Mpd2")
near_vl = diodes[:1] + [finger for output in outputs for finger in (output, "Mpd2")]
far = diodes[len(near_vl) - len(outputs):]
idn = [finger for pair in zip(fingers("Mdn1", "Mdn2", "Mdn3", "Mdn4", "Mdn5", "Mdn6"),
                              fingers("Midn1", "Midn2", "Midn3", "Midn4", "Midn5", "Midn6"))
       for finger in pair]

ROWS = [
    ["Rs", "|vss"] + mix("Mnd1", "Mna"),
    ["|vss"] + idn,
    ["|vss"] + fingers("Mvc", "M3", "M4", "M5", "M6", "Mo", "Mn1", "Mn2", "Mn3"),
    ["|vdd"] + far[:len(far) // 2],
    ["|vdd"] + far[len(far) // 2:],
    ["|vdd"] + fingers("Mb1", "Mb2", "Mb3", "Mb4", "Mb5", "Mb6") + near_vl,
    ["|vdd"] + fingers("Mbias", "Mtail", "Mcb") + mix("Md1", "Mib", "Ma"),
    ["|tail", "dummy:M1a", "M1a", "M2a", "M2b", "M1b", "dummy:M1b", "|vl", "Mp"],
]


# drawing

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("blh")
target = top
layer = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}
pcells = {}


def box(name, x1, y1, x2, y2):
    target.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return pcells[key]


def place(cell, x, y, rotation=0):
    trans = pya.DCplxTrans(1.0, rotation, False, x, y)
    target.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


def shapes_of(cell, name, trans=pya.DCplxTrans()):
    region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu).transformed(trans) for polygon in region.each()),
                  key=lambda item: (item.left, item.bottom))


def microns(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def terminal_stack(x, y):
    """Metal1 to Metal3 at a terminal, where the stub starts."""
    square("m1", x, y, 0.15)
    square("via1", x, y, 0.095)
    box("m2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    square("via2", x, y, 0.095)


def finger(name, x, y, nets):
    """One MOS finger with its gate contact on top; returns its terminals and right edge."""
    device = DEVICES[name]
    kind = "pmos" if "pmos" in device["model"] else "nmos"
    width = device["w"] / device["ng"]
    cell = pcell(kind, w=microns(width), l=microns(device["l"]), ng=1)
    trans = place(cell, x, y)
    left, right = shapes_of(cell, "m1", trans)
    gate = shapes_of(cell, "poly", trans)[0]
    top_y = y + width
    center = gate.center().x
    box("poly", gate.left, top_y, gate.right, top_y + 0.7)
    square("cont", center, top_y + 0.46, 0.08)
    drain, gate_net, source = nets[:3]
    terminals = [(source, left.center().x, top_y - 0.25), (gate_net, center, top_y + 0.46),
                 (drain, right.center().x, top_y - 0.25)]
    return terminals, right.right + 0.07, top_y + 0.71


def tap(kind, net, x, y):
    cell = pcell("ntap1", w="1u", l="0.78u") if kind == "pmos" else pcell("ptap1", w="0.78u", l="0.78u")
    trans = place(cell, x, y)
    metal = shapes_of(cell, "m1", trans)[0]
    return [(net, metal.center().x, metal.center().y)], cell.dbbox().transformed(trans).right, y + 1.05


def resistor(name, x, y):
    """The rppd turned over, its contacts at the row's foot and its body below."""
    device = DEVICES[name]
    cell = pcell("rppd", w=microns(device["w"]), l=microns(device["l"]), b=device["b"])
    turn = pya.DCplxTrans(1.0, 180, False, 0, 0)
    bounds = cell.dbbox().transformed(turn)
    trans = pya.DCplxTrans(1.0, 0, False, x - bounds.left, y + 0.6 - bounds.top) * turn
    target.insert(pya.DCellInstArray(cell.cell_index(), trans))
    ends = shapes_of(cell, "m1", trans)
    terminals = [(net, end.center().x, end.center().y) for net, end in zip(device["nodes"], ends)]
    return terminals, cell.dbbox().transformed(trans).right, y + 0.9


def draw_row(entries, y):
    """Draws a row into a cell of its own, whose terminals are then shifted with it."""
    global target
    target = layout.create_cell(f"row{y:.0f}")
    kind = None
    x, well_net, well_start, since_tap = 0.0, None, None, 0.0
    terminals, top_y, wells = [], y, []

    def add(result):
        nonlocal x, top_y
        found, right, height = result
        terminals.extend(found)
        x = right + GAP
        top_y = max(top_y, height)

    def close_well():
        if well_net is not None:
            add(tap(kind, well_net, x, y))
            wells.append((well_net, well_start, x))

    for entry in entries:
        if entry == "Rs":
            add(resistor(entry, x, y))
            x += 1.0
            continue
        if entry.startswith("|"):
            close_well()
            if well_net is not None:
                x += WELL_GAP
            well_net, well_start, since_tap = entry[1:], x, 0.0
            continue
        name = entry.split(":")[-1]
        device = DEVICES[name]
        kind = "pmos" if "pmos" in device["model"] else "nmos"
        if since_tap == 0.0 or since_tap + device["l"] + 0.7 > TAP_EVERY:
            add(tap(kind, well_net, x, y))
            since_tap = 0.0
        nets = [well_net] * 4 if entry.startswith("dummy:") else device["nodes"]
        assert nets[3] == well_net, f"{name} has its bulk on {nets[3]}, not on the row's {well_net}"
        add(finger(name, x, y, nets))
        since_tap += device["l"] + 0.7
    close_well()

    # The well reaches 1.3 um past every Activ, so that the buried layer that the deck
    # derives from it covers the taps' own nBuLay and leaves no sliver (NBL.a).
    if kind == "pmos":
        for net, start, end in wells:
            bounds = pya.DBox()
            for instance in target.each_inst():
                activ = instance.dbbox_per_layer(layer["activ"])
                if not activ.empty() and y - 0.1 <= activ.bottom <= top_y and start - 0.1 <= activ.left <= end:
                    bounds += activ
            bounds = bounds.enlarged(1.3, 1.3)
            box("nwell", bounds.left, bounds.bottom, bounds.right, bounds.top)
    row, target = target, top
    return terminals, x, top_y, row


# rows and their channels

# Rows end flush at the right, next to the trunks, to keep the tracks short.
drawn, y = [], 0.0
for entries in ROWS:
    terminals, right, top_y, row = draw_row(entries, y)
    drawn.append((terminals, right, top_y, row))
    nets = len({net for net, _, _ in terminals})
    y = top_y + 0.6 + nets * TRACK + ROW_GAP
flush = max(right for _, right, _, _ in drawn)

rows = []
for terminals, right, top_y, row in drawn:
    shift = flush - right
    top.insert(pya.DCellInstArray(row.cell_index(), pya.DCplxTrans(1.0, 0, False, shift, 0)))
    terminals = [(net, x + shift, y) for net, x, y in terminals]
    nets = []
    for net, _, _ in sorted(terminals, key=lambda item: item[1]):
        if net not in nets:
            nets.append(net)
    tracks = {net: top_y + 0.6 + index * TRACK for index, net in enumerate(nets)}
    rows.append((terminals, tracks, flush))


# capacitors under the rows

def cap(name, x, y):
    device = DEVICES[name]
    cell = pcell("cmim", w=microns(device["w"]), l=microns(device["l"]))
    return shapes_of(cell, "topmetal1", place(cell, x, y))[0]


x = max(tx for net, tx, _ in rows[0][0][:2]) + 3.0  # right of the resistor
c2_side = DEVICES["C2a"]["w"]
c1_side = DEVICES["C1"]["w"]
y_caps = -4.0 - c2_side
plate = cap("C2a", x, y_caps)
x_c2b = x + c2_side + 1.2
cap("C2b", x_c2b, y_caps)
box("topmetal1", plate.right - 1, plate.bottom, x_c2b + 1, plate.top)
x_c1 = x_c2b + c2_side + 2.0
y_c1 = y_caps + c2_side - c1_side
cap("C1", x_c1, y_c1)
c2_top, c2_bottom = DEVICES["C2a"]["nodes"]
c1_top, c1_bottom = DEVICES["C1"]["nodes"]
assert DEVICES["C2b"]["nodes"] == [c2_top, c2_bottom], "C2's halves differ"
if c1_bottom == c2_bottom:
    box("m5", x_c2b + c2_side, y_c1 - 0.6, x_c1, y_c1 + c1_side + 0.6)
caps_right = x_c1 + c1_side + 0.6


# trunks

rows_of = {}
for index, (terminals, _, _) in enumerate(rows):
    for net, _, _ in terminals:
        rows_of.setdefault(net, set()).add(index)
cap_nets = {c2_top, c2_bottom, c1_top, c1_bottom}
trunk_nets = sorted((net for net, found in rows_of.items() if len(found) > 1 or net in cap_nets),
                    key=lambda net: (net != "vss", net in (c2_top, c1_top), net))
x_trunk = max(caps_right, max(row[2] for row in rows)) + 3.0
trunk_x = {net: x_trunk + index * TRUNK for index, net in enumerate(trunk_nets)}
trunk_span = {net: [] for net in trunk_nets}

for terminals, tracks, _ in rows:
    for net, track_y in tracks.items():
        xs = [tx for name, tx, _ in terminals if name == net]
        if net in trunk_x:
            xs.append(trunk_x[net])
            square("via2", trunk_x[net], track_y, 0.095)
            box("m3", trunk_x[net] - 0.15, track_y - 0.25, trunk_x[net] + 0.15, track_y + 0.25)
            square("via3", trunk_x[net], track_y, 0.095)
            trunk_span[net].append(track_y)
        box("m2", min(xs) - 0.3, track_y - 0.2, max(xs) + 0.3, track_y + 0.2)
    for net, tx, ty in terminals:
        terminal_stack(tx, ty)
        box("m3", tx - 0.15, ty - 0.25, tx + 0.15, tracks[net] + 0.2)
        square("via2", tx, tracks[net], 0.095)


# capacitor plates to their trunks

def via4_stack(net, x, y, top_metal):
    square("via4", x, y, 0.095)
    if top_metal:
        square("m5", x, y, 0.6)
        square("topvia1", x, y, 0.21)
    trunk_span[net].append(y)


plate_right = x_c2b + c2_side + 0.6
box("m5", plate_right - 1, y_caps - 0.6, trunk_x[c2_bottom] + 0.6, y_caps + 1.4)
via4_stack(c2_bottom, trunk_x[c2_bottom], y_caps + 0.4, False)
if c1_bottom != c2_bottom:
    box("m5", x_c1 + c1_side - 1, y_c1 - 0.6, trunk_x[c1_bottom] + 0.6, y_c1 + 1.4)
    via4_stack(c1_bottom, trunk_x[c1_bottom], y_c1 + 0.4, False)
box("topmetal1", x_c2b + c2_side - 2, y_caps + 4, trunk_x[c2_top] + 1.0, y_caps + 6)
via4_stack(c2_top, trunk_x[c2_top], y_caps + 5, True)
box("topmetal1", x_c1 + c1_side - 2, y_c1 + c1_side / 2 - 1, trunk_x[c1_top] + 1.0, y_c1 + c1_side / 2 + 1)
via4_stack(c1_top, trunk_x[c1_top], y_c1 + c1_side / 2, True)

for net, spans in trunk_span.items():
    box("m4", trunk_x[net] - 0.2, min(spans) - 0.3, trunk_x[net] + 0.2, max(spans) + 0.3)


# port labels, on the trunk or else on the track

for port in PORTS:
    if port in trunk_x:
        x, y = trunk_x[port], max(trunk_span[port])
        box("m4pin", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
        top.shapes(layer["m4text"]).insert(pya.DText(port, x, y))
        continue
    for terminals, tracks, _ in rows:
        if port in tracks:
            x = min(tx for name, tx, _ in terminals if name == port)
            box("m2pin", x - 0.3, tracks[port] - 0.2, x + 0.3, tracks[port] + 0.2)
            top.shapes(layer["m2text"]).insert(pya.DText(port, x, tracks[port]))
            break
    else:
        raise SystemExit(f"port {port} is on no wire")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bounds = top.dbbox()
print(f"{OUTPUT}: {bounds.width():.1f} x {bounds.height():.1f} um, {len(DEVICES)} devices")
