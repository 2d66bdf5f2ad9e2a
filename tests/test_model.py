"""The model bench's parsers, parameter fit and access measurement on typed inputs, and the model itself in Icarus."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from model import BenchError  # noqa: E402
from sequences import PERIOD, edge  # noqa: E402
from waves import read_wrdata  # noqa: E402

VDD = 1.2


# LOG FIGURES

def block_logs():
    """{deck: figures} from the typed logs of one tt run."""
    return {name: model.figures((CASES / f"model_{name}.log").read_text(), model.NAMES[name], name)
            for name in model.BLOCK_DECKS}


def test_figures_read_every_name():
    text = "junk line\nword_rise_ns = 2.3666390000e-01\nother = 5\n  word_fall_ns =  0.253\n"
    assert model.figures(text, ["word_rise_ns", "word_fall_ns"], "control") == {
        "word_rise_ns": pytest.approx(0.236664), "word_fall_ns": pytest.approx(0.253)}


def test_figures_missing_name_fails():
    with pytest.raises(BenchError, match="word_fall_ns missing"):
        model.figures("word_rise_ns = 0.2\n", ["word_rise_ns", "word_fall_ns"], "control")


def test_figures_garbled_value_fails():
    with pytest.raises(BenchError, match="not a number"):
        model.figures("word_rise_ns = 0.2x3\n", ["word_rise_ns"], "control")
    with pytest.raises(BenchError, match="not finite"):
        model.figures("word_rise_ns = nan\n", ["word_rise_ns"], "control")


def test_figures_error_line_fails():
    text = "word_rise_ns = 0.2\nError: measure  word_fall  :  failed!\n"
    with pytest.raises(BenchError, match="control"):
        model.figures(text, ["word_rise_ns"], "control")
    with pytest.raises(BenchError):
        model.figures("doAnalyses: TRAN:  Timestep too small\nword_rise_ns = 0.2\n", ["word_rise_ns"], "control")


def test_truncated_log_fails():
    text = (CASES / "model_read_path.log").read_text()
    with pytest.raises(BenchError, match="missing"):
        model.figures(text[:text.index("sae_rise_ns")], model.NAMES["read_path"], "read_path")


# PARAMETERS

# READ-PATH DECK

def run_read_path_control(tmp_path, params=""):
    """The read-path deck's control block on a behavioural read path, with the deck's sae_level."""
    deck = (ROOT / "benches" / "model" / "read_path.sp").read_text()
    level = re.search(r"^\.csparam sae_level=(\S+)$", deck, re.MULTILINE)[1]
    control = deck[deck.index(".control"):deck.index(".endc") + len(".endc")]
    text = f"read path control on a behavioural path\n.csparam sae_level={level}\n"
    text += (CASES / "model_read_path_behaviour.sp").read_text() + (f".param {params}\n" if params else "")
    path = tmp_path / "read_path.sp"
    path.write_text(text + control + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    return float(level), done.stdout + done.stderr


# dl_n falls at 1 mV/ps from 3.575 ns and sae's 100 ps edge starts at 3.8 ns, so at 0.25 V the split is 245.8 mV
# (275 mV at 50%), and sae passes 0.25 V 0.496 ns after wl_en's 50% point, 0.136 ns after the 110 mV point.

def test_read_path_split_at_sae_level(tmp_path):
    level, text = run_read_path_control(tmp_path)
    found = model.figures(text, model.NAMES["read_path"], "read_path")
    crossing = 3.8 + 0.1 * level / 1.2
    assert found["split_one_mv"] == pytest.approx((crossing - 3.575) * 1000, abs=1)
    assert found["split_ready_ns"] == pytest.approx(crossing - 3.325 - 0.36, abs=0.003)
    assert found["sae_rise_ns"] == pytest.approx(0.525, abs=0.003)
    assert found["sae_lead_ns"] == pytest.approx(0.1 * (0.5 - level / 1.2), abs=0.002)
    assert found["wordline_stop_ns"] == pytest.approx(0.150, abs=0.003)
    assert found["select_stop_ns"] == pytest.approx(0.125, abs=0.003)
    assert found["select_n_stop_ns"] == pytest.approx(0.125, abs=0.003)
    assert found["wordline_fall_ns"] == pytest.approx(0.250, abs=0.003)
    assert found["select_fall_ns"] == pytest.approx(0.200, abs=0.003)


def test_read_path_sae_short_of_the_level_fails(tmp_path):
    _, text = run_read_path_control(tmp_path, "sae_top=0.19")
    with pytest.raises(BenchError):
        model.figures(text, model.NAMES["read_path"], "read_path")


def test_capacitance_known_answer():
    # 20 uA for 0.5 ns is 10 fC, over 400 mV 25 fF
    assert model.capacitance_ff(20, 0.5, 400) == pytest.approx(25.0)
    assert model.capacitance_ff(20, 0.5, 200) == pytest.approx(50.0)
    with pytest.raises(BenchError):
        model.capacitance_ff(20, 0.5, 0)
    with pytest.raises(BenchError):
        model.capacitance_ff(20, 0.5, -3)


def test_parameters_from_typed_logs():
    values = model.parameters(block_logs())
    assert values["t_word_rise_ns"] == pytest.approx(0.23664, abs=1e-4)
    assert values["t_wl_en_rise_ns"] == pytest.approx(0.25613, abs=1e-4)
    assert values["t_done_ns"] == pytest.approx(0.28471 - 0.17234, abs=1e-4)
    assert values["t_clk_q_ns"] == pytest.approx(0.25207, abs=1e-4)
    assert values["t_select_rise_ns"] == pytest.approx(0.29846, abs=1e-4)
    assert values["t_sae_rise_ns"] == pytest.approx(0.48460, abs=1e-4)
    assert values["t_sae_lead_ns"] == pytest.approx(0.03305, abs=1e-4)
    assert values["t_dout_fall_ns"] == pytest.approx(0.27357, abs=1e-4)
    assert values["i_read_ua"] == pytest.approx(52.648, abs=0.01)
    assert values["c_dl_ff"] == pytest.approx(20 * 0.5 / 377.8416 * 1000, abs=0.01)
    assert values["t_wordline_stop_ns"] == pytest.approx(0.14215, abs=1e-4)
    assert values["t_select_stop_ns"] == pytest.approx(0.16322, abs=1e-4)
    assert len(values) == 35


@pytest.mark.parametrize("deck, first, second, parameter, pick", [
    ("control", "wl_en_rise_write_ns", "wl_en_rise_read_ns", "t_wl_en_rise_ns", max),
    ("control", "pre_rise_idle_ns", "pre_rise_busy_ns", "t_pre_gate_rise_ns", max),
    ("control", "pre_fall_write_ns", "pre_fall_read_ns", "t_pre_gate_fall_ns", max),
    ("control", "a1_rise_ns", "d0_rise_ns", "t_clk_q_ns", max),
    ("read_path", "select_rise_ns", "select_n_rise_ns", "t_select_rise_ns", max),
    ("read_path", "select_fall_ns", "select_n_fall_ns", "t_select_fall_ns", max),
    ("read_path", "select_stop_ns", "select_n_stop_ns", "t_select_stop_ns", max),
    ("cell", "i_read_zero_ua", "i_read_one_ua", "i_read_ua", min),
])
def test_worst_pick_in_both_orders(deck, first, second, parameter, pick):
    for low, high in ((first, second), (second, first)):
        blocks = block_logs()
        blocks[deck][low], blocks[deck][high] = 0.9, 1.7
        assert model.parameters(blocks)[parameter] == pytest.approx(pick(0.9, 1.7))


def test_larger_capacitance_in_both_orders():
    for one, other in (("dl_drop_mv", "dl_n_drop_mv"), ("dl_n_drop_mv", "dl_drop_mv")):
        blocks = block_logs()
        blocks["data_line"][one], blocks["data_line"][other] = 400.0, 200.0
        assert model.parameters(blocks)["c_dl_ff"] == pytest.approx(50.0)


def test_negative_parameter_fails():
    blocks = block_logs()
    blocks["control"]["wl_en_fall_read_ns"] = 0.1
    with pytest.raises(BenchError, match="t_done_ns"):
        model.parameters(blocks)


# NETLIST AND STATE

def test_extracted_core_is_recognised():
    assert model.extracted((CASES / "model_netlist_extracted.sp").read_text()) is True
    assert model.extracted((CASES / "model_netlist_schematic.sp").read_text()) is False
    with pytest.raises(BenchError, match="no sram_core"):
        model.extracted(".subckt column bl blb\n.ends\n")


def test_core_paths():
    assert model.core_path("xcore.xcol0.xcell3.q", True) == "xcore.xcol0_xcell3_q"
    assert model.core_path("xcore.xcol0.xcell3.q", False) == "xcore.xcol0.xcell3.q"
    assert model.core_path("xcol1.xcell3.q", True) == "xcol1.xcell3.q"


def test_core_state_is_a_checkerboard():
    lines = model.core_state(True, row_cells=True).splitlines()
    assert len(lines) == 32 + 14
    assert ".ic v(xcore.xcol0_xcell15_q)={vdd} v(xcore.xcol0_xcell15_qb)=0" in lines
    assert ".ic v(xcol1.xcell15.q)=0 v(xcol1.xcell15.qb)={vdd}" in lines
    assert ".ic v(xrow2.q)={vdd} v(xrow2.qb)=0" in lines
    assert len(model.core_state(False, row_cells=False).splitlines()) == 32


def test_macro_state_renames_the_core_only():
    text = model.macro_state(True)
    assert "v(xcore.xcol0_xcell0_q)=0" in text and "v(xcore.xcol0_xcell0_qb)={vdd}" in text
    assert "xcore.xcol0.xcell" not in text
    assert text.count(".ic ") == 256 and "v(xslice7.xcol1.xcell15.q)=0" in text


def test_deck_includes_point_at_the_run(tmp_path):
    deck = model.write_deck("macro_read", tmp_path, Path("/run/header.spice"), Path("/run/cells.spice"))
    includes = re.findall(r'^\.include "(.*)"$', deck.read_text(), re.M)
    assert includes[:2] == ["/run/header.spice", "/run/cells.spice"]
    assert str(ROOT / "circuits" / "slice.sp") in includes
    assert str(ROOT / "circuits" / "sram32x8_flat.sp") in includes
    assert str(tmp_path / "macro_stimulus.sp") in includes


# TRANSISTOR ACCESS

def dout_file(path, bit_times, stop=edge(len(model.ACCESSES))):
    """clk and dout bits of the model bench's accesses; bit b moves bit_times[b] after the read of address 30."""
    step, ramp = 10e-12, 40e-12
    reads = {1: 0x5A, 3: 0xA5}

    def level(time, changes):
        value = changes[0][1]
        for when, new in changes[1:]:
            if time >= when + ramp / 2:
                value = new
            elif time > when - ramp / 2:
                value = value + (new - value) * (time - when + ramp / 2) / ramp
                break
        return value * VDD

    clk = [(0.0, 0)] + [change for cycle in range(len(model.ACCESSES))
                          for change in ((edge(cycle), 1), (edge(cycle) + PERIOD / 2, 0))]
    bits = []
    for bit in range(8):
        changes = [(0.0, 0), (edge(1) + 1e-9, reads[1] >> bit & 1)]
        if bit_times[bit] is not None:
            changes.append((edge(3) + bit_times[bit], reads[3] >> bit & 1))
        bits.append(changes)
    lines = ["time v(clk) " + " ".join(f"v(dout{bit})" for bit in range(8))]
    for index in range(int(stop / step) + 1):
        time = index * step
        lines.append(" ".join(f"{value:.6e}" for value in [time, level(time, clk)] + [level(time, changes) for changes in bits]))
    path.write_text("\n".join(lines) + "\n")
    return read_wrdata(path)


