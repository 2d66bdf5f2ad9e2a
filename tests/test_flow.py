import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

INF_SLACK = "1000000000000000019884624838656.0000"


# KNOWN ANSWERS

def test_route_count_of_last_iteration():
    # iterations print 27, 2, 3: neither the first nor the smallest is the answer
    assert flow.route_violations((CASES / "flow_route.log").read_text()) == 3


def test_worst_slack_from_report():
    assert flow.worst_slack((CASES / "flow_timing.log").read_text()) == pytest.approx(-0.031)


# WORST OF TWO

@pytest.mark.parametrize("setup, hold, worst", [(0.40, 0.12, 0.12), (0.12, 0.40, 0.12), (-0.20, 0.05, -0.20),
                                                (0.05, -0.20, -0.20)])
def test_worst_slack_either_way(setup, hold, worst):
    lines = [f"setup slack {setup:.4f}", f"hold slack {hold:.4f}"]
    assert flow.worst_slack("\n".join(lines)) == pytest.approx(worst)
    assert flow.worst_slack("\n".join(reversed(lines))) == pytest.approx(worst)


# MISSING OR GARBLED

@pytest.mark.parametrize("text", [
    "",
    "[INFO DRT-0199]   Number of violations = 0.\n",
    "[INFO DRT-0198] Complete detail routing.\n",
    "[INFO DRT-0199]   Number of violations = many.\n[INFO DRT-0198] Complete detail routing.\n",
    "[INFO DRT-0198] Complete detail routing.\n[INFO DRT-0199]   Number of violations = 0.\n",
])
def test_route_unreadable(text):
    with pytest.raises(ValueError):
        flow.route_violations(text)


@pytest.mark.parametrize("text", [
    "",
    "setup slack 0.2000\n",
    "hold slack 0.2000\n",
    "setup slack 0.2000\nhold slack nan\n",
    "setup slack abc\nhold slack 0.2000\n",
    f"setup slack {INF_SLACK}\nhold slack 0.2000\n",
    "setup slack 0.2000\nhold slack 0.1000\nhold slack 0.3000\n",
])
def test_slack_unreadable(text):
    with pytest.raises(ValueError):
        flow.worst_slack(text)


def test_empty_run_prints_no_figure(tmp_path, capsys):
    assert flow.main(["flow.py", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_missing_timing_report_prints_only_what_was_read(tmp_path, capsys):
    logs = tmp_path / flow.LOGS
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text((CASES / "flow_route.log").read_text())
    (tmp_path / "timing_slow.log").write_text("setup slack 0.2000\nhold slack 0.1000\n")
    assert flow.main(["flow.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out.splitlines() == ["route_violations = 3", "slack_slow_ns = 0.1000"]


# KEPT CELLS

RTL_KEPT = "(* keep *) sg13g2_dlygate4sd2_1 word_delay (.X(clk_word), .A(clk));\n" \
           "(* keep *) sg13g2_buf_4 wl_en_buffer (.X(wl_en), .A(wl_en_raw));\n"


def test_kept_cells_found():
    netlist = " sg13g2_dlygate4sd2_1 word_delay (.A(clknet_0_clk),\n sg13g2_buf_4 wl_en_buffer (.A(net3),\n"
    assert flow.missing_kept_cells(RTL_KEPT, netlist) == []


def test_kept_cell_dropped_or_swapped():
    netlist = " sg13g2_dlygate4sd2_1 word_delay (.A(clknet_0_clk),\n sg13g2_buf_8 wl_en_buffer (.A(net3),\n"
    assert flow.missing_kept_cells(RTL_KEPT, netlist) == [("wl_en_buffer", "sg13g2_buf_4")]
    assert flow.missing_kept_cells(RTL_KEPT, "") == [("word_delay", "sg13g2_dlygate4sd2_1"),
                                                     ("wl_en_buffer", "sg13g2_buf_4")]
    with pytest.raises(ValueError):
        flow.missing_kept_cells("sg13g2_buf_4 wl_en_buffer (.X(wl_en));", "")


# CLOCK TREE

TREE = (CASES / "flow_clock_tree.v").read_text()


def test_one_tree_on_clk_with_gates_on_leaves():
    assert flow.clock_faults(TREE) == []


def test_tree_on_clk_word_found():
    netlist = TREE.replace(" sg13g2_nand2_2 _6_ (.Y(_1_),\n    .A(en_q),\n    .B(clk_word));",
                           " sg13g2_buf_2 clkbuf_0_clk_word (.A(clk_word),\n    .X(clknet_0_clk_word));\n"
                           " sg13g2_nand2_2 _6_ (.Y(_1_),\n    .A(en_q),\n    .B(clknet_0_clk_word));")
    assert flow.clock_faults(netlist) == ["clock buffer clkbuf_0_clk_word is rooted at clk_word, not clk"]


@pytest.mark.parametrize("gate", flow.DELAY_GATES)
def test_delay_gate_off_the_leaves(gate):
    leaf = "clknet_1_0__leaf_clk" if gate == "word_delay" else "clknet_1_1__leaf_clk"
    for net in ("clk", "clknet_0_clk"):
        netlist = TREE.replace(f"{gate} (.A({leaf})", f"{gate} (.A({net})")
        assert flow.clock_faults(netlist) == [f"delay gate {gate} takes {net}, which is no leaf of the registers' clock tree"]


def test_missing_gate_or_tree_fails():
    assert flow.clock_faults(TREE.replace("late_delay_1 (", "late_delay_9 (")) == ["delay gate late_delay_1 is missing"]
    assert "the netlist has no clock buffer" in flow.clock_faults(TREE.replace("clkbuf_", "buf_"))
    assert len(flow.clock_faults("")) == 3
