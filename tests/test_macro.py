"""Whole-macro figures on synthetic waveforms with known edges."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import macro  # noqa: E402
import sequences  # noqa: E402
from sequences import BITS, PERIOD, edge  # noqa: E402
from waves import WaveError, crossing, read_wrdata  # noqa: E402

VDD = 1.2
STEP = 10e-12
EDGE = 40e-12


class Wave:
    """A 0/vdd signal built from (time of 50% crossing, new level) steps with linear edges."""

    def __init__(self, level=0):
        self.steps = [(-1.0, level)]

    def set(self, time, level):
        self.steps.append((time, level))
        return self

    def at(self, time):
        value = self.steps[0][1] * VDD
        for when, level in sorted(self.steps[1:]):
            before = value
            target = level * VDD
            if time >= when + EDGE / 2:
                value = target
            elif time > when - EDGE / 2:
                value = before + (target - before) * (time - (when - EDGE / 2)) / EDGE
        return value


def write_file(path, waves, stop, step=STEP):
    names = list(waves)
    times = [index * step for index in range(int(stop / step) + 1)]
    lines = [" ".join(["time"] + names)]
    for time in times:
        lines.append(" ".join([f"{time:.6e}"] + [f"{waves[name](time) if callable(waves[name]) else waves[name].at(time):.6e}" for name in names]))
    path.write_text("\n".join(lines) + "\n")
    return read_wrdata(path)


def clock(count):
    wave = Wave()
    for cycle in range(count):
        wave.set(edge(cycle), 1).set(edge(cycle) + PERIOD / 2, 0)
    return wave


def douts(accesses, access_times):
    """dout bits moving access_times[cycle] after the clock in each read."""
    waves = {f"dout{bit}": Wave() for bit in range(BITS)}
    last = 0
    for cycle, access in enumerate(accesses):
        if access.kind == "read":
            for bit in range(BITS):
                if (access.data ^ last) >> bit & 1:
                    waves[f"dout{bit}"].set(edge(cycle) + access_times.get(cycle, 1e-9), access.data >> bit & 1)
            last = access.data
    return waves


# READ BENCH

def read_waves(tmp_path, access_times, split_delay=0.2e-9, sae_edge=EDGE, sae_top=1, idle_move=None, sae_shift=None,
               wordline_down=None, drop=0.4):
    accesses = sequences.read_bench()
    waves = {"clk": clock(len(accesses))} | douts(accesses, access_times)
    signals = {name: Wave() for name in ("wl_en", "pre_n", "sae", "wl0", "wl15", "cs0", "cs1", "a1", "a2", "a3", "a4")}
    for cycle, access in enumerate(accesses):
        if access.kind == "idle":
            continue
        start = edge(cycle)
        signals["pre_n"].set(start + 0.10e-9, 1).set(start + PERIOD / 2 + 0.9e-9, 0)
        signals["wl_en"].set(start + 0.40e-9, 1).set(start + 1.0e-9, 0)
        down = (wordline_down or {}).get(cycle, 1.3e-9)
        signals[f"wl{access.address >> 1}"].set(start + 0.65e-9, 1).set(start + down, 0)
        select = f"cs{access.address & 1}"
        signals[select].set(start + 0.60e-9, 1).set(start + 1.25e-9, 0)
        if access.kind == "read":
            signals["sae"].set(start + 0.85e-9, 1).set(start + PERIOD / 2 + 0.4e-9, 0)
    for bit in range(1, 5):
        signals[f"a{bit}"].set(edge(0) + 0.25e-9, 1)
    reads = [edge(cycle) + 0.65e-9 + split_delay for cycle, access in enumerate(accesses) if access.kind == "read"]

    def split_line(time):
        # dl0 falls at 0.5 V/ns from the moment 110 mV is reached minus 220 ps, so 110 mV at split_delay after wl15
        for start in reads:
            if start - 0.22e-9 <= time <= start + 2e-9:
                return VDD - min(0.5e9 * (time - start + 0.22e-9), drop)
        return VDD

    def sae(time):
        # sae with its own edge and top, rising 0.85 ns after each read's clock edge at 50% of sae_top * VDD
        for cycle in (cycle for cycle, access in enumerate(accesses) if access.kind == "read"):
            rise = edge(cycle) + 0.85e-9 + (sae_shift or {}).get(cycle, 0.0)
            fall = edge(cycle) + PERIOD / 2 + 0.4e-9
            if rise - sae_edge / 2 < time < fall + sae_edge / 2:
                up = min(1.0, (time - rise + sae_edge / 2) / sae_edge, (fall + sae_edge / 2 - time) / sae_edge)
                return sae_top * VDD * up
        return 0.0

    if idle_move is not None:
        # one output bit pulses in the idle cycle and comes back
        bit, idle = idle_move, IDLE_CYCLE
        level = accesses[idle - 1].data >> bit & 1
        waves[f"dout{bit}"].set(edge(idle) + 1e-9, 1 - level).set(edge(idle) + 2e-9, level)
    waves |= signals | {"dl0": split_line, "dl_n0": lambda time: VDD, "sae": sae}
    return write_file(tmp_path / "read.txt", waves, edge(len(accesses)))


READS = [cycle for cycle, access in enumerate(sequences.read_bench()) if access.kind == "read"]


# sae's 50% point after the clock edge, earliest and latest over the reads, whichever read is the odd one
@pytest.mark.parametrize("early, late", [(0, -1), (-1, 0)])
def test_read_sae_times_span_the_reads(tmp_path, early, late):
    shift = {READS[early]: -0.25e-9, READS[late]: 0.40e-9}
    figures = macro.read(read_waves(tmp_path, {}, sae_shift=shift), VDD)
    assert figures["sae_earliest_ns"] == pytest.approx(0.60, abs=0.01)
    assert figures["sae_latest_ns"] == pytest.approx(1.25, abs=0.01)


def test_read_sae_times_of_even_reads(tmp_path):
    figures = macro.read(read_waves(tmp_path, {}), VDD)
    assert figures["sae_earliest_ns"] == pytest.approx(0.85, abs=0.01)
    assert figures["sae_latest_ns"] == pytest.approx(0.85, abs=0.01)


def test_sae_times_need_a_read():
    with pytest.raises(WaveError, match="no read"):
        macro.sae_times({})
IDLE_CYCLE = [cycle for cycle, access in enumerate(sequences.read_bench()) if access.kind == "idle"][0]
A30 = {access.data & 1: cycle for cycle, access in enumerate(sequences.read_bench())
       if access.kind == "read" and access.address == 30}


def test_read_sequence_covers_row_change_idle_and_both_polarities():
    accesses = sequences.read_bench()
    sequences.check_reads(accesses)
    assert sorted(A30) == [0, 1]
    before = {polarity: accesses[cycle - 1] for polarity, cycle in A30.items()}
    assert before[0].kind == before[1].kind == "read" and before[0].address == before[1].address == 0
    assert accesses[IDLE_CYCLE - 1].kind == "read"


def test_read_known_answer(tmp_path):
    figures = macro.read(read_waves(tmp_path, {A30[1]: 1.3e-9, READS[1]: 1.1e-9, READS[3]: 1.2e-9, A30[0]: 1.25e-9}), VDD)
    assert figures["access_ns"] == pytest.approx(1.3, abs=0.02)
    assert figures["access_a30_one_ns"] == pytest.approx(1.3, abs=0.02)
    assert figures["access_a30_zero_ns"] == pytest.approx(1.25, abs=0.02)
    assert figures["clk_to_wl_en_ns"] == pytest.approx(0.40, abs=0.02)
    assert figures["wl_en_to_wordline_ns"] == pytest.approx(0.25, abs=0.02)
    assert figures["wordline_to_sae_ns"] == pytest.approx(0.20, abs=0.02)
    assert figures["precharge_off_ns"] == pytest.approx(0.50, abs=0.02)
    assert figures["precharge_on_ns"] == pytest.approx(PERIOD / 2 * 1e9 + 0.9 - 1.3, abs=0.02)
    assert figures["address_settled_ns"] == pytest.approx(0.15, abs=0.02)
    assert figures["split_ready_ns"] == pytest.approx(0.0, abs=0.03)
    assert figures["split_a30_one_mv"] == pytest.approx(110, abs=8)
    assert figures["bits_correct"] == 8 * len(READS)
    assert figures["idle_dout_moves"] == 0 and figures["dout_moves"] == 0


# With a 200 ps sae edge, sae passes 0.25 V 58 ps before its 50% point, where the split is 110 mV and grows at
# 0.5 mV/ps: 80.8 mV at the level. The 110 mV point is found on the file's 10 ps grid, so the split-ready interval
# reads up to 10 ps low. The stages stay at 50%.

def test_split_and_split_ready_at_sae_level(tmp_path):
    assert macro.SAE_LEVEL_V == 0.25
    figures = macro.read(read_waves(tmp_path, {}, sae_edge=200e-12), VDD)
    assert figures["split_a30_one_mv"] == pytest.approx(80.8, abs=1)
    assert figures["split_a30_zero_mv"] == pytest.approx(80.8, abs=1)
    assert -0.0683 - 0.002 < figures["split_ready_ns"] < -0.0583 + 0.002
    assert figures["wordline_to_sae_ns"] == pytest.approx(0.20, abs=0.01)


def test_sae_short_of_the_level_fails(tmp_path):
    with pytest.raises(WaveError, match="0.25 V"):
        macro.read(read_waves(tmp_path, {}, sae_top=0.19), VDD)


# sae's 50% point is 0.85 ns after each read's clock edge and the wordline falls at 1.3 ns unless moved; dl0 falls
# by drop and dl_n0 stays at vdd.

def test_wordline_end_known_answer(tmp_path):
    figures = macro.read(read_waves(tmp_path, {}, drop=0.3), VDD)
    assert figures["sae_to_wordline_fall_ns"] == pytest.approx(0.45, abs=0.01)
    assert figures["data_line_lowest_v"] == pytest.approx(VDD - 0.3, abs=0.005)


@pytest.mark.parametrize("late, early", [(0, -1), (-1, 0)])
def test_wordline_end_takes_the_latest_fall(tmp_path, late, early):
    down = {READS[late]: 1.6e-9, READS[early]: 0.95e-9}
    figures = macro.read(read_waves(tmp_path, {}, wordline_down=down), VDD)
    assert figures["sae_to_wordline_fall_ns"] == pytest.approx(0.75, abs=0.01)


def test_wordline_ending_before_sae_is_negative(tmp_path):
    down = {cycle: 0.75e-9 for cycle in READS}
    figures = macro.read(read_waves(tmp_path, {}, wordline_down=down), VDD)
    assert figures["sae_to_wordline_fall_ns"] == pytest.approx(-0.10, abs=0.01)


def test_wordline_end_needs_the_wordline_and_a_read(tmp_path):
    waves = read_waves(tmp_path, {})
    del waves["wl15"]
    accesses = sequences.read_bench()
    senses = {cycle: macro.sae_rise(waves, cycle, VDD) for cycle in READS}
    with pytest.raises(WaveError, match="wl15"):
        macro.wordline_end(accesses, waves, VDD, senses)
    with pytest.raises(WaveError, match="no read"):
        macro.wordline_end([sequences.Access("idle")], waves, VDD, {})


def test_read_picks_the_slowest_in_either_order(tmp_path):
    first = macro.read(read_waves(tmp_path, {A30[1]: 2.5e-9, A30[0]: 1.0e-9}), VDD)["access_ns"]
    second = macro.read(read_waves(tmp_path, {A30[1]: 1.0e-9, A30[0]: 2.5e-9}), VDD)["access_ns"]
    assert first == pytest.approx(2.5, abs=0.02) and second == pytest.approx(2.5, abs=0.02)


def test_dout_moving_in_the_idle_cycle_is_counted(tmp_path):
    figures = macro.read(read_waves(tmp_path, {}, idle_move=3), VDD)
    assert figures["idle_dout_moves"] == 1 and figures["dout_moves"] == 1


def test_split_after_sae_is_negative(tmp_path):
    figures = macro.read(read_waves(tmp_path, {}, split_delay=0.4e-9), VDD)
    assert figures["split_ready_ns"] == pytest.approx(-0.2, abs=0.03)


def test_read_that_never_moves_keeps_its_order_of_events(tmp_path, capsys):
    # The outputs of every read sit still, as when sae fires before the split has formed.
    path = read_waves(tmp_path, {cycle: 1e-6 for cycle in READS}, split_delay=0.4e-9)
    figures = macro.read(path, VDD)
    assert "access_ns" not in figures and "access_a30_one_ns" not in figures and "sae_to_dout_ns" not in figures
    assert figures["split_ready_ns"] == pytest.approx(-0.2, abs=0.03)
    assert figures["wordline_to_sae_ns"] == pytest.approx(0.20, abs=0.02)
    assert figures["bits_correct"] < 8 * len(READS)
    assert "never moved" in capsys.readouterr().err


# CHECKERBOARD

def address_waves(accesses, settle=0.25e-9, word_enable=0.40e-9, late=None, sae_shift=None):
    """wl_en rising word_enable after each edge, a[4:1] following the address settle after it (late: {cycle: s}),
    and sae rising 0.85 ns after each read's edge (sae_shift: {cycle: s} more)."""
    waves = {"wl_en": Wave(), "sae": Wave()} | {f"a{bit}": Wave() for bit in range(1, 5)}
    row = 0
    for cycle, access in enumerate(accesses):
        start = edge(cycle)
        waves["wl_en"].set(start + word_enable, 1).set(start + PERIOD / 2, 0)
        if access.kind == "read":
            waves["sae"].set(start + 0.85e-9 + (sae_shift or {}).get(cycle, 0.0), 1).set(start + PERIOD / 2 + 0.4e-9, 0)
        for bit in range(1, 5):
            if (access.address ^ row) >> bit & 1:
                waves[f"a{bit}"].set(start + (late or {}).get(cycle, settle), access.address >> bit & 1)
        row = access.address
    return waves


