#!/usr/bin/env python3
"""Figures of the whole-macro benches, from the waveforms that their decks write with wrdata."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sequences import BITS, PERIOD, SEQUENCES, edge  # noqa: E402
from waves import WaveError, crossing, print_figures, read_wrdata, signal, value_at  # noqa: E402

SPLIT_READY_MV = 110
SAMPLE_BEFORE_EDGE = 0.2e-9
SAE_LEVEL_V = 0.25  # below the sense tail's threshold at every corner (0.27 V at ff_hot), so the latch is still off


def dout_word(waves, time, vdd):
    return sum((value_at(signal(waves, f"dout{bit}"), time) > vdd / 2) << bit for bit in range(BITS))


def clock_edge(waves, cycle, vdd):
    found = crossing(signal(waves, "clk"), vdd / 2, True, edge(cycle) - PERIOD / 4, edge(cycle) + PERIOD / 4)
    if found is None:
        raise WaveError(f"the clock never rose near cycle {cycle}")
    return found


def moved_bits(waves, vdd, start, end, before):
    """Output bits that differ from before at end, or cross vdd/2 either way within [start, end]."""
    moved = dout_word(waves, end, vdd) ^ before
    for bit in range(BITS):
        wave = signal(waves, f"dout{bit}")
        if crossing(wave, vdd / 2, True, start, end) or crossing(wave, vdd / 2, False, start, end):
            moved |= 1 << bit
    return bin(moved).count("1")


def reads(accesses, waves, vdd):
    """Bits read correctly, per-read access times and bits that moved during writes and idle cycles."""
    correct, moves, times = 0, 0, []
    before = 0
    for cycle, access in enumerate(accesses):
        start, end = edge(cycle), edge(cycle + 1) - SAMPLE_BEFORE_EDGE
        if access.kind == "read":
            now = dout_word(waves, end, vdd)
            correct += BITS - bin(now ^ access.data).count("1")
            clock = clock_edge(waves, cycle, vdd)
            for bit in range(BITS):
                if (access.data ^ before) >> bit & 1:
                    rising = bool(access.data >> bit & 1)
                    moved = crossing(signal(waves, f"dout{bit}"), vdd / 2, rising, clock, end)
                    times.append((cycle, bit, None if moved is None else moved - clock))
            before = now
        else:
            moves += moved_bits(waves, vdd, start, end, before)
    return correct, moves, times


def idle_moves(accesses, waves, vdd):
    """Output bits that move in idle cycles, against the word of the read before."""
    moves, before = 0, 0
    for cycle, access in enumerate(accesses):
        start, end = edge(cycle), edge(cycle + 1) - SAMPLE_BEFORE_EDGE
        if access.kind == "read":
            before = dout_word(waves, end, vdd)
        elif access.kind == "idle":
            moves += moved_bits(waves, vdd, start, end, before)
    return moves


def address_margin(waves, vdd, cycle):
    """wl_en rising minus the last change of a[4:1] in a cycle, or None when the row bits hold still."""
    start, end = edge(cycle), edge(cycle + 1)
    word_enable = need(first_cross(waves, "wl_en", vdd, True, start, end), f"wl_en rising in cycle {cycle}")
    settled = [first_cross(waves, f"a{bit}", vdd, rising, start - PERIOD / 4, end)
               for bit in range(1, 5) for rising in (True, False)]
    settled = [time for time in settled if time is not None]
    return word_enable - max(settled) if settled else None


def address_settled(accesses, waves, vdd):
    """Smallest address-settled interval over every access, in ns, or {} when no access moves a row bit."""
    margins = [address_margin(waves, vdd, cycle) for cycle, access in enumerate(accesses) if access.kind != "idle"]
    margins = [margin for margin in margins if margin is not None]
    return {"address_settled_ns": min(margins) * 1e9} if margins else {}


def checkerboard(waves, vdd):
    accesses = SEQUENCES["checkerboard"]()
    correct, moves, times = reads(accesses, waves, vdd)
    timed = [time for _, _, time in times if time is not None]
    figures = {"bits_correct": correct, "dout_moves": moves, "unmoved_bits": len(times) - len(timed)}
    if timed:
        figures["slowest_access_ns"] = max(timed) * 1e9
    senses = {cycle: sae_rise(waves, cycle, vdd) for cycle, access in enumerate(accesses) if access.kind == "read"}
    return figures | address_settled(accesses, waves, vdd) | sae_times(senses)


def first_cross(waves, name, vdd, rising, after, before):
    return crossing(signal(waves, name), vdd / 2, rising, after, before)


def need(value, what):
    if value is None:
        raise WaveError(f"{what} never happened")
    return value


def sae_rise(waves, cycle, vdd):
    """The one sae edge of a read cycle at 50%, which times the stages."""
    return need(first_cross(waves, "sae", vdd, True, edge(cycle), edge(cycle + 1)), f"sae rising in cycle {cycle}")


def sae_level(waves, cycle):
    """The same edge at SAE_LEVEL_V, where the split and the split-ready interval are taken."""
    found = crossing(signal(waves, "sae"), SAE_LEVEL_V, True, edge(cycle), edge(cycle + 1))
    return need(found, f"sae rising through {SAE_LEVEL_V} V in cycle {cycle}")


def order_of_events(accesses, waves, vdd, intervals, senses=None):
    """Smallest of each order-of-events interval over the run's accesses, in ns."""
    worst = {}

    def keep(name, value):
        worst[name] = min(worst.get(name, value), value)

    for cycle, access in enumerate(accesses):
        if access.kind == "idle":
            continue
        start, fall, end = edge(cycle), edge(cycle) + PERIOD / 2, edge(cycle + 1)
        wordline, select = f"wl{access.address >> 1}", f"cs{access.address & 1}"
        wordline_up = need(first_cross(waves, wordline, vdd, True, start, end), f"{wordline} rising in cycle {cycle}")
        select_up = need(first_cross(waves, select, vdd, True, start, end), f"{select} rising in cycle {cycle}")
        wordline_down = need(first_cross(waves, wordline, vdd, False, wordline_up, end), f"{wordline} falling in cycle {cycle}")
        select_down = need(first_cross(waves, select, vdd, False, select_up, end), f"{select} falling in cycle {cycle}")
        need(first_cross(waves, "wl_en", vdd, True, start, end), f"wl_en rising in cycle {cycle}")
        if "precharge_off_ns" in intervals:
            released = need(first_cross(waves, "pre_n", vdd, True, start - PERIOD / 4, wordline_up), f"pre_n rising in cycle {cycle}")
            keep("precharge_off_ns", min(wordline_up, select_up) - released)
        if "precharge_on_ns" in intervals:
            restored = need(first_cross(waves, "pre_n", vdd, False, fall - PERIOD / 4, end), f"pre_n falling in cycle {cycle}")
            keep("precharge_on_ns", restored - max(wordline_down, select_down))
        if "address_settled_ns" in intervals:
            margin = address_margin(waves, vdd, cycle)
            if margin is not None:
                keep("address_settled_ns", margin)
        if "write_data_settled_ns" in intervals and access.kind == "write":
            strobe = need(first_cross(waves, "we_en", vdd, True, start, end), f"we_en rising in cycle {cycle}")
            data = [first_cross(waves, f"d{bit}", vdd, rising, start - PERIOD / 4, end)
                    for bit in range(BITS) for rising in (True, False)]
            keep("write_data_settled_ns", strobe - max([select_up] + [time for time in data if time is not None]))
        if "split_ready_ns" in intervals and access.kind == "read":
            sense = senses[cycle]
            keep("split_ready_ns", sense - split_time(waves, start, end, SPLIT_READY_MV * 1e-3, cycle))
    return {name: value * 1e9 for name, value in worst.items()}


