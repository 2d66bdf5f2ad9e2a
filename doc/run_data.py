import math
import re
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)(?:_sample_(?P<sample>\d+))?$")
FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_][A-Za-z0-9_]*)\s*=\s*(?P<value>\S+)")
TITLE = re.compile(r"^\*\s*run at (?P<process>\w+), (?P<vdd>[0-9.]+) V, (?P<temp>-?[0-9.]+) C", re.IGNORECASE)


class RunError(Exception):
    pass


def corner_order(corner):
    return (CORNERS.index(corner), "") if corner in CORNERS else (len(CORNERS), corner)


def bench_runs(run, bench):
    """{corner: [(sample or None, folder)]} of one bench, corners in the usual order and samples by number."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise RunError(f"{folder}: no such folder, so the run has no {bench} bench")
    runs = {}
    for child in folder.iterdir():
        found = FOLDER.match(child.name)
        if child.is_dir() and found:
            sample = int(found["sample"]) if found["sample"] else None
            runs.setdefault(found["corner"], []).append((sample, child))
    if not runs:
        raise RunError(f"{folder} holds no corner folder")
    return {corner: sorted(runs[corner], key=lambda item: item[0] or 0) for corner in sorted(runs, key=corner_order)}


def printed(path, names):
    """The last value printed as 'name = value' for each name, as floats."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        found = FIGURE.match(line)
        if found and found["name"] in names:
            values[found["name"]] = found["value"]
    figures = {}
    for name in names:
        if name not in values:
            raise RunError(f"{path}: prints no {name}")
        try:
            figures[name] = float(values[name])
        except ValueError:
            raise RunError(f"{path}: {name} = {values[name]!r} is not a number") from None
        if not math.isfinite(figures[name]):
            raise RunError(f"{path}: {name} is not finite")
    return figures


def supply(folder):
    """Supply voltage of a run, from the title line of its deck."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise RunError(f"{deck}: no such file")
    found = TITLE.match(deck.read_text(errors="replace").split("\n", 1)[0])
    if not found:
        raise RunError(f"{deck}: the title line does not say '* run at PROCESS, VDD V, TEMP C'")
    return float(found["vdd"])


def mean_sigma(values):
    """Mean and sample standard deviation (n - 1), as the sign-off's 3-sigma rows take them."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise RunError(f"{len(values)} sample(s) give no standard deviation")
    if not all(map(math.isfinite, values)):
        raise RunError("a sample is not finite")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def low_3sigma(values):
    mean, sigma = mean_sigma(values)
    return mean - 3 * sigma
