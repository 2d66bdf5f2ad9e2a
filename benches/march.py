#!/usr/bin/env python3
"""March C- test of the real-number model in Icarus, with the typical parameters of the model bench."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/kit_cells_timed.sv", "rtl/sram_ctrl.sv", "rtl/sram32x8_core_model.sv", "rtl/sram32x8_model.sv",
           "benches/model/march.sv"]
PARAMETERS = ROOT / "benches" / "model" / "typical.args"
READS = 5 * 32 * 2     # five read elements over 32 words, two backgrounds
COUNTS = ("reads", "wrong_reads", "moved_outputs", "order_violations", "failures")


class MarchError(Exception):
    """Icarus failed, or the bench did not print what it must."""


def counts(text):
    """{name: count} for every line of COUNTS that the bench printed; a missing or garbled line fails."""
    found = {}
    for name in COUNTS:
        lines = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(lines) != 1:
            raise MarchError(f"'{name} = N' printed {len(lines)} times")
        if not re.fullmatch(r"\d+", lines[0].strip()):
            raise MarchError(f"{name} is not a count: {lines[0].strip()[:40]!r}")
        found[name] = int(lines[0])
    if found["reads"] != READS:
        raise MarchError(f"{found['reads']} reads where March C- makes {READS}")
    if found["failures"] != found["wrong_reads"] + found["moved_outputs"] + found["order_violations"]:
        raise MarchError("failures is not the sum of wrong reads, moved outputs and order violations")
    return found


def run(folder, control=ROOT / "rtl" / "sram_ctrl.sv"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(control) if source == "rtl/sram_ctrl.sv" else str(ROOT / source) for source in SOURCES]
    binary = folder / "march.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MarchError(f"iverilog: {(compiled.stdout + compiled.stderr).strip()[:300]}")
    arguments = PARAMETERS.read_text().split()
    done = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True, timeout=300)
    (folder / "march.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MarchError(f"vvp exit code {done.returncode}: {(done.stdout + done.stderr).strip()[:300]}")
    return counts(done.stdout)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "march"
    try:
        found = run(folder)
    except (MarchError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"march.py: {error}")
    for name in COUNTS[1:]:
        print(f"{name} = {found[name]}")


if __name__ == "__main__":
    main()
