import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bitcell
from bitcell import BL_X, HEIGHT, MID_Y, WIDTH, tap_row
from devices import cont_column, rect, tap, write_check
from layers import ACTIV, BOUNDARY, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, VIA1

ROWS = 16
CENTRE = WIDTH / 2

# PRECHARGE (y)
PRE_ACTIV = 0.70            # bottom of the precharge Activ, w 0.4
PRE_N_Y = 0.279             # gate contact on the poly bar below it
VDD_RAIL = (1.46, 1.70)
PRE_WELL_TOP = 1.97

# The vdda well of the array reaches 0.91 below row 0 for its tie; NW.b1 keeps it 1.8 from the vdd well.
ARRAY_Y = PRE_WELL_TOP + 1.8 + 0.91
TOP_Y = ARRAY_Y + ROWS * HEIGHT
COLUMN_HEIGHT = TOP_Y + bitcell.TAP_ROW


def precharge(cell, y0, width, eq_width, gate_y, rail, lines):
    """Two precharge PMOS and the equaliser between them on one Activ, sources vdd at both ends.

    The middle finger is the equaliser; the Activ narrows to its width 0.07 clear of its gate.
    lines gives the Metal2 x of the two drains' nets; rail is the vdd Metal1 rail (y0, y1).
    """
    gates = [CENTRE - 0.51, CENTRE, CENTRE + 0.51]
    strips = [CENTRE - 0.765, CENTRE - 0.255, CENTRE + 0.255, CENTRE + 0.765]
    x0, x1 = strips[0] - 0.15, strips[-1] + 0.15
    y1 = y0 + width
    notch = (width - eq_width) / 2
    rect(cell, ACTIV, x0, y0, gates[1] - 0.135, y1)
    rect(cell, ACTIV, gates[1] + 0.135, y0, x1, y1)
    rect(cell, ACTIV, gates[1] - 0.135, y0 + notch, gates[1] + 0.135, y1 - notch)

    # gates and bar
    bar = (gate_y - 0.15, gate_y + 0.15)
    for g in gates:
        rect(cell, GATPOLY, g - 0.065, bar[0], g + 0.065, y1 + 0.18)
    rect(cell, GATPOLY, gates[0] - 0.15, bar[0], gates[-1] + 0.065, bar[1])
    rect(cell, CONT, gates[0] - 0.08, gate_y - 0.08, gates[0] + 0.08, gate_y + 0.08)
    rect(cell, METAL1, gates[0] - 0.155, gate_y - 0.155, gates[0] + 0.155, gate_y + 0.155)
    rect(cell, METAL1, 0.0, gate_y - 0.1, gates[0], gate_y + 0.1)

    # sources to the vdd rail
    for s in strips:
        cont_column(cell, s, y0 + 0.07, y1 - 0.07)
    for s in (strips[0], strips[-1]):
        rect(cell, METAL1, s - 0.08, y0 + width / 2, s + 0.08, rail[1])

    # drains up to Metal2 and out to the lines
    yc = y0 + width / 2
    for s, line in zip(strips[1:3], lines):
        rect(cell, METAL1, s - 0.105, yc - 0.145, s + 0.105, yc + 0.145)
        rect(cell, VIA1, s - 0.095, yc - 0.095, s + 0.095, yc + 0.095)
        reach = 0.145 if line > s else -0.145
        rect(cell, METAL2, s - reach, yc - 0.1, line + (0.1 if line > s else -0.1), yc + 0.1)

    # tie and implant
    tap(cell, "n", x0, rail[0] - 0.03, x1, rail[1] + 0.03)
    rect(cell, METAL1, 0.0, rail[0], WIDTH, rail[1])
    rect(cell, PSD, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    return x0, x1


def draw(lib):
    cell_bit, cell_ports = bitcell.draw(lib)
    cell = lib.new_cell("column")

    # ARRAY
    wordlines = {}
    for row in range(ROWS):
        base = ARRAY_Y + row * HEIGHT
        if row % 2:
            cell.add(gdstk.Reference(cell_bit, (0.0, base + HEIGHT), x_reflection=True))
            y = base + HEIGHT - MID_Y
        else:
            cell.add(gdstk.Reference(cell_bit, (0.0, base)))
            y = base + MID_Y
        wordlines[f"wl{row}"] = [(METAL3, (0.0, round(y - 0.1, 4), WIDTH, round(y + 0.1, 4)))]
    bottom = tap_row(cell, ARRAY_Y, -1)
    top = tap_row(cell, TOP_Y, 1)

    # PRECHARGE
    x0, x1 = precharge(cell, PRE_ACTIV, 0.4, 0.3, PRE_N_Y, VDD_RAIL, (BL_X, WIDTH - BL_X))
    rect(cell, NWELL, x0 - 0.31, 0.0, x1 + 0.31, PRE_WELL_TOP)
    for x in (BL_X, WIDTH - BL_X):
        rect(cell, METAL2, x - 0.1, 0.0, x + 0.1, ARRAY_Y)
    rect(cell, BOUNDARY, 0.0, 0.0, WIDTH, COLUMN_HEIGHT)

    def ends(x):
        return [(METAL2, (round(x - 0.1, 4), 0.0, round(x + 0.1, 4), 0.5)),
                (METAL2, (round(x - 0.1, 4), round(COLUMN_HEIGHT - 0.5, 4), round(x + 0.1, 4), COLUMN_HEIGHT))]

    ports = {
        "bl": ends(BL_X),
        "blb": ends(WIDTH - BL_X),
        **wordlines,
        "pre_n": [(METAL1, (0.0, round(PRE_N_Y - 0.1, 4), 0.5, round(PRE_N_Y + 0.1, 4)))],
        "vdd": [(METAL1, (0.0, VDD_RAIL[0], WIDTH, VDD_RAIL[1]))],
        "vdda": [bottom["vdda"], top["vdda"]],
        "vss": [bottom["vss"], top["vss"]],
    }
    return cell, ports


if __name__ == "__main__":
    write_check("column", draw)
