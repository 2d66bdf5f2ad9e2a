#!/usr/bin/env python3
import functools
import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "generator"))
sys.path.insert(0, str(ROOT / "layout"))

import drivers  # noqa: E402
from devices import (CONT_ACTIV, CONT_POLY, CONT_SIZE, GATE_PAD, M1_ENDCAP, M1_SPACE, M1_WIDTH,  # noqa: E402
                     PSD_PMOS, TAP_WIDTH, VIA_SIZE, VIA_SPACE, mos, rect, ring, snap, via1, write_check)
from layers import METAL1, METAL2, NWELL, PSD, VIA1  # noqa: E402

LENGTH = drivers.TABLE_LENGTH_UM
SD_END = CONT_POLY + CONT_SIZE + CONT_ACTIV
SD_INNER = 2 * CONT_POLY + CONT_SIZE
STRIP = SD_END - CONT_POLY - CONT_SIZE / 2      # Activ edge to the centre of the outer strip
RING_ACTIV = 0.33           # pSD.i plus pSD.d1 in the NWell, pSD.j outside it
WIDE_SPACE = 0.22           # M1.e beside a strap wider than 0.3 um
RING_CLEAR = WIDE_SPACE - (TAP_WIDTH / 2 - M1_WIDTH / 2)   # strap to the inner edge of a ring bar
WELL_MARGIN = 0.24          # NW.e around the n+ ring, NW.f to the p+ ring
TRACK = 0.21                # channel track, as tall as a Via1 pad
MIRRORED = True

# FLOORPLANS
# Left to right: a bus is a net on a vertical Metal2 line, a column an NMOS and a PMOS (or None).
# A column takes its gate from the bus on its pad side (left, or right when mirrored) and drives the
# nearest bus of its drain net on the other side. Nets on no bus join on Metal1 inside their ring.
FLOORPLANS = {
    "wl_driver": ["in", ("xmn1", "xmp1"), "mid", ("xmn2", "xmp2"), "wl"],
    "precharge_driver": ["in", ("xmn1", "xmp1"), "mid", ("xmn2", "xmp2"), "out"],
    "write_driver": ["dl", ("xmnpd0", None, MIRRORED), "pull0", ("xmng0", "xmpg0", MIRRORED), "en_n0",
                     ("xmna0", "xmpa0", MIRRORED), "we_en", ("xmnb0", "xmpb0", MIRRORED), "d_n",
                     ("xmnd", "xmpd", MIRRORED), "d", ("xmnb1", "xmpb1"), "we_en", ("xmna1", "xmpa1"),
                     "en_n1", ("xmng1", "xmpg1"), "pull1", ("xmnpd1", None), "dl_n"],
}


@functools.cache
def sized():
    """Every driver as drivers.py sizes it, simulated once a process."""
    return {result.driver: result for result, _ in drivers.size_all(list(drivers.PORTS))}


def activ_width(fingers):
    return 2 * SD_END + fingers * LENGTH + (fingers - 1) * SD_INNER


