"""Drawing primitives for the SG13G2 core: transistors, contacts, vias, taps and labels."""

import os
from dataclasses import dataclass, field

import gdstk

from layers import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, TEXT, VIA1, VIA2)

# RULES (um)
GRID = 0.005
CONT_SIZE = 0.16            # Cnt.a
CONT_SPACE = 0.18           # Cnt.b
CONT_ACTIV = 0.07           # Cnt.c
CONT_POLY = 0.11            # Cnt.f
CONT_POLY_ACTIV = 0.14      # Cnt.e
POLY_ENDCAP = 0.18          # Gat.c
POLY_SPACE = 0.18           # Gat.b
POLY_ACTIV = 0.07           # Gat.d
ACTIV_SPACE = 0.21          # Act.b
M1_WIDTH = 0.16             # M1.a
M1_SPACE = 0.18             # M1.b
M1_ENDCAP = 0.05            # M1.c1, V1.c1
M1_AREA = 0.09              # M1.d
GATE_PAD = 0.31             # square Metal1 on a gate contact, above M1.d
VIA_SIZE = 0.19             # V1.a, V2.a
VIA_SPACE = 0.22            # V1.b
M2_WIDTH = 0.20             # M2.a
M2_SPACE = 0.21             # M2.b
PSD_PMOS = 0.30             # pSD.i around the PFET gate
PSD_TIE = 0.03              # pSD.c1
NWELL_PACTIV = 0.31         # NW.c
NWELL_NACTIV = 0.31         # NW.d
NWELL_TIE = 0.24            # NW.e
PSD_NGATE = 0.30            # pSD.j
TAP_WIDTH = 0.30            # one contact with Cnt.c on both sides

CONT_PITCH = CONT_SIZE + CONT_SPACE


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    box = gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                          (snap(max(x0, x1)), snap(max(y0, y1))),
                          layer=layer[0], datatype=layer[1])
    cell.add(box)
    return box


def label(cell, layer, text, x, y):
    """A net name on metal, read by Magic from the text datatype."""
    target = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=target[0], texttype=target[1]))