def test_checkerboard_counts_wrong_bits_and_moves(tmp_path):
    accesses = sequences.checkerboard()
    waves = {"clk": clock(len(accesses))} | douts(accesses, {}) | address_waves(accesses)
    good = write_file(tmp_path / "good.txt", waves, edge(len(accesses)), 25e-12)
    assert macro.checkerboard(good, VDD) == {"bits_correct": 512, "dout_moves": 0, "unmoved_bits": 0,
                                              "slowest_access_ns": pytest.approx(1.0, abs=0.02),
                                              "address_settled_ns": pytest.approx(0.15, abs=0.02),
                                              "sae_earliest_ns": pytest.approx(0.85, abs=0.02),
                                              "sae_latest_ns": pytest.approx(0.85, abs=0.02)}
    # dout0 stuck after the first read: it misses every later read that should move it
    waves["dout0"] = Wave().set(edge(32) + 1e-9, 1)
    stuck = macro.checkerboard(write_file(tmp_path / "stuck.txt", waves, edge(len(accesses)), 25e-12), VDD)
    # Reads alternate 0xFF and 0x00, so a stuck-high dout0 is wrong in half of each pattern's 32 reads
    assert stuck["bits_correct"] == 512 - 16 - 16
    # dout1 follows the first write of the inverse and falls back in the next: one move in each write cycle
    waves = {"clk": clock(len(accesses))} | douts(accesses, {}) | address_waves(accesses)
    waves["dout1"].set(edge(64) + 1e-9, 1).set(edge(65) + 1e-9, 0)
    moved = macro.checkerboard(write_file(tmp_path / "moved.txt", waves, edge(len(accesses)), 25e-12), VDD)
    assert moved["dout_moves"] == 2


