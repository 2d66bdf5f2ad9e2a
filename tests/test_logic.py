import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

RESET_BENCH = ROOT / "benches" / "logic" / "reset_tb.sv"


def reset_unknowns(sources, top, work):
    return logic.read_figure(logic.simulate(sources, top, work), "reset_unknowns")


# RESET TEST

def test_product_resets_every_output(tmp_path):
    assert reset_unknowns([RESET_BENCH, *logic.RTL], "reset_tb", tmp_path) == 0


def test_floating_output_counted_in_every_phase(tmp_path):
    # we_en undriven (Z) in the three phases of the bench
    assert reset_unknowns([RESET_BENCH, CASES / "ctrl_floating_we_en.sv"], "reset_tb", tmp_path) == 3


def test_reset_never_asserted(tmp_path):
    sources = [CASES / "reset_skipped_tb.sv", RESET_BENCH, *logic.RTL]
    assert reset_unknowns(sources, "reset_skipped_tb", tmp_path) > 0


# RUNNER FAILURES

def test_bench_that_does_not_compile(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb;\n    initial $display(\"reset_unknowns = 0\")\nendmodule\n")
    with pytest.raises(logic.LogicError):
        logic.simulate([broken], "broken_tb", tmp_path)


def test_missing_bench(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.simulate([tmp_path / "absent_tb.sv"], "absent_tb", tmp_path)


@pytest.mark.parametrize("output", ["", "reset_unknowns = 0\nreset_unknowns = 0\n", "reset_unknowns = x\n",
                                    "reset_unknowns = -1\n", "reset_unknowns=0\n"])
def test_figure_missing_or_garbled(output):
    with pytest.raises(logic.LogicError):
        logic.read_figure(output, "reset_unknowns")
