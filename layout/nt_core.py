#!/usr/bin/env python3
"""Delay line and sampler array layout"""

import argparse
from pathlib import Path

import klayout.db as db

TAPS = 64
SLICES = TAPS + 2

# GDS layers (sky130)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
    "met1.pin": (68, 16), "met2.pin": (69, 16), "met3.pin": (70, 16), "boundary": (235, 4),
}

# Slice grid (um)
PITCH = 6.9
ROW = 1.2
WELL_ROW = 1.4
RAIL_GAP = 0.97
RAIL = 0.6
EDGE = 0.5
LEVEL = 0.4
STUB = 0.26
DIFF_X = 0.3
WIDEST = 1.26
COLUMN_X = 2.35
COLUMN_PITCH = 0.46
COLUMN = 0.28
SPINE = 1.0
FEED = 1.0

# MID's twin of the route that carries OUT to the next slice's gates: its gate
# stubs on the second inverter's rows run from the slice's left edge to this x,
# so that MID and OUT carry equal wiring and rise and fall balance at every corner
TWIN_END = 6.76
# Past the last column that the second inverter's rows reach, a plate joins the
# two twins and reaches TWIN_MARGIN beyond them; the twins alone, held inside
# the pitch, leave MID short of OUT, and the margin is set so that the
# extracted MID and OUT wiring agree (make budgets)
TWIN_WIDE_FROM = 4.1
TWIN_MARGIN = 0.38

# Contact sizes and enclosures (um)
CUT = 0.17
CUT_PITCH = 0.34
SOURCE_DRAIN = 0.29
GATE_CUT = 0.055
END_CAP = 0.13
PAD_GAP = 0.25
VIA = 0.15
VIA_END = 0.085
VIA2 = 0.2
TAP = 0.41
TAP_END = 0.2

# Devices bottom to top: (name, type, W, L, top net, gate net, bottom net).
# Each device row has three first-metal levels, for its top contact, its gate
# and its bottom contact, and each runs right to its net's second-metal column.
SAMPLER_P = [
    ("bf", "p", 0.42, 0.15, "QB", "Q", "VCLN"),
    ("bp", "p", 0.42, 0.15, "QB", "op", "VCLN"),
    ("qf", "p", 0.42, 0.15, "Q", "QB", "VCLN"),
    ("qp", "p", 0.42, 0.15, "Q", "om", "VCLN"),
    ("rdp", "p", 0.42, 0.15, "dp", "SCLK", "VCLN"),
    ("rdm", "p", 0.42, 0.15, "dm", "SCLK", "VCLN"),
    ("rop", "p", 0.42, 0.15, "op", "SCLK", "VCLN"),
    ("rom", "p", 0.42, 0.15, "om", "SCLK", "VCLN"),
    ("lpp", "p", 0.42, 0.15, "op", "om", "VCLN"),
    ("lpm", "p", 0.42, 0.15, "om", "op", "VCLN"),
]
SAMPLER_N = [
    ("bn2", "n", 0.42, 0.15, "bs", "op", "VSS"),
    ("bn1", "n", 0.42, 0.15, "QB", "Q", "bs"),
    ("qn2", "n", 0.42, 0.15, "qs", "om", "VSS"),
    ("qn1", "n", 0.42, 0.15, "Q", "QB", "qs"),
    ("lnp", "n", 0.5, 0.15, "op", "om", "dp"),
    ("lnm", "n", 0.5, 0.15, "om", "op", "dm"),
    ("tail", "n", 1.0, 0.15, "tail", "SCLK", "VSS"),
    ("inn", "n", 0.42, 0.15, "dp", "MID", "tail"),
    ("inp", "n", 0.42, 0.15, "dm", "OUT", "tail"),
]
TAP_N = [
    ("n1", "n", 1.26, 0.17, "MID", "IN", "VSS"),
    ("n2", "n", 1.26, 0.17, "OUT", "MID", "VSS"),
]
TAP_P = [
    ("p2", "p", 1.26, 0.17, "OUT", "MID", "VLINE"),
    ("p1", "p", 1.26, 0.17, "MID", "IN", "VLINE"),
]

