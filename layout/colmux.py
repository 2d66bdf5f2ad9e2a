import os
import sys


sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from bitcell import BL_X, WIDTH
from column import CENTRE, precharge
from devices import cont_row, rect, tap, write_check
from layers import ACTIV, BOUNDARY, CONT, GATPOLY, METAL1, METAL2, NWELL, PSD, VIA1

# The pass devices stand with their gates horizontal, so each select line is one poly line across the
# bl0 and blb0 sides; w 1.0 runs along x. Each side is a stack of three diffusion rows and two gates.
STACK_X = 0.52              # left stack Activ, 1.0 wide; the right stack mirrors it about the centre
GATE_X = 0.24               # select-line contacts on the left edge
ROW_PITCH = 0.51            # diffusion row to gate, contact 0.11 clear of a 0.13 gate

# Metal2 tracks
BL0_X = 0.70
DL_X = 1.11
BLB1_LINK_X = 1.87
DL_EXIT_X = CENTRE - 0.205  # dl and dl_n leave the bottom as neighbours

# rows (y)
TIE_Y = (0.60, 0.90)
VSS_RAIL = (0.63, 0.87)
NMOS_Y = 1.11
PMOS_Y = 3.05
BL1_Y = 2.74
PRE_ACTIV = 5.09
PRE_N_Y = PRE_ACTIV - 0.421
VDD_RAIL = (6.05, 6.29)
HEIGHT = 6.56


def stack(cell, y0, rows, gates):
    """Two mirrored stacks on Activ y0..y0+1.32; rows are the diffusion y, gates the poly y."""
    for x0 in (STACK_X, WIDTH - STACK_X - 1.0):
        rect(cell, ACTIV, x0, y0, x0 + 1.0, y0 + 1.32)
        for y in rows:
            cont_row(cell, y, x0 + 0.07, x0 + 0.93)
            rect(cell, METAL1, x0 + 0.03, y - 0.105, x0 + 0.97, y + 0.105)
    for y in gates:
        rect(cell, GATPOLY, GATE_X - 0.15, y - 0.065, WIDTH - STACK_X + 0.18, y + 0.065)
        rect(cell, GATPOLY, GATE_X - 0.15, y - 0.15, GATE_X + 0.15, y + 0.15)
        rect(cell, CONT, GATE_X - 0.08, y - 0.08, GATE_X + 0.08, y + 0.08)
        rect(cell, METAL1, 0.0, y - 0.125, GATE_X + 0.13, y + 0.125)


