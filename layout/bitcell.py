import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import label, rect, tap
from layers import (ACTIV, BOUNDARY, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, VIA1, VIA2,
                    VIA3)

# PITCH
# The cell is a thin cell, point-symmetric about its centre: each half holds one access and one pull-down
# device on an NMOS stack at the outer edge and one pull-up in the shared NWell stripe. Rows mirror in y,
# so the bl, blb, vss and vdda contacts on the top and bottom edges are shared with the next row.
WIDTH = 3.39
HEIGHT = 1.19

# NMOS stack of the left half
STACK_X = 0.27              # outer edge of the pull-down Activ
PD_WIDTH = 0.40
PG_WIDTH = 0.15
STACK_CONT_X = 0.52         # vss and q contacts on the pull-down
BL_X = 0.345                # centre of the access strip, its bl contact and the bl line

# rows (y), from the shared bottom edge
GATE_Y = 0.285              # pull-down and pull-up gates, net qb in the left half
Q_Y = 0.57                  # storage node contacts
WIDE_TOP = 0.72             # the pull-down Activ narrows to the access width above this
WL_Y = 0.88                 # access gate, L 0.18

# NWell stripe and pull-ups
PU_X = 1.44                 # left pull-up, net q at its drain; its twin is at WIDTH - PU_X
GAP_X = 0.87                # track between the stack and the NWell: vss stack below, wordline tap above
WL_TAP_Y = 0.94
CROSS_Y = 0.25              # gate contact of the far inverter, under the right pull-up
MID_Y = HEIGHT / 2          # Metal3 wordline
WELL_X = PU_X - 0.15 - 0.31
TAP_ROW = 1.62              # height of a tap row below row 0 or above row 15


def cell_shapes():
    """Shapes of the left half, point-mirrored into the right half by draw()."""
    half = []

    def box(layer, x0, y0, x1, y1):
        half.append((layer, x0, y0, x1, y1))

    def cont(x, y):
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def via(layer, x, y):
        box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # NMOS STACK
    box(ACTIV, STACK_X, -0.15, STACK_X + PD_WIDTH, WIDE_TOP)
    box(ACTIV, STACK_X, WIDE_TOP - 0.01, STACK_X + PG_WIDTH, HEIGHT - 0.15)
    box(ACTIV, BL_X - 0.15, HEIGHT - 0.15, BL_X + 0.15, HEIGHT + 0.15)
    cont(STACK_CONT_X, 0.0)
    cont(STACK_CONT_X, Q_Y)
    cont(BL_X, HEIGHT)

    # PULL-UP
    box(ACTIV, PU_X - 0.15, -0.15, PU_X + 0.15, 0.15)
    box(ACTIV, PU_X - PG_WIDTH / 2, 0.14, PU_X + PG_WIDTH / 2, Q_Y - 0.14)
    box(ACTIV, PU_X - 0.15, Q_Y - 0.15, PU_X + 0.15, Q_Y + 0.15)
    cont(PU_X, 0.0)
    cont(PU_X, Q_Y)

    # GATES
    cross_x = WIDTH - PU_X
    box(GATPOLY, STACK_X - 0.18, GATE_Y - 0.065, cross_x + 0.15, GATE_Y + 0.065)
    box(GATPOLY, cross_x - 0.15, CROSS_Y - 0.15, cross_x + 0.15, CROSS_Y + 0.15)
    cont(cross_x, CROSS_Y)
    box(GATPOLY, STACK_X - 0.18, WL_Y - 0.09, GAP_X + 0.15, WL_Y + 0.09)
    box(GATPOLY, GAP_X - 0.15, WL_TAP_Y - 0.15, GAP_X + 0.15, WL_TAP_Y + 0.15)
    cont(GAP_X, WL_TAP_Y)

    # METAL1
    box(METAL1, STACK_CONT_X - 0.13, -0.105, GAP_X + 0.15, 0.105)
    box(METAL1, STACK_CONT_X - 0.13, Q_Y - 0.08, PU_X + 0.13, Q_Y + 0.08)
    box(METAL1, WIDTH - PU_X - 0.08, CROSS_Y - 0.13, WIDTH - PU_X + 0.08, HEIGHT - Q_Y + 0.08)
    box(METAL1, PU_X - 0.15, -0.15, PU_X + 0.15, 0.15)
    box(METAL1, BL_X - 0.15, HEIGHT - 0.15, BL_X + 0.15, HEIGHT + 0.15)
    box(METAL1, GAP_X - 0.18, WL_TAP_Y - 0.105, GAP_X + 0.26, WL_TAP_Y + 0.105)

    # VIAS AND UPPER METAL
    via(VIA1, BL_X, HEIGHT)
    box(METAL2, BL_X - 0.1, 0.0, BL_X + 0.1, HEIGHT + 0.145)
    via(VIA1, PU_X, 0.0)
    box(METAL2, PU_X - 0.1, -0.145, PU_X + 0.1, HEIGHT)
    via(VIA1, GAP_X, WL_TAP_Y)
    box(METAL2, GAP_X - 0.125, MID_Y - 0.145, GAP_X + 0.125, WL_TAP_Y + 0.145)
    via(VIA2, GAP_X, MID_Y)
    via(VIA1, GAP_X, 0.0)
    box(METAL2, GAP_X - 0.155, -0.24, GAP_X + 0.155, 0.24)
    via(VIA2, GAP_X, 0.0)
    box(METAL3, GAP_X - 0.13, -0.285, GAP_X + 0.13, 0.285)
    via(VIA3, GAP_X, 0.0)
    box(METAL4, GAP_X - 0.1, -0.145, GAP_X + 0.1, HEIGHT)
    return half


