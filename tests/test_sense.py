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


# At sae_level a read has discharged its line for a little less than the 0.5 ns to sae's 50% point: 242.7 mV
# from 10 uA and 194.2 mV from 8 uA at 0.25 V, against 250 and 200 mV at 50%. The behavioural cell switches on
# within a time step of the wordline, so the splits hold to 2 mV.

def test_positive_offset(tmp_path):
    figures, _ = run_control(tmp_path, "offset=7m ione=10u izero=8u")
    assert figures["split_one_mv"] == pytest.approx(discharge_mv(10e-6), abs=2)
    assert figures["split_zero_mv"] == pytest.approx(discharge_mv(8e-6), abs=2)
    assert figures["offset_mv"] == pytest.approx(7, abs=0.2)
    assert figures["margin_mv"] == pytest.approx(discharge_mv(10e-6) - 7, abs=2)
    assert figures["margin_zero_mv"] == pytest.approx(discharge_mv(8e-6) + 7, abs=2)


def test_negative_offset_larger_split_on_zero(tmp_path):
    figures, _ = run_control(tmp_path, "offset=-12m ione=8u izero=10u")
    assert figures["split_one_mv"] == pytest.approx(discharge_mv(8e-6), abs=2)
    assert figures["split_zero_mv"] == pytest.approx(discharge_mv(10e-6), abs=2)
    assert figures["offset_mv"] == pytest.approx(-12, abs=0.2)
    assert figures["margin_mv"] == pytest.approx(discharge_mv(8e-6) + 12, abs=2)
    assert figures["margin_zero_mv"] == pytest.approx(discharge_mv(10e-6) - 12, abs=2)


# Unequal lines (20 and 24 fF) make equal sinks give a split of their own, about 17 mV at the reads' common mode.
# The offset is still the split at which the decision flips, in either order of the two lines, and the bracket
# set from where the first run lands closes in ten runs after it.

@pytest.mark.parametrize("lines", ["cline=20f cline_n=24f", "cline=24f cline_n=20f"])
def test_offset_is_the_split_with_unequal_lines(tmp_path, lines):
    figures, _ = run_control(tmp_path, f"offset=7m {lines}")
    assert figures["offset_mv"] == pytest.approx(7, abs=0.2)
    assert figures["search_runs"] <= 11


def test_search_common_mode_follows_the_reads(tmp_path):
    figures, _ = run_control(tmp_path, "offset=7m ione=10u izero=8u")
    read_common = 1200 - (discharge_mv(10e-6) + discharge_mv(8e-6)) / 4
    assert figures["read_common_mv"] == pytest.approx(read_common, abs=2)
    assert figures["search_common_mv"] == pytest.approx(read_common, abs=3)
    assert figures["search_runs"] <= 11


# A lift of both lines at the end of the precharge (about 36 mV of the 40 mV asked, since the precharge holds
# the lines through the first half of pre_n's edge), which the reads see on their high line, leaves the offset
# where it was, the search's common mode on the reads' and the search within ten runs after the first.

def test_lifted_lines_keep_the_offset_and_the_run_count(tmp_path):
    figures, _ = run_control(tmp_path, "offset=-5m lift=40m")
    assert figures["offset_mv"] == pytest.approx(-5, abs=0.2)
    assert figures["read_common_mv"] > 1200 - (discharge_mv(10e-6) + discharge_mv(8e-6)) / 4 + 30
    assert figures["search_common_mv"] == pytest.approx(figures["read_common_mv"], abs=3)
    assert figures["search_runs"] <= 11



# The first run's sinks give 1088 mV of common mode where the later ones give the reads' 1122 mV or more, and with
# unequal lines and a lift that shifts the split they give. An offset just below where the first run lands makes
# that run an end of the bracket that no later run matches; interpolating towards it stalled short of the middle
# and ran out of runs. The first run now only places the bracket, and ten runs after it close it.

@pytest.mark.parametrize("params, offset", [("offset=-17m cline=20f cline_n=24f lift=40m", -17.0),
                                            ("offset=-31.9m cline=14f cline_n=16f lift=40m", -31.9)])
def test_first_run_end_does_not_stall_the_search(tmp_path, params, offset):
    figures, output = run_control(tmp_path, params)
    assert "error" not in output
    assert figures["offset_mv"] == pytest.approx(offset, abs=0.2)
    assert figures["search_runs"] <= 11


# An offset that moves by 50 mV a volt of the inputs' drop below vdd is found at the reads' common mode (1090.2 mV
# here), 12.49 mV, not at that of the first run.

def test_offset_is_taken_at_the_reads_common_mode(tmp_path):
    figures, _ = run_control(tmp_path, "offset=7m offset_cm=0.05")
    assert figures["search_common_mv"] == pytest.approx(figures["read_common_mv"], abs=3)
    assert figures["offset_mv"] == pytest.approx(7 + 0.05 * (1200 - figures["search_common_mv"]), abs=0.2)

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


# sae stops at 0.18 V, above nothing that a 50% measure would miss but short of sae_level.

def test_sense_enable_short_of_the_level_prints_no_margin(tmp_path):
    figures, output = run_control(tmp_path, "fire=0.15")
    assert "split_one_mv" not in figures
    assert "margin_mv" not in figures
    assert "did not reach sae_level" in output


# With a 7 mV offset and equal lines the search tries -0.36, 41.8, 20.7, 10.2, 4.91, 7.55 and 6.23 mV while the
# bracket is still wider than 2 mV; the last three lie 2.09, 0.55 and 0.77 mV from the offset. A band of 0.65, 1.5
# and 2.5 mV makes one, two and three of those decisions slow.

@pytest.mark.parametrize("band, slow", [("0.65m", 1), ("1.5m", 2)])
def test_search_goes_on_through_two_slow_decisions(tmp_path, band, slow):
    figures, output = run_control(tmp_path, f"offset=7m band={band}")
    assert figures["offset_mv"] == pytest.approx(7, abs=0.2)
    assert "margin_mv" in figures
    assert "did not resolve" not in output


def test_search_fails_on_three_slow_decisions(tmp_path):
    figures, output = run_control(tmp_path, "offset=7m band=2.5m")
    assert "margin_mv" not in figures
    assert "error: the sense amplifier did not resolve" in output
