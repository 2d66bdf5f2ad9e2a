#!/usr/bin/env python3
"""Access sequences of the whole-macro benches, and the stimulus and initial-state files typed out from them."""

import dataclasses
import math
import sys
from pathlib import Path

PERIOD = 10e-9          # 100 MHz
FIRST_EDGE = 10e-9      # rising clock edge of cycle 0
RESET_END = 3e-9
RAMP = 50e-12
ROWS, BITS = 16, 8
CHECKERBOARD_WORD = {0: 0x00, 1: 0xFF}


@dataclasses.dataclass(frozen=True)
class Access:
    kind: str           # "write", "read" or "idle"
    address: int = 0
    data: int = 0       # written data, or the data a read must return

    def __post_init__(self):
        if self.kind not in ("write", "read", "idle"):
            raise ValueError(f"unknown access kind {self.kind!r}")
        if not (0 <= self.address < 2 * ROWS and 0 <= self.data < 2 ** BITS):
            raise ValueError(f"address {self.address} or data {self.data} out of range")


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def checkerboard_word(address, inverse=False):
    """(row + column) mod 2 in every cell: word (row, addr0) is 0x00 or 0xFF."""
    row, column = address >> 1, address & 1
    return CHECKERBOARD_WORD[(row + column + inverse) % 2]


def pairs_swapped(first_pair_swapped):
    """Read order in which consecutive checkerboard words differ, so dout moves on every read."""
    order = []
    for base in range(0, 2 * ROWS, 4):
        low, high = [base, base + 1], [base + 2, base + 3]
        if first_pair_swapped:
            low.reverse()
        else:
            high.reverse()
        order += low + high
    return order


def checkerboard():
    accesses = []
    for inverse, order in ((False, pairs_swapped(True)), (True, pairs_swapped(False))):
        accesses += [Access("write", address, checkerboard_word(address, inverse)) for address in range(2 * ROWS)]
        accesses += [Access("read", address, checkerboard_word(address, inverse)) for address in order]
    return accesses


def read_bench():
    # The first read after power-up finds the dummy sense line's floating nodes low and fires sae about 12 ps late.
    # A read of address 31 takes that case, so both reads of address 30 see the line as every later read does.
    # Each read of address 30 follows a read of address 0, so both polarities come after the same access and a
    # change of every row bit. The idle cycle after the first of them must leave dout alone.
    return [Access("write", 31, 0xA5), Access("read", 31, 0xA5), Access("write", 30, 0xA5), Access("write", 0, 0x5A),
            Access("read", 0, 0x5A), Access("read", 30, 0xA5), Access("idle"), Access("write", 30, 0x5A),
            Access("write", 0, 0xA5), Access("write", 31, 0x5A), Access("read", 31, 0x5A), Access("read", 0, 0xA5),
            Access("read", 30, 0x5A)]


def write_bench():
    # Address 31 shares row 15 with address 30, so its write half-selects the cells just written.
    return [Access("write", 30, 0xA5), Access("write", 30, 0x5A), Access("write", 31, 0xA5),
            Access("read", 30, 0x5A), Access("read", 31, 0xA5)]


def energy_bench():
    words = {30: 0xA5, 31: 0x5A}
    accesses = [Access("write", address, data) for address, data in words.items()]
    accesses += [Access("read", 30 + cycle % 2, words[30 + cycle % 2]) for cycle in range(6)]
    # Six writes, each inverting its word, so that every cell written flips
    for cycle in range(6):
        address = 30 + cycle % 2
        words[address] ^= 0xFF
        accesses.append(Access("write", address, words[address]))
    return accesses


def standby_bench():
    return [Access("write", 30, 0xA5)]


# Write bench with mismatch, on a drawn core in every slice: each cell of column 0 in rows 0 to 14 is written once,
# from a word that its write inverts. Even rows start at 0xAA and odd rows at 0x55, so every cycle writes a 1 into
# four slices and a 0 into the other four, each slice writes both values over the run, and d moves every cycle.
DRAWN_ROWS = ROWS - 1


def drawn_start(row):
    return 0xAA if row % 2 == 0 else 0x55


def write_mismatch_bench():
    return [Access("write", 2 * row, drawn_start(row) ^ 0xFF) for row in range(DRAWN_ROWS)]


SEQUENCES = {"checkerboard": checkerboard, "read": read_bench, "write": write_bench, "energy": energy_bench,
             "standby": standby_bench, "write_mismatch": write_mismatch_bench}


