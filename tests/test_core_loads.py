import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def devices(text, subckt):
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends", text, re.S | re.M)
    assert body, f"no subcircuit {subckt}"
    found = {}
    for line in body.group(0).splitlines()[1:-1]:
        line = line.split("$")[0].strip()
        if line.startswith("x"):
            name, *rest = line.split()
            found[name] = rest
    return found


def test_load_bitcell_matches_the_bitcell():
    bench = devices((ROOT / "benches/core_write.sp").read_text(), "load_bitcell")
    cell = devices((ROOT / "circuits/bitcell.sp").read_text(), "bitcell")
    assert len(cell) == 6
    assert bench == cell


def test_comparison_sees_a_changed_width():
    text = (ROOT / "circuits/bitcell.sp").read_text().replace("xpd_q q qb vss vss sg13_lv_nmos w=0.4u",
                                                              "xpd_q q qb vss vss sg13_lv_nmos w=0.8u")
    bench = devices((ROOT / "benches/core_write.sp").read_text(), "load_bitcell")
    assert bench != devices(text, "bitcell")
