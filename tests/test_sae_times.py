"""The step windows' table of sae times, from signoff sim's printed read figures."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sae_times  # noqa: E402
import sequences  # noqa: E402

CORNERS = {"tt": (0.95, 1.02), "ss_cold": (1.41, 1.62), "ff_hot": (0.72, 0.78), "sf_cold": (1.20, 1.33),
           "fs_hot": (1.10, 1.25)}


def printed(corners):
    return "\n".join(f"read {corner}: access_ns=1.3, sae_earliest_ns={early}, sae_latest_ns={late}, bits_correct=40\n"
                     f"row read_access, met on the schematic: 1.3 ns (at most 5) at {corner}"
                     for corner, (early, late) in corners.items())


def test_table_round_trip(tmp_path):
    out = tmp_path / "sae_times.csv"
    log = tmp_path / "read.log"
    log.write_text(printed(CORNERS))
    assert sae_times.main([str(log), "--source", "made-up runs", "--out", str(out)]) == 0
    assert sequences.read_sae_times(out) == CORNERS
    assert "made-up runs" in out.read_text().splitlines()[0]


def test_table_from_one_log_a_corner(tmp_path):
    logs = []
    for corner in reversed(list(CORNERS)):
        logs.append(tmp_path / f"{corner}.log")
        logs[-1].write_text(printed({corner: CORNERS[corner]}))
    out = tmp_path / "sae_times.csv"
    assert sae_times.main([*map(str, logs), "--source", "x", "--out", str(out)]) == 0
    rows = out.read_text().splitlines()[2:]
    assert [row.split(",")[0] for row in rows] == list(sequences.SAE_CORNERS)


def test_a_missing_corner_fails():
    with pytest.raises(ValueError, match="fs_hot"):
        sae_times.table([printed({k: v for k, v in CORNERS.items() if k != "fs_hot"})], "x")


def test_figures_without_sae_times_fail():
    text = printed(CORNERS).replace("sae_latest_ns", "sae_last_ns", 1)
    with pytest.raises(ValueError, match="no sae times"):
        sae_times.table([text], "x")


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError, match="cannot read"):
        sae_times.table([printed(CORNERS).replace("sae_earliest_ns=0.95", "sae_earliest_ns=0.9.5")], "x")


def test_a_missing_log_fails(tmp_path):
    assert sae_times.main([str(tmp_path / "none.log"), "--source", "x", "--out", str(tmp_path / "t.csv")]) == 1
