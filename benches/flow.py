#!/usr/bin/env python3

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sram_ctrl.sv"
RESULTS = Path("results/ihp-sg13g2/sram_ctrl/base")
LOGS = Path("logs/ihp-sg13g2/sram_ctrl/base")
CORNERS = ("slow", "fast")
NO_PATH = 1e6           # OpenSTA reports a slack of 1e30 where nothing is constrained

ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK = re.compile(r"^(setup|hold) slack (\S+)$", re.M)
KEEP = re.compile(r"\(\*\s*keep\s*\*\)\s*(\w+)\s+(\w+)")
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\(", re.M)
CELL = re.compile(r"(?s)\b(sg13g2_\w+)\s+(\\?\S+)\s*\((.*?)\);")
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)")
DELAY_GATES = ("word_delay", "late_delay_1")
CLOCK_ROOT = "clk"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    return path.read_text(errors="replace")


def route_violations(text):
    """Violations left by the detailed router: the count of its last iteration, once routing completed."""
    done = ROUTE_DONE.search(text)
    if done is None:
        raise ValueError("the detailed router never completed")
    counts = ROUTE_COUNT.findall(text, 0, done.start())
    if not counts:
        raise ValueError("the detailed router printed no violation count")
    return int(counts[-1])


def worst_slack(text):
    """Worse of the setup and hold slack printed by flow/timing.tcl, in ns."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise ValueError(f"{kind} slack is printed twice")
        try:
            slack = float(value)
        except ValueError:
            raise ValueError(f"{kind} slack {value!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATH:
            raise ValueError(f"{kind} slack {value} means that no path was timed")
        found[kind] = slack
    missing = {"setup", "hold"} - found.keys()
    if missing:
        raise ValueError(f"no {' or '.join(sorted(missing))} slack in the report")
    return min(found.values())


def missing_kept_cells(rtl_text, netlist_text):
    """(instance, master) pairs marked (* keep *) in the RTL that the netlist lacks or has as another cell."""
    kept = KEEP.findall(rtl_text)
    if not kept:
        raise ValueError("the RTL marks no instance (* keep *)")
    placed = {name: master for master, name in INSTANCE.findall(netlist_text)}
    return [(name, master) for master, name in kept if placed.get(name) != master]


def clock_faults(netlist_text):
    """Ways in which the routed clock differs from one tree on clk whose leaves feed the delay gates and registers."""
    cells = {name.lstrip("\\"): (master, dict(PIN.findall(pins))) for master, name, pins in CELL.findall(netlist_text)}
    drivers = {pins[pin]: name for name, (_, pins) in cells.items() for pin in ("X", "Y") if pins.get(pin)}
    clocked = {pins.get("CLK") for master, pins in cells.values() if master.startswith("sg13g2_dfrbp")}
    buffers = [name for name in cells if name.startswith("clkbuf_")]
    faults = []
    if not buffers:
        faults.append("the netlist has no clock buffer")
    for name in buffers:
        seen, net = set(), cells[name][1].get("A")
        while net in drivers and drivers[net].startswith("clkbuf_") and net not in seen:
            seen.add(net)
            net = cells[drivers[net]][1].get("A")
        if net != CLOCK_ROOT:
            faults.append(f"clock buffer {name} is rooted at {net}, not {CLOCK_ROOT}")
    for gate in DELAY_GATES:
        if gate not in cells:
            faults.append(f"delay gate {gate} is missing")
            continue
        net = cells[gate][1].get("A")
        if not drivers.get(net, "").startswith("clkbuf_") or net not in clocked:
            faults.append(f"delay gate {gate} takes {net}, which is no leaf of the registers' clock tree")
    return faults


def figures(run):
    """{figure: value} for what could be read, and a list of what could not."""
    run = Path(run)
    values, errors = {}, []

    try:
        values["route_violations"] = route_violations(read(run / LOGS / "5_2_route.log"))
    except ValueError as error:
        errors.append(f"route_violations: {error}")

    for corner in CORNERS:
        try:
            values[f"slack_{corner}_ns"] = worst_slack(read(run / f"timing_{corner}.log"))
        except ValueError as error:
            errors.append(f"slack_{corner}_ns: {error}")

    try:
        netlist = read(run / RESULTS / "6_final.v")
        lost = missing_kept_cells(read(RTL), netlist)
        if lost:
            errors.append("kept cells missing from the final netlist: "
                          + ", ".join(f"{name} ({master})" for name, master in lost))
        errors += clock_faults(netlist)
    except ValueError as error:
        errors.append(f"kept cells: {error}")
    return values, errors


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: flow.py RUN_FOLDER")
    values, errors = figures(argv[1])
    for error in errors:
        print(f"flow.py: {error}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value}" if name == "route_violations" else f"{name} = {value:.4f}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
