#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "generator"))

import colmux  # noqa: E402
import column  # noqa: E402
import dec_final  # noqa: E402
import draw as drivers  # noqa: E402
import sense_amp  # noqa: E402
from bitcell import HEIGHT as ROW_HEIGHT, WIDTH as COLUMN_WIDTH  # noqa: E402
from devices import label, rect, snap, via1, via2  # noqa: E402
from layers import BOUNDARY, METAL1, METAL2, METAL3, VIA1, VIA2  # noqa: E402

ROWS = 16
CENTRE = COLUMN_WIDTH / 2

# FLOORPLAN (um)
# Bottom to top on the column's axis: write driver, sense amplifier, mux, column. Row 15's decoder stage
# and wordline driver sit left of row 15, the precharge driver left of the mux.
SENSE_GAP = 1.0             # write driver to sense amplifier
DATA_GAP = 1.5              # sense amplifier to mux, where the data lines branch
SIDE_GAP = 1.0              # left blocks to the column
BRANCH_CLEAR = 0.6          # data-line risers beside the write driver
STRAP = 0.8                 # supply straps, Metal2
STRAP_PITCH = 1.6
BAR = 0.8                   # supply bars, Metal3
LINE = 0.2


class Core:
    def __init__(self, lib):
        self.lib = lib
        self.cell = lib.new_cell("sram_core")
        self.ports = {}

    def place(self, name, block, ports, x, y):
        self.cell.add(gdstk.Reference(block, (snap(x), snap(y))))
        (bx0, by0), (bx1, by1) = block.bounding_box()
        moved = {net: [(layer, (snap(a + x), snap(b + y), snap(c + x), snap(d + y))) for layer, (a, b, c, d) in shapes]
                 for net, shapes in ports.items()}
        self.ports[name] = moved
        return moved, (x + bx0, y + by0, x + bx1, y + by1)

    def box(self, layer, x0, y0, x1, y1):
        rect(self.cell, layer, x0, y0, x1, y1)

    def hline(self, layer, x0, x1, y, width=LINE):
        rect(self.cell, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)

    def vline(self, layer, x, y0, y1, width=LINE):
        rect(self.cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))

    def name(self, layer, text, box):
        label(self.cell, layer, text, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def centre(shape):
    layer, (x0, y0, x1, y1) = shape
    return (x0 + x1) / 2, (y0 + y1) / 2


def build(lib):
    core = Core(lib)
    width = lambda cell: cell.bounding_box()[1][0] - cell.bounding_box()[0][0]  # noqa: E731
    height = lambda cell: cell.bounding_box()[1][1] - cell.bounding_box()[0][1]  # noqa: E731

    # BLOCKS
    wd_cell, wd_ports = drivers.draw(lib, "write_driver")
    sa_cell, sa_ports = sense_amp.draw(lib)
    mux_cell, mux_ports = colmux.draw(lib)
    col_cell, col_ports = column.draw(lib)
    wld_cell, wld_ports = drivers.draw(lib, "wl_driver")
    dec_cell, dec_ports = dec_final.draw(lib)
    prd_cell, prd_ports = drivers.draw(lib, "precharge_driver")

    wd, wd_box = core.place("xwd", wd_cell, wd_ports, CENTRE - width(wd_cell) / 2, 0.0)
    sa_y = wd_box[3] + SENSE_GAP
    sa, sa_box = core.place("xsa", sa_cell, sa_ports, CENTRE - width(sa_cell) / 2, sa_y)
    mux_y = sa_box[3] + DATA_GAP
    mux, mux_box = core.place("xmux", mux_cell, mux_ports, 0.0, mux_y)
    col, col_box = core.place("xcol0", col_cell, col_ports, 0.0, mux_box[3])

    wl15_y = centre(col["wl15"][0])[1]
    wld_in_y = centre(wld_ports["in"][0])[1]
    wld_x = -SIDE_GAP - width(wld_cell)
    wld, wld_box = core.place("xwld15", wld_cell, wld_ports, wld_x, wl15_y - centre(wld_ports["wl"][0])[1])
    dec_x = wld_x - BRANCH_CLEAR - width(dec_cell)
    dec_top = wld_box[1] - 0.8
    dec, dec_box = core.place("xdec15", dec_cell, dec_ports, dec_x, dec_top - height(dec_cell))

    pre_n_mux = centre(mux["pre_n"][0])[1]
    pre_n_col = centre(col["pre_n"][0])[1]
    trunk_x = -0.6
    prd_out_y = (pre_n_mux + pre_n_col) / 2
    prd_x = trunk_x - 0.6 - width(prd_cell)
    prd, prd_box = core.place("xprd", prd_cell, prd_ports, prd_x, prd_out_y - centre(prd_ports["out"][0])[1])

    # DATA LINES
    # dl and dl_n run as a mirror pair: down from the mux, a jog to the sense amplifier's pitch, and a branch on
    # Metal3 to the write driver's pins, dl to the left edge and dl_n to the right.
    jog_y = mux_box[1] - 0.4
    branch_y = sa_box[3] + 0.35
    for net, side in (("dl", -1), ("dl_n", 1)):
        top_x, top_y = centre(mux[net][0])
        sa_pin = sa[net][0][1]
        sa_x = centre(sa[net][0])[0]
        sa_width = sa_pin[2] - sa_pin[0]
        pin = wd[net][0][1]
        pin_y = (pin[1] + pin[3]) / 2
        riser_x = (wd_box[0] - BRANCH_CLEAR) if side < 0 else (wd_box[2] + BRANCH_CLEAR)
        core.vline(METAL2, top_x, mux_box[1] + 0.1, jog_y - LINE / 2)
        core.hline(METAL2, top_x - LINE / 2 * side, sa_x + sa_width / 2 * side, jog_y)
        core.vline(METAL2, sa_x, jog_y + LINE / 2, sa_pin[1], sa_width)
        via2(core.cell, sa_x, branch_y)
        core.hline(METAL3, sa_x, riser_x, branch_y)
        via2(core.cell, riser_x, branch_y)
        core.vline(METAL2, riser_x, branch_y, pin_y - LINE / 2)
        core.hline(METAL2, riser_x - LINE / 2 * side, (pin[0] + pin[2]) / 2, pin_y, pin[3] - pin[1])
        core.name(METAL2, net, (sa_x - 0.1, jog_y + 0.2, sa_x + 0.1, jog_y + 0.4))

    # WORDLINE 15
    wl_pin = wld["wl"][0][1]
    wl_x = -0.45
    core.hline(METAL2, (wl_pin[0] + wl_pin[2]) / 2, wl_x, wl15_y, wl_pin[3] - wl_pin[1])
    via2(core.cell, wl_x, wl15_y, vertical=False)
    core.hline(METAL3, wl_x - 0.145, 0.1, wl15_y)

    # DECODER STAGE TO DRIVER
    wl_in = dec["wl_in"][0][1]
    wl_in_y = (wl_in[1] + wl_in[3]) / 2
    in_pin = wld["in"][0][1]
    in_y = (in_pin[1] + in_pin[3]) / 2
    link_x = wld_box[0] - BRANCH_CLEAR / 2
    core.hline(METAL2, (wl_in[0] + wl_in[2]) / 2, link_x + LINE / 2, wl_in_y, wl_in[3] - wl_in[1])
    core.vline(METAL2, link_x, wl_in[1], in_pin[3])
    core.hline(METAL2, link_x - LINE / 2, (in_pin[0] + in_pin[2]) / 2, in_y, in_pin[3] - in_pin[1])

    # PRECHARGE
    for stub in (mux["pre_n"][0][1], col["pre_n"][0][1]):
        y = (stub[1] + stub[3]) / 2
        core.hline(METAL1, trunk_x - 0.15, (stub[0] + stub[2]) / 2, y)
        via1(core.cell, trunk_x, y)
    core.vline(METAL2, trunk_x, pre_n_mux, pre_n_col)
    out_pin = prd["out"][0][1]
    core.hline(METAL2, (out_pin[0] + out_pin[2]) / 2, trunk_x + LINE / 2, prd_out_y, out_pin[3] - out_pin[1])

    # SUPPLIES
    # Every block's Metal1 rails run out to Metal2 straps, right of the write driver for the column's side
    # and left of the decoder stage for the row and precharge drivers; Metal3 bars join the two sides.
    right = max(wd_box[2], col_box[2]) + BRANCH_CLEAR + 1.0
    left = min(dec_box[0], prd_box[0], wd_box[0] - BRANCH_CLEAR) - 1.0
    straps = {"vss": right + STRAP / 2, "vdd": right + STRAP / 2 + STRAP_PITCH,
              "vdda": right + STRAP / 2 + 2 * STRAP_PITCH}
    left_straps = {"vss": left - STRAP / 2, "vdd": left - STRAP / 2 - STRAP_PITCH}
    bottom = wd_box[1] - 1.0
    top = max(col_box[3], wld_box[3]) + 1.0
    bars = {"vss": (bottom - BAR / 2, top + BAR / 2), "vdd": (bottom - BAR / 2 - 1.4, top + BAR / 2 + 1.4)}
    x_min = left_straps["vdd"] - STRAP / 2
    x_max = straps["vdda"] + STRAP / 2

    for net, x in straps.items():
        y0 = bars["vdd"][0] - BAR / 2 if net != "vdda" else col_box[1]
        y1 = bars["vdd"][1] + BAR / 2 if net != "vdda" else col_box[3]
        core.vline(METAL2, x, y0, y1, STRAP)
    for net, x in left_straps.items():
        core.vline(METAL2, x, bars["vdd"][0] - BAR / 2, bars["vdd"][1] + BAR / 2, STRAP)
    for net, ys in bars.items():
        for y in ys:
            core.hline(METAL3, x_min, straps["vdd"] + STRAP / 2, y, BAR)
            for x in (straps[net], left_straps[net]):
                for dx in (-0.21, 0.21):
                    via2(core.cell, x + dx, y)

    def tie_rail(net, shape, side):
        layer, (x0, y0, x1, y1) = shape
        x = straps[net] if side > 0 else left_straps[net]
        end = x + STRAP / 2 if side > 0 else x - STRAP / 2
        if side > 0:
            core.box(METAL1, x1 - 0.01, y0, end, y1)
        else:
            core.box(METAL1, end, y0, x0 + 0.01, y1)
        yc = (y0 + y1) / 2
        rows = max(1, int((y1 - y0 - 0.02 + 0.22) // 0.41))
        for row in range(rows):
            y = yc + (row - (rows - 1) / 2) * 0.41
            for dx in (-0.21, 0.21):
                rect(core.cell, VIA1, x + dx - 0.095, y - 0.095, x + dx + 0.095, y + 0.095)
        core.box(METAL2, x - STRAP / 2, y0, x + STRAP / 2, y1)

    for name, side in (("xwd", 1), ("xsa", 1), ("xmux", 1), ("xcol0", 1), ("xwld15", -1), ("xdec15", -1), ("xprd", -1)):
        for net in ("vss", "vdd", "vdda"):
            for shape in core.ports[name].get(net, []):
                if shape[0] == METAL1:
                    tie_rail(net, shape, side)

    # LABELS
    for row in range(ROWS):
        shape = col[f"wl{row}"][0][1]
        core.name(METAL3, f"wl{row}", (shape[0] + 0.1, shape[1], shape[0] + 0.3, shape[3]))
    core.name(METAL1, "pl_n3", dec["pl_n"][0][1])
    core.name(METAL1, "ph_n3", dec["ph_n"][0][1])
    core.name(METAL2, "pre_ctl", prd["in"][0][1])
    core.name(METAL2, "pre_n", (trunk_x - 0.1, pre_n_mux, trunk_x + 0.1, pre_n_col))
    core.name(METAL1, "bl1", mux["bl1"][0][1])
    core.name(METAL1, "blb1", mux["blb1"][0][1])
    for net in ("cs0", "cs0_n", "cs1", "cs1_n"):
        core.name(METAL1, net, mux[net][0][1])
    core.name(METAL1, "we_en", wd["we_en"][0][1])
    core.name(METAL1, "d", wd["d"][0][1])
    for net in ("sae", "sa_out", "sa_out_n"):
        core.name(sa[net][0][0], net, sa[net][0][1])
    for net in ("vss", "vdd", "vdda"):
        x = straps[net]
        core.name(METAL2, net, (x - 0.1, col_box[1] + 1.0, x + 0.1, col_box[1] + 1.2))

    # storage nodes of every cell in column 0, set by .ic and probed in row 15
    for row in range(ROWS):
        base = col_box[1] + column.ARRAY_Y + row * ROW_HEIGHT
        for net, (x, y) in (("q", Q_POINT), ("qb", (COLUMN_WIDTH - Q_POINT[0], ROW_HEIGHT - Q_POINT[1]))):
            y = base + (ROW_HEIGHT - y if row % 2 else y)
            label(core.cell, METAL1, f"xcol0_xcell{row}_{net}", x, y)

    x0, y0 = x_min, bars["vdd"][0] - BAR / 2
    x1, y1 = x_max, bars["vdd"][1] + BAR / 2
    core.box(BOUNDARY, x0, y0, x1, y1)
    return core.cell, (x1 - x0, y1 - y0)


# a point on the q node's Metal1 in the bitcell: the pull-down and pull-up drain strip
Q_POINT = (0.9, 0.57)


def main(folder):
    lib = gdstk.Library("sram_core", unit=1e-6, precision=1e-9)
    cell, (w, h) = build(lib)
    Path(folder).mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(Path(folder) / "sram_core.gds"))
    print(f"sram_core: {w:.2f} um x {h:.2f} um, {w * h:.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
