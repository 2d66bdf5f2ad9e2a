import os
import sys


sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import CONT_SIZE, M1_WIDTH, NWELL_PACTIV, mos, rect, snap, tap, via1, write_check
from layers import CONT, GATPOLY, METAL1, METAL2, NWELL

LENGTH = 0.13
ACTIV_X = 0.40
WIDTH = 2.12
VSS_Y = 0.18                # centre of the substrate tie rail
N_Y = 0.66                  # pSD.j from the substrate tie below
RAIL = 0.26


def draw(lib):
    cell = lib.new_cell("dec_final")

    # SUBSTRATE TIE
    tap(cell, "p", 0.03, VSS_Y - 0.15, WIDTH - 0.03, VSS_Y + 0.15)
    vss = (0.0, VSS_Y - RAIL / 2, WIDTH, VSS_Y + RAIL / 2)
    rect(cell, METAL1, *vss)

    # NMOS PAIR
    # wl_in on both outer strips, vss shared in the middle
    nmos = mos(cell, "n", ACTIV_X, N_Y, 0.5, LENGTH, fingers=2, gate="none")
    out_left, middle, out_right = nmos.diffusions
    rect(cell, METAL1, middle - M1_WIDTH / 2, VSS_Y, middle + M1_WIDTH / 2, nmos.strip[0] + 0.005)
    n_top = nmos.activ[3]

    # INPUTS
    low = n_top + 0.30
    high = low + 0.36
    p_bottom = high + 0.25
    pins = {}
    for net, gate, y in (("pl_n", nmos.gates[0], low), ("ph_n", nmos.gates[1], high)):
        rect(cell, GATPOLY, gate - 0.15, y - 0.15, gate + 0.15, y + 0.15)
        rect(cell, CONT, gate - CONT_SIZE / 2, y - CONT_SIZE / 2, gate + CONT_SIZE / 2, y + CONT_SIZE / 2)
        pins[net] = (0.0, y - M1_WIDTH / 2, gate + CONT_SIZE / 2 + 0.05, y + M1_WIDTH / 2)
        rect(cell, METAL1, *pins[net])

    # PMOS STACK
    # vdd, pl_n, mid, ph_n, wl_in from the left; mid has no contact to anything else
    pmos = mos(cell, "p", ACTIV_X, p_bottom, 2.0, LENGTH, fingers=2, gate="none")
    p_top = pmos.activ[3]
    for gate in nmos.gates:
        rect(cell, GATPOLY, gate - LENGTH / 2, N_Y - 0.18, gate + LENGTH / 2, p_top + 0.18)

    # NWELL TIE
    tie_y = p_top + 0.33
    tap(cell, "n", 0.24, tie_y, WIDTH - 0.24, tie_y + 0.30)
    vdd = (0.0, tie_y + 0.15 - RAIL / 2, WIDTH, tie_y + 0.15 + RAIL / 2)
    rect(cell, METAL1, *vdd)
    vdd_strip = pmos.diffusions[0]
    rect(cell, METAL1, vdd_strip - M1_WIDTH / 2, pmos.strip[1] - 0.005, vdd_strip + M1_WIDTH / 2, vdd[1] + 0.005)
    rect(cell, NWELL, 0.0, p_bottom - NWELL_PACTIV, WIDTH, tie_y + 0.54)

    # OUTPUT
    n_mid = (nmos.activ[1] + n_top) / 2
    p_mid = (p_bottom + p_top) / 2
    for x, y in ((out_left, n_mid), (out_right, n_mid), (out_right, p_mid)):
        via1(cell, x, y)
    rect(cell, METAL2, out_left - 0.105, n_mid - 0.105, out_right + 0.105, n_mid + 0.105)
    rect(cell, METAL2, out_right - 0.105, n_mid - 0.145, out_right + 0.105, p_mid + 0.145)
    stub_y = (low + high) / 2
    pins["wl_in"] = (out_right - 0.105, stub_y - 0.13, WIDTH, stub_y + 0.13)
    rect(cell, METAL2, *pins["wl_in"])

    ports = {"pl_n": [(METAL1, pins["pl_n"])], "ph_n": [(METAL1, pins["ph_n"])],
             "wl_in": [(METAL2, pins["wl_in"])], "vdd": [(METAL1, vdd)], "vss": [(METAL1, vss)]}
    return cell, {net: [(layer, tuple(snap(v) for v in box)) for layer, box in shapes]
                  for net, shapes in ports.items()}


if __name__ == "__main__":
    write_check("dec_final", draw)