def split_time(waves, start, until, split, cycle):
    """When |dl0 - dl_n0| first reaches split. It may be after sae, which makes the interval negative."""
    high, low = signal(waves, "dl0"), signal(waves, "dl_n0")
    for time in high[0]:
        if start < time <= until and abs(value_at(high, time) - value_at(low, time)) >= split:
            return time
    raise WaveError(f"the split at the sense amplifier never reached {split * 1e3:.0f} mV in cycle {cycle}")


def split_at_sae(waves, sense):
    """|dl0 - dl_n0| at the time sense, in mV."""
    return abs(value_at(signal(waves, "dl0"), sense) - value_at(signal(waves, "dl_n0"), sense)) * 1e3


def stages(waves, cycle, vdd, sense):
    """Read stages of one cycle at address 30: clk, wl_en, wordline 15, sae, dout0, in ns."""
    clock = clock_edge(waves, cycle, vdd)
    end = edge(cycle + 1)
    word_enable = need(first_cross(waves, "wl_en", vdd, True, clock, end), "wl_en rising")
    wordline = need(first_cross(waves, "wl15", vdd, True, word_enable, end), "wl15 rising")
    figures = {"clk_to_wl_en_ns": (word_enable - clock) * 1e9, "wl_en_to_wordline_ns": (wordline - word_enable) * 1e9,
               "wordline_to_sae_ns": (sense - wordline) * 1e9}
    out = [first_cross(waves, "dout0", vdd, rising, sense, end) for rising in (True, False)]
    out = min([time for time in out if time is not None], default=None)
    if out is not None:
        figures["sae_to_dout_ns"] = (out - sense) * 1e9
    return figures