# sae 0.25 ns early in one read and 0.40 ns late in another, whichever comes first
@pytest.mark.parametrize("shift", [{33: -0.25e-9, 100: 0.40e-9}, {33: 0.40e-9, 100: -0.25e-9}])
def test_checkerboard_sae_times_span_every_read(tmp_path, shift):
    accesses = sequences.checkerboard()
    assert accesses[33].kind == "read" and accesses[100].kind == "read"
    waves = {"clk": clock(len(accesses))} | douts(accesses, {}) | address_waves(accesses, sae_shift=shift)
    figures = macro.checkerboard(write_file(tmp_path / "sae.txt", waves, edge(len(accesses)), 25e-12), VDD)
    assert figures["sae_earliest_ns"] == pytest.approx(0.60, abs=0.02)
    assert figures["sae_latest_ns"] == pytest.approx(1.25, abs=0.02)


def test_checkerboard_without_sae_fails(tmp_path):
    accesses = sequences.checkerboard()
    waves = {"clk": clock(len(accesses))} | douts(accesses, {}) | address_waves(accesses)
    del waves["sae"]
    with pytest.raises(WaveError, match="sae"):
        macro.checkerboard(write_file(tmp_path / "nosae.txt", waves, edge(len(accesses)), 25e-12), VDD)


