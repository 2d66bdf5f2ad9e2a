#!/usr/bin/env python3
"""Real-number model of sram32x8 fitted to block simulations at one corner, and compared with the transistors."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import macro  # noqa: E402
from sequences import Access, edge, initial_state, stimulus  # noqa: E402
from waves import WaveError, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
MODEL_RTL = ["rtl/kit_cells_timed.sv", "rtl/sram_ctrl.sv", "rtl/sram32x8_core_model.sv", "rtl/sram32x8_model.sv"]
BLOCK_DECKS = ("control", "read_path", "data_line", "cell")
READ_ADDRESS = 30

# The model's read of address 30 and the transistor read run the same accesses. The read of address 31 comes
# first because the first read after power-up finds the dummy sense line's floating nodes low.
ACCESSES = [Access("write", 31, 0x5A), Access("read", 31, 0x5A), Access("write", 30, 0xA5), Access("read", 30, 0xA5)]


class BenchError(Exception):
    """A simulation that failed or a figure that is missing or unreadable."""


# LOGS

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                     r"unable to find definition|no such command|unable to open|measure .* failed|failed!", re.I)


def figures(text, names, what):
    """{name: value} for each name printed as 'name = number'; any error line or missing name fails."""
    failed = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if failed:
        raise BenchError(f"{what}: {failed[0][:160]}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise BenchError(f"{what}: {match[1]} is not a number ({match[2][:40]!r})") from None
            if not math.isfinite(value):
                raise BenchError(f"{what}: {match[1]} is not finite")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{what}: {', '.join(missing)} missing")
    return found


# PARAMETERS

CONTROL = ["word_rise", "word_fall", "write_1_rise", "write_1_fall", "write_2_rise", "write_2_fall",
           "late_1_rise", "late_1_fall", "late_2_rise", "late_2_fall", "late_3_rise", "late_3_fall",
           "wl_en_rise_write", "wl_en_rise_read", "wl_en_fall_write", "wl_en_fall_read", "sense_rise", "sense_fall",
           "pre_rise_idle", "pre_rise_busy", "pre_fall_write", "pre_fall_read",
           "a0_rise", "a1_rise", "a2_rise", "a3_rise", "a4_rise", "a1_fall", "a2_fall", "a3_fall", "a4_fall",
           "d0_rise"]
READ_PATH = ["wordline_rise", "wordline_fall", "select_rise", "select_fall", "select_n_rise", "select_n_fall",
             "wordline_stop", "select_stop", "select_n_stop", "sae_rise", "sae_fall", "sae_lead", "dout_rise", "dout_fall", "precharge_rise", "precharge_fall"]
SEQUENCER_PARAMETERS = {f"t_{name}_ns" for name in CONTROL[:12]} | {
    "t_wl_en_rise_ns", "t_wl_en_fall_ns", "t_sense_rise_ns", "t_sense_fall_ns", "t_done_ns", "t_clk_q_ns",
    "t_pre_gate_rise_ns", "t_pre_gate_fall_ns"}
NAMES = {
    "control": [f"{name}_ns" for name in CONTROL],
    "read_path": [f"{name}_ns" for name in READ_PATH] + ["split_one_mv", "split_ready_ns"],
    "data_line": ["probe_ua", "window_ns", "dl_drop_mv", "dl_n_drop_mv"],
    "cell": ["i_read_zero_ua", "i_read_one_ua"],
}


def capacitance_ff(current_ua, window_ns, drop_mv):
    """C = I t / dV; 1 uA over 1 ns is 1 fC, and 1 fC over 1 mV is 1000 fF."""
    if drop_mv <= 0 or current_ua <= 0 or window_ns <= 0:
        raise BenchError(f"data line: no discharge to measure ({current_ua} uA, {window_ns} ns, {drop_mv} mV)")
    return current_ua * window_ns / drop_mv * 1000.0


def parameters(blocks):
    """The model's plusargs from the block figures. Where a strobe has two measured cases, the later one
    (or the smaller current, the larger capacitance) is taken, since it narrows the order-of-events margins."""
    control = {name[:-3]: value for name, value in blocks["control"].items()}
    path = {name[:-3]: value for name, value in blocks["read_path"].items() if name.endswith("_ns")}
    line, cell = blocks["data_line"], blocks["cell"]
    result = {f"t_{name}_ns": control[name] for name in CONTROL[:12]}
    result |= {
        "t_wl_en_rise_ns": max(control["wl_en_rise_write"], control["wl_en_rise_read"]),
        "t_wl_en_fall_ns": control["wl_en_fall_write"],
        "t_sense_rise_ns": control["sense_rise"],
        "t_sense_fall_ns": control["sense_fall"],
        "t_done_ns": control["wl_en_fall_read"] - control["wl_en_fall_write"],
        "t_clk_q_ns": max(control[name] for name in CONTROL if name[0] in "ad" and name[1].isdigit()),
        "t_pre_gate_rise_ns": max(control["pre_rise_idle"], control["pre_rise_busy"]),
        "t_pre_gate_fall_ns": max(control["pre_fall_write"], control["pre_fall_read"]),
        "t_precharge_rise_ns": path["precharge_rise"],
        "t_precharge_fall_ns": path["precharge_fall"],
        "t_wordline_rise_ns": path["wordline_rise"],
        "t_wordline_fall_ns": path["wordline_fall"],
        "t_select_rise_ns": max(path["select_rise"], path["select_n_rise"]),
        "t_select_fall_ns": max(path["select_fall"], path["select_n_fall"]),
        "t_wordline_stop_ns": path["wordline_stop"],
        "t_select_stop_ns": max(path["select_stop"], path["select_n_stop"]),
        "t_sae_rise_ns": path["sae_rise"],
        "t_sae_fall_ns": path["sae_fall"],
        "t_sae_lead_ns": path["sae_lead"],
        "t_dout_rise_ns": path["dout_rise"],
        "t_dout_fall_ns": path["dout_fall"],
        "i_read_ua": min(cell["i_read_zero_ua"], cell["i_read_one_ua"]),
        "c_dl_ff": max(capacitance_ff(line["probe_ua"], line["window_ns"], line["dl_drop_mv"]),
                       capacitance_ff(line["probe_ua"], line["window_ns"], line["dl_n_drop_mv"])),
    }
    negative = sorted(name for name, value in result.items() if value < 0)
    if negative:
        raise BenchError(f"negative model parameter {negative[0]} = {result[negative[0]]:.4g}")
    return result


def parameter_source(name, source):
    if name == "i_read_ua":
        return "bitcell block, schematic"
    if name == "c_dl_ff":
        return f"slice 0 block, sram_core from its {source}"
    if name in SEQUENCER_PARAMETERS:
        return "sram_ctrl block, schematic of kit cells"
    return f"read path block, sram_core from its {source}"


def plusargs(values):
    return [f"+{name}={value:.6g}" for name, value in values.items()]


# DECKS

def extracted(netlist_text):
    """True when the netlist holds sram_core as extracted from its layout (flat inner names such as xcol0_xcell0_q)."""
    if not re.search(r"^\.subckt\s+sram_core\s", netlist_text, re.I | re.M):
        raise BenchError("the netlist holds no sram_core")
    body = netlist_text[re.search(r"^\.subckt\s+sram_core\s", netlist_text, re.I | re.M).start():]
    body = body[:re.search(r"^\.ends", body, re.I | re.M).end()]
    return re.search(r"\bxcol0_xcell0_q\b", body) is not None


def core_path(path, flat):
    """A node inside sram_core, as the extracted netlist names it (xcore.xcol0_xcell3_q) or the schematic does."""
    if not flat or not path.startswith("xcore."):
        return path
    inner = path[len("xcore."):]
    return "xcore." + inner.replace(".", "_")


def state_line(path, high, flat):
    one, zero = "{vdd}", "0"
    return (f".ic v({core_path(path + '.q', flat)})={one if high else zero} "
            f"v({core_path(path + '.qb', flat)})={zero if high else one}")


def core_state(flat, row_cells):
    """Checkerboard of slice 0 as the sense bench holds it: cell (row, column) stores (row + column) mod 2."""
    lines = []
    for row in range(16):
        lines.append(state_line(f"xcore.xcol0.xcell{row}", row % 2, flat))
        lines.append(state_line(f"xcol1.xcell{row}", (row + 1) % 2, flat))
    if row_cells:
        lines += [state_line(f"xrow{column}", (15 + column) % 2, flat) for column in range(2, 16)]
    return "\n".join(lines) + "\n"


def macro_state(flat):
    lines = initial_state(0x00).splitlines()
    fixed = []
    for line in lines:
        if line.startswith(".ic"):
            line = re.sub(r"v\((xcore\.[^)]*)\)", lambda match: f"v({core_path(match[1], flat)})", line)
        fixed.append(line)
    return "\n".join(fixed) + "\n"


def write_deck(name, folder, header, netlist):
    """The committed deck with its includes pointed at this run's header and netlist, and at the project."""
    source = DECKS / f"{name}.sp"
    lines = []
    for line in source.read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match:
            target = {"header.spice": header, "cells.spice": netlist}.get(match[1])
            if target is None:
                # Bare names are files that this run wrote; paths are the project's own.
                target = folder / match[1] if "/" not in match[1] else (source.parent / match[1]).resolve()
            line = f'.include "{target}"'
        lines.append(line)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def ngspice(deck, minutes):
    log = deck.with_suffix(".log")
    started = time.time()
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: no result within {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exit code {done.returncode}; see {log}")
    print(f"# {deck.stem}: {time.time() - started:.0f} s", flush=True)
    return text


# MODEL

def simulate_model(bench, folder, name, arguments, seconds, control=None):
    """Compile the model with one of its benches (control in place of rtl/sram_ctrl.sv if given), run it with
    the plusargs, write NAME.log, and return what Icarus printed on stdout and stderr."""
    sources = [str(control) if control and source == "rtl/sram_ctrl.sv" else str(ROOT / source)
               for source in MODEL_RTL + [bench]]
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog: {(compiled.stdout + compiled.stderr).strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True, timeout=seconds)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exit code {done.returncode}: {(done.stdout + done.stderr).strip()[:300]}")
    return done.stdout, done.stderr


def run_model(folder, values):
    (folder / "model.args").write_text("\n".join(plusargs(values)) + "\n")
    out, err = simulate_model("benches/model/model_read.sv", folder, "model", plusargs(values), seconds=120)
    return figures(out + err, ["access_ns", "split_mv", "t_on_ns", "model_order_violations"], "model")


# TRANSISTORS

def transistor_access(waves, vdd):
    """Clock edge to the last dout bit of the read of address 30, in ns."""
    _, _, times = macro.reads(ACCESSES, waves, vdd)
    cycle = max(number for number, access in enumerate(ACCESSES) if access.kind == "read" and access.address == READ_ADDRESS)
    timed = [moved for number, _, moved in times if number == cycle]
    if len(timed) != 8 or None in timed:
        raise BenchError(f"the transistor read of address {READ_ADDRESS} moved {sum(t is not None for t in timed)} of 8 bits")
    return max(timed) * 1e9


def error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise BenchError(f"transistor access {transistor_ns} ns")
    return (model_ns - transistor_ns) / transistor_ns * 100.0


# BENCH

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"model.py: run by signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD ({error})")
    try:
        flat = extracted(netlist.read_text())
        source = "extracted layout" if flat else "schematic"
        (folder / "core_state.sp").write_text(core_state(flat, row_cells=True))
        (folder / "core_state_line.sp").write_text(core_state(flat, row_cells=False))
        (folder / "macro_stimulus.sp").write_text(stimulus("model", ACCESSES, edge(len(ACCESSES))))
        (folder / "macro_state.sp").write_text(macro_state(flat))

        blocks = {}
        for name in BLOCK_DECKS:
            text = ngspice(write_deck(name, folder, header, netlist), minutes=10)
            blocks[name] = figures(text, NAMES[name], name)
        values = parameters(blocks)
        for name, value in values.items():
            print(f"{name} = {value:.5g} ({parameter_source(name, source)})")

        model = run_model(folder, values)
        ngspice(write_deck("macro_read", folder, header, netlist), minutes=20)
        transistor_ns = transistor_access(read_wrdata(folder / "macro_read.txt"), vdd)
    except (BenchError, WaveError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"model.py: {error}")

    core = f"sram_core from its {source}, the rest schematic"
    print(f"split_block_mv = {blocks['read_path']['split_one_mv']:.2f} (read path block, {core})")
    print(f"split_model_mv = {model['split_mv']:.2f} (model)")
    print(f"order_violations = {model['model_order_violations']:.0f} (model)")
    print(f"access_ns = {model['access_ns']:.4f} (model, parameters from block runs with {core})")
    print(f"transistor_access_ns = {transistor_ns:.4f} (whole macro, {core})")
    signed = error_pct(model["access_ns"], transistor_ns)
    print(f"model_minus_transistor_pct = {signed:.3f} (model against the whole macro, {core})")
    print(f"error_pct = {abs(signed):.3f} (magnitude of the above)")


if __name__ == "__main__":
    main()
