# Baseline holder layout from the kit's PCells, written to build/layout/blh.gds

import atexit
import os
import re
import shutil
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python/pycell4klayout-api/source/python"))

# The kit's PCell library writes its preprocessed modules under fixed names in the temp folder
# and deletes them, so two builds at once (the fault check builds its copies side by side)
# race on those files. Each build gets a temp folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="blh_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

NETLISTS = ["circuits/blh_amp.spice", "circuits/blh_buffer.spice"]
PORTS = ["out", "vbl", "fb", "vdd", "vss", "ibamp", "ibbuf"]
OUTPUT = os.path.join(ROOT, "build/layout/blh.gds")

GAP = 0.7          # between fingers, pSD.b
WELL_GAP = 6.0     # between wells on different nets
TAP_EVERY = 36.0   # P+ run between well taps, LU.a allows 20 to the nearer one
TRACK = 0.5        # Metal2 track pitch
TRACK_HALF = 0.14  # half a track's width
MIN_TRACKS = 1
SHARE_GAP = 1.0    # between two nets on one track
TRUNK = 0.8        # Metal4 trunk pitch
ROW_GAP = 0.8      # from the last track to the next row
RS_GAP = 1.5       # between the resistor and the rows beside it
WELL_SPACE = {True: 1.6, False: 3.5}  # between facing wells on the same net, on different nets (NBL.b, NBL.c)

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


def well(net, names):
    return [(net, name) for name in names]


# floorplan
# Entries are (well net, finger); "dummy:M" is a dummy finger the size of M. The top rows
# below have a fixed right-hand end next to the trunks, and FILLER fills every row from the
# bottom up, left of that end. Row 0 starts with Rs, whose body stands up beside the rows above.

# Idp's output fingers sit among diode fingers at the right end, and MP, the Idp row and the
# MN stack share the rows under C1, because every femtofarad on vl slows the follower pole tau1.
outputs = fingers("Midp")
diodes = fingers("Mpd2")
near_vl = diodes[:1] + [finger for output in outputs for finger in (output, "Mpd2")]
far = diodes[len(near_vl) - len(outputs):]
idn = [finger for pair in zip(fingers("Mdn1", "Mdn2", "Mdn3", "Mdn4", "Mdn5", "Mdn6"),
                              fingers("Midn1", "Midn2", "Midn3", "Midn4", "Midn5", "Midn6"))
       for finger in pair]

# input pair, A B over B A, in a ring of dummies on one well
upper = fingers("M1a") + fingers("M2a")
lower = fingers("M2b") + fingers("M1b")
dummies = ["dummy:M1a"] * (len(upper) + 2)
PAIR = [dummies, ["dummy:M1a"] + lower + ["dummy:M1b"], ["dummy:M1a"] + upper + ["dummy:M1b"], dummies]

FIRST = [(None, "Rs")] + well("vss", fingers("Mo"))
TOP_ROWS = [
    well("vdd", near_vl),
    well("vss", fingers("Mn1", "Mn2", "Mn3")) + well("vl", ["Mp"]),
] + [well("tail", row) for row in PAIR]
TOP_ROWS[2] = well("vss", fingers("M3", "M5", "M4", "M6")) + TOP_ROWS[2]
ALONE = [TOP_ROWS[1]]  # MP's row takes no filler, so that few wires pass vl
# A unit of FILLER stays in one row, so that a chain is not split where it would need a trunk.
half = len(idn) // 2
FILLER = ([well("vss", idn[:half]), well("vss", idn[half:])]
          + [well("vss", [name]) for name in mix("Mnd1", "Mna") + fingers("Mvc")]
          + [well("vdd", [name]) for name in far]
          + [well("vdd", fingers("Mb1", "Mb2", "Mb3", "Mb4", "Mb5", "Mb6"))]
          + [well("vdd", [name]) for name in mix("Md1", "Mib", "Ma") + fingers("Mcb", "Mbias", "Mtail")])

