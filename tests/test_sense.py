import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sense.sp"
CASE = ROOT / "tests" / "cases" / "sense_read_path.sp"
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$", re.MULTILINE)
LEVEL = float(re.search(r"^\.csparam sae_level=(\S+)$", BENCH.read_text(), re.MULTILINE)[1])


def run_control(tmp_path, params=""):
    """Run the bench's control block, at the bench's sae_level, on the behavioural read path and return its
    figures and output."""
    bench = BENCH.read_text()
    control = bench[bench.index(".control"):bench.index(".endc") + len(".endc")]
    deck = "sense control block on a behavioural read path\n"
    deck += f".param sae_level={LEVEL}\n.csparam sae_level={LEVEL}\n" + CASE.read_text()
    if params:
        deck += f".param {params}\n"
    deck += control + "\n.end\n"
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path,
                            timeout=120)
    output = result.stdout + result.stderr
    return {name: float(value) for name, value in FIGURE.findall(output)}, output


def discharge_mv(current, capacitance=20e-15):
    """A read's split at sae_level: the cell current over the 0.475 ns from the wordline's 50% point to the start
    of sae's 50 ps edge, and over the part of that edge below LEVEL."""
    return current * (0.475e-9 + 50e-12 * LEVEL / 1.2) / capacitance * 1e3


# At sae_level a read has discharged 20 fF for a little less than the 0.5 ns to sae's 50% point: 242.7 mV from
# 10 uA and 194.2 mV from 8 uA at 0.25 V, against 250 and 200 mV at 50%.

def test_positive_offset(tmp_path):
    figures, _ = run_control(tmp_path, "offset=7m ione=10u izero=8u")
    assert figures["split_one_mv"] == pytest.approx(discharge_mv(10e-6), abs=2)
    assert figures["split_zero_mv"] == pytest.approx(discharge_mv(8e-6), abs=2)
    assert figures["offset_mv"] == pytest.approx(7, abs=0.3)
    assert figures["margin_mv"] == pytest.approx(discharge_mv(10e-6) - 7, abs=2)
    assert figures["margin_zero_mv"] == pytest.approx(discharge_mv(8e-6) + 7, abs=2)


def test_negative_offset_larger_split_on_zero(tmp_path):
    figures, _ = run_control(tmp_path, "offset=-12m ione=8u izero=10u")
    assert figures["split_one_mv"] == pytest.approx(discharge_mv(8e-6), abs=2)
    assert figures["split_zero_mv"] == pytest.approx(discharge_mv(10e-6), abs=2)
    assert figures["offset_mv"] == pytest.approx(-12, abs=0.3)
    assert figures["margin_mv"] == pytest.approx(discharge_mv(8e-6) + 12, abs=2)
    assert figures["margin_zero_mv"] == pytest.approx(discharge_mv(10e-6) - 12, abs=2)


# The 110 mV point comes 0.22 ns after wl_en's 50% point at 10 uA into 20 fF, and sae passes 0.25 V 0.4854 ns
# after it, 0.0104 ns into its edge: 0.2654 ns of split-ready, where sae's 50% point would give 0.29 ns.

def test_split_ready_at_sae_level(tmp_path):
    figures, _ = run_control(tmp_path, "offset=7m ione=10u izero=8u")
    assert figures["split_ready_ns"] == pytest.approx(0.5 + 0.05 * LEVEL / 1.2 - 0.22 - 0.025, abs=0.004)


def test_unresolved_amplifier_prints_no_margin(tmp_path):
    figures, output = run_control(tmp_path, "resolve=0")
    assert "margin_mv" not in figures
    assert "error: the sense amplifier did not resolve" in output


def test_offset_outside_range_prints_no_margin(tmp_path):
    figures, output = run_control(tmp_path, "offset=0.2")
    assert "margin_mv" not in figures
    assert "error: the offset lies outside the search range" in output


def test_missing_sense_enable_prints_no_margin(tmp_path):
    figures, _ = run_control(tmp_path, "fire=0")
    assert "margin_mv" not in figures
    assert "margin_zero_mv" not in figures


# With a 7 mV offset the halving tries 5.95, 9.075 and 7.512 mV while the bracket is still wider than
# 2 mV, at 1.05, 2.075 and 0.512 mV from the offset. A band of 0.8, 1.5 and 2.5 mV makes one, two and
# three of those decisions slow.

@pytest.mark.parametrize("band, slow", [("0.8m", 1), ("1.5m", 2)])
def test_search_goes_on_through_two_slow_decisions(tmp_path, band, slow):
    figures, output = run_control(tmp_path, f"offset=7m band={band}")
    assert figures["offset_mv"] == pytest.approx(7, abs=0.3)
    assert "margin_mv" in figures
    assert "did not resolve" not in output


def test_search_fails_on_three_slow_decisions(tmp_path):
    figures, output = run_control(tmp_path, "offset=7m band=2.5m")
    assert "margin_mv" not in figures
    assert "error: the sense amplifier did not resolve" in output
