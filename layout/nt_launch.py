#!/usr/bin/env python3
"""Clock launch block layout"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from nt_core import CUT, CUT_PITCH, END_CAP, GATE_CUT, LAYERS as CORE_LAYERS, SOURCE_DRAIN, TAP, cut_positions, snap  # noqa: E402


def grid_cuts(left, right):
    """Cut centres as cut_positions places them, the first on the grid so that every spacing stays exact."""
    xs = cut_positions(left, right)
    first = snap(xs[0])
    return [round(first + k * CUT_PITCH, 3) for k in range(len(xs))]

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "nt_launch.sp"

LAYERS = CORE_LAYERS | {
    "lvtn": (125, 44), "poly.res": (66, 13), "diff.res": (65, 13), "rpm": (86, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met4.label": (71, 5), "met4.pin": (71, 16),
}

# Passive sizes (um), checked against the schematic: a size change is one edit
# here and one in spice/nt_launch.sp. Resistors give (model, W, L, strips); a
# resistor of several strips is drawn as equal strips in series, folded so
# that both of its ends face the stacks' side of the block.
RESISTORS = {
    "XRt": ("res_high_po", 0.69, 14.35, 2),
    "XRda": ("res_generic_nd", 0.42, 345, 6),
    "XRdb": ("res_high_po", 0.35, 100, 2),
    "XRk": ("res_high_po", 0.69, 2.5, 2),
}
CAPACITORS = {
    "XCu0": (7.5, 7.5), "XCu1": (7.5, 7.5), "XCu2": (7.5, 7.5), "XCu3": (7.5, 7.5),
    "XCu4": (7.5, 7.5), "XCu5": (7.5, 7.5), "XCu6": (7.5, 7.5),
    "XCra": (6.55, 6.55),
}

# Unit row, left to right between its two dummies: bit 2 on the odd places,
# bit 1 on the second and sixth and bit 0 in the middle, so every bit's
# centroid is the row's centre
UNIT_ROW = ["XCu3", "XCu1", "XCu4", "XCu0", "XCu5", "XCu2", "XCu6"]

# Resistors whose free ends face right; the timing resistor's X end then lies
# under the unit row and rises straight into a unit's top plate
RIGHT_ENDED = {"XRt"}

# Transistor stacks, left to right, each a list of rows bottom to top (after
# its widest finger, where that is not FINGER): an
# NMOS on the left and a PMOS on the right of one gate line, so that an
# inverter's output is one strap. The sampler clock driver's stack puts SCLK
# at the top edge, which faces the core's spine feed. The timing and
# comparator stack sits over the middle of the unit row to keep X short,
# and the comparator pair and its mirror are placed A B B A. The unit switches
# are not in a stack, since each is drawn beside its own unit.
STACKS = [
    [("XRxn", "XRxp"), ("XSdn", "XSdp"), ("XSen", "XSep"), ("XSan", "XSap")],
    [4.0, ("XSbn", "XSbp"), "rail", ("XScn", "XScp")],
    [("XQ0an", "XQ0ap"), ("XQ0bn", "XQ0bp"), ("XQ1an", "XQ1ap"), ("XQ1bn", "XQ1bp"), ("XQ2an", "XQ2ap"),
     ("XQ2bn", "XQ2bp"), ("XAan", "XAap"), ("XAbn", "XAbp"), ("XAcn", "XAcp"), ("XAdn", "XAdp"), ("XAna", "XApa"),
     ("XAnb", "XApb"), ("XLqna", "XLqpa"), ("XLqnb", "XLqpb"), ("XLbna", "XLbpa"), ("XLbnb", "XLbpb"),
     ("XGan", "XGap"), ("XGbn", "XGbp")],
    [("XNd", "XPc"), ("XKa1", "XMa1"), ("XKb1", "XMb1"),
     ("XKb2", "XMb2"), ("XKa2", "XMa2"), ("XKe", "XKu"), ("XYn", "XYp"), ("XFbn", "XFbp"), ("XFan", "XFap")],
    [("XUmn", "XUmp"), ("XUin", "XUip"), ("XUfn", "XUfp"), ("XUkn", "XUkp"), ("XVsn", "XVsp"), ("XVin", "XVip"),
     ("XVfn", "XVfp"), ("XVkn", "XVkp"), ("XLan", "XLap")],
    [("XCan", "XCap"), ("XCbn", "XCbp"), ("XTmn", "XTmp"), ("XImn", "XImp"), ("XFmn", "XFmp"), ("XKmn", "XKmp"),
     ("XTsn", "XTsp"), ("XIsn", "XIsp"), ("XFsn", "XFsp"), ("XKsn", "XKsp"), ("XIdn", "XIdp"), ("XPan", "XPap"),
     ("XPbn", "XPbp")],
]

PORTS = ["CLK", "CD0", "CD1", "CD2", "LAUNCH", "SCLK", "PH", "VCLN", "VSS"]

# Transistor rows (um)
FINGER = 2.25
PAD_GAP = 0.25
LEVEL = 0.4
STUB = 0.26
RAIL = 0.6
RAIL_GAP = 0.57
RAIL_EVERY = 8
WELL_GAP = 0.9
STACK_GAP = 1.6
COLUMN_PITCH = 0.46
COLUMN = 0.28
VIA = 0.15
VIA_END = 0.085
VIA2 = 0.2
VIA3 = 0.2

# Third-metal tracks between stacks and fourth-metal drops from the passives (um)
TRACK = 0.4
TRACK_PITCH = 0.8
DROP = 0.4
FAN_PITCH = 0.9
CHANNEL_PITCH = 1.2
FEED = 1.0

# Passive areas (um)
CAP_SPACE = 1.2
CAP_PLATE = 0.2
CAP_TAB = 1.46
STRAP = 0.8
CAP_VIA_INSET = 0.275
POLY_HEAD = 2.08
POLY_PITCH = 1.2
DIFF_HEAD = 0.515
DIFF_PITCH = 1.0
RESISTOR_GAP = 1.5
REGION_GAP = 1.5

# Unit switch band over the row (um): code lines, gate pads, switches, ground
LINE = 0.26
LINE_PITCH = 0.5
SWITCH_PAD = 0.45
SWITCH_GAP = 0.45
SWITCH_TAP = 0.5
SWITCH_INSET = 0.5
BAND = 4.4
CAP_CLEAR = 1.6


def read_schematic(path):
    """{instance: (model, nets, values)} of the block's subcircuit."""
    devices = {}
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line or line[0] not in "Xx":
            continue
        words = line.split()
        at = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        values = dict(word.split("=") for word in words[at + 1:])
        devices[words[0]] = (words[at].removeprefix("sky130_fd_pr__"), words[1:at], {k: float(v) for k, v in values.items()})
    return devices