def test_transistor_access_takes_the_last_bit_in_either_order(tmp_path):
    times = [1.2e-9] * 8
    times[3] = 1.5e-9
    assert model.transistor_access(dout_file(tmp_path / "a.txt", times), VDD) == pytest.approx(1.5, abs=0.01)
    times[3], times[6] = 1.2e-9, 1.5e-9
    assert model.transistor_access(dout_file(tmp_path / "b.txt", times), VDD) == pytest.approx(1.5, abs=0.01)
    times[6] = 0.6e-9
    assert model.transistor_access(dout_file(tmp_path / "c.txt", times), VDD) == pytest.approx(1.2, abs=0.01)


def test_transistor_access_with_a_stuck_bit_fails(tmp_path):
    times = [1.2e-9] * 8
    times[5] = None
    with pytest.raises(Exception, match="dout5|7 of 8"):
        model.transistor_access(dout_file(tmp_path / "stuck.txt", times), VDD)


def test_error_sign_and_scale():
    assert model.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model.error_pct(1.0, 1.1) == pytest.approx(-9.0909, abs=1e-3)
    with pytest.raises(BenchError):
        model.error_pct(1.0, 0.0)


# MODEL IN ICARUS

def icarus(tmp_path, bench, control=ROOT / "rtl" / "sram_ctrl.sv", arguments=None):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    binary = tmp_path / "model.vvp"
    sources = [ROOT / "rtl" / "kit_cells_timed.sv", control, ROOT / "rtl" / "sram32x8_core_model.sv",
               ROOT / "rtl" / "sram32x8_model.sv", bench]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in sources], check=True)
    if arguments is None:
        arguments = (CASES / "model_tt.args").read_text().split()
    return subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True, timeout=60)


