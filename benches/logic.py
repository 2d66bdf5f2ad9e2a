#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import march  # noqa: E402

RTL = [ROOT / "rtl" / "sram_ctrl.sv"]
MINUTES = 5

# BENCHES
# Each prints one figure under its own name, in a line "name = integer".
BENCHES = [
    ("reset_unknowns", ROOT / "benches" / "logic" / "reset_tb.sv", "reset_tb"),
]


class LogicError(Exception):
    pass


def kit_models():
    if "PDK_ROOT" not in os.environ:
        raise LogicError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise LogicError(f"{model}: no such file")
    return models


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran longer than {MINUTES} minutes") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} failed (exit {result.returncode}), see {log}")
    return result.stdout


def simulate(sources, top, work):
    """Compile the bench (first of sources) with the kit's cell models, run it and return what it printed."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"{source}: no such file")
    program = work / f"{top}.vvp"
    run(["iverilog", "-g2012", "-o", str(program), "-s", top, *map(str, sources), *map(str, kit_models())],
        work / f"{top}_compile.log")
    return run(["vvp", "-n", str(program)], work / f"{top}.log")


def read_figure(output, name):
    values = re.findall(rf"^{re.escape(name)} = (\S+)$", output, re.M)
    if len(values) != 1:
        raise LogicError(f"the bench printed {name} {len(values)} times, not once")
    if not values[0].isdigit():
        raise LogicError(f"{name} = {values[0]} is not a count")
    return int(values[0])


def main(argv):
    if len(argv) > 1:
        sys.exit("usage: logic.py")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    status = 0
    for name, bench, top in BENCHES:
        try:
            value = read_figure(simulate([bench, *RTL], top, work), name)
        except LogicError as error:
            print(f"logic.py: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {value}")

    # March C- around the model, whose failures count wrong reads, moved outputs and order-of-events violations
    try:
        found = march.run(work / "march")
    except (march.MarchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic.py: failures: {error}", file=sys.stderr)
        return 1
    print(f"failures = {found['failures']}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