def check_passives(devices):
    """Stop when the passive table and the schematic disagree."""
    errors = []
    passives = {name: device for name, device in devices.items() if not device[0].startswith(("nfet", "pfet"))}
    for name in sorted(set(passives) | set(RESISTORS) | set(CAPACITORS)):
        model, _, values = passives.get(name, ("", [], {}))
        if name in RESISTORS:
            want = RESISTORS[name][:3]
            got = (model, values.get("w"), values.get("l"))
        elif name in CAPACITORS:
            want = ("cap_mim_m3_1", *CAPACITORS[name])
            got = (model, values.get("w"), values.get("l"))
        else:
            want, got = "no entry", (model, values.get("w"), values.get("l"))
        if want != got:
            errors.append(f"{name}: table {want}, schematic {got}")
    if errors:
        sys.exit("passive sizes differ from " + str(SCHEMATIC) + ":\n  " + "\n  ".join(errors))


class Drawing:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.index[layer]).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, text, x, y, size=0.2):
        self.box(f"{metal}.pin", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for purpose in ("label", "pin"):
            self.cell.shapes(self.index[f"{metal}.{purpose}"]).insert(db.DText(text, snap(x), snap(y)))

    def via_stack(self, x, y, low, high):
        """Vias from metal `low` (1 to 3) up to metal `high` (2 to 4), with their landing pads."""
        pads = {1: 0.32, 2: 0.37, 3: 0.5, 4: 0.5}
        for metal in range(low, high + 1):
            self.square("met1" if metal == 1 else f"met{metal}", x, y, pads[metal])
        for metal in range(low, high):
            self.square({1: "via", 2: "via2", 3: "via3"}[metal], x, y, {1: VIA, 2: VIA2, 3: VIA3}[metal])


# transistor rows

class Finger:
    def __init__(self, name, kind, lvt, width, length, top, gate, bottom):
        self.name, self.kind, self.lvt = name, kind, lvt
        self.width, self.length = width, length
        self.top, self.gate, self.bottom = top, gate, bottom

    @property
    def level(self):
        return max(LEVEL, self.length / 2 + GATE_CUT + CUT / 2)

    @property
    def half(self):
        return self.length / 2 + SOURCE_DRAIN

    def flipped(self):
        return Finger(self.name, self.kind, self.lvt, self.width, self.length, self.bottom, self.gate, self.top)


def fingers_of(name, device, widest=FINGER):
    """One finger a row: W is split into equal fingers of `widest` or less, and m repeats them."""
    model, nets, values = device
    drain, gate, source, _ = nets
    kind = "p" if model.startswith("pfet") else "n"
    count = math.ceil(values["w"] / widest - 1e-9)
    width = snap(values["w"] / count)
    if abs(width * count - values["w"]) > 1e-6:
        sys.exit(f"{name}: W={values['w']} does not split into {count} fingers on the grid")
    total = count * round(values.get("m", 1))
    return [Finger(f"{name}.{k}" if total > 1 else name, kind, model.endswith("_lvt"), width, values["l"], drain, gate, source)
            for k in range(total)]


class Row:
    """An NMOS finger on the left and a PMOS finger on the right, either one optional, on one gate line."""

    def __init__(self, n, p):
        # turn the fingers so that as many levels as possible carry one net across
        if n and p:
            options = [(a, b) for a in (n, n.flipped()) for b in (p, p.flipped())]
            n, p = max(options, key=lambda pair: ((pair[0].top == pair[1].top) + (pair[0].bottom == pair[1].bottom),
                                                  pair[1].bottom == "VCLN", pair[0].bottom == "VSS"))
        self.n, self.p = n, p
        self.devices = [d for d in (n, p) if d]
        self.level = max(d.level for d in self.devices)
        self.half = max(d.half for d in self.devices)
        self.y = 0.0

    def shared(self, level):
        """Whether the two fingers carry one net at a level (top, gate or bottom)."""
        return bool(self.n and self.p and getattr(self.n, level) == getattr(self.p, level))

    def side(self, level):
        """Where the NMOS finger's terminal at a level runs: right past the PMOS finger, or left."""
        return "right" if not self.p or self.shared(level) else "left"


class Columns:
    """Second-metal columns of one side of a stack, nets whose spans never meet sharing one."""

    def __init__(self):
        self.columns, self.spans, self.x0 = {}, {}, 0.0
        self.reach = {}

    def touch(self, net, y):
        self.reach.setdefault(net, []).append(y)

    def assign(self, extra):
        spans = {}
        for net, ys in self.reach.items():
            ys = ys + extra.get(net, [])
            spans[net] = (min(ys), max(ys))
        ends = []
        for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
            for index, end in enumerate(ends):
                if end + 0.6 < low:
                    ends[index] = high
                    self.columns[net] = index
                    break
            else:
                self.columns[net] = len(ends)
                ends.append(high)
        self.spans = spans
        self.count = len(ends)

    def x(self, net):
        return self.x0 + self.columns[net] * COLUMN_PITCH


class Stack:
    """Rows of NMOS and PMOS fingers side by side, rails every few rows, columns on both sides."""

    def __init__(self, spec, devices):
        self.rows = []
        breaks = set()
        widest = spec[0] if isinstance(spec[0], float) else FINGER
        for entry in spec:
            if isinstance(entry, float):
                continue
            if entry == "rail":
                breaks.add(len(self.rows))
                continue
            n_name, p_name = entry
            ns = fingers_of(n_name, devices[n_name], widest) if n_name else []
            ps = fingers_of(p_name, devices[p_name], widest) if p_name else []
            for k in range(max(len(ns), len(ps))):
                self.rows.append(Row(ns[k] if k < len(ns) else None, ps[k] if k < len(ps) else None))
        self.widest_n = max([d.width for row in self.rows for d in row.devices if d.kind == "n"] + [0.42])
        self.widest_p = max([d.width for row in self.rows for d in row.devices if d.kind == "p"] + [0.42])

        # rows and rails bottom to top, a rail at least every RAIL_EVERY rows
        y = 0.0
        self.rails = [y]
        previous = None
        since = 0
        for index, row in enumerate(self.rows):
            if previous and (index in breaks or since == RAIL_EVERY):
                y += max(previous.level + RAIL_GAP, previous.half + TAP / 2 + 0.3)
                self.rails.append(snap(y))
                previous, since = None, 0
            if previous:
                y += max(previous.level + row.level + 0.4, previous.half + row.half + 0.27)
            else:
                y += max(RAIL_GAP + row.level, row.half + TAP / 2 + 0.3)
            row.y = snap(y)
            previous = row
            since += 1
        y += max(previous.level + RAIL_GAP, previous.half + TAP / 2 + 0.3)
        self.rails.append(snap(y))
        self.height = snap(y)
        self.left, self.right = Columns(), Columns()
        self.x = 0.0

    def collect(self):
        """Every terminal's level on its own side's columns."""
        for row in self.rows:
            y = row.y
            if row.p:
                for level, at in (("top", y + row.level), ("gate", y), ("bottom", y - row.level)):
                    self.right.touch(getattr(row.p, level), at)
            if row.n:
                for level, at in (("top", y + row.level), ("gate", y), ("bottom", y - row.level)):
                    (self.right if row.side(level) == "right" else self.left).touch(getattr(row.n, level), at)
        for y in self.rails:
            self.left.touch("VSS", y)
            self.right.touch("VCLN", y)

    def place(self, x, left_extra, right_extra):
        """Pack the columns and set the stack's x positions from its left edge x."""
        self.left.assign(left_extra)
        self.right.assign(right_extra)
        self.x = x
        self.left.x0 = x + 0.35
        self.n_x = snap(self.left.x0 + self.left.count * COLUMN_PITCH + 0.6)
        self.pad_left = snap(self.n_x - PAD_GAP - CUT / 2)
        self.well_x = snap(self.n_x + self.widest_n + WELL_GAP / 2)
        self.p_x = snap(self.n_x + self.widest_n + WELL_GAP)
        self.pad_right = snap(self.p_x + self.widest_p + PAD_GAP + CUT / 2)
        self.right.x0 = snap(self.pad_right + 0.46)
        self.width = snap(self.right.x0 + self.right.count * COLUMN_PITCH + 0.2 - x)
        self.columns = set(self.left.columns) | set(self.right.columns)


def draw_finger(drawing, stack, row, finger, x0):
    """Diffusion and source and drain contacts of one finger; returns (net, x, level y) of each contact."""
    left, right = x0, x0 + finger.width
    y, half = row.y, finger.length / 2
    drawing.box("diff", left, y - finger.half, right, y + finger.half)
    xs = grid_cuts(left, right)
    centre = snap((left + right) / 2)
    contacts = []
    for sign, net in ((1, finger.top), (-1, finger.bottom)):
        cut_y = y + sign * (half + GATE_CUT + CUT / 2)
        for x in xs:
            drawing.square("licon", x, cut_y, CUT)
        level = y + sign * row.level
        inner = cut_y - sign * CUT / 2
        outer = level + sign * CUT / 2
        drawing.box("li", xs[0] - CUT / 2 - 0.08, min(inner, outer), xs[-1] + CUT / 2 + 0.08, max(inner, outer))
        drawing.square("mcon", centre, level, CUT)
        contacts.append((net, centre, level))
    return contacts


def draw_pad(drawing, x, y):
    drawing.box("poly", x - CUT / 2 - 0.08, y - CUT / 2 - 0.05, x + CUT / 2 + 0.08, y + CUT / 2 + 0.05)
    drawing.square("licon", x, y, CUT)
    drawing.box("npc", x - CUT / 2 - 0.1, y - CUT / 2 - 0.1, x + CUT / 2 + 0.1, y + CUT / 2 + 0.1)
    drawing.box("li", x - CUT / 2, y - CUT / 2 - 0.1, x + CUT / 2, y + CUT / 2 + 0.1)
    drawing.square("mcon", x, y, CUT)


def stub(drawing, x, y, column):
    low, high = min(x, column), max(x, column)
    drawing.box("met1", low - VIA / 2 - VIA_END, y - STUB / 2, high + VIA / 2 + VIA_END, y + STUB / 2)
    drawing.square("via", column, y, VIA)


def draw_row(drawing, stack, row):
    y = row.y
    n, p = row.n, row.p

    # gate lines: one across both fingers where they share the gate
    if n and p and row.shared("gate"):
        drawing.box("poly", stack.n_x - 0.13, y - n.length / 2, stack.p_x - 0.13, y + n.length / 2)
        drawing.box("poly", stack.p_x - 0.13, y - p.length / 2, stack.pad_right, y + p.length / 2)
        draw_pad(drawing, stack.pad_right, y)
        stub(drawing, stack.pad_right, y, stack.right.x(p.gate))
    else:
        if p:
            drawing.box("poly", stack.p_x - 0.13, y - p.length / 2, stack.pad_right, y + p.length / 2)
            draw_pad(drawing, stack.pad_right, y)
            stub(drawing, stack.pad_right, y, stack.right.x(p.gate))
        if n and p:
            drawing.box("poly", stack.pad_left, y - n.length / 2, stack.n_x + n.width + 0.13, y + n.length / 2)
            draw_pad(drawing, stack.pad_left, y)
            stub(drawing, stack.pad_left, y, stack.left.x(n.gate))
        elif n:
            drawing.box("poly", stack.n_x - 0.13, y - n.length / 2, stack.pad_right, y + n.length / 2)
            draw_pad(drawing, stack.pad_right, y)
            stub(drawing, stack.pad_right, y, stack.right.x(n.gate))

    # source and drain contacts out to the columns
    p_contacts = draw_finger(drawing, stack, row, p, stack.p_x) if p else []
    for net, x, level in p_contacts:
        stub(drawing, x, level, stack.right.x(net))
    if n:
        for (net, x, level), name in zip(draw_finger(drawing, stack, row, n, stack.n_x), ("top", "bottom")):
            if row.side(name) == "right":
                if p:
                    stub_to = next(px for pnet, px, plevel in p_contacts if plevel == level)
                    drawing.box("met1", x - CUT / 2 - 0.06, level - STUB / 2, stub_to, level + STUB / 2)
                else:
                    stub(drawing, x, level, stack.right.x(net))
            else:
                stub(drawing, x, level, stack.left.x(net))

    # low-threshold implant over the NMOS finger, joined to the next one's
    if n and n.lvt:
        index = stack.rows.index(row)
        above = stack.rows[index + 1] if index + 1 < len(stack.rows) else None
        top = above.y if above and above.n and above.n.lvt else y + n.half + 0.2
        drawing.box("lvtn", stack.n_x - 0.3, y - n.half - 0.2, stack.well_x - 0.2, top)


def draw_stack(drawing, stack):
    for row in stack.rows:
        draw_row(drawing, stack, row)
    x0, x1, well = stack.x, stack.x + stack.width, stack.well_x

    # rails: substrate taps on ground at the left, well taps on the clean rail at the right
    for y in stack.rails:
        for net, low, high, tap_low, tap_high in (("VSS", x0, well - 0.3, x0 + 0.2, well - 0.4),
                                                  ("VCLN", well + 0.3, x1, well + 0.55, x1 - 0.2)):
            drawing.box("tap", tap_low, y - TAP / 2, tap_high, y + TAP / 2)
            drawing.box("li", tap_low, y - CUT / 2 - 0.08, tap_high, y + CUT / 2 + 0.08)
            drawing.box("met1", low, y - RAIL / 2, high, y + RAIL / 2)
            count = int((tap_high - tap_low - 0.3) / CUT_PITCH) + 1
            first = snap(tap_low + (tap_high - tap_low - (count - 1) * CUT_PITCH) / 2)
            for k in range(count):
                drawing.square("licon", first + k * CUT_PITCH, y, CUT)
                if k % 2 == 0:
                    drawing.square("mcon", first + k * CUT_PITCH, y, CUT)
            columns = stack.left if net == "VSS" else stack.right
            drawing.square("via", columns.x(net), y, VIA)

    # implants: the rails' strips and the rows between them, and the well; the
    # well taps' implant starts clear of the well edge, so that no two regions
    # of one implant meet only at a corner
    edges = []
    for y in stack.rails:
        edges.append((y - TAP / 2 - 0.13, y + TAP / 2 + 0.13))
    for k, (low, high) in enumerate(edges):
        drawing.box("psdm", x0, low, well + 0.4, high)
        drawing.box("nsdm", well + 0.4, low, x1, high)
        if k + 1 < len(edges):
            drawing.box("nsdm", x0, high, well, edges[k + 1][0])
            drawing.box("psdm", well, high, x1, edges[k + 1][0])
    drawing.box("nwell", well, stack.rails[0] - TAP / 2 - 0.18, x1, stack.rails[-1] + TAP / 2 + 0.18)

    # columns
    for columns in (stack.left, stack.right):
        for net, (low, high) in columns.spans.items():
            x = columns.x(net)
            drawing.box("met2", x - COLUMN / 2, low - VIA2 / 2 - VIA_END, x + COLUMN / 2, high + VIA2 / 2 + VIA_END)


# passives

class Terminal:
    """A passive's connection that rises on fourth metal to its net's track."""

    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, x, y


def draw_plates(drawing, x, y, width, length):
    """MIM capacitor with its lower left capm corner at (x, y): top plate on fourth metal, bottom plate on third."""
    drawing.box("capm", x, y, x + width, y + length)
    drawing.box("met3", x - CAP_PLATE, y - CAP_PLATE, x + width + CAP_PLATE, y + length + CAP_PLATE)
    drawing.box("met4", x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)
    columns = int((width - 2 * CAP_VIA_INSET - VIA3) / 0.4) + 1
    lines = int((length - 2 * CAP_VIA_INSET - VIA3) / 0.4) + 1
    left = x + (width - (columns - 1) * 0.4) / 2
    bottom = y + (length - (lines - 1) * 0.4) / 2
    for i in range(columns):
        for j in range(lines):
            drawing.square("via3", left + i * 0.4, bottom + j * 0.4, VIA3)


def draw_capacitor(drawing, x, y, width, length, top_net, bottom_net):
    """A capacitor with its own leads: bottom plate tab on the upper right, top plate lead on the upper left."""
    draw_plates(drawing, x, y, width, length)

    # bottom plate tab on the upper right, top plate lead on the upper left
    tab_left = x + width / 2 + 0.2
    tab_right = x + width + CAP_PLATE
    plate_top = y + length + CAP_PLATE
    drawing.box("met3", tab_left, plate_top - 0.1, tab_right, plate_top + CAP_TAB)
    tab_x = snap((tab_left + tab_right) / 2)
    via_y = plate_top + CAP_TAB - 0.36
    drawing.square("via3", tab_x, via_y, VIA3)
    lead_x = snap(x + 0.6)
    return [Terminal(top_net, lead_x, y + length - 0.5), Terminal(bottom_net, tab_x, via_y)]


class Band:
    """Heights of the switch band over the unit row, bottom to top."""

    def __init__(self, plate_top, lines, width):
        self.plate_top = plate_top
        self.lines = [snap(plate_top + (k + 1) * LINE_PITCH) for k in range(lines)]
        self.pad = snap(self.lines[-1] + SWITCH_PAD)
        self.diff_bottom = snap(self.pad + SWITCH_GAP)
        self.diff_top = snap(self.diff_bottom + width)
        self.tap = snap(self.diff_top + SWITCH_TAP)


def draw_switch(drawing, band, finger, unit_right, line_y):
    """A unit's switch NMOS over its bottom-plate tab: drain down to the tab, source up to the ground line, gate down to its code line."""
    drain_x = snap(unit_right - SWITCH_INSET)
    gate_x = snap(drain_x - finger.length / 2 - GATE_CUT - CUT / 2)
    source_x = snap(2 * gate_x - drain_x)
    half = finger.length / 2 + SOURCE_DRAIN
    bottom, top = band.diff_bottom, band.diff_top
    drawing.box("diff", gate_x - half, bottom, gate_x + half, top)
    drawing.box("nsdm", gate_x - half - 0.125, bottom - 0.125, gate_x + half + 0.125, band.tap - TAP / 2 - 0.125)

    # gate from its pad under the diffusion, the pad's li down to the code line
    drawing.box("poly", gate_x - finger.length / 2, band.pad, gate_x + finger.length / 2, top + END_CAP)
    drawing.box("poly", gate_x - CUT / 2 - 0.08, band.pad - CUT / 2 - 0.05, gate_x + CUT / 2 + 0.08, band.pad + CUT / 2 + 0.05)
    drawing.square("licon", gate_x, band.pad, CUT)
    drawing.box("npc", gate_x - CUT / 2 - 0.1, band.pad - CUT / 2 - 0.1, gate_x + CUT / 2 + 0.1, band.pad + CUT / 2 + 0.1)
    drawing.box("li", gate_x - CUT / 2, line_y - CUT / 2 - 0.08, gate_x + CUT / 2, band.pad + CUT / 2 + 0.1)
    drawing.square("mcon", gate_x, line_y, CUT)

    # source and drain cuts; the source's li reaches the tap strip
    ys = grid_cuts(bottom, top)
    for x, reach in ((source_x, band.tap), (drain_x, ys[-1] + CUT / 2 + 0.08)):
        for y in ys:
            drawing.square("licon", x, y, CUT)
        drawing.box("li", x - CUT / 2, ys[0] - CUT / 2 - 0.08, x + CUT / 2, reach)

    # drain up to third metal, and the tab down into the bottom plate
    middle = snap((bottom + top) / 2)
    drawing.square("mcon", drain_x, middle, CUT)
    drawing.via_stack(drain_x, middle, 1, 3)
    drawing.box("met3", drain_x - 0.25, band.plate_top - 0.1, drain_x + 0.25, middle + 0.25)


def draw_tap_line(drawing, left, right, y):
    """Substrate tap strip under a first-metal ground line."""
    drawing.box("tap", left, y - TAP / 2, right, y + TAP / 2)
    drawing.box("psdm", left - 0.125, y - TAP / 2 - 0.125, right + 0.125, y + TAP / 2 + 0.125)
    drawing.box("li", left, y - CUT / 2 - 0.08, right, y + CUT / 2 + 0.08)
    drawing.box("met1", left, y - 0.15, right, y + 0.15)
    count = int((right - left - 0.4) / CUT_PITCH) + 1
    for k in range(count):
        x = snap(left + 0.2 + CUT / 2) + k * CUT_PITCH
        drawing.square("licon", x, y, CUT)
        if k % 2 == 0:
            drawing.square("mcon", x, y, CUT)


def unit_switches(devices):
    """{unit: switch} for the row, the switch being the NMOS whose drain is the unit's bottom plate."""
    switches = {}
    for unit in UNIT_ROW:
        bottom = devices[unit][1][1]
        found = [name for name, (model, nets, _) in devices.items() if model.startswith("nfet") and nets[0] == bottom]
        if len(found) != 1:
            sys.exit(f"{unit}: expected one switch on {bottom}, found {found}")
        switches[unit] = found[0]
    return switches


def draw_poly_strips(drawing, x0, y0, strips):
    """High-resistance poly strips along x, bodies from x0, each (W, L); returns each strip's (y, left end, right end)."""
    ends = []
    for k, (width, length) in enumerate(strips):
        y = y0 + k * POLY_PITCH
        half = width / 2
        drawing.box("poly", x0 - POLY_HEAD, y - half, x0 + length + POLY_HEAD, y + half)
        drawing.box("poly.res", x0, y - half, x0 + length, y + half)
        drawing.box("npc", x0 - POLY_HEAD - 0.095, y - half - 0.095, x0 + length + POLY_HEAD + 0.095, y + half + 0.095)
        for start in (x0 - 2.0, x0 + length):
            drawing.box("licon", start, y - 0.095, start + 2.0, y + 0.095)
            drawing.box("li", start - 0.08, y - half, start + 2.08, y + half)
            for cut in range(6):
                drawing.square("mcon", start + 0.095 + cut * 0.36, y, CUT)
            metal = max(half - 0.05, 0.125)
            drawing.box("met1", start - 0.055, y - metal, start + 2.05, y + metal)
        ends.append((y, x0 - 1.0, x0 + length + 1.0))
    top = y0 + (len(strips) - 1) * POLY_PITCH
    longest = max(length for _, length in strips)
    low, high = y0 - strips[0][0] / 2, top + strips[-1][0] / 2
    drawing.box("psdm", x0 - POLY_HEAD - 0.11, low - 0.11, x0 + longest + POLY_HEAD + 0.11, high + 0.11)
    drawing.box("rpm", x0 - POLY_HEAD - 0.2, low - 0.29, x0 + longest + POLY_HEAD + 0.2, high + 0.29)
    return ends


def draw_diff_strips(drawing, x0, y0, width, length, count):
    """N-diffusion resistor strips along x, bodies from x0; returns each strip's (y, left end, right end)."""
    ends = []
    half = width / 2
    for k in range(count):
        y = y0 + k * DIFF_PITCH
        drawing.box("diff", x0 - DIFF_HEAD, y - half, x0 + length + DIFF_HEAD, y + half)
        drawing.box("diff.res", x0, y - half, x0 + length, y + half)
        for end, sign in ((x0, -1), (x0 + length, 1)):
            drawing.square("licon", end + sign * 0.37, y, CUT)
            drawing.box("li", end + sign * 0.285, y - 0.23, end + sign * 0.455, y + 0.23)
            drawing.box("li", end + sign * 0.085, y - 0.15, end + sign * 0.285, y + 0.15)
            drawing.square("mcon", end + sign * 0.27, y, CUT)
            drawing.box("met1", end + sign * 0.025, y - 0.18, end + sign * 0.515, y + 0.18)
        ends.append((y, x0 - 0.27, x0 + length + 0.27))
    top = y0 + (count - 1) * DIFF_PITCH
    drawing.box("nsdm", x0 - DIFF_HEAD - 0.125, y0 - half - 0.125, x0 + length + DIFF_HEAD + 0.125, top + half + 0.125)
    return ends


def series(nets, strips, right=False):
    """Nets at each strip's free ends [left, right], and the side of the link from strip k - 1 to strip k."""
    ends = [[None, None] for _ in range(strips)]
    ends[0][int(right)] = nets[0]
    ends[-1][int(right) ^ (strips % 2)] = nets[1]
    return ends, [int(right) ^ (k % 2) for k in range(strips)]


def draw_passives(drawing, devices, x0, top, x_target):
    """Capacitor row under the stacks and resistor strips under it; returns terminals, lowest y and the fan edges.

    X leaves the unit row by one drop, from the unit nearest x_target."""
    terminals = []

    # the other capacitors, then the unit row with a dummy at each end
    unit_width, unit_length = CAPACITORS[UNIT_ROW[0]]
    others = [name for name in CAPACITORS if name not in UNIT_ROW]
    height = max([CAP_TAB + CAPACITORS[name][1] for name in others] + [BAND + unit_length])
    row_y = top - REGION_GAP - height - CAP_PLATE
    x = x0 + CAP_PLATE
    units = {}
    for name in others + ["dummy"] + UNIT_ROW + ["dummy"]:
        width, length = CAPACITORS.get(name, (unit_width, unit_length))
        if name in UNIT_ROW:
            draw_plates(drawing, x, row_y, width, length)
            units[name] = x
        else:
            nets = devices[name][1][:2] if name in devices else ("VSS", "VSS")
            terminals += draw_capacitor(drawing, x, row_y, width, length, *nets)
        x += width + 2 * CAP_PLATE + CAP_SPACE
    cap_right = x - CAP_SPACE - CAP_PLATE

    # top plates joined on fourth metal, one drop for X
    first, last = units[UNIT_ROW[0]], units[UNIT_ROW[-1]]
    strap_y = row_y + unit_length / 2
    drawing.box("met4", first + 0.195, strap_y - STRAP / 2, last + unit_width - 0.195, strap_y + STRAP / 2)
    drop_x = min((x + 0.6 for x in units.values()), key=lambda x: abs(x - x_target))
    terminals.append(Terminal("X", drop_x, row_y + unit_length - 0.5))

    # switches over the units, their code lines and the ground line
    switches = unit_switches(devices)
    gates = sorted({devices[switch][1][1] for switch in switches.values()})
    band = Band(row_y + unit_length + CAP_PLATE, len(gates), devices[switches[UNIT_ROW[0]]][2]["w"])
    row_left, row_right = first - CAP_PLATE, last + unit_width + CAP_PLATE
    line_y = dict(zip(gates, band.lines))
    for net, y in line_y.items():
        drawing.box("met1", row_left, y - LINE / 2, row_right, y + LINE / 2)
    draw_tap_line(drawing, row_left, row_right, band.tap)
    for name, x in units.items():
        finger = fingers_of(switches[name], devices[switches[name]])[0]
        draw_switch(drawing, band, finger, x + unit_width, line_y[finger.gate])

    # the lines' drops between units, ground in the middle
    gaps = [units[UNIT_ROW[k]] + unit_width + CAP_PLATE + CAP_SPACE / 2 for k in range(len(UNIT_ROW) - 1)]
    middle = len(gaps) // 2
    order = sorted(range(len(gaps)), key=lambda k: abs(k - middle))
    for (net, y), k in zip([("VSS", band.tap)] + list(line_y.items()), order):
        x = snap(gaps[k])
        # step up on second metal first, to keep the third-metal pad clear of the plates
        rise = max(y, band.plate_top + CAP_CLEAR)
        drawing.via_stack(x, y, 1, 2)
        drawing.box("met2", x - 0.185, y, x + 0.185, rise)
        drawing.via_stack(x, rise, 2, 4)
        terminals.append(Terminal(net, x, rise))

    # poly strips bottom to top: the divider's poly arm beside its diffusion
    # arm, the timing resistor between dummies, then the tail resistor
    strips = []
    for name in ("XRdb", "dummy", "XRt", "dummy", "XRk"):
        _, width, length, count = RESISTORS["XRt" if name == "dummy" else name]
        strips += [(name, k, width, length / count) for k in range(1 if name == "dummy" else count)]
    strip_x = x0 + 6.0
    poly_y0 = row_y - CAP_PLATE - REGION_GAP - (len(strips) - 1) * POLY_PITCH
    poly_ends = draw_poly_strips(drawing, strip_x, poly_y0, [(width, length) for _, _, width, length in strips])
    _, diff_width, diff_length, diff_count = RESISTORS["XRda"]
    diff_y0 = poly_y0 - 0.69 - RESISTOR_GAP - (diff_count - 1) * DIFF_PITCH
    diff_ends = draw_diff_strips(drawing, strip_x, diff_y0, diff_width, diff_length / diff_count, diff_count)
    tap_y = diff_y0 - DIFF_PITCH - 0.2
    tap_left, tap_right = strip_x - DIFF_HEAD, strip_x + diff_length / diff_count + DIFF_HEAD
    draw_tap_line(drawing, tap_left, tap_right, tap_y)
    bottom = tap_y - 1.0

    # series links, and the nets at the free ends
    ends = []
    pieces = [("XRda", k, end) for k, end in enumerate(diff_ends)]
    pieces += [(name, k, end) for (name, k, _, _), end in zip(strips, poly_ends)]
    last = {}
    ends.append((tap_y, tap_left + 0.5, tap_right, ["VSS", None]))
    for name, k, (y, left, right) in pieces:
        if name == "dummy":
            ends.append((y, left, right, ["VSS", "VSS"]))
            continue
        nets, links = series(devices[name][1], RESISTORS[name][3], name in RIGHT_ENDED)
        if k:
            x = right if links[k] else left
            drawing.box("met1", x - 0.2, last[name], x + 0.2, y)
        last[name] = y
        ends.append((y, left, right, nets[k]))

    # fans out to the fourth-metal drops, beyond the capacitor row
    left_x = min(min(left for _, left, _, _ in ends), x0) - 1.0
    right_x = max(max(right for _, _, right, _ in ends), cap_right) + 1.0
    for y, left, right, nets in sorted(ends, key=lambda end: end[0]):
        for side, net in enumerate(nets):
            if net is None:
                continue
            if net == "X":
                # rise into the nearest unit's top plate
                rise_x = min((x + unit_width / 2 for x in units.values()), key=lambda x: abs(x - right))
                drawing.box("met1", min(right, rise_x) - 0.16, y - 0.15, max(right, rise_x) + 0.16, y + 0.15)
                drawing.via_stack(rise_x, y, 1, 4)
                drawing.box("met4", rise_x - DROP / 2, y - 0.25, rise_x + DROP / 2, row_y + 1.0)
                continue
            if side == 0:
                x = left_x
                left_x -= FAN_PITCH
                drawing.box("met1", x - 0.16, y - 0.15, left, y + 0.15)
            else:
                x = right_x
                right_x += FAN_PITCH
                drawing.box("met1", right, y - 0.15, x + 0.16, y + 0.15)
            drawing.via_stack(x, y, 1, 4)
            terminals.append(Terminal(net, x, y))
    return terminals, bottom, left_x, right_x


# assembly

def draw_launch(layout):
    devices = read_schematic(SCHEMATIC)
    check_passives(devices)
    switches = unit_switches(devices)
    placed = {name for stack in STACKS for entry in stack if isinstance(entry, tuple) for name in entry if name}
    placed |= set(switches.values())
    missing = {name for name, device in devices.items() if device[0].startswith(("nfet", "pfet"))} ^ placed
    if missing:
        sys.exit(f"transistors placed and in the schematic differ: {sorted(missing)}")

    cell = layout.create_cell("nt_launch")
    drawing = Drawing(layout, cell)
    stacks = [Stack(spec, devices) for spec in STACKS]
    for stack in stacks:
        stack.collect()
    stack_top = max(stack.height for stack in stacks)
    block_top = stack_top + 1.0
    base = 0.0

    # a channel under the stacks for the passives' nets, clear of the
    # transistors' wiring, with the timing node nearest the capacitor row and
    # ground and the code lines next; the threshold runs last, beside the clean
    # rail and away from the comparator's tail. A unit's bottom plate stays
    # inside the row.
    local = {devices[name][1][1] for name in UNIT_ROW}
    passive_nets = {"VSS"} | {net for name, device in devices.items() if name in RESISTORS or name in CAPACITORS
                              for net in device[1][:2]}
    passive_nets = (passive_nets - local) | {devices[switch][1][1] for switch in switches.values()}
    first, last = ["X", "VSS", "cd0p", "cd1p", "cd2p"], ["VCLN", "vr"]
    channel = [net for net in first if net in passive_nets] + sorted(passive_nets - set(first) - set(last)) + last
    channel_y = {net: snap(base - 1.2 - (len(channel) - 1 - k) * CHANNEL_PITCH) for k, net in enumerate(channel)}
    channel_bottom = min(channel_y.values()) - 0.5

    # nets that need a track: those of more than one column set, ports and passives
    used = {}
    for stack in stacks:
        for columns in (stack.left, stack.right):
            for net, ys in columns.reach.items():
                used.setdefault(net, []).append(ys)
    for net in passive_nets:
        if net not in used:
            sys.exit(f"net {net} of a passive reaches no transistor")
    tracked = sorted(net for net in used if (len(used[net]) > 1 or net in PORTS or net in passive_nets) and net != "SCLK")

    # one slot a track, the passives' nets lowest to keep their drops short
    slots = [snap(base + 0.6 + k * TRACK_PITCH) for k in range(int((stack_top - 1.2) / TRACK_PITCH))]
    free = list(slots)
    track_y = dict(channel_y)
    for net in sorted(net for net in tracked if net not in channel_y):
        ys = sorted(y for group in used[net] for y in group)
        want = ys[len(ys) // 2]
        if not free:
            sys.exit("too few track slots")
        slot = min(free, key=lambda y: abs(y - want))
        free.remove(slot)
        track_y[net] = slot

    # columns, then stacks side by side
    x = 0.0
    for stack in stacks:
        extra = [{net: [track_y[net]] for net in columns.reach if net in track_y} for columns in (stack.left, stack.right)]
        if "SCLK" in stack.right.reach:
            extra[1]["SCLK"] = [block_top - 0.5]
        stack.place(x, *extra)
        x += stack.width + STACK_GAP
        draw_stack(drawing, stack)
    stacks_right = x - STACK_GAP

    # passives under the channel, with their own terminals
    x_columns = [columns.x("X") for stack in stacks for columns in (stack.left, stack.right) if "X" in columns.columns]
    terminals, bottom, left_edge, right_edge = draw_passives(drawing, devices, 0.0, channel_bottom,
                                                             sum(x_columns) / len(x_columns))
    right_edge = max(right_edge, stacks_right + 1.0)

    # tracks with their vias down to the columns and up to the drops
    for net, y in track_y.items():
        xs = [columns.x(net) for stack in stacks for columns in (stack.left, stack.right) if net in columns.columns]
        for column_x in xs:
            drawing.square("via2", column_x, y, VIA2)
        drops = [terminal for terminal in terminals if terminal.net == net]
        xs += [terminal.x for terminal in drops]
        if net in PORTS:
            xs.append(right_edge)
        drawing.box("met3", min(xs) - 0.25, y - TRACK / 2, max(xs) + 0.25, y + TRACK / 2)
        for terminal in drops:
            drawing.box("met4", terminal.x - DROP / 2, terminal.y - 0.25, terminal.x + DROP / 2, y + 0.25)
            drawing.square("via3", terminal.x, y, VIA3)
        if net in PORTS:
            drawing.label("met3", net, right_edge - 0.1, y)

    # sampler clock to the top edge, facing the core's spine feed
    sclk = next(stack for stack in stacks if "SCLK" in stack.right.columns)
    sclk_x = sclk.right.x("SCLK")
    drawing.square("via2", sclk_x, block_top - 0.5, VIA2)
    drawing.box("met3", sclk_x - FEED / 2, block_top - 1.0, sclk_x + FEED / 2, block_top)
    drawing.label("met3", "SCLK", sclk_x, block_top - 0.3)

    left = min(left_edge, 0.0) - 0.5
    drawing.box("boundary", left, bottom - 0.5, right_edge + 0.5, block_top)
    return cell, stacks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/nt_launch.gds", help="GDS to write")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    cell, stacks = draw_launch(layout)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(str(out), options)
    box = cell.dbbox()
    rows = sum(len(stack.rows) for stack in stacks)
    print(f"wrote {out}: {rows} transistor rows in {len(stacks)} stacks, "
          f"{box.width():.2f} x {box.height():.2f} um ({box.width() * box.height():.0f} um2)")


if __name__ == "__main__":
    main()
