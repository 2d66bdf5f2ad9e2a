#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

from chart import COLOURS, ChartError, Figure  # noqa: E402
from macro import SAE_LEVEL_V, clock_edge, first_cross, need, sae_level, split_at_sae  # noqa: E402
from run_data import RunError, supply  # noqa: E402
from sequences import PERIOD, SEQUENCES  # noqa: E402
from waves import WaveError, read_wrdata, signal  # noqa: E402

LOGIC = (("clk", "clk"), ("wl_en", "wl_en"), ("wl15", "wl15"), ("sae", "sae"), ("dout0", "dout0"))
BEFORE, AFTER = 0.3e-9, 3.2e-9


def first_read(address=30):
    """Cycle and data of the first read of an address in the read bench."""
    for cycle, access in enumerate(SEQUENCES["read"]()):
        if access.kind == "read" and access.address == address:
            return cycle, access.data
    raise WaveError(f"the read bench never reads address {address}")


def read_marks(waves, vdd):
    """Clock edge, sae at the tail's level and dout0 crossings (s), and the data-line split there (mV), of that read."""
    cycle, data = first_read()
    clock = clock_edge(waves, cycle, vdd)
    end = clock + PERIOD
    sense = sae_level(waves, cycle)
    out = need(first_cross(waves, "dout0", vdd, bool(data & 1), clock, end), f"dout0 moving to {data & 1} in cycle {cycle}")
    return {"cycle": cycle, "data": data, "clock": clock, "sae": sense, "dout": out,
            "split_mv": split_at_sae(waves, sense)}


def window(wave, start, stop, scale=1.0):
    times, values = wave
    kept = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    return [time for time, _ in kept], [value * scale for _, value in kept]


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: plot_read.py RUN CORNER PNG")
    run, corner, target = argv[1:]
    folder = Path(run) / "spec" / "read" / corner
    try:
        vdd = supply(folder)
        waves = read_wrdata(folder / "read.txt")
        marks = read_marks(waves, vdd)
    except (RunError, WaveError) as error:
        sys.exit(f"plot_read.py: {error}")

    clock = marks["clock"]
    start, stop = clock - BEFORE, clock + AFTER

    def to_ns(times):
        return [(time - clock) * 1e9 for time in times]

    figure = Figure(720, 520)
    top = figure.axes(70, 40, 620, 240)
    bottom = figure.axes(70, 330, 620, 130)
    try:
        for (name, words), colour in zip(LOGIC, COLOURS):
            times, values = window(signal(waves, name), start, stop)
            top.line(to_ns(times), values, colour, words)
        for name, colour in (("dl0", COLOURS[5]), ("dl_n0", COLOURS[6])):
            times, values = window(signal(waves, name), start, stop)
            bottom.line(to_ns(times), values, colour, name)
    except WaveError as error:
        sys.exit(f"plot_read.py: {error}")

    access = (marks["dout"] - clock) * 1e9
    sense = (marks["sae"] - clock) * 1e9
    for panel in (top, bottom):
        panel.x_range = (-BEFORE * 1e9, AFTER * 1e9)
        panel.vline(access, "#555555")
        panel.vline(sense, "#999999")
    top.y_range = (-0.05, vdd * 1.2)
    top.text(access + 0.04, vdd * 1.11, f"access {access:.2f} ns", anchor="start")
    top.y_title = "voltage (V)"
    top.title = (f"read of address 30 holding 0x{marks['data']:02X}, {corner}, {vdd:g} V, "
                 "macro with extracted sram_core")
    top.legend_place = "lower right"
    bottom.y_title = "data lines (V)"
    bottom.x_title = "time after the rising clock edge (ns)"
    bottom.text(sense - 0.04, vdd * 0.4, f"split at sae {SAE_LEVEL_V:g} V {marks['split_mv']:.0f} mV", anchor="end")
    bottom.legend_place = "lower right"
    try:
        figure.save(target)
    except ChartError as error:
        sys.exit(f"plot_read.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