@pytest.mark.parametrize("late", [{2: 0.30e-9, 40: 0.55e-9}, {2: 0.55e-9, 40: 0.30e-9}])
def test_checkerboard_address_settled_is_the_worst_access(tmp_path, late):
    # a[4:1] settle 0.55 ns after one edge, after wl_en at 0.40 ns: -0.15 ns, whichever access it is
    accesses = sequences.checkerboard()
    waves = {"clk": clock(len(accesses))} | douts(accesses, {}) | address_waves(accesses, late=late)
    figures = macro.checkerboard(write_file(tmp_path / "late.txt", waves, edge(len(accesses)), 25e-12), VDD)
    assert figures["address_settled_ns"] == pytest.approx(-0.15, abs=0.02)


def test_checkerboard_without_wl_en_fails(tmp_path):
    accesses = sequences.checkerboard()
    waves = {"clk": clock(len(accesses))} | douts(accesses, {}) | address_waves(accesses)
    del waves["wl_en"]
    with pytest.raises(WaveError):
        macro.checkerboard(write_file(tmp_path / "short.txt", waves, edge(len(accesses)), 25e-12), VDD)


def test_checkerboard_read_orders_move_every_bit():
    sequences.check_reads(sequences.checkerboard())
    reads = [access for access in sequences.checkerboard() if access.kind == "read"]
    assert [access.address for access in reads[:8]] == [1, 0, 2, 3, 5, 4, 6, 7]
    assert [access.address for access in reads[32:40]] == [0, 1, 3, 2, 4, 5, 7, 6]
    with pytest.raises(ValueError):
        sequences.check_reads([sequences.Access("read", 0, 0x00), sequences.Access("read", 1, 0x0F)])


