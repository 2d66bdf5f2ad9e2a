"""The sense bench's lumped loads: each load_ subcircuit is its block with m={copies} on every device."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sense.sp"
BLOCKS = {"bitcell": "circuits/bitcell.sp", "colmux": "circuits/colmux.sp", "sense_amp": "circuits/sense_amp.sp",
          "dout_latch": "circuits/dout_latch.sp"}
MULTIPLIER = "m={copies}"


def subckt(text, name):
    """(ports, {device: words}) of one subcircuit, comments dropped."""
    found = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.S | re.M)
    if not found:
        raise ValueError(f"no subcircuit {name}")
    devices = {}
    for line in found.group(2).splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("x"):
            name_, *words = line.split()
            devices[name_] = words
    if not devices:
        raise ValueError(f"subcircuit {name} has no devices")
    return found.group(1).split(), devices


def lumped(bench_text, block):
    """The bench's load_BLOCK as ports and devices, with the multiplier checked on every device and then dropped."""
    ports, devices = subckt(bench_text, f"load_{block}")
    if ports[-1] != "copies=1":
        raise ValueError(f"load_{block} does not take copies")
    for name, words in devices.items():
        if words[-1] != MULTIPLIER:
            raise ValueError(f"load_{block}.{name} lacks {MULTIPLIER}")
    return ports[:-1], {name: words[:-1] for name, words in devices.items()}


@pytest.mark.parametrize("block", sorted(BLOCKS))
def test_each_load_is_its_block(block):
    bench = BENCH.read_text()
    assert lumped(bench, block) == subckt((ROOT / BLOCKS[block]).read_text(), block)


def test_every_load_instance_lumps_seven_copies():
    bench = BENCH.read_text()
    counts = re.findall(r"^x\S+ .* load_(\w+) copies=(\d+)$", bench, re.M)
    assert sorted(counts) == [("bitcell", "7"), ("bitcell", "7"), ("colmux", "7"), ("dout_latch", "7"),
                              ("sense_amp", "7")]


def test_a_changed_width_is_seen():
    bench = BENCH.read_text().replace("xtail tail sae vss vss sg13_lv_nmos w=2.0u",
                                      "xtail tail sae vss vss sg13_lv_nmos w=4.0u")
    assert lumped(bench, "sense_amp") != subckt((ROOT / BLOCKS["sense_amp"]).read_text(), "sense_amp")


def test_a_swapped_node_is_seen():
    bench = BENCH.read_text().replace("xn sp sn tail vss", "xn sn sp tail vss")
    assert lumped(bench, "sense_amp") != subckt((ROOT / BLOCKS["sense_amp"]).read_text(), "sense_amp")


def test_a_device_without_the_multiplier_fails():
    bench = BENCH.read_text().replace("xo_n dout qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m={copies}",
                                      "xo_n dout qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1")
    with pytest.raises(ValueError, match="lacks"):
        lumped(bench, "dout_latch")


def test_a_missing_load_fails():
    bench = BENCH.read_text().replace(".subckt load_colmux", ".subckt other_colmux")
    with pytest.raises(ValueError, match="no subcircuit load_colmux"):
        lumped(bench, "colmux")