# Routing columns, shared by nets whose rows never overlap. MID and OUT take
# the columns nearest the devices to keep the tap's own load low, with the
# ground column between them so that they do not couple.
COLUMNS = {
    "MID": 0, "VCLN": 0, "VSS": 1, "OUT": 2, "Q": 2, "VLINE": 3, "QB": 3, "SCLK": 4, "LAUNCH": 4,
    "om": 5, "op": 6, "dm": 7, "dp": 8, "tail": 9, "qs": 9, "bs": 9,
}


def column_x(net):
    return COLUMN_X + COLUMNS[net] * COLUMN_PITCH


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.index[layer]).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, text, x, y, size=0.2):
        self.box(f"{metal}.pin", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for purpose in ("label", "pin"):
            self.cell.shapes(self.index[f"{metal}.{purpose}"]).insert(db.DText(text, x, y))


def cut_positions(left, right):
    """Centres of cuts spread evenly across a span, each 0.04 um or more from its ends."""
    count = max(1, int((right - left - 0.08 - CUT) / CUT_PITCH) + 1)
    middle = (left + right) / 2
    return [middle + (k - (count - 1) / 2) * CUT_PITCH for k in range(count)]


def snap(value):
    return round(value * 200) / 200


class Floorplan:
    """Row and rail heights of a slice, bottom to top."""

    def __init__(self):
        y = EDGE
        self.rails = {"VCLN": y}
        self.rows = {}

        # sampler PMOS over the clean rail
        y += RAIL_GAP
        for index, device in enumerate(SAMPLER_P):
            self.rows[device[0]] = y + index * ROW
        y += (len(SAMPLER_P) - 1) * ROW + RAIL_GAP
        self.rails["VSS_low"] = y

        # sampler NMOS
        y += RAIL_GAP
        for index, device in enumerate(SAMPLER_N):
            self.rows[device[0]] = y + index * ROW
        y += (len(SAMPLER_N) - 1) * ROW + RAIL_GAP
        self.rails["VSS_high"] = y

        # tap NMOS, well gap, tap PMOS
        y += RAIL_GAP
        self.rows["n1"] = y
        self.rows["n2"] = y + ROW
        self.rows["p2"] = y + ROW + WELL_ROW
        self.rows["p1"] = y + 2 * ROW + WELL_ROW
        y = self.rows["p1"] + RAIL_GAP
        self.rails["VLINE"] = y
        self.height = snap(y + EDGE)

        self.devices = SAMPLER_P + SAMPLER_N + TAP_N + TAP_P
        self.spine = self.rows["rdm"] + LEVEL

    def diff_span(self, name):
        device = next(d for d in self.devices if d[0] == name)
        half = device[3] / 2 + SOURCE_DRAIN
        return self.rows[name] - half, self.rows[name] + half


def draw_device(drawing, device, y):
    _, _, width, length, top_net, gate_net, bottom_net = device
    left, right = DIFF_X, DIFF_X + width
    half = length / 2
    drawing.box("diff", left, y - half - SOURCE_DRAIN, right, y + half + SOURCE_DRAIN)

    # gate with its contact pad beside the widest diffusion
    pad_x = DIFF_X + WIDEST + PAD_GAP + CUT / 2
    drawing.box("poly", left - END_CAP, y - half, pad_x, y + half)
    drawing.box("poly", pad_x - CUT / 2 - 0.08, y - CUT / 2 - 0.05, pad_x + CUT / 2 + 0.08, y + CUT / 2 + 0.05)
    drawing.square("licon", pad_x, y, CUT)
    drawing.box("npc", pad_x - CUT / 2 - 0.1, y - CUT / 2 - 0.1, pad_x + CUT / 2 + 0.1, y + CUT / 2 + 0.1)
    drawing.box("li", pad_x - CUT / 2, y - CUT / 2 - 0.1, pad_x + CUT / 2, y + CUT / 2 + 0.1)
    drawing.square("mcon", pad_x, y, CUT)
    terminals = [(gate_net, pad_x, y)]

    # source and drain contacts, strapped on li1 out to their own levels
    xs = cut_positions(left, right)
    centre = (left + right) / 2
    for sign, net in ((1, top_net), (-1, bottom_net)):
        cut_y = y + sign * (half + GATE_CUT + CUT / 2)
        for x in xs:
            drawing.square("licon", x, cut_y, CUT)
        level = y + sign * LEVEL
        inner = cut_y - sign * CUT / 2
        outer = level + sign * CUT / 2
        drawing.box("li", xs[0] - CUT / 2 - 0.08, min(inner, outer), xs[-1] + CUT / 2 + 0.08, max(inner, outer))
        drawing.square("mcon", centre, level, CUT)
        terminals.append((net, centre, level))
    return terminals


def draw_stub(drawing, net, x, y):
    """Join a contact to its net's column on a first-metal stub."""
    column = column_x(net)
    drawing.box("met1", x - CUT / 2 - 0.06, y - STUB / 2, column + VIA / 2 + VIA_END, y + STUB / 2)
    drawing.square("via", column, y, VIA)


def draw_rail(drawing, y):
    """Rail across the slice on li1 and first metal, with its tap contacts."""
    count = int((PITCH - 0.8) / CUT_PITCH) + 1
    first = (PITCH - (count - 1) * CUT_PITCH) / 2
    drawing.box("li", 0, y - CUT / 2 - 0.08, PITCH, y + CUT / 2 + 0.08)
    drawing.box("met1", 0, y - RAIL / 2, PITCH, y + RAIL / 2)
    for k in range(count):
        drawing.square("licon", first + k * CUT_PITCH, y, CUT)
        if k % 2 == 0:
            drawing.square("mcon", first + k * CUT_PITCH, y, CUT)


def draw_slice(layout, plan):
    cell = layout.create_cell("nt_slice")
    drawing = Drawing(layout, cell)
    spans = {}

    def reach(net, y):
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))

    # devices and their stubs
    for device in plan.devices:
        for net, x, y in draw_device(drawing, device, plan.rows[device[0]]):
            if net == "IN":
                drawing.box("met1", x - CUT / 2 - 0.06, y - STUB / 2, x + CUT / 2 + 0.06, y + STUB / 2)
                continue
            draw_stub(drawing, net, x, y)
            reach(net, y)

    # MID's twin route over the second inverter's gate rows
    for row in ("n2", "p2"):
        y = plan.rows[row]
        drawing.box("met1", 0.0, y - STUB / 2, TWIN_END, y + STUB / 2)
    bottom = plan.rows["n2"] - STUB / 2 - TWIN_MARGIN
    top = plan.rows["p2"] + STUB / 2 + TWIN_MARGIN
    drawing.box("met1", TWIN_WIDE_FROM, bottom, TWIN_END, top)

    # rails with their well and substrate tap contacts
    for rail, y in plan.rails.items():
        net = rail.split("_")[0]
        draw_rail(drawing, y)
        drawing.square("via", column_x(net), y, VIA)
        reach(net, y)

    # next slice's input lands on the output column
    reach("OUT", plan.rows["p1"])

    # sampler output runs down to the edge for its pin
    reach("Q", 0.0)

    # columns
    for net, (low, high) in spans.items():
        x = column_x(net)
        bottom = 0.0 if net == "Q" else low - VIA / 2 - VIA_END
        drawing.box("met2", x - COLUMN / 2, bottom, x + COLUMN / 2, high + VIA / 2 + VIA_END)

    # sampler clock spine on third metal
    drawing.box("met3", 0, plan.spine - SPINE / 2, PITCH, plan.spine + SPINE / 2)
    drawing.square("via2", column_x("SCLK"), plan.spine, VIA2)

    return cell