def checks(text):
    return dict(re.findall(r"^check (\w+) (pass|fail)", text, re.M))


def test_model_stores_holds_and_resets(tmp_path):
    done = icarus(tmp_path, CASES / "model_checks.sv")
    assert done.returncode == 0, done.stdout + done.stderr
    assert checks(done.stdout) == {name: "pass" for name in ("reset", "read_30", "read_3", "hold_write", "hold_idle",
                                                              "read_rewritten", "reset_after_read")}
    assert "order_violations = 0" in done.stdout
    # 52.65 uA into 26.47 fF for the wordline's time before sae's 50% point less sae's 0.0330 ns lead
    split = float(re.search(r"model_split_mv = (\S+)", done.stdout)[1])
    assert split == pytest.approx(52.65 * (0.1844 - 0.0330) / 26.47 * 1000, rel=0.01)


def test_small_split_gives_unknown_output(tmp_path):
    # 18 uA gives about 103 mV, below the 110 mV design point; 20.5 uA gives about 117 mV
    arguments = [argument for argument in (CASES / "model_tt.args").read_text().split() if not argument.startswith("+i_read_ua=")]
    low = icarus(tmp_path, CASES / "model_checks.sv", arguments=arguments + ["+i_read_ua=18"])
    assert checks(low.stdout)["read_30"] == "fail" and "dout xx" in low.stdout
    assert "split_ready interval" in low.stdout
    high = icarus(tmp_path, CASES / "model_checks.sv", arguments=arguments + ["+i_read_ua=20.5"])
    assert checks(high.stdout)["read_30"] == "pass" and "split_ready interval" not in high.stdout