CASES = Path(__file__).resolve().parent / "cases"


def window_times(accesses, times):
    line = [l for l in sequences.step_windows(accesses, times).splitlines() if l.startswith("vbrk ")][0]
    words = line[line.index("(") + 1:-1].split()
    return [float(word.rstrip("n")) for word in words[0::2]], [float(word) for word in words[1::2]]


def test_step_windows_follow_the_edge_of_every_read():
    accesses = sequences.checkerboard()
    times, levels = window_times(accesses, sequences.read_sae_times(CASES / "sae_times_good.csv"))
    reads = [cycle for cycle, access in enumerate(accesses) if access.kind == "read"]
    assert len(reads) == 64 and reads[0] == 32 and reads[-1] == 127
    # 0.72 - 0.2 and 1.62 + 0.6 ns rounded outwards: 0.5 to 2.3 ns, 19 breakpoints after the edge of each read
    assert times[0] == 0 and times[1:] == pytest.approx(
        [edge(cycle) * 1e9 + 0.1 * tenth for cycle in reads for tenth in range(5, 24)])
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    # every corner is a change of level, so each one is a breakpoint
    assert all(a != b for a, b in zip(levels, levels[1:]))


def test_step_windows_leave_writes_and_idle_cycles_alone():
    accesses = [sequences.Access("write", 3, 0x0F), sequences.Access("read", 3, 0x0F), sequences.Access("idle"),
                sequences.Access("read", 2, 0xF0)]
    times, _ = window_times(accesses, sequences.read_sae_times(CASES / "sae_times_good.csv"))
    assert times[1:] == pytest.approx([edge(cycle) * 1e9 + 0.1 * tenth for cycle in (1, 3) for tenth in range(5, 24)])
    with pytest.raises(ValueError):
        sequences.step_windows(accesses[:1], sequences.read_sae_times(CASES / "sae_times_good.csv"))


# the window follows the earliest and the latest corner wherever they stand in the table
@pytest.mark.parametrize("early, late", [("ff_hot", "ss_cold"), ("ss_cold", "ff_hot")])
def test_step_window_takes_the_extreme_corners(early, late):
    times = {corner: (1.0, 1.1) for corner in sequences.SAE_CORNERS}
    times[early] = (0.61, 0.7)
    times[late] = (1.2, 1.86)
    assert sequences.step_window(times) == (4, 25)


def test_step_window_from_the_committed_table():
    first, last = sequences.step_window(sequences.read_sae_times())
    assert 0 < first < last < 50


@pytest.mark.parametrize("name, error", [("sae_times_one_corner_short.csv", ValueError),
                                         ("sae_times_garbled.csv", ValueError),
                                         ("sae_times_swapped.csv", ValueError),
                                         ("sae_times_missing.csv", FileNotFoundError)])
def test_sae_times_refuse_a_bad_table(name, error):
    with pytest.raises(error):
        sequences.read_sae_times(CASES / name)