def ports():
    """Metal terminals in cell coordinates."""
    def line(layer, x, width=0.2):
        return (layer, (round(x - width / 2, 4), 0.0, round(x + width / 2, 4), HEIGHT))

    return {
        "bl": [line(METAL2, BL_X)],
        "blb": [line(METAL2, WIDTH - BL_X)],
        "wl": [(METAL3, (0.0, MID_Y - 0.1, WIDTH, MID_Y + 0.1))],
        "vdda": [line(METAL2, PU_X), line(METAL2, WIDTH - PU_X)],
        "vss": [line(METAL4, GAP_X), line(METAL4, WIDTH - GAP_X)],
    }


def draw(lib):
    cell = lib.new_cell("bitcell")
    for layer, x0, y0, x1, y1 in cell_shapes():
        rect(cell, layer, x0, y0, x1, y1)
        rect(cell, layer, WIDTH - x1, HEIGHT - y1, WIDTH - x0, HEIGHT - y0)

    # NWell stripe, pSD and wordline
    rect(cell, NWELL, WELL_X, -0.46, WIDTH - WELL_X, HEIGHT + 0.46)
    rect(cell, PSD, WELL_X, -0.33, WIDTH - WELL_X, HEIGHT + 0.33)
    rect(cell, METAL3, 0.0, MID_Y - 0.1, WIDTH, MID_Y + 0.1)
    rect(cell, BOUNDARY, 0.0, 0.0, WIDTH, HEIGHT)
    return cell, ports()


def tap_row(cell, edge, sign):
    """vdda NWell tie and substrate tie beyond the array edge at y = edge; sign -1 draws below, +1 above.

    Returns the vdda and vss Metal1 rails.
    """
    def at(d0, d1):
        return sorted((edge + sign * d0, edge + sign * d1))

    # NWELL TIE
    y0, y1 = at(0.37, 0.67)
    tap(cell, "n", WELL_X + 0.24, y0, WIDTH - WELL_X - 0.24, y1)
    w0, w1 = at(0.0, 0.91)
    rect(cell, NWELL, WELL_X, w0, WIDTH - WELL_X, w1)
    vdda = at(0.40, 0.64)
    rect(cell, METAL1, 0.0, vdda[0], WIDTH, vdda[1])
    for x in (PU_X, WIDTH - PU_X):
        m0, m1 = at(0.0, 0.67)
        rect(cell, METAL2, x - 0.1, m0, x + 0.1, m1)
        yc = edge + sign * 0.52
        rect(cell, VIA1, x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)

    # SUBSTRATE TIE
    y0, y1 = at(1.17, 1.47)
    tap(cell, "p", 0.2, y0, WIDTH - 0.2, y1)
    vss = at(1.20, 1.44)
    rect(cell, METAL1, 0.0, vss[0], WIDTH, vss[1])
    yc = edge + sign * 1.32
    for x in (GAP_X, WIDTH - GAP_X):
        m0, m1 = at(0.0, 1.465)
        rect(cell, METAL4, x - 0.1, m0, x + 0.1, m1)
        rect(cell, METAL3, x - 0.13, yc - 0.285, x + 0.13, yc + 0.285)
        rect(cell, METAL2, x - 0.155, yc - 0.24, x + 0.155, yc + 0.24)
        for via in (VIA1, VIA2, VIA3):
            rect(cell, via, x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)

    # BITLINES THROUGH
    for x in (BL_X, WIDTH - BL_X):
        m0, m1 = at(0.0, TAP_ROW)
        rect(cell, METAL2, x - 0.1, m0, x + 0.1, m1)
    return {"vdda": (METAL1, (0.0, vdda[0], WIDTH, vdda[1])), "vss": (METAL1, (0.0, vss[0], WIDTH, vss[1]))}


def wrapper(lib, cell):
    """The cell over a tap row, labelled for the stand-alone check."""
    top = lib.new_cell("bitcell_check")
    top.add(gdstk.Reference(cell))
    rails = tap_row(top, 0.0, -1)
    for net, (layer, box) in rails.items():
        label(top, layer, "vdd" if net == "vdda" else net, box[0] + 0.1, (box[1] + box[3]) / 2)
    for net, shapes in ports().items():
        layer, box = shapes[0]
        if layer in (METAL2, METAL3):
            label(top, layer, net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return top


if __name__ == "__main__":
    lib = gdstk.Library("bitcell", unit=1e-6, precision=1e-9)
    cell, _ = draw(lib)
    wrapper(lib, cell)
    os.makedirs("build/gds", exist_ok=True)
    lib.write_gds("build/gds/bitcell.gds")