def test_model_read_bench_access(tmp_path):
    done = icarus(tmp_path, ROOT / "benches" / "model" / "model_read.sv")
    found = model.figures(done.stdout, ["access_ns", "t_on_ns"], "model")
    # clk_word 0.2367 + sense_start 0.2544 + sae 0.4846 + dout rise 0.2977
    assert found["access_ns"] == pytest.approx(0.2367 + 0.2544 + 0.4846 + 0.2977, abs=0.002)
    # sae at the tail's level less the later of wordline and select: 0.2544 + 0.4846 - 0.0330 - 0.2561 - 0.2985
    assert found["t_on_ns"] == pytest.approx(0.2544 + 0.4846 - 0.0330 - 0.2561 - 0.2985, abs=0.002)


# model_tt.args: t_wordline_stop_ns 0.1421, t_select_stop_ns 0.1632, t_wordline_fall_ns 0.2367

def stop_times(tmp_path, replace=None):
    arguments = (CASES / "model_tt.args").read_text().split()
    for name, value in (replace or {}).items():
        arguments = [argument for argument in arguments if not argument.startswith(f"+{name}=")] + [f"+{name}={value}"]
    done = icarus(tmp_path, CASES / "model_checks.sv", arguments=arguments)
    names = ["write_wordline_after_wl_en_ns", "write_wl_en_fall_ns", "read_wordline_after_sae_ns",
             "read_select_after_sae_ns", "read_wl_en_after_wordline_ns"]
    return model.figures(done.stdout, names, "model_checks")


