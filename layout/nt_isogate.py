#!/usr/bin/env python3
"""Sampler output isolation gate layout"""

import argparse
from pathlib import Path

import klayout.db as db

from nt_core import (COLUMN, CUT, EDGE, PITCH, TAP, TAP_END, VIA, VIA_END, Drawing, column_x, cut_positions,
                     draw_rail, snap)

COPIES = 65

# Device sizes (um), as in spice/nt_isogate.sp
P_WIDTH = 0.42
N_WIDTH = 0.65
LENGTH = 0.15

# Column of the core's sampler output: A enters and Y leaves on it
COLUMN_X = column_x("Q")

# The two gates run straight through both rows, A left and EN right. Their gap
# leaves room for Y's li1 strap between the two gate pads.
GATE_GAP = 0.76
GATE_A = COLUMN_X - GATE_GAP / 2
GATE_EN = COLUMN_X + GATE_GAP / 2
END_CONTACT = LENGTH / 2 + 0.055 + CUT / 2

# Heights (um), bottom to top
VDD_Y = EDGE
P_BOTTOM = VDD_Y + TAP / 2 + 0.3
P_CENTRE = P_BOTTOM + P_WIDTH / 2
EN_Y = P_CENTRE + 0.55
PAD_Y = EN_Y + 0.5
STRAP_Y = PAD_Y + 0.46
N_BOTTOM = STRAP_Y + 0.1
N_TOP = N_BOTTOM + N_WIDTH
VSS_Y = N_TOP + 0.3 + TAP / 2
HEIGHT = snap(VSS_Y + EDGE)

EN_RAIL = 0.3
PAD_METAL = 0.32


def draw_contacts(drawing, x, bottom, top):
    """Diffusion contacts in one column across a device's width."""
    for y in cut_positions(bottom, top):
        drawing.square("licon", x, y, CUT)


def draw_pad(drawing, x, y):
    """Poly gate pad with its contact up to first metal."""
    drawing.box("poly", x - CUT / 2 - 0.08, y - CUT / 2 - 0.05, x + CUT / 2 + 0.08, y + CUT / 2 + 0.05)
    drawing.square("licon", x, y, CUT)
    drawing.box("npc", x - CUT / 2 - 0.1, y - CUT / 2 - 0.1, x + CUT / 2 + 0.1, y + CUT / 2 + 0.1)
    drawing.box("li", x - CUT / 2, y - CUT / 2 - 0.1, x + CUT / 2, y + CUT / 2 + 0.1)
    drawing.square("mcon", x, y, CUT)


