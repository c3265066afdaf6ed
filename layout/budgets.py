#!/usr/bin/env python3
"""Drawn-core budgets: spine skew, tap loading and area"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

# Third metal sheet resistance at the high-resistance corner (ohm/sq), from the
# kit's Magic extraction rules; the slow corner extracts with res = "high".
MET3_OHMS_SLOW = 0.056

# Gate load of a device on the spine, estimated from the kit's nfet_01v8 model
# (toxe 4.148 nm, cgso = cgdo = 0.245 fF/um), since the extracted netlist holds
# wiring capacitance only.
OXIDE_FF_PER_UM2 = 3.9 * 8.854e-3 / 4.148e-3
OVERLAP_FF_PER_UM = 2 * 0.245

SKEW_PS = 10.0
SPREAD_PCT = 2.0

MET3 = (70, 20)
VIA2 = (69, 44)
MET3_TEXT = [(70, 5), (70, 16)]
BOUNDARY = (235, 4)


def read_layout(path, top="nt_core"):
    """The flattened top cell of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no layout at {path}")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(top)
    if cell is None:
        raise ValueError(f"{path} has no cell {top}")
    cell.flatten(True)
    return layout, cell


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def spine_geometry(path, top="nt_core", net="SCLK"):
    """Width and tap points (um) of the horizontal third-metal spine, and its feed."""
    layout, cell = read_layout(path, top)
    dbu = layout.dbu
    metal = region(layout, cell, MET3)
    if metal.is_empty():
        raise ValueError(f"{path} has no third metal")

    # the spine is the widest horizontal run of third metal
    spine = max((box for box in (polygon.bbox() for polygon in metal.decompose_trapezoids_to_region().each())),
                key=lambda box: box.width())
    if spine.width() <= spine.height():
        raise ValueError(f"{path} has no horizontal spine on third metal")
    cuts = region(layout, cell, VIA2) & db.Region(spine)
    taps = sorted(polygon.bbox().center().x * dbu for polygon in cuts.each())
    if not taps:
        raise ValueError(f"{path} has no vias onto its spine")

    feeds = []
    for pair in MET3_TEXT:
        index = layout.find_layer(*pair)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            if shape.text_string == net:
                feeds.append(shape.text_pos.x * dbu)
    if not feeds:
        raise ValueError(f"{path} has no {net} label on third metal")

    bound = region(layout, cell, BOUNDARY)
    box = bound.bbox() if not bound.is_empty() else cell.bbox()
    return {
        "width": spine.height() * dbu,
        "left": spine.left * dbu,
        "right": spine.right * dbu,
        "taps": taps,
        "feed": feeds[0],
        "area": box.width() * box.height() * dbu * dbu,
    }


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no extracted netlist at {path}")
    text = path.read_text()
    if ".subckt" not in text.lower():
        raise ValueError(f"{path} holds no subcircuit")
    return text


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def value(word):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", word)
    if not match:
        raise ValueError(f"not a value: {word}")
    suffix = match[2].lower()
    if suffix.startswith("meg"):
        return float(match[1]) * 1e6
    return float(match[1]) * SCALE.get(suffix[:1], 1.0)


def net_capacitance(text):
    """Capacitance on each net (F): every capacitor that touches it, coupling counted in full."""
    total = {}
    for line in logical_lines(text):
        if line[0] not in "cC":
            continue
        words = line.split()
        if len(words) < 4:
            raise ValueError(f"short capacitor line: {line}")
        farads = value(words[3])
        for node in words[1:3]:
            total[node] = total.get(node, 0.0) + farads
    return total


def gate_load(text, net):
    """Estimated gate capacitance (F) of the devices whose gate is net."""
    farads = 0.0
    for line in logical_lines(text):
        words = line.split()
        if line[0] not in "xXmM" or len(words) < 6 or words[2] != net:
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise ValueError(f"device without w and l: {line}")
        width, length = value(sizes["w"]), value(sizes["l"])
        farads += (OXIDE_FF_PER_UM2 * width * length + OVERLAP_FF_PER_UM * width) * 1e-15
    return farads


def elmore_skew(taps, feed, width, sheet, load):
    """Largest Elmore delay difference (s) between taps on a uniform line fed at one point.

    taps: tap positions (um), each loaded with load (F); width: line width (um);
    sheet: sheet resistance (ohm/sq).
    """
    if width <= 0 or sheet < 0 or load < 0 or not taps:
        raise ValueError("the spine needs a width, a sheet resistance, a load and taps")
    delays = []
    for side in (-1, 1):
        points = sorted((x for x in taps if (x - feed) * side > 0), key=lambda x: abs(x - feed))
        at_feed = [x for x in taps if x == feed]
        delay, previous = 0.0, feed
        for k, x in enumerate(points):
            downstream = (len(points) - k) * load
            delay += sheet * abs(x - previous) / width * downstream
            delays.append(delay)
            previous = x
        delays += [0.0] * (len(at_feed) if side == 1 else 0)
    return max(delays) - min(delays)


def spread(values):
    """(max - min) / mean, in percent."""
    values = list(values)
    if not values or min(values) <= 0:
        raise ValueError("spread needs positive values")
    return (max(values) - min(values)) / (sum(values) / len(values)) * 100


def tap_loading(capacitance, first=1, last=62):
    spreads = {}
    for kind in ("mid", "out"):
        names = [f"{kind}{i}" for i in range(first, last + 1)]
        missing = [name for name in names if name not in capacitance]
        if missing:
            raise ValueError(f"the extracted netlist has no capacitance on {', '.join(missing[:4])}")
        spreads[kind] = (spread(capacitance[name] for name in names), [capacitance[name] for name in names])
    return spreads


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/nt_core.gds")
    parser.add_argument("--netlist", default="build/extracted/nt_core.spice")
    args = parser.parse_args()

    # spine resistance from the drawing, load from the extraction
    print(f"reading {args.gds} and {args.netlist}")
    spine = spine_geometry(args.gds)
    text = read_netlist(args.netlist)
    capacitance = net_capacitance(text)
    if "SCLK" not in capacitance:
        raise ValueError("the extracted netlist has no capacitance on SCLK")
    taps = spine["taps"]
    load = (capacitance["SCLK"] + gate_load(text, "SCLK")) / len(taps)
    pitch = (spine["right"] - spine["left"]) / len(taps)
    skew = elmore_skew(taps, spine["feed"], spine["width"], MET3_OHMS_SLOW, load)

    # tap loading of slices 1 to 62
    loading = tap_loading(capacitance)

    figures = {
        "sclk_spine_ohm_per_slice": MET3_OHMS_SLOW * pitch / spine["width"],
        "sclk_load_ff_per_slice": load * 1e15,
        "sclk_skew_ps": skew * 1e12,
        "mid_cap_ff": sum(loading["mid"][1]) / len(loading["mid"][1]) * 1e15,
        "out_cap_ff": sum(loading["out"][1]) / len(loading["out"][1]) * 1e15,
        "mid_cap_spread_pct": loading["mid"][0],
        "out_cap_spread_pct": loading["out"][0],
        "core_area_um2": spine["area"],
    }
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")

    # budgets
    failures = []
    if figures["sclk_skew_ps"] > SKEW_PS:
        failures.append(f"spine skew {figures['sclk_skew_ps']:.3g} ps is over {SKEW_PS} ps")
    for kind in ("mid", "out"):
        if figures[f"{kind}_cap_spread_pct"] > SPREAD_PCT:
            failures.append(f"{kind} capacitance spread is over {SPREAD_PCT}%")
    for failure in failures:
        print(f"budget missed: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
