#!/usr/bin/env python3
"""The read bench's sae times at each corner, from the output of signoff sim, as the table of the step windows."""

import argparse
import re
import sys
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
from sequences import SAE_CORNERS, SAE_TIMES  # noqa: E402

HEADER = "corner,earliest_ns,latest_ns"


def figures_of(text):
    """{corner: {name: value}} from the 'read CORNER: name=value, ...' lines of signoff sim."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"read (\w+): (.*)$", line.strip())
        if not match:
            continue
        pairs = {}
        for item in match.group(2).split(", "):
            name, _, value = item.partition("=")
            try:
                pairs[name] = float(value)
            except ValueError:
                raise ValueError(f"cannot read '{item}' in the read figures of {match.group(1)}") from None
        found[match.group(1)] = pairs
    return found


def table(texts, source):
    figures = {}
    for text in texts:
        figures |= figures_of(text)
    missing = [corner for corner in SAE_CORNERS if corner not in figures]
    if missing:
        raise ValueError(f"no read figures at {', '.join(missing)}")
    lines = [f"# sae 50% point after the clock edge over the reads of the read bench ({source}); "
             "written by benches/sae_times.py, do not edit", HEADER]
    for corner in SAE_CORNERS:
        values = figures[corner]
        if "sae_earliest_ns" not in values or "sae_latest_ns" not in values:
            raise ValueError(f"the read figures at {corner} have no sae times")
        lines.append(f"{corner},{values['sae_earliest_ns']:.3f},{values['sae_latest_ns']:.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="printed output of signoff sim ... read, one or more corners each")
    parser.add_argument("--source", required=True, help="the command and commit that made the runs")
    parser.add_argument("--out", default=str(SAE_TIMES))
    args = parser.parse_args(argv)
    try:
        text = table([Path(log).read_text() for log in args.logs], args.source)
    except (OSError, ValueError) as error:
        print(f"sae_times.py: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