# Wires on vl take the highest track of a channel and wires on ve the highest below them, and
# their trunks stand apart, because ve swings by about 0.6 V on each pulse.
HIGH_TRACKS = ["ve", "vl"]
TRUNK_ORDER = ["vss", "vl", "vdd", "ve", "vf"]
MERGED_WELLS = {"tail"}


# kit cells

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("blh")
layer = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}
pcells = {}
outlines = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return pcells[key]


def shapes_of(cell, name, trans=pya.DCplxTrans()):
    key = (cell.cell_index(), name)
    if key not in outlines:
        region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
        outlines[key] = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                               key=lambda item: (item.left, item.bottom))
    return sorted((item.transformed(trans) for item in outlines[key]), key=lambda item: (item.left, item.bottom))


def microns(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def kind_of(name):
    return "pmos" if "pmos" in DEVICES[name]["model"] else "nmos"


# rows
# A row is laid out at the origin, then placed; nothing is drawn until it is placed.

class Row:
    def __init__(self):
        self.cells, self.boxes, self.terminals, self.wells = [], [], [], []
        self.width = self.height = 0.0
        self.body = None

    def place(self, cell, x, y):
        trans = pya.DCplxTrans(1.0, 0, False, x, y)
        self.cells.append((cell, trans))
        return trans


def finger(row, name, x, nets):
    """One MOS finger with its gate contact on top."""
    device = DEVICES[name]
    width = device["w"] / device["ng"]
    cell = pcell(kind_of(name), w=microns(width), l=microns(device["l"]), ng=1)
    trans = row.place(cell, x, 0.0)
    left, right = shapes_of(cell, "m1", trans)
    gate = shapes_of(cell, "poly", trans)[0]
    center = gate.center().x
    row.boxes.append(("poly", pya.DBox(gate.left, width, gate.right, width + 0.7)))
    row.boxes.append(("cont", pya.DBox(center - 0.08, width + 0.38, center + 0.08, width + 0.54)))
    drain, gate_net, source = nets[:3]
    row.terminals += [(source, left.center().x, width - 0.25), (gate_net, center, width + 0.46),
                      (drain, right.center().x, width - 0.25)]
    return cell, trans, right.right + 0.07, width + 0.71


def tap(row, kind, net, x):
    cell = pcell("ntap1", w="1u", l="0.78u") if kind == "pmos" else pcell("ptap1", w="0.78u", l="0.78u")
    trans = row.place(cell, x, 0.0)
    metal = shapes_of(cell, "m1", trans)[0]
    row.terminals.append((net, metal.center().x, metal.center().y))
    return cell, trans, cell.dbbox().transformed(trans).right, 1.05


def resistor(row, x):
    """Rs with both contacts at the row's foot and its body standing up."""
    device = DEVICES["Rs"]
    cell = pcell("rppd", w=microns(device["w"]), l=microns(device["l"]), b=device["b"])
    bounds = cell.dbbox()
    trans = row.place(cell, x - bounds.left, 0.6)
    ends = shapes_of(cell, "m1", trans)
    row.terminals += [(net, end.center().x, end.center().y) for net, end in zip(device["nodes"], ends)]
    row.body = cell.dbbox().transformed(trans)
    return row.body.right + 1.0, max(end.top for end in ends) + 0.3


def lay_row(entries):
    row = Row()
    x, current = 0.0, None

    def add(found):
        nonlocal x
        cell, trans, right, height = found
        x = right + GAP
        row.height = max(row.height, height)
        activ = cell.dbbox_per_layer(layer["activ"]).transformed(trans)
        current["activ"] += activ

    def close():
        add(tap(row, current["kind"], current["net"], x))
        row.wells.append(current)

    for net, entry in entries:
        if entry == "Rs":
            x, height = resistor(row, x)
            row.height = max(row.height, height)
            continue
        name = entry.split(":")[-1]
        kind = kind_of(name)
        if current is None or net != current["net"]:
            if current is not None:
                close()
                x += WELL_GAP
            current = dict(net=net, kind=kind, activ=pya.DBox(), since_tap=0.0)
        assert kind == current["kind"], f"{name} is not a {current['kind']} like the rest of its well"
        if current["since_tap"] == 0.0 or current["since_tap"] + DEVICES[name]["l"] + 0.7 > TAP_EVERY:
            add(tap(row, kind, net, x))
            current["since_tap"] = 0.0
        nets = [net] * 4 if entry.startswith("dummy:") else DEVICES[name]["nodes"]
        assert nets[3] == net, f"{name} has its bulk on {nets[3]}, not on its well's {net}"
        add(finger(row, name, x, nets))
        current["since_tap"] += DEVICES[name]["l"] + 0.7
    if current is not None:
        close()
    row.width = x - GAP
    return row


# filling
# Each row takes as much FILLER as fits left of its own end. The rows beside the resistor are
# narrower, and their count is raised until the first row past them clears its body.

widths = {}


def width_of(entries):
    key = tuple(entries)
    if key not in widths:
        widths[key] = lay_row(entries).width
    return widths[key]


def fill(right_edge, beside, left_edge):
    limit_of = lambda index: right_edge - (left_edge if 1 <= index <= beside else 0.0)
    flat = lambda units: [entry for unit in units for entry in unit]
    for extra in range(40):
        queue, contents, pending = list(FILLER), [], list(TOP_ROWS)
        while pending or not contents:
            index = len(contents)
            head = FIRST if index == 0 else []
            end = pending[0] if index >= extra else []
            if end and width_of(head + end) > limit_of(index):
                end = []
            taken = []
            for unit in [] if end in ALONE else list(queue):
                if width_of(head + flat(taken + [unit]) + end) <= limit_of(index):
                    taken.append(unit)
                    queue.remove(unit)
            contents.append(head + flat(taken) + end)
            if end:
                pending.pop(0)
        if not queue:
            return contents
    raise SystemExit("the filler does not fit")


def channels(rows, shifts, right_edge):
    """Track of every net in each row's channel, shared where spans do not meet."""
    found = {}
    for index, row in enumerate(rows):
        for net, _, _ in row.terminals:
            found.setdefault(net, set()).add(index)
    trunks = {net for net, where in found.items() if len(where) > 1} | CAP_NETS
    result = []
    for row, shift in zip(rows, shifts):
        spans = {}
        for net, x, _ in row.terminals:
            low, high = spans.get(net, (x + shift, x + shift))
            spans[net] = (min(low, x + shift), max(high, x + shift))
        for net in spans:
            if net in trunks:
                spans[net] = (spans[net][0], right_edge)
        ends, tracks = [], {}
        for net in sorted(spans, key=lambda item: spans[item]):
            if net in HIGH_TRACKS:
                continue
            for index, end in enumerate(ends):
                if spans[net][0] > end + SHARE_GAP:
                    break
            else:
                index = len(ends)
                ends.append(0.0)
            ends[index] = spans[net][1]
            tracks[net] = index
        # A stub crosses every track below its own, so ve and vl go highest, each over an empty track.
        count = len(ends)
        for net in HIGH_TRACKS:
            if net in spans:
                tracks[net] = count + (count > 0)
                count = tracks[net] + 1
        count = max(MIN_TRACKS, count)
        result.append((tracks, count))
    return result, trunks


def nwell_boxes(row, shift, y):
    return [(item["net"], item["activ"].moved(shift, y).enlarged(1.3, 1.3))
            for item in row.wells if item["kind"] == "pmos"]


def stack(rows, shifts, tracks):
    """Row heights, with facing wells kept apart."""
    ys, y, below = [], 0.0, []
    for row, shift, (_, count) in zip(rows, shifts, tracks):
        for net, item in nwell_boxes(row, shift, 0.0):
            for other, lower in below:
                if net == other and net in MERGED_WELLS:
                    continue
                reach = WELL_SPACE[False]
                if item.left < lower.right + reach and lower.left < item.right + reach:
                    y = max(y, lower.top + WELL_SPACE[net == other] - item.bottom)
        ys.append(y)
        below = nwell_boxes(row, shift, y)
        y += row.height + 0.6 + count * TRACK + ROW_GAP
    return ys


def balance(ys):
    """Same gap above the pair's upper row as below its lower row, so both devices see the same."""
    first = len(ys) - len(PAIR)

    # C1 reaches over the end of the lower dummy row and must stay off the active fingers.
    lift = max(y_c1 + c1_side + 2.1 - ys[first + 1], 0.0)
    for index in range(first + 1, len(ys)):
        ys[index] += lift

    below, above = ys[first + 1] - ys[first], ys[-1] - ys[-2]
    if above < below:
        ys[-1] += below - above
    for index in range(first + 1, len(ys)):
        ys[index] += max(above - below, 0.0)


def plan(right_edge):
    probe = lay_row(FIRST)
    left_edge = probe.body.right + RS_GAP
    for beside in range(40):
        rows = [lay_row(entries) for entries in fill(right_edge, beside, left_edge)]
        shifts = [0.0] + [right_edge - row.width for row in rows[1:]]
        tracks, trunks = channels(rows, shifts, right_edge + 100.0)
        ys = stack(rows, shifts, tracks)
        balance(ys)
        if beside + 1 >= len(rows) or ys[beside + 1] - 1.5 >= probe.body.top + 0.5:
            return rows, shifts, tracks, trunks, ys
    raise SystemExit("the resistor does not fit beside the rows")


# capacitors and the row edge

c2_side = DEVICES["C2a"]["w"]
c1_side = DEVICES["C1"]["w"]
c2_top, c2_bottom = DEVICES["C2a"]["nodes"]
c1_top, c1_bottom = DEVICES["C1"]["nodes"]
assert DEVICES["C2b"]["nodes"] == [c2_top, c2_bottom], "C2's halves differ"
CAP_NETS = {c2_top, c2_bottom, c1_top, c1_bottom}
y_c2 = -0.1
c2_edge = y_c2 + c2_side + 0.6
y_c1 = y_c2 + c2_side + 1.8  # the two top plates 1.64 apart (TM1.b)
c2_right = 2 * c2_side + 2.4
WIDTH = c2_right

# The rows and trunks together span C2's width; the row edge follows the number of trunks.
trunk_count = 16
for _ in range(6):
    right_edge = WIDTH - 2.0 - trunk_count * TRUNK
    rows, shifts, tracks, trunks, ys = plan(right_edge)
    if len(trunks) == trunk_count:
        break
    trunk_count = len(trunks)


# drawing

def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def terminal_stack(x, y):
    """Metal1 to Metal3 at a terminal, where the stub starts."""
    square("m1", x, y, 0.15)
    square("via1", x, y, 0.095)
    box("m2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    square("via2", x, y, 0.095)


def place_cap(name, x, y):
    device = DEVICES[name]
    cell = layout.create_cell("cmim", "SG13_dev", {"w": microns(device["w"]), "l": microns(device["l"])})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1.0, 0, False, x, y)))
    return shapes_of(cell, "topmetal1", pya.DCplxTrans(1.0, 0, False, x, y))[0]