def via(cell, x, y):
    rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def draw(lib):
    cell = lib.new_cell("colmux")
    mirror = WIDTH

    # NMOS: bl1 row on top, then cs1, dl, cs0, bl0
    n_rows = [NMOS_Y + 0.15, NMOS_Y + 0.15 + ROW_PITCH, NMOS_Y + 0.15 + 2 * ROW_PITCH]
    n_gates = [NMOS_Y + 0.405, NMOS_Y + 0.405 + ROW_PITCH]
    stack(cell, NMOS_Y, n_rows, n_gates)
    tap(cell, "p", 0.2, TIE_Y[0], WIDTH - 0.2, TIE_Y[1])
    rect(cell, METAL1, 0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])

    # PMOS: bl1 row at the bottom, then cs1_n, dl, cs0_n, bl0
    p_rows = [PMOS_Y + 0.15, PMOS_Y + 0.15 + ROW_PITCH, PMOS_Y + 0.15 + 2 * ROW_PITCH]
    p_gates = [PMOS_Y + 0.405, PMOS_Y + 0.405 + ROW_PITCH]
    stack(cell, PMOS_Y, p_rows, p_gates)

    # DATA-LINE PRECHARGE
    x0, x1 = precharge(cell, PRE_ACTIV, 0.6, 0.4, PRE_N_Y, VDD_RAIL, (DL_X, mirror - DL_X))
    rect(cell, PSD, STACK_X - 0.3, PMOS_Y - 0.3, mirror - STACK_X + 0.3, PRE_ACTIV + 0.9)
    rect(cell, NWELL, STACK_X - 0.31, PMOS_Y - 0.31, mirror - STACK_X + 0.31, HEIGHT)

    # BITLINES OF COLUMN 0
    for side in (1, -1):
        def x(value):
            return value if side > 0 else mirror - value
        top = HEIGHT - 0.2
        rect(cell, METAL2, min(x(BL_X), x(BL0_X)) - 0.1, top - 0.1, max(x(BL_X), x(BL0_X)) + 0.1, top + 0.1)
        rect(cell, METAL2, x(BL_X) - 0.1, top, x(BL_X) + 0.1, HEIGHT)
        rect(cell, METAL2, x(BL0_X) - 0.1, n_rows[0] - 0.145, x(BL0_X) + 0.1, top)
        via(cell, x(BL0_X), n_rows[0])
        via(cell, x(BL0_X), p_rows[2])

        # data lines, down to the bottom edge as a neighbour pair
        rect(cell, METAL2, x(DL_X) - 0.1, 0.2, x(DL_X) + 0.1, PRE_ACTIV + 0.3)
        via(cell, x(DL_X), n_rows[1])
        via(cell, x(DL_X), p_rows[1])
        rect(cell, METAL2, min(x(DL_X), x(DL_EXIT_X)) - 0.1, 0.1, max(x(DL_X), x(DL_EXIT_X)) + 0.1, 0.3)
        rect(cell, METAL2, x(DL_EXIT_X) - 0.1, 0.0, x(DL_EXIT_X) + 0.1, 0.3)

    # COLUMN 1 TO THE RIGHT EDGE
    link = STACK_X + 0.38
    rect(cell, METAL1, link - 0.08, n_rows[2], link + 0.08, p_rows[0])
    rect(cell, METAL1, link - 0.08, BL1_Y - 0.1, WIDTH, BL1_Y + 0.1)
    rect(cell, METAL2, BLB1_LINK_X - 0.1, n_rows[2] - 0.145, BLB1_LINK_X + 0.1, p_rows[0] + 0.145)
    for y in (n_rows[2], p_rows[0]):
        rect(cell, METAL1, BLB1_LINK_X - 0.145, y - 0.105, mirror - STACK_X - 0.5, y + 0.105)
        via(cell, BLB1_LINK_X, y)
    rect(cell, METAL1, mirror - STACK_X - 0.5, p_rows[0] - 0.105, WIDTH, p_rows[0] + 0.105)
    rect(cell, BOUNDARY, 0.0, 0.0, WIDTH, HEIGHT)

    def left(y, half=0.1):
        return [(METAL1, (0.0, round(y - half, 4), 0.5, round(y + half, 4)))]

    def right(y, half=0.1):
        return [(METAL1, (round(WIDTH - 0.5, 4), round(y - half, 4), WIDTH, round(y + half, 4)))]

    def bottom(x):
        return [(METAL2, (round(x - 0.1, 4), 0.0, round(x + 0.1, 4), 0.3))]

    def top(x):
        return [(METAL2, (round(x - 0.1, 4), round(HEIGHT - 0.3, 4), round(x + 0.1, 4), HEIGHT))]

    ports = {
        "bl0": top(BL_X),
        "blb0": top(mirror - BL_X),
        "bl1": right(BL1_Y),
        "blb1": right(p_rows[0], 0.105),
        "cs0": left(n_gates[0], 0.125),
        "cs0_n": left(p_gates[1], 0.125),
        "cs1": left(n_gates[1], 0.125),
        "cs1_n": left(p_gates[0], 0.125),
        "pre_n": left(PRE_N_Y),
        "dl": bottom(DL_EXIT_X),
        "dl_n": bottom(mirror - DL_EXIT_X),
        "vdd": [(METAL1, (0.0, VDD_RAIL[0], WIDTH, VDD_RAIL[1]))],
        "vss": [(METAL1, (0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1]))],
    }
    return cell, ports


if __name__ == "__main__":
    write_check("colmux", draw)