def count_fit(length, size, space, margin):
    return max(1, int((length - 2 * margin + space + 1e-9) // (size + space)))


def cont_column(cell, x, y0, y1, count=None):
    """Contacts centred on x along y0..y1, with a Metal1 strip carrying the endcaps."""
    n = count_fit(y1 - y0, CONT_SIZE, CONT_SPACE, 0.0)
    if count is not None:
        if count > n:
            raise ValueError(f"{count} contacts do not fit in {y1 - y0:.3f} um")
        n = count
    span = n * CONT_SIZE + (n - 1) * CONT_SPACE
    start = (y0 + y1 - span) / 2
    for i in range(n):
        yc = start + i * CONT_PITCH
        rect(cell, CONT, x - CONT_SIZE / 2, yc, x + CONT_SIZE / 2, yc + CONT_SIZE)
    cap = max(M1_ENDCAP, (M1_AREA / M1_WIDTH - span) / 2 + GRID)
    rect(cell, METAL1, x - M1_WIDTH / 2, start - cap, x + M1_WIDTH / 2, start + span + cap)
    return snap(start - cap), snap(start + span + cap)


def cont_row(cell, y, x0, x1):
    n = count_fit(x1 - x0, CONT_SIZE, CONT_SPACE, 0.0)
    span = n * CONT_SIZE + (n - 1) * CONT_SPACE
    start = (x0 + x1 - span) / 2
    for i in range(n):
        xc = start + i * CONT_PITCH
        rect(cell, CONT, xc, y - CONT_SIZE / 2, xc + CONT_SIZE, y + CONT_SIZE / 2)
    cap = max(M1_ENDCAP, (M1_AREA / M1_WIDTH - span) / 2 + GRID)
    rect(cell, METAL1, start - cap, y - M1_WIDTH / 2, start + span + cap, y + M1_WIDTH / 2)
    return snap(start - cap), snap(start + span + cap)


def via1(cell, x, y, vertical=True):
    """Via1 at (x, y) with Metal1 and Metal2 pads; the endcaps lie along y when vertical."""
    half = VIA_SIZE / 2
    rect(cell, VIA1, x - half, y - half, x + half, y + half)
    cap_x, cap_y = (0.01, M1_ENDCAP) if vertical else (M1_ENDCAP, 0.01)
    rect(cell, METAL1, x - max(half + cap_x, M1_WIDTH / 2), y - half - cap_y,
         x + max(half + cap_x, M1_WIDTH / 2), y + half + cap_y)
    cap_x, cap_y = (0.01, M1_ENDCAP) if vertical else (M1_ENDCAP, 0.01)
    rect(cell, METAL2, x - max(half + cap_x, M2_WIDTH / 2), y - half - cap_y,
         x + max(half + cap_x, M2_WIDTH / 2), y + half + cap_y)


def via2(cell, x, y, vertical=True):
    half = VIA_SIZE / 2
    rect(cell, VIA2, x - half, y - half, x + half, y + half)
    cap_x, cap_y = (0.01, M1_ENDCAP) if vertical else (M1_ENDCAP, 0.01)
    for metal in (METAL2, METAL3):
        rect(cell, metal, x - max(half + cap_x, M2_WIDTH / 2), y - half - cap_y,
             x + max(half + cap_x, M2_WIDTH / 2), y + half + cap_y)


# TRANSISTORS

@dataclass
class Mos:
    """Terminal geometry of a drawn transistor."""
    kind: str
    fingers: int
    activ: tuple                                  # x0, y0, x1, y1
    gates: list = field(default_factory=list)     # x centre of each finger
    diffusions: list = field(default_factory=list)  # x centre of each source/drain strip, left to right
    strip: tuple = (0.0, 0.0)                     # y span of the Metal1 on every diffusion strip
    gate_pad: tuple = None                        # x, y of the gate contact, or None
    poly_bar: tuple = None                        # y0, y1 of the poly bar joining the fingers

    @property
    def sources(self):
        return self.diffusions[0::2]

    @property
    def drains(self):
        return self.diffusions[1::2]


def mos(cell, kind, x, y, w, l, fingers=1, gate="top", gate_x=None, contacts=None):
    """A transistor with vertical fingers, lower-left Activ corner at (x, y).

    Each finger is w wide; diffusion strips alternate source, drain, source from the left.
    gate is "top", "bottom" or "none": where the poly bar and its contact go.
    contacts sets the contacts a strip, at most as many as fit.
    """
    sd_inner = CONT_POLY + CONT_SIZE + CONT_POLY
    sd_end = CONT_POLY + CONT_SIZE + CONT_ACTIV
    narrow = w < CONT_SIZE + 2 * CONT_ACTIV - 1e-6
    if narrow:
        # dogbone: the contact sits clear of the gate by Gat.d plus the Activ enclosure
        sd_inner = 2 * (POLY_ACTIV + CONT_ACTIV) + CONT_SIZE
        sd_end = POLY_ACTIV + CONT_ACTIV + CONT_SIZE + CONT_ACTIV
    width = 2 * sd_end + fingers * l + (fingers - 1) * sd_inner
    x1, y1 = x + width, y + w
    rect(cell, ACTIV, x, y, x1, y1)

    device = Mos(kind, fingers, (snap(x), snap(y), snap(x1), snap(y1)))
    cursor = x + sd_end
    strips = [x + sd_end - (CONT_POLY if not narrow else POLY_ACTIV + CONT_ACTIV) - CONT_SIZE / 2]
    for finger in range(fingers):
        device.gates.append(snap(cursor + l / 2))
        cursor += l
        if finger < fingers - 1:
            strips.append(cursor + sd_inner / 2)
            cursor += sd_inner
    strips.append(cursor + (CONT_POLY if not narrow else POLY_ACTIV + CONT_ACTIV) + CONT_SIZE / 2)
    device.diffusions = [snap(s) for s in strips]

    # diffusion contacts
    if narrow:
        pad = CONT_SIZE + 2 * CONT_ACTIV
        yc = y + w / 2
        for s in device.diffusions:
            rect(cell, ACTIV, s - pad / 2, yc - pad / 2, s + pad / 2, yc + pad / 2)
            device.strip = cont_column(cell, s, yc - CONT_SIZE / 2, yc + CONT_SIZE / 2)
    else:
        for s in device.diffusions:
            device.strip = cont_column(cell, s, y + CONT_ACTIV, y1 - CONT_ACTIV, contacts)
    activ_y0 = y - (CONT_SIZE + 2 * CONT_ACTIV - w) / 2 if narrow else y
    activ_y1 = y1 + (CONT_SIZE + 2 * CONT_ACTIV - w) / 2 if narrow else y1

    # poly fingers and bar
    bar = CONT_SIZE + 2 * 0.07
    for g in device.gates:
        rect(cell, GATPOLY, g - l / 2, activ_y0 - POLY_ENDCAP, g + l / 2, activ_y1 + POLY_ENDCAP)
    if gate != "none":
        if gate == "top":
            b0 = max(activ_y1 + POLY_ENDCAP, device.strip[1] + M1_SPACE + (GATE_PAD - bar) / 2)
            b0 = max(b0, activ_y1 + CONT_POLY_ACTIV - 0.07)
            b1 = b0 + bar
            for g in device.gates:
                rect(cell, GATPOLY, g - l / 2, activ_y1, g + l / 2, b1)
        else:
            b1 = min(activ_y0 - POLY_ENDCAP, device.strip[0] - M1_SPACE - (GATE_PAD - bar) / 2)
            b1 = min(b1, activ_y0 - CONT_POLY_ACTIV + 0.07)
            b0 = b1 - bar
            for g in device.gates:
                rect(cell, GATPOLY, g - l / 2, b0, g + l / 2, activ_y0)
        left = device.gates[0] - l / 2
        right = device.gates[-1] + l / 2
        gx = (left + right) / 2 if gate_x is None else gate_x
        left = min(left, gx - bar / 2)
        right = max(right, gx + bar / 2)
        rect(cell, GATPOLY, left, b0, right, b1)
        device.poly_bar = (snap(b0), snap(b1))
        yc = (b0 + b1) / 2
        rect(cell, CONT, gx - CONT_SIZE / 2, yc - CONT_SIZE / 2, gx + CONT_SIZE / 2, yc + CONT_SIZE / 2)
        rect(cell, METAL1, gx - GATE_PAD / 2, yc - GATE_PAD / 2, gx + GATE_PAD / 2, yc + GATE_PAD / 2)
        device.gate_pad = (snap(gx), snap(yc))

    # implant and well
    if kind == "p":
        rect(cell, PSD, x - PSD_PMOS, activ_y0 - PSD_PMOS, x1 + PSD_PMOS, activ_y1 + PSD_PMOS)
    return device


def pmos_well(cell, x0, y0, x1, y1):
    """NWell around P+ Activ spanning x0..x1, y0..y1."""
    rect(cell, NWELL, x0 - NWELL_PACTIV, y0 - NWELL_PACTIV, x1 + NWELL_PACTIV, y1 + NWELL_PACTIV)


# TAPS

def tap(cell, kind, x0, y0, x1, y1, margin=CONT_ACTIV):
    """A tie bar: Activ with a row or column of contacts under Metal1; pSD for a substrate tie."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    if x1 - x0 >= y1 - y0:
        cont_row(cell, (y0 + y1) / 2, x0 + margin, x1 - margin)
        rect(cell, METAL1, x0, (y0 + y1) / 2 - M1_WIDTH / 2, x1, (y0 + y1) / 2 + M1_WIDTH / 2)
    else:
        cont_column(cell, (x0 + x1) / 2, y0 + margin, y1 - margin)
        rect(cell, METAL1, (x0 + x1) / 2 - M1_WIDTH / 2, y0, (x0 + x1) / 2 + M1_WIDTH / 2, y1)
    if kind == "p":
        rect(cell, PSD, x0 - PSD_TIE, y0 - PSD_TIE, x1 + PSD_TIE, y1 + PSD_TIE)
    else:
        rect(cell, NWELL, x0 - NWELL_TIE, y0 - NWELL_TIE, x1 + NWELL_TIE, y1 + NWELL_TIE)


def ring(cell, kind, x0, y0, x1, y1, width=TAP_WIDTH):
    """Guard ring whose inner edge is the box x0..x1, y0..y1."""
    tap(cell, kind, x0 - width, y0 - width, x1 + width, y0)
    tap(cell, kind, x0 - width, y1, x1 + width, y1 + width)
    # side contacts stay a contact space clear of the bars' contacts
    clear = CONT_SPACE - CONT_ACTIV
    tap(cell, kind, x0 - width, y0, x0, y1, clear)
    tap(cell, kind, x1, y0, x1 + width, y1, clear)
    for xc in (x0 - width / 2, x1 + width / 2):
        rect(cell, METAL1, xc - M1_WIDTH / 2, y0 - width / 2, xc + M1_WIDTH / 2, y1 + width / 2)
    return (x0 - width, y0 - width, x1 + width, y1 + width)


# STAND-ALONE CHECK
def write_check(name, draw):
    """Write build/gds/NAME.gds: the block as drawn, and a copy of it with its ports labelled for DRC and LVS."""
    lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
    cell, ports = draw(lib)
    top = cell.copy(cell.name + "_check")
    for net, shapes in ports.items():
        layer, box = shapes[0]
        label(top, layer, net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    lib.add(top)
    os.makedirs("build/gds", exist_ok=True)
    lib.write_gds(f"build/gds/{name}.gds")
