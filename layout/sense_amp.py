import os
import sys


sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from devices import (CONT_SIZE, GRID, M1_WIDTH, NWELL_PACTIV, mos, rect, snap, tap, via1, write_check)
from layers import CONT, GATPOLY, METAL1, METAL2, NWELL

# The latch, isolation and tail devices are mirror images about the vertical axis at AXIS. Offsets below
# are those of the right half (the sn side); the left half (sp) takes the negative.
AXIS = 2.30
LATCH_L = 0.25
SHORT_L = 0.13

# columns (x from the axis)
LATCH_X = 0.78              # outer Activ edge of the latch rows, strips at 0 and 0.63, gates at 0.315
LATCH_GATE = 0.315
LATCH_STRIP = 0.63
ISO_X = 0.105               # inner Activ edge of the isolation device, dl strip at 0.255
SPINE = 0.765               # sp and sn on Metal2, over the outer isolation strip
SAE_X = 1.30                # sae down both sides on Metal2
BUFFER_X = 1.17             # inner Activ edge of the output inverter
BUFFER_GATE = 1.575
BUFFER_OUT = 1.83
DUMMY_SPACE = 0.07          # dummy poly beside the Activ, so it is no device

# rows (y, bottom up)
VSS_Y = 0.18                # centre of the substrate tie rail
TAIL_Y = 0.98               # tail Activ
LATCH_N_Y = 2.52
RAIL = 0.26                 # supply rail Metal1


def gate_contact(cell, x, y, length):
    """Contact on a vertical gate line; the poly widens to enclose it."""
    pad = CONT_SIZE + 2 * 0.07
    rect(cell, GATPOLY, x - max(pad, length) / 2, y - pad / 2, x + max(pad, length) / 2, y + pad / 2)
    rect(cell, CONT, x - CONT_SIZE / 2, y - CONT_SIZE / 2, x + CONT_SIZE / 2, y + CONT_SIZE / 2)


def dummies(cell, device, length, sides=(-1, 1)):
    x0, y0, x1, y1 = device.activ
    for side in sides:
        x = x0 - DUMMY_SPACE - length if side < 0 else x1 + DUMMY_SPACE
        rect(cell, GATPOLY, x, y0 - 0.18, x + length, y1 + 0.18)


