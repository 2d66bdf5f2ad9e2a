"""Kit-cell netlist to SPICE: pin order from the kit, names, and netlists that must be refused."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "synth"))

import to_spice  # noqa: E402

KIT = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_buf_4": ["X", "A", "VDD", "VSS"], "sg13g2_tielo": ["L_LO", "VDD", "VSS"]}
SMALL = (ROOT / "tests/cases/ctrl_small.v").read_text()


def test_pins_follow_the_kit_order():
    lines = to_spice.to_spice(SMALL, KIT).splitlines()
    assert "x01 _00_ clk vdd vss sg13g2_inv_1" in lines
    assert "xbuffer_1 d1 _00_ vdd vss sg13g2_buf_4" in lines
    assert "x02 d0 vdd vss sg13g2_tielo" in lines
    assert lines[1].startswith(".subckt sram_ctrl clk rst_n en we addr0") and lines[1].endswith("sense_start vdd vss")


def test_unknown_cell_fails():
    with pytest.raises(ValueError, match="not a cell"):
        to_spice.to_spice(SMALL, {name: pins for name, pins in KIT.items() if name != "sg13g2_buf_4"})


def test_unconnected_pin_fails():
    with pytest.raises(ValueError, match="not connected"):
        to_spice.to_spice(SMALL.replace(".A(clk),", ""), KIT)


def test_missing_module_and_assign_fail():
    with pytest.raises(ValueError):
        to_spice.to_spice(SMALL.replace("module sram_ctrl", "module other"), KIT)
    with pytest.raises(ValueError):
        to_spice.to_spice(SMALL.replace("wire _00_;", "wire _00_;\n  assign d[0] = clk;"), KIT)