column = right_edge + 2.0
order = sorted(trunks, key=lambda net: (TRUNK_ORDER.index(net) if net in TRUNK_ORDER else len(TRUNK_ORDER), net))
trunk_x = {net: column + index * TRUNK for index, net in enumerate(order)}
trunk_span = {net: [] for net in order}

wells = {}
placed = []
for index, (row, shift, y, (track_of, _)) in enumerate(zip(rows, shifts, ys, tracks)):
    cell = layout.create_cell(f"row{index}")
    for kit_cell, trans in row.cells:
        cell.insert(pya.DCellInstArray(kit_cell.cell_index(), trans))
    for name, item in row.boxes:
        cell.shapes(layer[name]).insert(item)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1.0, 0, False, shift, y)))
    for net, item in nwell_boxes(row, shift, y):
        key = net if net in MERGED_WELLS else (net, len(wells))
        wells[key] = wells.get(key, pya.DBox()) + item
    base = y + row.height + 0.6
    terminals = [(net, x + shift, ty + y) for net, x, ty in row.terminals]
    track_y = {net: base + slot * TRACK for net, slot in track_of.items()}
    placed.append((terminals, track_y))

# The well reaches 1.3 um past every Activ, so that the buried layer that the deck derives
# from it covers the taps' own nBuLay and leaves no sliver (NBL.a).
for item in wells.values():
    box("nwell", item.left, item.bottom, item.right, item.top)

