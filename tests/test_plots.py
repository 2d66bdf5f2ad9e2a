import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "doc"), str(ROOT / "benches")]

import corner_table  # noqa: E402
import plot_butterfly  # noqa: E402
import plot_read  # noqa: E402
import plot_sense  # noqa: E402
import run_data  # noqa: E402
from run_data import RunError  # noqa: E402
import sequences  # noqa: E402
from sequences import PERIOD, edge  # noqa: E402
from waves import WaveError, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2


# RUN FOLDERS

def bench_folder(run, bench, name, log="post.log", text="", title="* run at tt, 1.2 V, 25 C"):
    folder = run / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / log).write_text(text)
    (folder / "run.sp").write_text(title + "\n.end\n")
    return folder


def test_printed_takes_the_last_value_of_each_name():
    figures = run_data.printed(CASES / "plots_post.log", ["access_ns", "t_chain", "read_pj"])
    assert figures == {"access_ns": 2.02313, "t_chain": 3.983871e-10, "read_pj": 2.33546}


def test_printed_fails_on_a_missing_name_or_file():
    with pytest.raises(RunError, match="prints no split_ready_ns"):
        run_data.printed(CASES / "plots_post.log", ["access_ns", "split_ready_ns"])
    with pytest.raises(RunError, match="no such file"):
        run_data.printed(CASES / "absent.log", ["access_ns"])


def test_printed_fails_on_a_garbled_value():
    with pytest.raises(RunError, match="split_zero_mv .* is not a number"):
        run_data.printed(CASES / "plots_garbled.log", ["split_zero_mv"])
    with pytest.raises(RunError, match="margin_zero_mv is not finite"):
        run_data.printed(CASES / "plots_garbled.log", ["margin_zero_mv"])


def test_bench_runs_orders_corners_and_samples(tmp_path):
    for name in ("fs_hot", "tt_sample_10", "tt_sample_2", "ss_cold", "tt"):
        bench_folder(tmp_path, "read", name)
    runs = run_data.bench_runs(tmp_path, "read")
    assert list(runs) == ["tt", "ss_cold", "fs_hot"]
    assert [sample for sample, _ in runs["tt"]] == [None, 2, 10]


def test_bench_runs_fails_without_the_bench(tmp_path):
    with pytest.raises(RunError, match="no sense bench"):
        run_data.bench_runs(tmp_path, "sense")
    (tmp_path / "spec" / "sense").mkdir(parents=True)
    with pytest.raises(RunError, match="holds no corner folder"):
        run_data.bench_runs(tmp_path, "sense")


def test_supply_from_the_title_line(tmp_path):
    folder = bench_folder(tmp_path, "read", "ss_cold", title="* run at ss, 1.08 V, 0 C, res wcs, cap wcs, hbt wcs")
    assert run_data.supply(folder) == 1.08
    shutil.copy(CASES / "plots_no_title.sp", folder / "run.sp")
    with pytest.raises(RunError, match="title line"):
        run_data.supply(folder)


# STATISTICS

def test_mean_and_sample_sigma():
    mean, sigma = run_data.mean_sigma([1, 2, 3, 4, 5])
    assert mean == 3
    assert sigma == pytest.approx(math.sqrt(2.5), rel=1e-12)     # n - 1, not sqrt(2)
    assert run_data.low_3sigma([10, 14]) == pytest.approx(12 - 3 * math.sqrt(8))


def test_statistics_refuse_one_sample():
    with pytest.raises(RunError):
        run_data.mean_sigma([3.0])
    with pytest.raises(RunError):
        run_data.mean_sigma([3.0, float("nan")])


def test_histogram_counts():
    centres, heights = plot_sense.histogram([-3.9, -0.1, 0.0, 0.1, 3.9, 4.0, 11.9], 4.0)
    assert centres == [-2.0, 2.0, 6.0, 10.0]
    assert heights == [2, 3, 1, 1]


def samples(one, zero):
    return {"margin_mv": one, "margin_zero_mv": zero}