def wordline_end(accesses, waves, vdd, senses):
    """Latest fall of a read's wordline after sae (50% to 50%, in ns) and the lowest level of the data lines in
    any read (in V), over the reads. The fall is the first after the wordline rose, so a wordline that ends
    before sae gives a negative interval."""
    latest, lowest = None, None
    high, low = signal(waves, "dl0"), signal(waves, "dl_n0")
    for cycle, access in enumerate(accesses):
        if access.kind != "read":
            continue
        start, end = edge(cycle), edge(cycle + 1)
        wordline = f"wl{access.address >> 1}"
        up = need(first_cross(waves, wordline, vdd, True, start, end), f"{wordline} rising in cycle {cycle}")
        down = need(first_cross(waves, wordline, vdd, False, up, end), f"{wordline} falling in cycle {cycle}")
        interval = down - senses[cycle]
        latest = interval if latest is None else max(latest, interval)
        levels = [value for line in (high, low) for time, value in zip(*line) if start <= time <= end]
        if not levels:
            raise WaveError(f"no data-line sample in cycle {cycle}")
        lowest = min(levels) if lowest is None else min(lowest, min(levels))
    if latest is None:
        raise WaveError("no read cycle to time the wordline's end in")
    return {"sae_to_wordline_fall_ns": latest * 1e9, "data_line_lowest_v": lowest}


def sae_times(senses):
    """Earliest and latest sae 50% point after the clock edge over the reads, in ns."""
    if not senses:
        raise WaveError("no read cycle to time sae in")
    after = [time - edge(cycle) for cycle, time in senses.items()]
    return {"sae_earliest_ns": min(after) * 1e9, "sae_latest_ns": max(after) * 1e9}


def read(waves, vdd):
    accesses = SEQUENCES["read"]()
    correct, moves, times = reads(accesses, waves, vdd)
    # A read whose outputs do not all move has no access time, and signoff finds those figures missing. The
    # order of events and the splits are still measured, since they tell why the read failed.
    missing = [(cycle, bit) for cycle, bit, time in times if time is None]
    figures = {}
    if missing:
        print(f"macro.py read: dout{missing[0][1]} never moved in the read of cycle {missing[0][0]}, so no access "
              "time is printed", file=sys.stderr)
    else:
        figures["access_ns"] = max(time for _, _, time in times) * 1e9
    levels = {cycle: sae_level(waves, cycle) for cycle, access in enumerate(accesses) if access.kind == "read"}
    senses = {cycle: sae_rise(waves, cycle, vdd) for cycle in levels}
    for cycle, access in enumerate(accesses):
        if access.kind == "read" and access.address == 30:
            polarity = "one" if access.data & 1 else "zero"
            bit_zero = [time for number, bit, time in times if number == cycle and bit == 0]
            if bit_zero and bit_zero[0] is not None:
                figures[f"access_a30_{polarity}_ns"] = bit_zero[0] * 1e9
            figures[f"split_a30_{polarity}_mv"] = split_at_sae(waves, levels[cycle])
            if polarity == "one":
                figures |= stages(waves, cycle, vdd, senses[cycle])
    figures |= sae_times(senses) | wordline_end(accesses, waves, vdd, senses)
    figures |= {"bits_correct": correct, "dout_moves": moves, "idle_dout_moves": idle_moves(accesses, waves, vdd)}
    figures |= order_of_events(accesses, waves, vdd, ("precharge_off_ns", "address_settled_ns", "precharge_on_ns", "split_ready_ns"),
                               levels)
    return figures


def write(waves, vdd):
    accesses = SEQUENCES["write"]()
    correct, moves, _ = reads(accesses, waves, vdd)
    node, inverse = signal(waves, "q15"), signal(waves, "qb15")
    times, before = [], 0
    for cycle, access in enumerate(accesses):
        if access.kind != "write" or access.address != 30:
            continue
        start, end = edge(cycle), edge(cycle + 1)
        wordline = need(first_cross(waves, "wl15", vdd, True, start, end), f"wl15 rising in cycle {cycle}")
        if (access.data ^ before) & 1:
            difference = ([a - b for a, b in zip(node[1], inverse[1])] if access.data & 1 else
                          [b - a for a, b in zip(node[1], inverse[1])])
            flipped = need(crossing((node[0], difference), 0.0, True, wordline, end), f"the cell flipping in cycle {cycle}")
            times.append(flipped - wordline)
        before = access.data
    if not times:
        raise WaveError("no write flipped the cell of address 30")
    figures = {"write_ns": max(times) * 1e9, "readback_bits": correct, "dout_moves": moves}
    figures |= order_of_events(accesses, waves, vdd, ("precharge_off_ns", "precharge_on_ns", "write_data_settled_ns"))
    return figures