def check_reads(accesses):
    """Every read after the first must move every output bit, or a read that never updates dout would pass."""
    last = None
    for number, access in enumerate(accesses):
        if access.kind == "read":
            if last is not None and access.data ^ last != 0xFF:
                raise ValueError(f"read {number} of address {access.address} leaves some bits of dout unmoved")
            last = access.data


# STIMULUS

def levels(accesses, run_clock=True):
    """{pin: [(time, level 0/1)]}: inputs change at the falling edge before their cycle."""
    pins = {"rst_n": [(0, 0), (RESET_END, 1)], "clk": [(0, 0)], "en": [(0, 0)], "we": [(0, 0)]}
    pins |= {f"addr{bit}": [(0, 0)] for bit in range(5)} | {f"din{bit}": [(0, 0)] for bit in range(BITS)}
    for cycle, access in enumerate(accesses):
        start = edge(cycle) - PERIOD / 2
        wanted = {"en": access.kind != "idle", "we": access.kind == "write"}
        wanted |= {f"addr{bit}": access.address >> bit & 1 for bit in range(5)}
        if access.kind == "write":
            wanted |= {f"din{bit}": access.data >> bit & 1 for bit in range(BITS)}
        for pin, level in wanted.items():
            if pins[pin][-1][1] != level:
                pins[pin].append((start, int(level)))
        if run_clock:
            pins["clk"] += [(edge(cycle), 1), (edge(cycle) + PERIOD / 2, 0)]
    last = edge(len(accesses)) - PERIOD / 2
    for pin in ("en", "we"):
        if pins[pin][-1][1]:
            pins[pin].append((last, 0))
    return pins


def pwl(points):
    """points start at time 0; each later change ramps over RAMP."""
    volts = ("0", "{vdd}")
    words = [f"0 {volts[points[0][1]]}"]
    for (_, before), (time, after) in zip(points, points[1:]):
        words += [f"{time * 1e9:.4f}n {volts[before]}", f"{(time + RAMP) * 1e9:.4f}n {volts[after]}"]
    return " ".join(words)


def stimulus(name, accesses, stop):
    """Sources through kit buffers into the macro pins, from a bench supply apart from the macro's."""
    lines = [f"* generated by benches/sequences.py ({name}); do not edit"]
    for pin, points in levels(accesses).items():
        lines.append(f"vs_{pin} s_{pin} 0 pwl({pwl(points)})")
        lines.append(f"xb_{pin} {pin} s_{pin} vbench 0 sg13g2_buf_2")
    lines.append(f".param t_stop={stop * 1e9:.4f}n")
    return "\n".join(lines) + "\n"


# Step windows: the checkerboard's stops at trtol 30 came as sae rose in a read and the sense amplifiers fired
# (design notes, Sign-off cost, Sixth attempt). A source that drives only its own resistor puts a time-step breakpoint
# every 0.1 ns through a window after the rising edge of each read, so ngspice restarts its step small there whatever
# the truncation-error factor lets it take elsewhere. A write does not fire sae, so its cycle has no window (design
# notes, Sign-off cost, Step windows on the reads alone). The window spans the read bench's sae times over the five
# corners, from SAE_LEAD_NS before the earliest to SAE_TAIL_NS after the latest, which covers regeneration and the
# output latches at the slowest corner. The table holds the read bench's nominal runs, while the checkerboard's sae
# comes up to 24 ps later in a mismatch draw at ss_cold, where sae to dout is 0.485 ns: the tail is 0.6 ns so that the
# latches of that draw stay inside the window.
SAE_TIMES = Path(__file__).resolve().parent / "sae_times.csv"
SAE_CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
SAE_LEAD_NS = 0.2
SAE_TAIL_NS = 0.6
STEP_MARK = 1e-3        # volts; the source alternates between this and 0 so that each corner is a change