def draw_gate(layout):
    cell = layout.create_cell("nt_isogate")
    drawing = Drawing(layout, cell)
    left = GATE_A - END_CONTACT - CUT / 2 - 0.06
    right = GATE_EN + END_CONTACT + CUT / 2 + 0.06
    x_left = GATE_A - END_CONTACT
    x_right = GATE_EN + END_CONTACT
    p_top = P_BOTTOM + P_WIDTH

    # diffusions and straight gates
    drawing.box("diff", left, P_BOTTOM, right, p_top)
    drawing.box("diff", left, N_BOTTOM, right, N_TOP)
    for x in (GATE_A, GATE_EN):
        drawing.box("poly", x - LENGTH / 2, P_BOTTOM - 0.13, x + LENGTH / 2, N_TOP + 0.13)

    # PMOS: VDD, A, Y, EN, VDD
    for x in (x_left, COLUMN_X, x_right):
        draw_contacts(drawing, x, P_BOTTOM, p_top)
    for x in (x_left, x_right):
        drawing.box("li", x - CUT / 2, VDD_Y, x + CUT / 2, P_CENTRE + CUT / 2 + 0.08)

    # NMOS: Y, A, mid, EN, VSS; the mid node needs no contact
    for x in (x_left, x_right):
        draw_contacts(drawing, x, N_BOTTOM, N_TOP)
    cuts = cut_positions(N_BOTTOM, N_TOP)
    drawing.box("li", x_right - CUT / 2, cuts[0] - CUT / 2 - 0.08, x_right + CUT / 2, VSS_Y)

    # output strap from the PMOS drain up and across to the NMOS drain
    drawing.box("li", COLUMN_X - CUT / 2, P_CENTRE - CUT / 2 - 0.08, COLUMN_X + CUT / 2, STRAP_Y + CUT / 2)
    drawing.box("li", x_left - CUT / 2, STRAP_Y - CUT / 2, COLUMN_X + CUT / 2, STRAP_Y + CUT / 2)
    drawing.box("li", x_left - CUT / 2, STRAP_Y - CUT / 2, x_left + CUT / 2, cuts[-1] + CUT / 2 + 0.08)

    # gate pads: A above the enable rail, EN on it
    draw_pad(drawing, GATE_A, PAD_Y)
    draw_pad(drawing, GATE_EN, EN_Y)

    # A from the top edge to its pad
    drawing.box("met1", GATE_A - CUT / 2 - 0.06, PAD_Y - PAD_METAL / 2, COLUMN_X + PAD_METAL / 2, PAD_Y + PAD_METAL / 2)
    drawing.square("via", COLUMN_X, PAD_Y, VIA)
    drawing.box("met2", COLUMN_X - COLUMN / 2, PAD_Y - VIA / 2 - VIA_END, COLUMN_X + COLUMN / 2, HEIGHT)

    # Y from the PMOS drain to the bottom edge
    drawing.square("mcon", COLUMN_X, P_CENTRE, CUT)
    drawing.square("met1", COLUMN_X, P_CENTRE, PAD_METAL)
    drawing.square("via", COLUMN_X, P_CENTRE, VIA)
    drawing.box("met2", COLUMN_X - COLUMN / 2, 0, COLUMN_X + COLUMN / 2, P_CENTRE + VIA / 2 + VIA_END)

    # enable rail
    drawing.box("met1", 0, EN_Y - EN_RAIL / 2, PITCH, EN_Y + EN_RAIL / 2)

    # supply rails with their well and substrate taps
    for y in (VDD_Y, VSS_Y):
        drawing.box("tap", TAP_END, y - TAP / 2, PITCH - TAP_END, y + TAP / 2)
        draw_rail(drawing, y)

    # well over the PMOS and its tap, implants in bands
    drawing.box("nwell", 0, VDD_Y - TAP / 2 - 0.18, PITCH, snap((p_top + N_BOTTOM) / 2))
    cuts = [0.0, snap((VDD_Y + TAP / 2 + P_BOTTOM) / 2), snap((p_top + N_BOTTOM) / 2),
            snap((N_TOP + VSS_Y - TAP / 2) / 2), HEIGHT]
    for k in range(len(cuts) - 1):
        drawing.box("nsdm" if k % 2 == 0 else "psdm", 0, cuts[k], PITCH, cuts[k + 1])

    # pins
    drawing.label("met2", "A", COLUMN_X, HEIGHT - 0.2)
    drawing.label("met2", "Y", COLUMN_X, 0.2)
    drawing.label("met1", "EN", 0.5, EN_Y)
    drawing.label("met1", "VDD", 0.5, VDD_Y)
    drawing.label("met1", "VSS", 0.5, VSS_Y)
    drawing.box("boundary", 0, 0, PITCH, HEIGHT)
    return cell


def draw_row(layout, gate):
    row = layout.create_cell("nt_isogate_row")
    row.insert(db.DCellInstArray(gate.cell_index(), db.DTrans(0, 0), db.DVector(PITCH, 0), db.DVector(0, 0), COPIES, 1))
    Drawing(layout, row).box("boundary", 0, 0, COPIES * PITCH, HEIGHT)
    return row


def write(layout, cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/nt_isogate.gds", help="GDS to write")
    parser.add_argument("--row", help="GDS of the row of gates on the core's pitch, if wanted")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    gate = draw_gate(layout)

    # write the gate and, if asked, the row
    write(layout, gate, Path(args.out))
    box = gate.dbbox()
    print(f"wrote {args.out}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.2f} um2")
    if args.row:
        row = draw_row(layout, gate)
        write(layout, row, Path(args.row))
        box = row.dbbox()
        print(f"wrote {args.row}: {COPIES} gates, {box.width():.2f} x {box.height():.2f} um, "
              f"{box.width() * box.height():.1f} um2")


if __name__ == "__main__":
    main()