def drawn_storage(waves):
    """{(slice, row): {"q": wave, "qb": wave}} of the drawn cells of column 0, extracted (xcore0.xcol0_xcell3_q) or
    schematic (xcore0.xcol0.xcell3.q)."""
    found = {}
    for name, wave in waves.items():
        parts = name.replace(".", "_").split("_")
        if (len(parts) == 4 and parts[0].startswith("xcore") and parts[1] == "xcol0" and parts[2].startswith("xcell")
                and parts[3] in ("q", "qb") and parts[0][5:].isdigit() and parts[2][5:].isdigit()):
            found.setdefault((int(parts[0][5:]), int(parts[2][5:])), {})[parts[3]] = wave
    return found


def write_mismatch(waves, vdd, accesses=None):
    """Drawn cells that their write did not take from the old value to the new one, the slowest write (wordline 50%
    to the storage nodes crossing), and the latest we_en after the wordline, both at 50%, over the writes. A cell is
    written when it holds the old value as its wordline rises, its nodes cross while the wordline is high, and it
    still holds the new value at the next clock edge."""
    accesses = SEQUENCES["write_mismatch"]() if accesses is None else accesses
    storage = drawn_storage(waves)
    unwritten, ones_unwritten, times, lags = 0, 0, [], []
    for cycle, access in enumerate(accesses):
        if access.kind != "write":
            continue
        start, end = edge(cycle), edge(cycle + 1)
        row = access.address >> 1
        wordline = f"wl{row}"
        up = need(first_cross(waves, wordline, vdd, True, start, end), f"{wordline} rising in cycle {cycle}")
        down = need(first_cross(waves, wordline, vdd, False, up, end), f"{wordline} falling in cycle {cycle}")
        strobe = need(first_cross(waves, "we_en", vdd, True, start, end), f"we_en rising in cycle {cycle}")
        lags.append(strobe - up)
        for bit in range(BITS):
            nodes = storage.get((bit, row), {})
            if set(nodes) != {"q", "qb"}:
                raise WaveError(f"no storage nodes of the drawn cell in slice {bit}, row {row}")
            (times_q, node), (_, inverse) = nodes["q"], nodes["qb"]
            one = access.data >> bit & 1
            difference = (times_q, [(a - b) if one else (b - a) for a, b in zip(node, inverse)])
            flipped = crossing(difference, 0.0, True, up, down)
            if value_at(difference, up) > 0:
                problem = f"holds {one} before its write"
            elif flipped is None or value_at(difference, end) <= 0:
                problem = f"not written to {one}"
            else:
                times.append(flipped - up)
                continue
            unwritten += 1
            ones_unwritten += one
            print(f"macro.py write_mismatch: slice {bit}, row {row} {problem} in cycle {cycle}", file=sys.stderr)
    if not lags:
        raise WaveError("no write to check")
    figures = {"cells_not_written": unwritten, "ones_not_written": ones_unwritten}
    if times:
        figures["slowest_write_ns"] = max(times) * 1e9
    figures["we_en_after_wordline_ns"] = max(lags) * 1e9
    return figures


def average(wave, start, stop):
    """Mean of a wave over [start, stop], by the trapezoid rule on its own time points."""
    times, values = wave
    if not (times[0] <= start < stop <= times[-1]):
        raise WaveError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    points = [(start, value_at(wave, start))] + [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, value_at(wave, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def standby(waves, vdd):
    """Settled supply currents in uA, 40 to 60 ns after the write, and the smallest storage-node difference in mV."""
    start = edge(1) + 40e-9
    figures = {f"{part}_ua": average(signal(waves, f"{part}_current"), start, start + 20e-9) * 1e6
               for part in ("array", "periphery", "ctrl")}
    figures["leakage_ua"] = sum(figures.values())
    # An extracted core's storage nodes read xcore.xcol0_xcell0_q, the schematic's xcol1_0.xcell0.q.
    nodes = sorted(name for name in waves if name.endswith((".q", "_q")))
    if len(nodes) != 256:
        raise WaveError(f"the standby file holds {len(nodes)} cells, not 256")
    end = signal(waves, nodes[0])[0][-1]
    figures["storage_min_mv"] = min(abs(value_at(signal(waves, node), end) - value_at(signal(waves, node + "b"), end))
                                    for node in nodes) * 1e3
    return figures


BENCHES = {"checkerboard": checkerboard, "read": read, "write": write, "standby": standby,
           "write_mismatch": write_mismatch}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--file", help="wrdata file (default: BENCH.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply (default: $SIGNOFF_VDD)")
    args = parser.parse_args()
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        path = args.file or Path(os.environ["SIGNOFF_DIR"]) / f"{args.bench}.txt"
        print_figures(BENCHES[args.bench](read_wrdata(path), vdd))
    except (KeyError, ValueError, WaveError) as error:
        sys.exit(f"macro.py {args.bench}: {error}")


if __name__ == "__main__":
    main()
