"""Waveforms written by ngspice's wrdata, and the crossings that the benches measure on them."""

import math
from pathlib import Path


class WaveError(Exception):
    """A waveform file or signal that can't give the figure asked for."""


def read_wrdata(path):
    """{name: (times, values)} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise WaveError(f"{path} has no header line starting with 'time'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise WaveError(f"{path}, line {number}: {len(words)} columns, header names {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}, line {number}: not a number in {line.strip()[:60]!r}") from None
        if not all(map(math.isfinite, row)):
            raise WaveError(f"{path}, line {number}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveError(f"{path} holds fewer than two time points")
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise WaveError(f"{path}: time runs backwards")
    return {plain(name): (times, [row[column] for row in rows]) for column, name in enumerate(names) if column}


def plain(name):
    """v(wl15) and wl15 are both called wl15."""
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def signal(waves, name):
    try:
        return waves[plain(name)]
    except KeyError:
        raise WaveError(f"no signal {name} among {', '.join(sorted(waves))[:200]}") from None


def crossing(wave, level, rising, after=0.0, before=math.inf):
    """First time in (after, before) that the wave crosses level in the given direction, or None."""
    times, values = wave
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        if times[index - 1] >= before:
            return None
        low, high = values[index - 1], values[index]
        if (low < level <= high) if rising else (low > level >= high):
            time = times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1])
            if after < time < before:
                return time
    return None


def value_at(wave, time):
    times, values = wave
    if not times[0] <= time <= times[-1]:
        raise WaveError(f"time {time:.4g} s lies outside the run ({times[0]:.4g} to {times[-1]:.4g} s)")
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            share = (time - times[index - 1]) / span if span else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