def test_worst_sense_corner_in_both_orders():
    steady, spread = [300.0, 300.0, 300.0], [240.0, 300.0, 360.0]
    assert plot_sense.margins(samples(spread, steady)) == pytest.approx((300 - 3 * 60, 300))
    assert plot_sense.worst_corner({"tt": samples(steady, steady), "ss_cold": samples(spread, steady)}) == "ss_cold"
    assert plot_sense.worst_corner({"tt": samples(spread, steady), "ss_cold": samples(steady, steady)}) == "tt"
    assert plot_sense.worst_corner({"tt": samples(steady, spread), "ss_cold": samples(steady, steady)}) == "tt"


def test_sense_samples_fail_on_a_garbled_log(tmp_path):
    for number in (1, 2):
        folder = bench_folder(tmp_path, "sense", f"tt_sample_{number}", log="run.log")
        shutil.copy(CASES / "plots_garbled.log", folder / "run.log")
    with pytest.raises(RunError, match="split_zero_mv"):
        plot_sense.sense_samples(tmp_path)


# BUTTERFLY

def inverter(vin, low, high, vdd=VDD):
    return np.interp(vin, [0.0, low, high, vdd], [vdd, vdd, 0.0, 0.0])


def butterfly(first, second, step=1e-3):
    sweep = np.linspace(0.0, VDD, round(VDD / step) + 1)
    return sweep, inverter(sweep, *first), inverter(sweep, *second)


def test_squares_of_a_symmetric_butterfly():
    # Both inverters switch linearly from 0.4 to 0.8 V, so each lobe holds a square of 0.4 V in its corner.
    low, high = plot_butterfly.squares(*butterfly((0.4, 0.8), (0.4, 0.8)))
    assert low == pytest.approx((0.4, 0.0, 0.8), abs=2e-3)
    assert high == pytest.approx((0.4, 0.8, 0.0), abs=2e-3)


def test_squares_of_unequal_lobes_in_both_orders():
    # qb with q forced switches from 0.4 to 0.8 V and q with qb forced from 0.2 to 0.6 V: worked by hand, the
    # lobe with q low holds 0.45 V (square from q = 0 and qb = 0.6) and the lobe with q high 0.25 V (from
    # q = 0.8 and qb = 0).
    low, high = plot_butterfly.squares(*butterfly((0.4, 0.8), (0.2, 0.6)))
    assert low == pytest.approx((0.45, 0.0, 0.6), abs=2e-3)
    assert high == pytest.approx((0.25, 0.8, 0.0), abs=2e-3)
    low, high = plot_butterfly.squares(*butterfly((0.2, 0.6), (0.4, 0.8)))
    assert low == pytest.approx((0.25, 0.0, 0.8), abs=2e-3)
    assert high == pytest.approx((0.45, 0.6, 0.0), abs=2e-3)


def test_squares_refuse_a_rising_curve():
    sweep, qb_of_q, q_of_qb = butterfly((0.4, 0.8), (0.4, 0.8))
    with pytest.raises(ValueError, match="rises"):
        plot_butterfly.squares(sweep, VDD - qb_of_q, q_of_qb)


def test_worst_rnm_corner_and_sample_in_both_orders():
    narrow, wide = [(200.0, "a"), (190.0, "b"), (210.0, "c")], [(260.0, "d"), (150.0, "e"), (370.0, "f")]
    assert plot_butterfly.worst({"tt": narrow, "fs_hot": wide}) == ("fs_hot", pytest.approx(260 - 3 * 110), (150.0, "e"))
    assert plot_butterfly.worst({"tt": wide, "fs_hot": narrow})[0] == "tt"
    assert plot_butterfly.worst({"tt": narrow[::-1], "fs_hot": narrow[:2] + [(195.0, "g")]})[2] == (190.0, "b")


# READ WAVEFORM

def step(time, at, rising, edge_time=40e-12):
    share = min(max((time - at) / edge_time + 0.5, 0.0), 1.0)
    return VDD * (share if rising else 1 - share)


# The read bench's first read of address 30
A30_CYCLE = [cycle for cycle, access in enumerate(sequences.read_bench()) if access.kind == "read" and access.address == 30][0]