def via_rows(height):
    return max(1, int((height - 0.02 + VIA_SPACE + 1e-9) // (VIA_SIZE + VIA_SPACE)))


def via_array(cell, x, y, count, height):
    """count Via1 centred on (x, y) inside a strap of the given height; returns the array's half height."""
    rows = min(count, via_rows(height))
    columns = math.ceil(count / rows)
    pitch = VIA_SIZE + VIA_SPACE
    for i in range(count):
        column, row = divmod(i, rows)
        xc = x + (column - (columns - 1) / 2) * pitch
        yc = y + (row - (rows - 1) / 2) * pitch
        rect(cell, VIA1, xc - VIA_SIZE / 2, yc - VIA_SIZE / 2, xc + VIA_SIZE / 2, yc + VIA_SIZE / 2)
    return (rows * VIA_SIZE + (rows - 1) * VIA_SPACE) / 2


def even(value, direction):
    """value moved outward onto the 10 nm grid."""
    steps = value / 0.01
    return round((math.floor(steps + 1e-6) if direction < 0 else math.ceil(steps - 1e-6)) * 0.01, 4)


def strap_height(plan):
    return max(plan["metal1_um"], VIA_SIZE + 0.02)


def draw(lib, name):
    result = sized()[name]
    devices = {device.name: device for device in result.devices}
    plans = result.plans
    plan = FLOORPLANS[name]
    ports = drivers.PORTS[name].split()
    cell = lib.new_cell(name)

    # COLUMNS AND BUSES
    items = []
    for item in plan:
        if isinstance(item, str):
            items.append({"bus": item})
        else:
            n, p, *mirror = item
            items.append({"devices": [devices[d] if d else None for d in (n, p)], "mirrored": bool(mirror)})

    def target(position, net, mirrored):
        step = -1 if mirrored else 1
        index = position + step
        while 0 <= index < len(items):
            if items[index].get("bus") == net:
                return index
            index += step
        return None

    bus_nets = {item["bus"] for item in items if "bus" in item}
    straps = []                     # (item index, device, net, bus index)
    for position, item in enumerate(items):
        if "devices" not in item:
            continue
        for device in filter(None, item["devices"]):
            side = position + (1 if item["mirrored"] else -1)
            if items[side].get("bus") != device.gate:
                raise ValueError(f"{name}: {device.name} takes its gate from {device.gate}")
            for net in {device.drain, device.source} & bus_nets:
                bus = target(position, net, item["mirrored"])
                if bus is None:
                    raise ValueError(f"{name}: no {net} bus beside {device.name}")
                straps.append((position, device, net, bus))

    widths = {}
    for _, device, _, bus in straps:
        height = strap_height(plans[device.name])
        rows = min(plans[device.name]["via1"], via_rows(height))
        columns = math.ceil(plans[device.name]["via1"] / rows)
        widths[bus] = max(widths.get(bus, 0.0), columns * VIA_SIZE + (columns - 1) * VIA_SPACE + 0.02)
    for index, item in enumerate(items):
        if "bus" in item:
            item["width"] = max(VIA_SIZE + 0.02, widths.get(index, 0.0))
            item["margin"] = max(GATE_PAD / 2 + M1_SPACE + M1_WIDTH / 2 - STRIP,
                                 item["width"] / 2 + M1_ENDCAP + WIDE_SPACE + M1_WIDTH / 2 - STRIP)

    cursor = 0.0
    for item in items:
        if "bus" in item:
            item["x"] = snap(cursor + item["margin"])
            cursor = item["x"] + item["margin"]
        else:
            item["x"] = cursor
            item["width"] = max(activ_width(d.fingers) for d in filter(None, item["devices"]))
            cursor += item["width"]
    inner_left = items[0]["x"] - items[0]["margin"]
    inner_right = items[-1]["x"] + items[-1]["margin"]

    # DEVICES
    # The gate pads of a row line up, so two devices can share a pad on the bus between them.
    local = {}
    drawn = {}

    probe = gdstk.Cell("probe")
    offsets = {}
    for device in result.devices:
        geometry = mos(probe, device.kind[0], 0.0, 0.0, device.width / device.fingers, LENGTH,
                       fingers=device.fingers, gate="top" if device.kind == "nmos" else "bottom",
                       contacts=plans[device.name]["contacts"])
        offsets[device.name] = geometry.gate_pad[1]

    def place(kind, pad_y):
        for position, item in enumerate(items):
            if "devices" not in item:
                continue
            device = item["devices"][0 if kind == "n" else 1]
            if device is None:
                continue
            w = device.width / device.fingers
            width = activ_width(device.fingers)
            x = item["x"] + item["width"] - width if item["mirrored"] else item["x"]
            pad = items[position + (1 if item["mirrored"] else -1)]["x"]
            drawn[device.name] = (position, device, mos(
                cell, kind, x, pad_y - offsets[device.name], w, LENGTH, fingers=device.fingers,
                gate="top" if kind == "n" else "bottom", gate_x=pad, contacts=plans[device.name]["contacts"]))

    def roles(device, geometry, mirrored):
        names = [device.source if i % 2 == 0 else device.drain for i in range(len(geometry.diffusions))]
        return list(zip(geometry.diffusions, reversed(names) if mirrored else names))

    def levels(kind, names):
        """Local strap centre and strap base, counted from the pads away from the Activ."""
        sign = 1 if kind == "n" else -1
        edge = max(sign * drawn[d][2].gate_pad[1] for d in names) + GATE_PAD / 2 + WIDE_SPACE
        nets = set()
        for d in names:
            position, device, geometry = drawn[d]
            for _, net in roles(device, geometry, items[position]["mirrored"]):
                if net not in bus_nets and net not in ("vdd", "vss"):
                    nets.add(net)
        if nets:
            local_y = edge + M1_WIDTH / 2
            edge = local_y + M1_WIDTH / 2 + WIDE_SPACE
        else:
            local_y = None
        return (sign * local_y if local_y is not None else None), sign * edge

    n_names = [d.name for d in result.devices if d.kind == "nmos"]
    p_names = [d.name for d in result.devices if d.kind == "pmos"]
    place("n", 0.0)
    n_local, n_base = levels("n", n_names)
    n_heights = [strap_height(plans[d.name]) for _, d, _, _ in straps if d.kind == "nmos"]
    n_ring_top = even(n_base + max(n_heights, default=0.0) + RING_CLEAR, 1)
    n_ring_bottom = snap(min(drawn[d][2].activ[1] for d in n_names) - RING_ACTIV)

    tracks = [net for index, net in enumerate(plan)
              if isinstance(net, str) and net in ports and 0 < index < len(plan) - 1]
    tracks = list(dict.fromkeys(tracks))
    channel = max(2 * WELL_MARGIN, len(tracks) * (TRACK + M1_SPACE) + M1_SPACE - 2 * (TAP_WIDTH / 2 - M1_WIDTH / 2))
    p_ring_bottom = even(n_ring_top + 2 * TAP_WIDTH + channel, 1)

    p_heights = [strap_height(plans[d.name]) for _, d, _, _ in straps if d.kind == "pmos"]
    p_base = p_ring_bottom + max(p_heights, default=0.0) + RING_CLEAR
    has_local = any(net not in bus_nets and net not in ("vdd", "vss")
                    for d in p_names for net in (devices[d].drain, devices[d].source))
    pad_floor = p_base + WIDE_SPACE + (M1_WIDTH + M1_SPACE if has_local else 0.0)
    place("p", snap(pad_floor + GATE_PAD / 2))
    p_local, p_base = levels("p", p_names)
    p_ring_top = snap(max(drawn[d][2].activ[3] for d in p_names) + RING_ACTIV)

    # one pSD over the row, to leave no notch between devices of different widths
    boxes = [drawn[d][2].activ for d in p_names]
    rect(cell, PSD, min(b[0] for b in boxes) - PSD_PMOS, min(b[1] for b in boxes) - PSD_PMOS,
         max(b[2] for b in boxes) + PSD_PMOS, max(b[3] for b in boxes) + PSD_PMOS)

    # STRIPS
    n_rail = max(0.30, max(plans[d]["metal1_um"] for d in n_names))
    p_rail = max(0.30, max(plans[d]["metal1_um"] for d in p_names))
    for d, (position, device, geometry) in drawn.items():
        n = device.kind == "nmos"
        supply = "vss" if n else "vdd"
        base, local_y = (n_base, n_local) if n else (p_base, p_local)
        height = strap_height(plans[d])
        end = geometry.strip[1] if n else geometry.strip[0]
        for x, net in roles(device, geometry, items[position]["mirrored"]):
            if net == supply:
                y = n_ring_bottom - TAP_WIDTH / 2 if n else p_ring_top + TAP_WIDTH / 2
                far = geometry.strip[0] if n else geometry.strip[1]
                rect(cell, METAL1, x - M1_WIDTH / 2, y, x + M1_WIDTH / 2, far)
            elif net in bus_nets:
                y = base + (height if n else -height) / 2
                rect(cell, METAL1, x - M1_WIDTH / 2, end, x + M1_WIDTH / 2, y)
            else:
                rect(cell, METAL1, x - M1_WIDTH / 2, end, x + M1_WIDTH / 2, local_y)
                local.setdefault((net, n), []).append(x)
    for (net, n), xs in local.items():
        y = n_local if n else p_local
        rect(cell, METAL1, min(xs) - M1_WIDTH / 2, y - M1_WIDTH / 2, max(xs) + M1_WIDTH / 2, y + M1_WIDTH / 2)

    # STRAPS
    spans = {index: [] for index, item in enumerate(items) if "bus" in item}
    for position, device, net, bus in straps:
        geometry = drawn[device.name][2]
        n = device.kind == "nmos"
        base = n_base if n else p_base
        height = strap_height(plans[device.name])
        y0, y1 = (base, base + height) if n else (base - height, base)
        xs = [x for x, strip in roles(device, geometry, items[position]["mirrored"]) if strip == net]
        bus_x = items[bus]["x"]
        reach = items[bus]["width"] / 2 - 0.01 + M1_ENDCAP
        rect(cell, METAL1, min(min(xs) - M1_WIDTH / 2, bus_x - reach), y0,
             max(max(xs) + M1_WIDTH / 2, bus_x + reach), y1)
        half = via_array(cell, bus_x, (y0 + y1) / 2, plans[device.name]["via1"], height)
        spans[bus] += [(y0 + y1) / 2 - half - M1_ENDCAP, (y0 + y1) / 2 + half + M1_ENDCAP]

    for d, (position, device, geometry) in drawn.items():
        x, y = geometry.gate_pad
        via1(cell, x, y)
        spans[position + (1 if items[position]["mirrored"] else -1)] += [y - 0.145, y + 0.145]

    # RINGS AND RAILS
    # Ring sides are whole 10 nm steps, so the contact rows centre on the 5 nm grid.
    left, right = even(inner_left, -1), even(inner_right, 1)
    n_ring_bottom, n_ring_top = even(n_ring_bottom, -1), n_ring_top
    p_ring_bottom, p_ring_top = p_ring_bottom, even(p_ring_top, 1)
    n_box = ring(cell, "p", left, n_ring_bottom, right, n_ring_top)
    p_box = ring(cell, "n", left, p_ring_bottom, right, p_ring_top)
    edge_left, edge_right = n_box[0] - WELL_MARGIN, n_box[2] + WELL_MARGIN
    rect(cell, NWELL, edge_left, p_box[1] - WELL_MARGIN, edge_right, p_box[3] + WELL_MARGIN)
    vss = (n_box[0], n_ring_bottom - TAP_WIDTH / 2 + M1_WIDTH / 2 - n_rail, n_box[2],
           n_ring_bottom - TAP_WIDTH / 2 + M1_WIDTH / 2)
    vdd = (p_box[0], p_ring_top + TAP_WIDTH / 2 - M1_WIDTH / 2, p_box[2],
           p_ring_top + TAP_WIDTH / 2 - M1_WIDTH / 2 + p_rail)
    rect(cell, METAL1, *vss)
    rect(cell, METAL1, *vdd)

    # CHANNEL
    pins = {"vdd": [(METAL1, vdd)], "vss": [(METAL1, vss)]}
    channel_bottom = n_box[3] - (TAP_WIDTH / 2 - M1_WIDTH / 2) + M1_SPACE
    for k, net in enumerate(tracks):
        y = channel_bottom + k * (TRACK + M1_SPACE) + TRACK / 2
        box = (edge_left, y - TRACK / 2, edge_right, y + TRACK / 2)
        rect(cell, METAL1, *box)
        pins[net] = [(METAL1, box)]
        for index, item in enumerate(items):
            if item.get("bus") == net:
                via1(cell, item["x"], y, vertical=False)
                spans[index] += [y - 0.105, y + 0.105]
    middle = (n_box[3] + p_box[1]) / 2
    for index, edge in ((0, edge_left), (len(items) - 1, edge_right)):
        net = items[index]["bus"]
        if net in ports and net not in pins:
            x = items[index]["x"]
            box = (min(x, edge), middle - 0.13, max(x, edge), middle + 0.13)
            rect(cell, METAL2, *box)
            pins[net] = [(METAL2, box)]
            spans[index] += [middle - 0.13, middle + 0.13]

    # BUSES
    for index, ys in spans.items():
        item = items[index]
        if ys:
            half = item["width"] / 2
            rect(cell, METAL2, item["x"] - half, min(ys), item["x"] + half, max(ys))

    missing = set(ports) - set(pins)
    if missing:
        raise ValueError(f"{name}: no pin for {sorted(missing)}")

    # lower-left corner to the origin
    (x0, y0), _ = cell.bounding_box()
    for polygon in cell.polygons:
        polygon.translate(-x0, -y0)
    return cell, {net: [(layer, (snap(a - x0), snap(b - y0), snap(c - x0), snap(d - y0)))
                        for layer, (a, b, c, d) in shapes]
                  for net, shapes in pins.items()}


if __name__ == "__main__":
    for name in FLOORPLANS:
        write_check(name, functools.partial(draw, name=name))
