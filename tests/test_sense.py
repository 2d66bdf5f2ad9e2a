import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sense.sp"
CASE = ROOT / "tests" / "cases" / "sense_read_path.sp"
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$", re.MULTILINE)


def run_control(tmp_path, params=""):
    """Run the bench's control block on the behavioural read path and return its figures and output."""
    bench = BENCH.read_text()
    control = bench[bench.index(".control"):bench.index(".endc") + len(".endc")]
    deck = "sense control block on a behavioural read path\n" + CASE.read_text()
    if params:
        deck += f".param {params}\n"
    deck += control + "\n.end\n"
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path,
                            timeout=120)
    output = result.stdout + result.stderr
    return {name: float(value) for name, value in FIGURE.findall(output)}, output


# Each read discharges 20 fF for 0.5 ns: 10 uA gives 250 mV, 8 uA gives 200 mV.

def test_positive_offset(tmp_path):
    figures, _ = run_control(tmp_path, "offset=7m ione=10u izero=8u")
    assert figures["split_one_mv"] == pytest.approx(250, abs=2)
    assert figures["split_zero_mv"] == pytest.approx(200, abs=2)
    assert figures["offset_mv"] == pytest.approx(7, abs=0.3)
    assert figures["margin_mv"] == pytest.approx(243, abs=2)
    assert figures["margin_zero_mv"] == pytest.approx(207, abs=2)


def test_negative_offset_larger_split_on_zero(tmp_path):
    figures, _ = run_control(tmp_path, "offset=-12m ione=8u izero=10u")
    assert figures["split_one_mv"] == pytest.approx(200, abs=2)
    assert figures["split_zero_mv"] == pytest.approx(250, abs=2)
    assert figures["offset_mv"] == pytest.approx(-12, abs=0.3)
    assert figures["margin_mv"] == pytest.approx(212, abs=2)
    assert figures["margin_zero_mv"] == pytest.approx(238, abs=2)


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
