#!/usr/bin/env python3
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

from chart import COLOURS, ChartError, Figure  # noqa: E402
from run_data import RunError, bench_runs, printed  # noqa: E402

STAGES = (("clk_to_wl_en_ns", "clk to wl_en"), ("wl_en_to_wordline_ns", "wl_en to wordline"),
          ("wordline_to_sae_ns", "wordline to sae"), ("sae_to_dout_ns", "sae to dout"))
LIMITS = ROOT / "signoff" / "sram.limits.toml"


def limit(name, key="max"):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row[key] for row in rows if row["name"] == name)


def access_table(run):
    """{corner: figures} of the read bench: the access time and the stages of the address-30 read."""
    names = ["access_ns"] + [name for name, _ in STAGES]
    table = {}
    for corner, runs in bench_runs(run, "read").items():
        for sample, folder in runs:
            if sample is None:
                table[corner] = printed(folder / "post.log", names)
    if not table:
        raise RunError(f"{run}: the read bench has no run without mismatch")
    return table


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_access.py RUN PNG")
    run, target = argv[1:]
    try:
        table = access_table(run)
    except RunError as error:
        sys.exit(f"plot_access.py: {error}")

    figure = Figure(760, 400)
    axes = figure.axes(70, 40, 450, 290)
    for index, (corner, figures) in enumerate(table.items()):
        bottom = 0.0
        for (name, words), colour in zip(STAGES, COLOURS):
            axes.bar(index, bottom, figures[name], 0.55, colour, words if index == 0 else None)
            bottom += figures[name]
        axes.text(index, figures["access_ns"] + 0.12, f"{figures['access_ns']:.2f}", anchor="middle")
    axes.points(range(len(table)), [figures["access_ns"] for figures in table.values()], "#000000",
                "slowest read (access_ns)")
    axes.hline(limit("read_access"), "#d62728", f"specification, at most {limit('read_access'):g} ns")
    axes.hline(limit("read_access_stretch"), "#7f7f7f", f"stretch at tt, at most {limit('read_access_stretch'):g} ns")
    axes.x_range = (-0.6, len(table) - 0.4)
    axes.y_range = (0, limit("read_access") * 1.15)
    axes.x_ticks = [(index, corner) for index, corner in enumerate(table)]
    axes.x_title = "corner"
    axes.y_title = "read access, clk to dout (ns)"
    axes.title = "read access by stage, address 30 holding 0xA5"
    axes.legend_place = "outside"
    try:
        figure.save(target)
    except ChartError as error:
        sys.exit(f"plot_access.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