def test_read_ends_its_wordline_at_sae(tmp_path):
    found = stop_times(tmp_path)
    assert found["read_wordline_after_sae_ns"] == pytest.approx(0.1421, abs=1e-3)
    assert found["read_select_after_sae_ns"] == pytest.approx(0.1632, abs=1e-3)
    # wl_en falls later, through the done register, so the stop and not wl_en ends the read
    assert found["read_wl_en_after_wordline_ns"] > 0
    assert found["write_wordline_after_wl_en_ns"] == pytest.approx(0.2367, abs=1e-3)
    # the write's clk falls at 15 ns, so its wl_en falls after that, not at start-up
    assert 15 < found["write_wl_en_fall_ns"] < 16


def test_wordline_stop_follows_its_parameter(tmp_path):
    found = stop_times(tmp_path, {"t_wordline_stop_ns": 0.05, "t_select_stop_ns": 0.09})
    assert found["read_wordline_after_sae_ns"] == pytest.approx(0.05, abs=1e-3)
    assert found["read_select_after_sae_ns"] == pytest.approx(0.09, abs=1e-3)


def test_missing_parameter_stops_the_model(tmp_path):
    arguments = [argument for argument in (CASES / "model_tt.args").read_text().split() if not argument.startswith("+c_dl_ff=")]
    done = icarus(tmp_path, CASES / "model_checks.sv", arguments=arguments)
    assert done.returncode != 0 and "c_dl_ff" in done.stdout + done.stderr


def test_precharge_at_clock_fall_is_caught(tmp_path):
    # The slip of the planted logic fault: pre_n follows clk down without waiting for clk_late.
    text = (ROOT / "rtl" / "sram_ctrl.sv").read_text()
    slipped = re.sub(r"assign pre_n\s*=\s*en_q & \(clk \| clk_late\);", "assign pre_n = en_q & clk;", text)
    assert slipped != text
    control = tmp_path / "sram_ctrl.sv"
    control.write_text(slipped)
    done = icarus(tmp_path, CASES / "model_checks.sv", control=control)
    violations = int(re.search(r"model_violations = (\d+)", done.stdout)[1])
    assert violations > 0 and "precharge_on interval -" in done.stdout


def test_parameter_sources():
    assert model.parameter_source("t_wordline_rise_ns", "extracted layout") == "read path block, sram_core from its extracted layout"
    assert model.parameter_source("t_word_rise_ns", "extracted layout") == "sram_ctrl block, schematic of kit cells"
    assert model.parameter_source("i_read_ua", "schematic") == "bitcell block, schematic"
    assert all(name in model.SEQUENCER_PARAMETERS or model.parameter_source(name, "x") != "sram_ctrl block, schematic of kit cells"
               for name in model.parameters(block_logs()))


# MARCH C-

import march  # noqa: E402


def march_text(**changes):
    values = {"reads": 320, "wrong_reads": 0, "moved_outputs": 0, "order_violations": 0, "failures": 0} | changes
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def test_march_counts():
    assert march.counts("noise\n" + march_text(wrong_reads=2, order_violations=3, failures=5))["failures"] == 5


def test_march_missing_or_garbled_count_fails():
    with pytest.raises(march.MarchError, match="failures"):
        march.counts(march_text().replace("failures = 0\n", ""))
    with pytest.raises(march.MarchError, match="not a count"):
        march.counts(march_text(failures="x"))
    with pytest.raises(march.MarchError, match="reads"):
        march.counts(march_text(reads=319))
    with pytest.raises(march.MarchError, match="sum"):
        march.counts(march_text(wrong_reads=1))


def test_march_passes_and_catches_the_late_precharge_slip(tmp_path):
    assert march.run(tmp_path / "clean")["failures"] == 0
    text = (ROOT / "rtl" / "sram_ctrl.sv").read_text()
    control = tmp_path / "sram_ctrl.sv"
    control.write_text(re.sub(r"assign pre_n\s*=\s*en_q & \(clk \| clk_late\);", "assign pre_n = en_q & clk;", text))
    slipped = march.run(tmp_path / "slipped", control=control)
    assert slipped["order_violations"] > 0 and slipped["failures"] == slipped["order_violations"]
