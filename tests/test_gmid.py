"""Threshold and sweep reading of the gm/ID table generator."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tables"))

import gmid  # noqa: E402


def test_threshold_of_an_exponential():
    vgs = np.arange(0, 1.2001, 0.005)
    current = 1e-4 * np.exp(vgs / 0.08)                 # uA per um
    length = 0.25
    expected = 0.08 * math.log(gmid.VTH_CURRENT_UA * gmid.WIDTH_UM / length / 1e-4)
    assert gmid.threshold(vgs, current, length) == pytest.approx(expected, abs=1e-3)
    # a longer device needs less current per um, so its threshold is lower here
    assert gmid.threshold(vgs, current, 1.0) < gmid.threshold(vgs, current, 0.13)


def test_threshold_needs_a_crossing():
    vgs = np.arange(0, 1.2001, 0.005)
    with pytest.raises(ValueError):
        gmid.threshold(vgs, np.full_like(vgs, 1e-6), 0.13)
    with pytest.raises(ValueError):
        gmid.threshold(vgs, np.full_like(vgs, 1e3), 0.13)


def test_sweep_with_missing_columns_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep i(vdn0)\n0 1e-9\n0.005 2e-9\n")
    with pytest.raises(ValueError):
        gmid.read_sweep(path)
