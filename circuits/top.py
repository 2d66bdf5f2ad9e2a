#!/usr/bin/env python3
"""Type out the sram32x8 netlists: the top subcircuit, the same wiring flat for the macro decks, the write path
with a drawn core in every slice for the write bench with mismatch, and the estimated wire loads of an undrawn
column."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from bitcell import HEIGHT as CELL_HEIGHT, WIDTH as CELL_WIDTH  # noqa: E402

ROWS, BITS = 16, 8
COLUMNS = 2 * BITS
WORDLINES = " ".join(f"wl{row}" for row in range(ROWS))
WIRE_FF_PER_UM = 0.2

# GLOBAL WIRES (um)
# Floorplan estimates, except where a net crosses the drawn core's edge: there the undrawn run is taken from the
# drawn bitcell pitch. pre_n runs over the 15 undrawn columns, bl1_0 and blb1_0 over one column into the mux.
# The column selects carry their wire inside col_select, and each undrawn column its own (column_wires). we_en runs
# to the eight write drivers as sae runs to the sense amplifiers; each slice adds its write driver's own wiring.
UNDRAWN_COLUMNS = COLUMNS - 1
WIRES = {"wl_en": 30, "sense_start": 10, "stop_n": 30, "sae": 100, "we_en": 100,
         "pre_n": round(UNDRAWN_COLUMNS * CELL_WIDTH, 2),
         **{f"a{bit}": 20 for bit in range(5)}, **{f"d{bit}": 20 for bit in range(BITS)},
         "bl1_0": CELL_WIDTH, "blb1_0": CELL_WIDTH}

# Nets that the write bench with mismatch gives each drawn slice of its own
SLICE_NETS = ("pre_n", "bl1_0", "blb1_0")

PORTS = (["clk", "rst_n", "en", "we"] + [f"addr{bit}" for bit in range(5)] + [f"din{bit}" for bit in range(BITS)]
         + [f"dout{bit}" for bit in range(BITS)] + ["vdd", "vdda", "vddc", "vss"])


def wire(net, length):
    """The estimated wire load of a net, length in um."""
    return f"xw_{net} {net} vss cparasitic c={length * WIRE_FF_PER_UM:.2f}f"


def periphery():
    lines = ["* CONTROL",
             "xctrl clk rst_n en we addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7 sae",
             "+ a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 wl_en pre_ctl we_en sense_start vddc vss sram_ctrl",
             "",
             "* DECODE AND TIMING",
             "xpre a1 a2 a3 a4 wl_en sense_start stop_n pl_n0 pl_n1 pl_n2 pl_n3 ph_n0 ph_n1 ph_n2 ph_n3 sense_track_n vdd vss predecoder",
             "xcsel wl_en stop_n a0 cs0 cs0_n cs1 cs1_n vdd vss col_select",
             "xchain sense_track_n sae stop_n vdd vss delay_chain",
             "",
             "* ROWS 0 TO 14"]
    for row in range(ROWS - 1):
        lines.append(f"xdec{row} pl_n{row & 3} ph_n{row >> 2} wl_in{row} vdd vss dec_final")
        lines.append(f"xwld{row} wl_in{row} wl{row} vdd vss wl_driver")
    return lines


def body():
    lines = periphery()
    lines += ["",
              "* BIT 0: CORE WITH ROW 15 AND THE PRECHARGE DRIVER, AND COLUMN 1",
              "xcore " + WORDLINES + " pl_n3 ph_n3 pre_ctl pre_n",
              "+ bl1_0 blb1_0 cs0 cs0_n cs1 cs1_n we_en d0 sae sa_out0 sa_out_n0 dl0 dl_n0 vdd vdda vss sram_core",
              f"xcol1_0 bl1_0 blb1_0 {WORDLINES} pre_n vdd vdda vss column",
              f"xwires1_0 bl1_0 blb1_0 {WORDLINES} vss column_wires",
              "",
              "* BITS 1 TO 7"]
    for bit in range(1, BITS):
        lines.append(f"xslice{bit} {WORDLINES} pre_n cs0 cs0_n cs1 cs1_n we_en d{bit} sae sa_out{bit} sa_out_n{bit} vdd vdda vss slice")
    lines += ["", "* OUTPUT LATCHES"]
    for bit in range(BITS):
        lines.append(f"xlat{bit} sae sa_out{bit} sa_out_n{bit} rst_n dout{bit} vdd vss dout_latch")
    lines += ["", "* GLOBAL WIRES"]
    lines += [wire(net, length) for net, length in WIRES.items()]
    return lines


def gate_width(path, net):
    """Total width in um and device count of the devices in a hand-written block whose gate is net."""
    width, count = 0.0, 0
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) > 5 and words[0].startswith("x") and words[2] == net:
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in sizes or not sizes["w"].endswith("u"):
                raise ValueError(f"{path}: no width in um on '{line.strip()}'")
            width += float(sizes["w"][:-1])
            count += 1
    if not count:
        raise ValueError(f"{path}: no device has its gate on {net}")
    return round(width, 3), count


def drawn_slices():
    """The macro's write path with a drawn core in each of the eight slices, at deck level.

    Rows 0 to 14 reach all eight cores. Each core keeps its own precharge driver, so each pre_n carries the rest
    of the macro's precharge gates as lumped devices and the macro's pre_n wire. Row 15 is selected in core 0
    alone, as in the macro, and the other cores hold their row 15 deselected. No output latches: sae never fires.
    """
    here = Path(__file__).resolve().parent
    column_width, column_devices = gate_width(here / "column.sp", "pre_n")
    mux_width, mux_devices = gate_width(here / "colmux.sp", "pre_n")
    early = " ".join(f"wl{row}" for row in range(ROWS - 1))
    lines = periphery() + ["", "* SLICES: A DRAWN CORE AND COLUMN 1 IN EACH"]
    for bit in range(BITS):
        row_select = "pl_n3 ph_n3" if bit == 0 else "vdd vdd"
        lines += [f"xcore{bit} {early} wl15_{bit} {row_select} pre_ctl pre_n{bit}",
                  f"+ bl1_{bit} blb1_{bit} cs0 cs0_n cs1 cs1_n we_en d{bit} sae sa_out{bit} sa_out_n{bit} dl{bit} dl_n{bit}"
                  " vdd vdda vss sram_core",
                  f"xcol1_{bit} bl1_{bit} blb1_{bit} {early} wl15_{bit} pre_n{bit} vdd vdda vss column",
                  f"xwires1_{bit} bl1_{bit} blb1_{bit} {early} wl15_{bit} vss column_wires",
                  f"xpre_columns{bit} vdd pre_n{bit} vdd vdd sg13_lv_pmos w={(COLUMNS - 2) * column_width:g}u l=0.13u "
                  f"ng={(COLUMNS - 2) * column_devices}",
                  f"xpre_muxes{bit} vdd pre_n{bit} vdd vdd sg13_lv_pmos w={(BITS - 1) * mux_width:g}u l=0.13u "
                  f"ng={(BITS - 1) * mux_devices}"]
        for net in SLICE_NETS:
            name = net.replace("_0", f"_{bit}") if net.endswith("_0") else f"{net}{bit}"
            lines.append(wire(name, WIRES[net]))
    lines += ["", "* GLOBAL WIRES"]
    lines += [wire(net, length) for net, length in WIRES.items() if net not in SLICE_NETS]
    return lines


def top():
    lines = ["* generated by circuits/top.py; do not edit",
             ".subckt sram32x8 " + " ".join(PORTS[:17]),
             "+ " + " ".join(PORTS[17:]),
             ""] + body() + [".ends sram32x8"]
    return "\n".join(lines) + "\n"


def flat(lines=None):
    """The top's blocks at deck level, so that probes and .ic lines into the core read xcore.<path>.

    The deck supplies every port of the top as a node of the same name; vss is the deck's ground.
    """
    lines_in = body() if lines is None else lines
    lines = ["* generated by circuits/top.py; do not edit", ""]
    for line in lines_in:
        lines.append(" ".join("0" if token == "vss" else token for token in line.split(" ")))
    return "\n".join(lines) + "\n"


def column_wires():
    bitline = CELL_HEIGHT * WIRE_FF_PER_UM
    wordline = CELL_WIDTH * WIRE_FF_PER_UM
    lines = ["* generated by circuits/top.py; do not edit",
             f"* Wire of an undrawn column at the drawn bitcell pitch, {CELL_WIDTH} um by {CELL_HEIGHT} um, "
             f"at {WIRE_FF_PER_UM} fF/um",
             f".subckt column_wires bl blb {WORDLINES} vss"]
    for row in range(ROWS):
        lines.append(f"xcbl{row} bl vss cparasitic c={bitline:.3f}f")
        lines.append(f"xcblb{row} blb vss cparasitic c={bitline:.3f}f")
        lines.append(f"xcwl{row} wl{row} vss cparasitic c={wordline:.3f}f")
    lines.append(".ends column_wires")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "circuits")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sram32x8.sp").write_text(top())
    (folder / "sram32x8_flat.sp").write_text(flat())
    (folder / "column_wires.sp").write_text(column_wires())
    (folder / "sram32x8_drawn_slices_flat.sp").write_text(flat(drawn_slices()))
