#!/usr/bin/env python3
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

from chart import COLOURS, ChartError, Figure  # noqa: E402
from plot_access import limit  # noqa: E402
from run_data import RunError, bench_runs, low_3sigma, mean_sigma, printed  # noqa: E402

NAMES = ("split_one_mv", "split_zero_mv", "offset_mv", "margin_mv", "margin_zero_mv")
BIN_MV = 4.0


def sense_samples(run):
    """{corner: {figure: [value per sample]}} from the printed figures of every sense run with mismatch."""
    table = {}
    for corner, runs in bench_runs(run, "sense").items():
        drawn = [folder for sample, folder in runs if sample is not None]
        if len(drawn) < 2:
            raise RunError(f"{run}: the sense bench has {len(drawn)} mismatch sample(s) at {corner}")
        rows = [printed(folder / "run.log", NAMES) for folder in drawn]
        table[corner] = {name: [row[name] for row in rows] for name in NAMES}
    return table


def margins(samples):
    """Mean minus 3 sigma of the stored-1 and stored-0 margins at one corner, in mV."""
    return low_3sigma(samples["margin_mv"]), low_3sigma(samples["margin_zero_mv"])


def worst_corner(table):
    """Corner with the smallest 3-sigma margin of either stored value."""
    return min(table, key=lambda corner: min(margins(table[corner])))


def histogram(values, width):
    low = math.floor(min(values) / width) * width
    count = int(math.floor((max(values) - low) / width)) + 1
    heights = [0] * count
    for value in values:
        heights[min(int((value - low) // width), count - 1)] += 1
    return [low + (index + 0.5) * width for index in range(count)], heights


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_sense.py RUN PNG")
    run, target = argv[1:]
    try:
        table = sense_samples(run)
        worst = worst_corner(table)
        statistics = {corner: mean_sigma(samples["offset_mv"]) for corner, samples in table.items()}
    except RunError as error:
        sys.exit(f"plot_sense.py: {error}")

    figure = Figure(900, 420)
    left = figure.axes(70, 40, 420, 300)
    for index, (corner, samples) in enumerate(table.items()):
        count = len(samples["split_one_mv"])
        spread = [0.12 * (number / max(count - 1, 1) - 0.5) for number in range(count)]
        first = index == 0
        left.points([index - 0.15 + step for step in spread], samples["split_one_mv"], COLOURS[0],
                    "split at sae, stored 1" if first else None, 2)
        left.points([index + 0.15 + step for step in spread], samples["split_zero_mv"], COLOURS[1],
                    "split at sae, stored 0" if first else None, 2)
        one, zero = margins(samples)
        left.line([index - 0.3, index], [one, one], COLOURS[0], "split minus offset, 3 sigma, 1" if first else None, 2.5)
        left.line([index, index + 0.3], [zero, zero], COLOURS[1], "split minus offset, 3 sigma, 0" if first else None, 2.5)
    left.hline(limit("sense_margin", "min"), "#000000", f"specification, at least {limit('sense_margin', 'min'):g} mV")
    left.x_range = (-0.6, len(table) - 0.4)
    left.y_range = (0, 620)
    left.x_ticks = [(index, corner) for index, corner in enumerate(table)]
    left.x_title = "corner"
    left.y_title = "data-line split (mV)"
    left.title = f"split at sense enable, {len(table[worst]['split_one_mv'])} samples a corner"
    left.legend_place = "upper left"

    right = figure.axes(570, 40, 300, 300)
    centres, heights = histogram(table[worst]["offset_mv"], BIN_MV)
    for centre, height in zip(centres, heights):
        right.bar(centre, 0, height, BIN_MV, COLOURS[4])
    mean, sigma = statistics[worst]
    for edge in (mean - 3 * sigma, mean + 3 * sigma):
        right.vline(edge, "#000000")
    right.x_range = (min(mean - 4.5 * sigma, min(centres) - BIN_MV), max(mean + 4 * sigma, max(centres) + BIN_MV))
    right.y_range = (0, max(heights) * 1.9)
    right.y_ticks = [(count, str(count)) for count in range(0, int(max(heights) * 1.9) + 1, 2)]
    right.x_title = "sense-amplifier offset (mV)"
    right.y_title = "samples"
    right.title = f"offset at {worst}, mean plus and minus 3 sigma dashed"
    for row, (corner, (corner_mean, corner_sigma)) in enumerate(statistics.items()):
        right.text(mean - 2.8 * sigma,
                   max(heights) * (1.8 - 0.13 * row), f"{corner}: mean {corner_mean:.1f}, sigma {corner_sigma:.1f} mV", size=10)
    figure.note(70, 405, "Sense bench on the address-30 read path with the extracted sram_core. "
                "The offset is that of sram_core's own sense amplifier.", size=11)
    try:
        figure.save(target)
    except ChartError as error:
        sys.exit(f"plot_sense.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