def draw(lib):
    cell = lib.new_cell("sense_amp")
    left, right = AXIS - LATCH_X, AXIS + LATCH_X

    # SUBSTRATE TIE AND TAIL
    tap(cell, "p", 0.03, VSS_Y - 0.15, 2 * AXIS - 0.03, VSS_Y + 0.15)
    vss = (0.0, VSS_Y - RAIL / 2, 2 * AXIS, VSS_Y + RAIL / 2)
    rect(cell, METAL1, *vss)
    tail = mos(cell, "n", AXIS - 0.66, TAIL_Y, 1.0, SHORT_L, fingers=2, gate="bottom")
    for x in tail.sources:
        rect(cell, METAL1, x - M1_WIDTH / 2, VSS_Y, x + M1_WIDTH / 2, tail.strip[0] + GRID)
    sae_y = tail.gate_pad[1]
    via1(cell, AXIS, sae_y)
    sae = (0.0, sae_y - 0.13, 2 * AXIS, sae_y + 0.13)
    rect(cell, METAL2, *sae)

    # LATCH
    latch_n = mos(cell, "n", left, LATCH_N_Y, 1.0, LATCH_L, fingers=2, gate="none")
    n_top = latch_n.activ[3]
    cross_low = n_top + 0.30
    cross_high = cross_low + 0.36
    p_bottom = cross_high + 0.275
    latch_p = mos(cell, "p", left, p_bottom, 0.6, LATCH_L, fingers=2, gate="none")
    p_top = latch_p.activ[3]
    rect(cell, METAL1, AXIS - M1_WIDTH / 2, tail.strip[1] - GRID, AXIS + M1_WIDTH / 2, latch_n.strip[0] + GRID)
    for device in (latch_n, latch_p):
        dummies(cell, device, LATCH_L)
    for side in (-1, 1):
        rect(cell, GATPOLY, AXIS + side * LATCH_GATE - LATCH_L / 2, latch_n.activ[1] - 0.18,
             AXIS + side * LATCH_GATE + LATCH_L / 2, p_top + 0.18)

    # OUTPUT INVERTERS
    buffers = []
    for side in (-1, 1):
        x0 = AXIS + BUFFER_X if side > 0 else AXIS - BUFFER_X - 0.81
        buffer_n = mos(cell, "n", x0, n_top - 0.5, 0.5, SHORT_L, gate="none")
        buffer_p = mos(cell, "p", x0, p_bottom, 0.6, SHORT_L, gate="none")
        gate = AXIS + side * BUFFER_GATE
        rect(cell, GATPOLY, gate - SHORT_L / 2, buffer_n.activ[1] - 0.18, gate + SHORT_L / 2, p_top + 0.18)
        out = AXIS + side * BUFFER_OUT
        inner = AXIS + side * (BUFFER_OUT - 0.51)
        rect(cell, METAL1, inner - M1_WIDTH / 2, VSS_Y, inner + M1_WIDTH / 2, buffer_n.strip[0] + GRID)
        for device in (buffer_n, buffer_p):
            via1(cell, out, (device.activ[1] + device.activ[3]) / 2)
        buffers.append((out - 0.105, n_top - 0.395, out + 0.105, p_bottom + 0.45))
        rect(cell, METAL2, *buffers[-1])

    # CROSS COUPLING
    # sn runs on the lower track and sp on the upper, so the two wires are equal but 0.36 um apart in y
    for side, y in ((-1, cross_low), (1, cross_high)):
        gate_contact(cell, AXIS + side * LATCH_GATE, y, LATCH_L)
        gate_contact(cell, AXIS - side * BUFFER_GATE, y, SHORT_L)
        reach = CONT_SIZE / 2 + 0.05
        x0 = AXIS + side * (LATCH_GATE + reach)
        x1 = AXIS - side * (BUFFER_GATE + reach)
        rect(cell, METAL1, x0, y - M1_WIDTH / 2, x1, y + M1_WIDTH / 2)
        via1(cell, AXIS - side * SPINE, y, vertical=False)

    # NWELL TIE
    tie_y = p_top + 0.33
    tap(cell, "n", 0.24, tie_y, 2 * AXIS - 0.24, tie_y + 0.30)
    vdd = (0.0, tie_y + 0.15 - RAIL / 2, 2 * AXIS, tie_y + 0.15 + RAIL / 2)
    rect(cell, METAL1, *vdd)
    for x in (AXIS, AXIS - BUFFER_OUT + 0.51, AXIS + BUFFER_OUT - 0.51):
        rect(cell, METAL1, x - M1_WIDTH / 2, latch_p.strip[1] - GRID, x + M1_WIDTH / 2, vdd[1] + GRID)

    # ISOLATION
    iso_y = tie_y + 0.30 + 0.33
    isolation = [mos(cell, "p", AXIS - ISO_X - 0.81, iso_y, 1.0, SHORT_L, gate="none"),
                 mos(cell, "p", AXIS + ISO_X, iso_y, 1.0, SHORT_L, gate="none")]
    iso_top = iso_y + 1.0
    bar_y = iso_top + 0.29
    gates = [device.gates[0] for device in isolation]
    for g in gates:
        rect(cell, GATPOLY, g - SHORT_L / 2, iso_top, g + SHORT_L / 2, bar_y)
        rect(cell, GATPOLY, g - SHORT_L / 2, iso_y - 0.18, g + SHORT_L / 2, iso_top + 0.18)
    rect(cell, GATPOLY, gates[0] - SHORT_L / 2, bar_y - 0.15, gates[1] + SHORT_L / 2, bar_y + 0.15)
    rect(cell, CONT, AXIS - CONT_SIZE / 2, bar_y - CONT_SIZE / 2, AXIS + CONT_SIZE / 2, bar_y + CONT_SIZE / 2)
    sae_top = (0.0, bar_y - 0.13, 2 * AXIS, bar_y + 0.13)
    rect(cell, METAL1, *sae_top)
    for side, device in zip((-1, 1), isolation):
        dummies(cell, device, SHORT_L, sides=(side,))
    top = sae_top[3] + 0.2

    # NWELL
    rect(cell, NWELL, 0.0, p_bottom - NWELL_PACTIV, 2 * AXIS, iso_top + NWELL_PACTIV)

    # SPINES
    # sp and sn join the isolation, latch and cross-coupling wires on Metal2 above the vdd rail
    iso_mid = iso_y + 0.5
    for side in (-1, 1):
        x = AXIS + side * SPINE
        strip = AXIS + side * LATCH_STRIP
        for device in (latch_n, latch_p):
            mid = (device.activ[1] + device.activ[3]) / 2
            via1(cell, x, mid, vertical=False)
            rect(cell, METAL1, min(x, strip), mid - 0.105, max(x, strip), mid + 0.105)
        via1(cell, x, iso_mid)
        rect(cell, METAL2, x - 0.105, LATCH_N_Y + 0.5, x + 0.105, iso_mid)

        x = AXIS + side * SAE_X
        via1(cell, x, bar_y, vertical=False)
        rect(cell, METAL2, x - 0.13, sae[1], x + 0.13, bar_y + 0.105)

    # DATA LINES
    lines = {}
    for net, device in zip(("dl", "dl_n"), isolation):
        x = device.diffusions[1] if net == "dl" else device.diffusions[0]
        via1(cell, x, iso_mid)
        lines[net] = (snap(x - 0.105), snap(iso_mid), snap(x + 0.105), snap(top))
        rect(cell, METAL2, *lines[net])

    ports = {
        "dl": [(METAL2, lines["dl"])],
        "dl_n": [(METAL2, lines["dl_n"])],
        "sae": [(METAL2, sae), (METAL1, sae_top)],
        "sa_out": [(METAL2, buffers[1])],
        "sa_out_n": [(METAL2, buffers[0])],
        "vdd": [(METAL1, vdd)],
        "vss": [(METAL1, vss)],
    }
    return cell, {net: [(layer, tuple(snap(v) for v in box)) for layer, box in shapes]
                  for net, shapes in ports.items()}


if __name__ == "__main__":
    write_check("sense_amp", draw)