def test_energy_writes_flip_every_cell_they_write():
    accesses = sequences.energy_bench()
    reads = [cycle for cycle, access in enumerate(accesses) if access.kind == "read"]
    writes = [cycle for cycle, access in enumerate(accesses) if access.kind == "write"]
    # reads in cycles 2 to 7 and writes in 10 to 13 fill the measured windows (40 to 80 ns, 110 to 150 ns)
    assert reads == list(range(2, 8)) and writes[-4:] == list(range(10, 14))
    assert edge(len(accesses)) == pytest.approx(150e-9)
    held = {}
    for access in accesses:
        if access.kind == "write" and access.address in held:
            assert access.data == held[access.address] ^ 0xFF
        if access.kind == "write":
            held[access.address] = access.data
        else:
            assert access.data == held[access.address]


# WRITE BENCH

def test_write_time_known_answer(tmp_path):
    accesses = sequences.write_bench()
    waves = {"clk": clock(len(accesses))} | douts(accesses, {})
    signals = {name: Wave() for name in ("wl_en", "pre_n", "we_en", "wl15", "cs0", "cs1")} | {f"d{bit}": Wave() for bit in range(BITS)}
    node, inverse = Wave(0), Wave(1)
    flips = {0: 0.30e-9, 1: 0.45e-9}
    for cycle, access in enumerate(accesses):
        start = edge(cycle)
        signals["pre_n"].set(start + 0.10e-9, 1).set(start + PERIOD / 2 + 1.0e-9, 0)
        signals["wl_en"].set(start + 0.40e-9, 1).set(start + PERIOD / 2 + 0.2e-9, 0)
        signals["wl15"].set(start + 0.65e-9, 1).set(start + PERIOD / 2 + 0.5e-9, 0)
        signals[f"cs{access.address & 1}"].set(start + 0.60e-9, 1).set(start + PERIOD / 2 + 0.45e-9, 0)
        if access.kind == "write":
            signals["we_en"].set(start + 0.80e-9, 1).set(start + PERIOD / 2 + 0.3e-9, 0)
            for bit in range(BITS):
                signals[f"d{bit}"].set(start + 0.2e-9, access.data >> bit & 1)
        if cycle in flips:
            level = accesses[cycle].data & 1
            node.set(start + 0.65e-9 + flips[cycle], level)
            inverse.set(start + 0.65e-9 + flips[cycle], 1 - level)
    waves |= signals | {"q15": node, "qb15": inverse}
    figures = macro.write(write_file(tmp_path / "write.txt", waves, edge(len(accesses))), VDD)
    assert figures["write_ns"] == pytest.approx(0.45, abs=0.02)
    assert figures["write_data_settled_ns"] == pytest.approx(0.20, abs=0.02)
    assert figures["precharge_on_ns"] == pytest.approx(0.5, abs=0.02)
    assert figures["readback_bits"] == 16


# INPUTS THAT MUST FAIL

def test_missing_signal_fails(tmp_path):
    accesses = sequences.read_bench()
    waves = {"clk": clock(len(accesses))} | douts(accesses, {})
    with pytest.raises(WaveError):
        macro.read(write_file(tmp_path / "short.txt", waves, edge(len(accesses))), VDD)


@pytest.mark.parametrize("text", ["", "time clk\n0 0\n", "time clk\n0 0\n1e-9 x\n", "clk dout0\n0 0\n1 1\n",
                                  "time clk\n0 0\n1e-9 1 2\n", "time clk\n1e-9 0\n0 1\n", "time clk\n0 0\n1e-9 nan\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(WaveError):
        read_wrdata(path)


def test_script_exits_non_zero_without_its_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/macro.py"), "read", "--file", str(tmp_path / "none.txt"),
                           "--vdd", "1.2"], capture_output=True, text=True)
    assert done.returncode != 0 and "was not written" in done.stderr


def test_crossing_direction_and_interpolation():
    wave = ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0])
    assert crossing(wave, 0.25, True) == pytest.approx(0.25)
    assert crossing(wave, 0.25, False) == pytest.approx(2.75)
    assert crossing(wave, 0.25, True, after=0.5) is None


# STANDBY BENCH

def standby_waves(tmp_path, weak_cell, weak_mv, currents, extracted=False):
    stop = edge(1) + 60e-9
    waves = {f"{part}_current": (lambda value: lambda time: value)(value) for part, value in currents.items()}
    for _, _, path in sequences.cell_nodes():
        low = weak_mv * 1e-3 if path == weak_cell else 0.0
        renamed = extracted and path.startswith("xcore.")
        node = path.replace("xcore.xcol0.", "xcore.xcol0_") + "_q" if renamed else path + ".q"
        waves[node] = (lambda value: lambda time: value)(low)
        waves[node + "b"] = lambda time: VDD
    return write_file(tmp_path / "standby.txt", waves, stop, 2e-9)


