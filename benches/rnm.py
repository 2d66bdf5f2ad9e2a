#!/usr/bin/env python3

import os
import sys
from pathlib import Path

import numpy as np

CURVES = "rnm_curves.txt"


def read_curves(path):
    """Return (sweep, qb with q forced, q with qb forced) in volts."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable ({error})") from None
    if rows.shape[1] != 3 or rows.shape[0] < 10:
        raise ValueError(f"{path}: expected 3 columns and at least 10 rows, found {rows.shape}")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: holds a value that is not a number")
    sweep = rows[:, 0]
    if np.any(np.diff(sweep) <= 0):
        raise ValueError(f"{path}: the sweep does not rise steadily")
    return sweep, rows[:, 1], rows[:, 2]


def squares(sweep, qb_of_q, q_of_qb):
    """Largest square in each lobe of the butterfly as (side, q at its left, qb at its bottom), in volts,
    lobe with q low first.

    The square's diagonal lies on a line qb = q + w. Both curves cross every such line once, so the side is
    the distance in q between the crossings, taken at every w where either curve has a sample.
    """
    w_forced_q = qb_of_q - sweep                 # falls with the sweep
    w_forced_qb = sweep - q_of_qb                # rises with the sweep
    if np.any(np.diff(w_forced_q) >= 0) or np.any(np.diff(w_forced_qb) <= 0):
        raise ValueError("a transfer curve rises, so the butterfly is not made of two inverters")
    low = max(w_forced_q.min(), w_forced_qb.min())
    high = min(w_forced_q.max(), w_forced_qb.max())
    grid = np.unique(np.concatenate([w_forced_q, w_forced_qb]))
    grid = grid[(grid >= low) & (grid <= high)]
    q_on_first = np.interp(grid, w_forced_q[::-1], sweep[::-1])
    q_on_second = np.interp(grid, w_forced_qb, q_of_qb)
    side = q_on_first - q_on_second
    low, high = int(np.argmax(side)), int(np.argmax(-side))
    return ((float(side[low]), float(q_on_second[low]), float(q_on_second[low] + grid[low])),
            (float(-side[high]), float(q_on_first[high]), float(q_on_first[high] + grid[high])))


def lobes(sweep, qb_of_q, q_of_qb):
    """Side of the largest square in each lobe, in volts, as (lobe with q low, lobe with q high)."""
    first, second = squares(sweep, qb_of_q, q_of_qb)
    return first[0], second[0]


def main(argv):
    if len(argv) > 2:
        sys.exit("usage: rnm.py [CURVES]")
    if len(argv) == 2:
        path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"], CURVES)
    else:
        path = Path(CURVES)
    try:
        q_low, q_high = lobes(*read_curves(path))
    except ValueError as error:
        print(f"rnm.py: {error}", file=sys.stderr)
        return 1
    margin = min(q_low, q_high)
    print(f"rnm_q_low_mv = {q_low * 1e3:.3f}")
    print(f"rnm_q_high_mv = {q_high * 1e3:.3f}")
    print(f"rnm_mv = {margin * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
