"""The netlists that circuits/top.py types out."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "circuits"))

import top  # noqa: E402


def test_gate_width_known_answer():
    assert top.gate_width(CASES / "top_precharge_gates.sp", "pre_n") == (0.75, 2)
    assert top.gate_width(ROOT / "circuits" / "column.sp", "pre_n") == (1.1, 3)
    assert top.gate_width(ROOT / "circuits" / "colmux.sp", "pre_n") == (1.6, 3)


def test_gate_width_fails_without_a_gate_or_a_width(tmp_path):
    with pytest.raises(ValueError, match="no device"):
        top.gate_width(CASES / "top_precharge_gates.sp", "wl_en")
    garbled = tmp_path / "garbled.sp"
    garbled.write_text("xp1 a pre_n vdd vdd sg13_lv_pmos l=0.13u ng=1\n")
    with pytest.raises(ValueError, match="no width"):
        top.gate_width(garbled, "pre_n")


def instances(lines):
    """{name: nodes and model} of a flat netlist, continuation lines joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.startswith("x"):
            joined.append(line)
    return {words[0]: words[1:] for words in (line.split() for line in joined)}


def test_drawn_slices_share_the_macro_strobes():
    found = instances(top.drawn_slices())
    cores = {name: nodes for name, nodes in found.items() if nodes[-1] == "sram_core"}
    assert sorted(cores) == [f"xcore{bit}" for bit in range(8)]
    ports = ["wl15", "pl_n3", "ph_n3", "pre_ctl", "pre_n", "bl1", "blb1", "cs0", "cs0_n", "cs1", "cs1_n", "we_en", "d"]
    for bit in range(8):
        nodes = dict(zip(ports, cores[f"xcore{bit}"][15:28]))
        assert cores[f"xcore{bit}"][:15] == [f"wl{row}" for row in range(15)]
        assert nodes["we_en"] == "we_en" and nodes["pre_ctl"] == "pre_ctl" and nodes["cs0"] == "cs0"
        assert nodes["d"] == f"d{bit}" and nodes["pre_n"] == f"pre_n{bit}" and nodes["wl15"] == f"wl15_{bit}"
        assert (nodes["pl_n3"], nodes["ph_n3"]) == (("pl_n3", "ph_n3") if bit == 0 else ("vdd", "vdd"))
        assert found[f"xcol1_{bit}"][-1] == "column" and found[f"xcol1_{bit}"][18] == f"pre_n{bit}"
    assert "xlat0" not in found and not any(nodes[-1] == "slice" for nodes in found.values())


def test_drawn_slices_precharge_load_is_the_rest_of_the_macro():
    found = instances(top.drawn_slices())
    columns = dict(word.split("=") for word in found["xpre_columns3"] if "=" in word)
    muxes = dict(word.split("=") for word in found["xpre_muxes3"] if "=" in word)
    assert found["xpre_columns3"][1] == "pre_n3" and found["xpre_muxes3"][1] == "pre_n3"
    assert (columns["w"], columns["ng"]) == ("15.4u", "42")
    assert (muxes["w"], muxes["ng"]) == ("11.2u", "21")
    assert found["xw_pre_n3"][:2] == ["pre_n3", "vss"] and "xw_pre_n" not in found
    assert found["xw_we_en"][-1] == "c=20.00f"


def test_macro_top_gives_we_en_its_wire():
    assert re.search(r"^xw_we_en we_en 0 cparasitic c=20.00f$", top.flat(), re.M)
