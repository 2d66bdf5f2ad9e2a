#!/usr/bin/env python3
"""Plot a read of address 30 from the read bench's waveforms: python3 doc/plot_read.py WAVES PNG."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from sequences import edge  # noqa: E402
from waves import read_wrdata, signal  # noqa: E402

CYCLE = 2  # first read of address 30, holding 0xA5


def main(source, target):
    waves = read_wrdata(source)
    start, stop = edge(CYCLE) - 0.2e-9, edge(CYCLE) + 2.5e-9
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for name, label in (("clk", "clk"), ("wl_en", "wl_en"), ("wl15", "wordline 15"), ("sae", "sae"), ("dout0", "dout0")):
        times, values = signal(waves, name)
        kept = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
        axes[0].plot([(time - edge(CYCLE)) * 1e9 for time, _ in kept], [value for _, value in kept], label=label)
    for name in ("dl0", "dl_n0"):
        times, values = signal(waves, name)
        kept = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
        axes[1].plot([(time - edge(CYCLE)) * 1e9 for time, _ in kept], [value for _, value in kept], label=name)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, ncol=5, loc="upper right")
    axes[1].set_ylabel("data lines, V")
    axes[1].set_xlabel("time after the clock edge, ns")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