def read_sae_times(path=SAE_TIMES):
    """{corner: (earliest, latest)} sae 50% times after the clock edge in ns, one row for each corner."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    rows = [line.strip() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0] != "corner,earliest_ns,latest_ns":
        raise ValueError(f"{path}: header must be corner,earliest_ns,latest_ns")
    times = {}
    for row in rows[1:]:
        fields = row.split(",")
        if len(fields) != 3 or fields[0] in times:
            raise ValueError(f"{path}: cannot read row '{row}'")
        earliest, latest = float(fields[1]), float(fields[2])
        if not 0 < earliest <= latest < PERIOD * 1e9 / 2:
            raise ValueError(f"{path}: sae times of {fields[0]} out of order or range")
        times[fields[0]] = (earliest, latest)
    if set(times) != set(SAE_CORNERS):
        raise ValueError(f"{path}: corners {sorted(times)} are not {sorted(SAE_CORNERS)}")
    return times


def step_window(times):
    """First and last breakpoint after an edge, in tenths of a nanosecond, rounded outwards."""
    earliest = min(first for first, _ in times.values()) - SAE_LEAD_NS
    latest = max(last for _, last in times.values()) + SAE_TAIL_NS
    return math.floor(earliest * 10 + 1e-9), math.ceil(latest * 10 - 1e-9)


def step_windows(accesses, times=None):
    """A source of breakpoints after the rising edge of every read."""
    first, last = step_window(times if times is not None else read_sae_times())
    reads = [cycle for cycle, access in enumerate(accesses) if access.kind == "read"]
    if not reads:
        raise ValueError("a sequence without reads needs no step windows")
    words, level = ["0 0"], 0.0
    for cycle in reads:
        start_ns = edge(cycle) * 1e9
        for tenth in range(first, last + 1):
            level = STEP_MARK - level
            words.append(f"{start_ns + tenth * 0.1:.3f}n {level:g}")
    return (f"* generated by benches/sequences.py (step windows of the checkerboard, {first / 10:.1f} to "
            f"{last / 10:.1f} ns after the edge of each read, from benches/sae_times.csv); do not edit\n"
            f"vbrk brk 0 pwl({' '.join(words)})\nrbrk brk 0 1k\n")


def cell_nodes():
    """(bit, address, storage node path) of every cell, as the top netlist places them."""
    nodes = []
    for bit in range(BITS):
        for column in range(2):
            for row in range(ROWS):
                if bit == 0 and column == 0:
                    path = f"xcore.xcol0.xcell{row}"
                elif bit == 0:
                    path = f"xcol1_0.xcell{row}"
                else:
                    path = f"xslice{bit}.xcol{column}.xcell{row}"
                nodes.append((bit, 2 * row + column, path))
    return nodes


def hold(path, high):
    """.ic line that starts a cell at 1 (high) or 0."""
    return f".ic v({path}.q)={'{vdd}' if high else '0'} v({path}.qb)={'0' if high else '{vdd}'}"


def save(path):
    """.save line of a cell's two storage nodes."""
    return f".save v({path}.q) v({path}.qb)"


def initial_state(pattern=0x00):
    """.ic on both storage nodes of every cell; each word holds pattern."""
    lines = [f"* generated by benches/sequences.py (every word 0x{pattern:02X}); do not edit"]
    for bit, address, path in cell_nodes():
        lines.append(hold(path, pattern >> bit & 1))
    return "\n".join(lines) + "\n"


def storage_save():
    lines = ["* generated by benches/sequences.py (storage nodes of every cell); do not edit"]
    lines += [save(path) for _, _, path in cell_nodes()]
    return "\n".join(lines) + "\n"


def drawn_cell_nodes():
    """(bit, row, column, storage node path) of every cell in the fixture with a drawn core in each slice."""
    nodes = []
    for bit in range(BITS):
        for column in range(2):
            for row in range(ROWS):
                path = f"xcore{bit}.xcol0.xcell{row}" if column == 0 else f"xcol1_{bit}.xcell{row}"
                nodes.append((bit, row, column, path))
    return nodes


def drawn_initial_state():
    lines = ["* generated by benches/sequences.py (even rows 0xAA, odd rows 0x55, a drawn core in each slice); do not edit"]
    for bit, row, _, path in drawn_cell_nodes():
        lines.append(hold(path, drawn_start(row) >> bit & 1))
    return "\n".join(lines) + "\n"


def drawn_save():
    """Storage nodes of the drawn cells that the write bench with mismatch writes."""
    lines = ["* generated by benches/sequences.py (storage nodes of the written drawn cells); do not edit"]
    lines += [save(path) for _, row, column, path in drawn_cell_nodes()
              if column == 0 and row < DRAWN_ROWS]
    return "\n".join(lines) + "\n"


def stop_time(accesses, tail=PERIOD):
    return edge(len(accesses)) + tail


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, make in SEQUENCES.items():
        accesses = make()
        check_reads(accesses)
        tail = 60e-9 if name == "standby" else 0
        (folder / f"{name}_stimulus.sp").write_text(stimulus(name, accesses, stop_time(accesses, tail) if tail else edge(len(accesses))))
    (folder / "checkerboard_steps.sp").write_text(step_windows(checkerboard()))
    (folder / "array_zero.sp").write_text(initial_state(0x00))
    (folder / "storage_save.sp").write_text(storage_save())
    (folder / "drawn_start.sp").write_text(drawn_initial_state())
    (folder / "drawn_save.sp").write_text(drawn_save())


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else "benches/stimulus")