def test_standby_known_answer(tmp_path):
    weak = sequences.cell_nodes()[77][2]
    figures = macro.standby(standby_waves(tmp_path, weak, 900, {"array": 0.4e-6, "periphery": 0.25e-6, "ctrl": 0.1e-6}), VDD)
    assert figures["array_ua"] == pytest.approx(0.4) and figures["ctrl_ua"] == pytest.approx(0.1)
    assert figures["leakage_ua"] == pytest.approx(0.75)
    assert figures["storage_min_mv"] == pytest.approx(VDD * 1e3 - 900, abs=0.5)


def test_standby_reads_the_extracted_core_cells(tmp_path):
    weak = next(path for _, _, path in sequences.cell_nodes() if path.startswith("xcore."))
    waves = standby_waves(tmp_path, weak, 700, {"array": 1e-6, "periphery": 0.0, "ctrl": 0.0}, extracted=True)
    assert macro.standby(waves, VDD)["storage_min_mv"] == pytest.approx(VDD * 1e3 - 700, abs=0.5)


def test_standby_needs_every_cell(tmp_path):
    waves = standby_waves(tmp_path, "", 0, {"array": 1e-6, "periphery": 1e-6, "ctrl": 1e-6})
    del waves[sequences.cell_nodes()[3][2] + ".q"]
    with pytest.raises(WaveError):
        macro.standby(waves, VDD)


# WRITE BENCH WITH MISMATCH

def mismatch_waves(tmp_path, accesses, flips, we_en_delay=0.05e-9, extracted=True, missing=None, back=()):
    """Wordlines, we_en and the drawn cells' storage nodes; flips maps (cycle, bit) to the flip time after the
    wordline, None for a cell that never flips, and a (cycle, bit) in back flips and returns before the next edge."""
    waves = {"clk": clock(len(accesses)), "we_en": Wave()}
    rows = sorted({access.address >> 1 for access in accesses})
    waves |= {f"wl{row}": Wave() for row in rows}
    held = {(bit, row): sequences.drawn_start(row) >> bit & 1 for bit in range(BITS) for row in rows}
    nodes = {key: (Wave(level), Wave(1 - level)) for key, level in held.items()}
    for cycle, access in enumerate(accesses):
        start, row = edge(cycle), access.address >> 1
        waves[f"wl{row}"].set(start + 1.0e-9, 1).set(start + PERIOD / 2 + 0.4e-9, 0)
        waves["we_en"].set(start + 1.0e-9 + we_en_delay, 1).set(start + PERIOD / 2 + 0.3e-9, 0)
        for bit in range(BITS):
            level = access.data >> bit & 1
            if level == held[(bit, row)]:
                continue
            flip = flips.get((cycle, bit), 0.3e-9)
            if flip is None:
                continue
            node, inverse = nodes[(bit, row)]
            node.set(start + 1.0e-9 + flip, level)
            inverse.set(start + 1.0e-9 + flip, 1 - level)
            if (cycle, bit) in back:
                node.set(start + PERIOD / 2 + 1.0e-9, 1 - level)
                inverse.set(start + PERIOD / 2 + 1.0e-9, level)
            else:
                held[(bit, row)] = level
    separator = "_" if extracted else "."
    for (bit, row), (node, inverse) in nodes.items():
        if (bit, row) == missing:
            continue
        waves[f"xcore{bit}.xcol0{separator}xcell{row}{separator}q"] = node
        waves[f"xcore{bit}.xcol0{separator}xcell{row}{separator}qb"] = inverse
    return write_file(tmp_path / "write_mismatch.txt", waves, edge(len(accesses)), step=20e-12)


# Row 0 starts at 0xAA and row 1 at 0x55; row 0 is written twice so that a cell left by a failed write meets its value
SHORT_MISMATCH = [sequences.Access("write", 0, 0x55), sequences.Access("write", 2, 0xAA), sequences.Access("write", 0, 0xAA)]


