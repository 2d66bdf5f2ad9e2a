#!/usr/bin/env python3
"""March C- test of the real-number model in Icarus, with the typical parameters of the model bench."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from model import BenchError, simulate_model  # noqa: E402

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
    arguments = PARAMETERS.read_text().split()
    try:
        out, _ = simulate_model("benches/model/march.sv", folder, "march", arguments, seconds=300, control=control)
    except BenchError as error:
        raise MarchError(str(error)) from None
    return counts(out)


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