for terminals, track_y in placed:
    for net, y in track_y.items():
        xs = [x for name, x, _ in terminals if name == net]
        if net in trunk_x:
            x = trunk_x[net]
            xs.append(x)
            square("via2", x, y, 0.095)
            box("m3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
            square("via3", x, y, 0.095)
            trunk_span[net].append(y)
        box("m2", min(xs) - 0.3, y - TRACK_HALF, max(xs) + 0.3, y + TRACK_HALF)
    for net, x, y in terminals:
        terminal_stack(x, y)
        box("m3", x - 0.15, y - 0.25, x + 0.15, track_y[net] + 0.2)
        square("via2", x, track_y[net], 0.095)


# capacitor plates to their trunks
# Vias land on Metal5 outside every MIM: a tab of the bottom plate, or a pad of its own that
# the top plate reaches in TopMetal1.

def via4_stack(net, x, y, top_metal):
    square("via4", x, y, 0.095)
    if top_metal:
        square("m5", x, y, 0.6)
        square("topvia1", x, y, 0.21)
    trunk_span[net].append(y)


x_c2a = 0.6
x_c2b = x_c2a + c2_side + 1.2
for name, x in (("C2a", x_c2a), ("C2b", x_c2b)):
    place_cap(name, x, y_c2)
box("topmetal1", x_c2a + c2_side - 1, y_c2, x_c2b + 1, y_c2 + c2_side)

x = trunk_x[c2_bottom]
box("m5", x - 0.6, c2_edge - 1.0, x + 0.6, c2_edge + 1.0)
via4_stack(c2_bottom, x, c2_edge + 0.4, False)
x = trunk_x[c2_top]
assert x + 1.0 < x_c2b + c2_side, "C2's top plate does not reach its trunk"
box("topmetal1", x - 1.0, c2_edge - 3.0, x + 1.0, c2_edge + 2.4)
via4_stack(c2_top, x, c2_edge + 1.6, True)

# C1 just over C2's edge at the trunks, its vl pad low to keep the vl trunk short
x_c1 = right_edge - c1_side - 1.0
plate = place_cap("C1", x_c1, y_c1)
x = trunk_x[c1_bottom]
box("m5", x_c1 + c1_side - 1, y_c1 + c1_side - 1.4, x + 0.6, y_c1 + c1_side + 0.6)
via4_stack(c1_bottom, x, y_c1 + c1_side - 0.4, False)
x = trunk_x[c1_top]
box("topmetal1", plate.right - 2, y_c1 + 2.9, x + 1.0, y_c1 + 4.9)
via4_stack(c1_top, x, y_c1 + 3.9, True)

for net, spans in trunk_span.items():
    box("m4", trunk_x[net] - 0.2, min(spans) - 0.3, trunk_x[net] + 0.2, max(spans) + 0.3)


# port labels, on the trunk or else on the track

for port in PORTS:
    if port in trunk_x:
        x, y = trunk_x[port], max(trunk_span[port])
        box("m4pin", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
        top.shapes(layer["m4text"]).insert(pya.DText(port, x, y))
        continue
    for terminals, track_y in placed:
        if port in track_y:
            x = min(tx for name, tx, _ in terminals if name == port)
            box("m2pin", x - 0.3, track_y[port] - TRACK_HALF, x + 0.3, track_y[port] + TRACK_HALF)
            top.shapes(layer["m2text"]).insert(pya.DText(port, x, track_y[port]))
            break
    else:
        raise SystemExit(f"port {port} is on no wire")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bounds = top.dbbox()
print(f"{OUTPUT}: {bounds.width():.1f} x {bounds.height():.1f} um, {bounds.area():.0f} um2, "
      f"{len(rows)} rows, {len(trunks)} trunks, {len(DEVICES)} devices")
