#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

from chart import COLOURS, ChartError, Figure  # noqa: E402
from plot_access import limit  # noqa: E402
from rnm import CURVES, read_curves, squares  # noqa: E402
from run_data import RunError, bench_runs, low_3sigma, printed, supply  # noqa: E402


def rnm_samples(run):
    """{corner: [(rnm_mv, folder)]} of the rnm runs with mismatch."""
    table = {}
    for corner, runs in bench_runs(run, "rnm").items():
        drawn = [(printed(folder / "post.log", ["rnm_mv"])["rnm_mv"], folder) for sample, folder in runs if sample]
        if len(drawn) < 2:
            raise RunError(f"{run}: the rnm bench has {len(drawn)} mismatch sample(s) at {corner}")
        table[corner] = drawn
    return table


def worst(table):
    """The corner with the smallest mean minus 3 sigma, its figure, and its sample with the smallest margin."""
    corner = min(table, key=lambda name: low_3sigma([value for value, _ in table[name]]))
    figure = low_3sigma([value for value, _ in table[corner]])
    return corner, figure, min(table[corner], key=lambda item: item[0])


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_butterfly.py RUN PNG")
    run, target = argv[1:]
    try:
        table = rnm_samples(run)
        corner, figure_mv, (sample_mv, sample_folder) = worst(table)
        vdd = supply(sample_folder)
        curves = {folder: read_curves(folder / CURVES) for _, folder in table[corner]}
        boxes = squares(*curves[sample_folder])
    except (RunError, ValueError) as error:
        sys.exit(f"plot_butterfly.py: {error}")

    figure = Figure(560, 560)
    axes = figure.axes(70, 40, 440, 440)
    others = [folder for folder in curves if folder != sample_folder]
    for folder in others:
        sweep, qb_of_q, q_of_qb = curves[folder]
        axes.line(sweep, qb_of_q, "#c8c8c8", f"other samples at {corner}" if folder == others[0] else None, 1)
        axes.line(q_of_qb, sweep, "#c8c8c8", None, 1)
    sweep, qb_of_q, q_of_qb = curves[sample_folder]
    axes.line(sweep, qb_of_q, COLOURS[0], "qb with q forced")
    axes.line(q_of_qb, sweep, COLOURS[1], "q with qb forced")
    for side, left, bottom in boxes:
        axes.rectangle(left, left + side, bottom, bottom + side, "#000000")
        axes.text(left + side / 2, bottom + side / 2, f"{side * 1e3:.0f} mV", anchor="middle", size=10)
    axes.x_range = axes.y_range = (0, vdd)
    axes.x_title = "q (V)"
    axes.y_title = "qb (V)"
    axes.title = f"read butterfly at {corner}, {vdd:g} V, weakest of {len(curves)} samples ({sample_mv:.0f} mV)"
    figure.note(70, 525, "Bitcell schematic, wordline high, bitlines at vdd.", size=11)
    figure.note(70, 542, f"Mean minus 3 sigma at {corner}: {figure_mv:.1f} mV, "
                f"specification at least {limit('read_noise_margin', 'min'):g} mV.", size=11)
    try:
        figure.save(target)
    except ChartError as error:
        sys.exit(f"plot_butterfly.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
