#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

from plot_sense import margins, sense_samples  # noqa: E402
from run_data import CORNERS, RunError, bench_runs, low_3sigma, printed  # noqa: E402

NOT_RUN = "not run"


def nominal(run, bench, log, names):
    """{corner: figures} of the runs without mismatch."""
    return {corner: printed(folder / log, names) for corner, runs in bench_runs(run, bench).items()
            for sample, folder in runs if sample is None}


def over_draws(run, bench, log, name, pick):
    """{corner: pick (min or max) of a figure over the mismatch draws}."""
    table = {}
    for corner, runs in bench_runs(run, bench).items():
        values = [printed(folder / log, [name])[name] for sample, folder in runs if sample is not None]
        if values:
            table[corner] = pick(values)
    return table


def rows(run):
    read = nominal(run, "read", "post.log", ["access_ns", "split_a30_one_mv", "split_a30_zero_mv"])
    write = nominal(run, "write", "post.log", ["write_ns"])
    energy = nominal(run, "energy", "run.log", ["read_pj", "write_pj"])
    standby = nominal(run, "standby", "post.log", ["leakage_ua"])
    bits = over_draws(run, "checkerboard", "post.log", "bits_correct", min)
    slowest = over_draws(run, "checkerboard", "post.log", "slowest_access_ns", max)
    unwritten = over_draws(run, "write_mismatch", "post.log", "cells_not_written", max)
    slowest_write = over_draws(run, "write_mismatch", "post.log", "slowest_write_ns", max)
    rnm = {corner: low_3sigma([printed(folder / "post.log", ["rnm_mv"])["rnm_mv"] for sample, folder in runs if sample])
           for corner, runs in bench_runs(run, "rnm").items()}
    sense = {corner: margins(samples) for corner, samples in sense_samples(run).items()}

    def cell(table, corner, form, pick=lambda value: value):
        return form.format(pick(table[corner])) if corner in table else NOT_RUN

    return [
        ("read access, clk to dout (ns)", [cell(read, c, "{:.2f}", lambda f: f["access_ns"]) for c in CORNERS]),
        ("split at sae, address 30, stored 1 / 0 (mV)",
         [cell(read, c, "{}", lambda f: f"{f['split_a30_one_mv']:.0f} / {f['split_a30_zero_mv']:.0f}") for c in CORNERS]),
        ("write, wordline to cell flip (ns)", [cell(write, c, "{:.2f}", lambda f: f["write_ns"]) for c in CORNERS]),
        ("read noise margin, mean minus 3 sigma (mV)", [cell(rnm, c, "{:.1f}") for c in CORNERS]),
        ("split minus offset, 3 sigma, stored 1 / 0 (mV)",
         [cell(sense, c, "{}", lambda pair: f"{pair[0]:.1f} / {pair[1]:.1f}") for c in CORNERS]),
        ("read energy per access (pJ)", [cell(energy, c, "{:.2f}", lambda f: f["read_pj"]) for c in CORNERS]),
        ("write energy per access (pJ)", [cell(energy, c, "{:.2f}", lambda f: f["write_pj"]) for c in CORNERS]),
        ("standby current (uA)", [cell(standby, c, "{:.2f}", lambda f: f["leakage_ua"]) for c in CORNERS]),
        ("checkerboard bits correct, least of 2 draws", [cell(bits, c, "{:.0f}") for c in CORNERS]),
        ("checkerboard slowest access, 2 draws (ns)", [cell(slowest, c, "{:.2f}") for c in CORNERS]),
        ("cells not written, drawn core in every slice, most in a draw",
         [cell(unwritten, c, "{:.0f}") for c in CORNERS]),
        ("slowest write, drawn core in every slice, over the draws (ns)",
         [cell(slowest_write, c, "{:.2f}") for c in CORNERS]),
    ]


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: corner_table.py RUN")
    try:
        table = rows(argv[1])
    except RunError as error:
        sys.exit(f"corner_table.py: {error}")
    print("| figure | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for name, cells in table:
        print(f"| {name} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv)