def draw_core(layout, plan):
    slice_cell = draw_slice(layout, plan)
    core = layout.create_cell("nt_core")
    drawing = Drawing(layout, core)
    width = SLICES * PITCH
    for index in range(SLICES):
        core.insert(db.DCellInstArray(slice_cell.cell_index(), db.DTrans(index * PITCH, 0)))

    # wells and implants
    bottom_p, _ = plan.diff_span(SAMPLER_P[0][0])
    _, top_p = plan.diff_span(SAMPLER_P[-1][0])
    bottom_n, _ = plan.diff_span(SAMPLER_N[0][0])
    _, top_n = plan.diff_span(SAMPLER_N[-1][0])
    bottom_tn, _ = plan.diff_span("n1")
    _, top_tn = plan.diff_span("n2")
    bottom_tp, _ = plan.diff_span("p2")
    _, top_tp = plan.diff_span("p1")
    taps = {rail: (y - TAP / 2, y + TAP / 2) for rail, y in plan.rails.items()}

    drawing.box("nwell", 0, taps["VCLN"][0] - 0.18, width, snap((top_p + taps["VSS_low"][0]) / 2))
    drawing.box("nwell", 0, snap((top_tn + bottom_tp) / 2 + 0.08), width, taps["VLINE"][1] + 0.18)

    cuts = [0.0,
            snap((taps["VCLN"][1] + bottom_p) / 2),
            snap((taps["VSS_low"][1] + bottom_n) / 2),
            snap((top_n + taps["VSS_high"][0]) / 2),
            snap((taps["VSS_high"][1] + bottom_tn) / 2),
            snap((top_tn + bottom_tp) / 2),
            snap((top_tp + taps["VLINE"][0]) / 2),
            plan.height]
    for k in range(len(cuts) - 1):
        drawing.box("nsdm" if k % 2 == 0 else "psdm", 0, cuts[k], width, cuts[k + 1])

    # well and substrate tap strips, kept inside the implants and wells at the array ends
    for rail, y in plan.rails.items():
        drawing.box("tap", TAP_END, y - TAP / 2, width - TAP_END, y + TAP / 2)

    # tap inputs: each reaches back to the previous slice's output column
    pad_x = DIFF_X + WIDEST + PAD_GAP + CUT / 2
    for index in range(1, SLICES):
        source = "LAUNCH" if index == 1 else "OUT"
        start = (index - 1) * PITCH + column_x(source)
        for row in ("p1", "n1"):
            y = plan.rows[row]
            drawing.box("met1", start - VIA / 2 - VIA_END, y - STUB / 2, index * PITCH + pad_x + CUT / 2 + 0.06, y + STUB / 2)
            drawing.square("via", start, y, VIA)

    # front dummy: input tied to ground
    vss = column_x("VSS")
    for row in ("p1", "n1"):
        y = plan.rows[row]
        drawing.box("met1", pad_x - CUT / 2 - 0.06, y - STUB / 2, vss + VIA / 2 + VIA_END, y + STUB / 2)
        drawing.square("via", vss, y, VIA)
    drawing.box("met2", vss - COLUMN / 2, plan.rows["n1"], vss + COLUMN / 2, plan.rows["p1"] + VIA / 2 + VIA_END)

    # launch input runs up to the top edge
    launch = column_x("LAUNCH")
    drawing.box("met2", launch - COLUMN / 2, plan.rows["n1"] - VIA / 2 - VIA_END, launch + COLUMN / 2, plan.height)
    drawing.label("met2", "LAUNCH", launch, plan.height - 0.2)

    # spine feed at the centre, down to the bottom edge
    centre = width / 2
    drawing.box("met3", centre - FEED / 2, 0, centre + FEED / 2, plan.spine)
    drawing.label("met3", "SCLK", centre, 0.3)

    # pins
    for tap in range(TAPS):
        drawing.label("met2", f"Q{tap}", (tap + 1) * PITCH + column_x("Q"), 0.2)
    for rail, y in plan.rails.items():
        drawing.label("met1", rail.split("_")[0], 0.5, y)
    drawing.box("boundary", 0, 0, width, plan.height)
    return core


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/nt_core.gds", help="GDS to write")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    plan = Floorplan()
    core = draw_core(layout, plan)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(str(out), options)
    box = core.dbbox()
    print(f"wrote {out}: {SLICES} slices of {PITCH} um, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