def read_file(path, dout_rising=True, drop=None):
    """A read of address 30 with clk at its edge, sae 1.0 ns and dout0 1.3 ns later, dl_n0 falling 1.2 V in 1.2 ns."""
    clock = edge(A30_CYCLE)
    signals = {
        "clk": lambda t: step(t, clock, True) if t < clock + PERIOD / 2 - 1e-9 else step(t, clock + PERIOD / 2, False),
        "wl_en": lambda t: step(t, clock + 0.5e-9, True),
        "wl15": lambda t: step(t, clock + 0.75e-9, True),
        "sae": lambda t: step(t, clock + 1.0e-9, True),
        "dout0": lambda t: step(t, clock + 1.3e-9, dout_rising),
        "dl0": lambda t: VDD,
        "dl_n0": lambda t: VDD - min(max(t - clock - 0.5e-9, 0.0), 1.2e-9) / 1.2e-9 * VDD,
    }
    signals.pop(drop, None)
    times = np.arange(clock - 5e-9, clock + 9e-9, 10e-12)
    lines = [" ".join(["time"] + list(signals))]
    lines += [" ".join([f"{t:.9e}"] + [f"{wave(t):.9e}" for wave in signals.values()]) for t in times]
    path.write_text("\n".join(lines) + "\n")
    return read_wrdata(path)


def test_read_marks_of_a_known_read(tmp_path):
    marks = plot_read.read_marks(read_file(tmp_path / "read.txt"), VDD)
    assert (marks["cycle"], marks["data"]) == (A30_CYCLE, 0xA5)
    assert marks["clock"] == pytest.approx(edge(A30_CYCLE), abs=1e-13)
    # sae's 40 ps edge passes 0.25 V 11.7 ps before its 50% point, where dl_n0 is 488.3 mV below dl0
    lead = 40e-12 * (0.5 - 0.25 / VDD)
    assert marks["sae"] - marks["clock"] == pytest.approx(1.0e-9 - lead, abs=1e-13)
    assert marks["dout"] - marks["clock"] == pytest.approx(1.3e-9, abs=1e-13)
    assert marks["split_mv"] == pytest.approx(500.0 - lead * 1e12, abs=0.5)


def test_read_marks_refuse_a_wrong_edge_or_a_missing_signal(tmp_path):
    with pytest.raises(WaveError, match="dout0 moving to 1"):
        plot_read.read_marks(read_file(tmp_path / "falling.txt", dout_rising=False), VDD)
    with pytest.raises(WaveError, match="no signal sae"):
        plot_read.read_marks(read_file(tmp_path / "no_sae.txt", drop="sae"), VDD)


# CORNER TABLE

def test_over_draws_picks_in_both_orders(tmp_path):
    for name, value in (("tt_sample_1", 1.30), ("tt_sample_2", 1.28), ("ss_cold_sample_1", 2.02),
                        ("ss_cold_sample_2", 2.05), ("tt", 9.99)):
        bench_folder(tmp_path, "checkerboard", name, text=f"slowest_access_ns = {value}\n")
    assert corner_table.over_draws(tmp_path, "checkerboard", "post.log", "slowest_access_ns", max) == \
        {"tt": 1.30, "ss_cold": 2.05}
    assert corner_table.over_draws(tmp_path, "checkerboard", "post.log", "slowest_access_ns", min) == \
        {"tt": 1.28, "ss_cold": 2.02}


# SCRIPTS

@pytest.mark.parametrize("script, extra", [("plot_read.py", ["tt"]), ("plot_access.py", []), ("plot_sense.py", []),
                                           ("plot_butterfly.py", []), ("corner_table.py", None)])
def test_scripts_fail_on_a_missing_run(tmp_path, script, extra):
    arguments = [str(tmp_path / "no_run")] + ([] if extra is None else extra + [str(tmp_path / "out.png")])
    done = subprocess.run([sys.executable, str(ROOT / "doc" / script), *arguments], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no_run" in done.stderr
    assert not (tmp_path / "out.png").exists()


def test_access_plot_fails_on_a_missing_figure(tmp_path):
    bench_folder(tmp_path, "read", "tt", text="access_ns = 1.29\nclk_to_wl_en_ns = 0.5\n")
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "plot_access.py"), str(tmp_path), str(tmp_path / "a.png")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "prints no wl_en_to_wordline_ns" in done.stderr