def test_write_mismatch_sequence_flips_every_written_cell_once():
    accesses = sequences.write_mismatch_bench()
    writes = {}
    for access in accesses:
        assert access.kind == "write" and access.address & 1 == 0
        row = access.address >> 1
        assert access.data ^ sequences.drawn_start(row) == 0xFF
        for bit in range(BITS):
            writes[(row, bit)] = writes.get((row, bit), 0) + 1
    assert sorted({row for row, _ in writes}) == list(range(15)) and set(writes.values()) == {1}
    ones = [(row, bit) for row, bit in writes if sequences.drawn_start(row) >> bit & 1 == 0]
    assert len(ones) == 60 and len(writes) - len(ones) == 60
    # every slice writes both values, and every data input moves in every cycle
    assert all(0 < sum(1 for _, one_bit in ones if one_bit == bit) < 15 for bit in range(BITS))
    assert all(later.data ^ earlier.data == 0xFF for earlier, later in zip(accesses, accesses[1:]))


def test_drawn_fixture_saves_every_written_cell():
    saved = sequences.drawn_save()
    assert saved.count(".save") == 15 * BITS
    assert "xcore7.xcol0.xcell14.qb" in saved and "xcell15" not in saved and "xcol1_" not in saved
    start = sequences.drawn_initial_state()
    assert start.count(".ic") == 2 * 16 * BITS
    assert ".ic v(xcore1.xcol0.xcell0.q)={vdd} v(xcore1.xcol0.xcell0.qb)=0" in start
    assert ".ic v(xcore1.xcol0.xcell1.q)=0 v(xcore1.xcol0.xcell1.qb)={vdd}" in start
    assert ".ic v(xcol1_0.xcell15.q)={vdd} v(xcol1_0.xcell15.qb)=0" in start


@pytest.mark.parametrize("extracted", [True, False])
def test_write_mismatch_known_answer(tmp_path, extracted):
    flips = {(0, 2): 0.85e-9, (2, 1): 0.42e-9}
    waves = mismatch_waves(tmp_path, SHORT_MISMATCH, flips, we_en_delay=0.12e-9, extracted=extracted)
    figures = macro.write_mismatch(waves, VDD, SHORT_MISMATCH)
    assert figures["cells_not_written"] == 0 and figures["ones_not_written"] == 0
    assert figures["slowest_write_ns"] == pytest.approx(0.85, abs=0.01)
    assert figures["we_en_after_wordline_ns"] == pytest.approx(0.12, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.9e-9, 0.5e-9), (0.5e-9, 0.9e-9)])
def test_write_mismatch_slowest_in_either_order(tmp_path, first, second):
    waves = mismatch_waves(tmp_path, SHORT_MISMATCH, {(0, 0): first, (2, 0): second})
    assert macro.write_mismatch(waves, VDD, SHORT_MISMATCH)["slowest_write_ns"] == pytest.approx(0.9, abs=0.01)


def test_we_en_before_the_wordline_is_negative(tmp_path):
    waves = mismatch_waves(tmp_path, SHORT_MISMATCH, {}, we_en_delay=-0.1e-9)
    assert macro.write_mismatch(waves, VDD, SHORT_MISMATCH)["we_en_after_wordline_ns"] == pytest.approx(-0.1, abs=0.01)


def test_cells_not_written_are_counted(tmp_path, capsys):
    # Slice 0 writes a 1 in cycle 0 and a 0 in cycle 1. A write that lands after the wordline fell and one that
    # comes undone also count. Slice 0's cell of row 0, left at 0, does not hold its old value when cycle 2 writes a 0.
    flips = {(0, 0): None, (1, 0): None, (2, 3): 4.6e-9}
    waves = mismatch_waves(tmp_path, SHORT_MISMATCH, flips, back={(1, 4)})
    figures = macro.write_mismatch(waves, VDD, SHORT_MISMATCH)
    assert figures["cells_not_written"] == 5
    assert figures["ones_not_written"] == 2
    assert figures["slowest_write_ns"] == pytest.approx(0.3, abs=0.01)
    errors = capsys.readouterr().err
    assert "slice 0, row 0 not written to 1 in cycle 0" in errors
    assert "slice 4, row 1 not written to 0 in cycle 1" in errors
    assert "slice 0, row 0 holds 0 before its write in cycle 2" in errors


def test_write_mismatch_needs_every_cell_and_we_en(tmp_path):
    waves = mismatch_waves(tmp_path, SHORT_MISMATCH, {}, missing=(5, 1))
    with pytest.raises(WaveError, match="slice 5, row 1"):
        macro.write_mismatch(waves, VDD, SHORT_MISMATCH)
    waves = mismatch_waves(tmp_path, SHORT_MISMATCH, {})
    del waves["we_en"]
    with pytest.raises(WaveError, match="we_en"):
        macro.write_mismatch(waves, VDD, SHORT_MISMATCH)
