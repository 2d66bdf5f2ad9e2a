"""Latch-up tie distance (LU.b) and wide-metal spacing of a GDS, measured on the flattened top cell.

Usage: rules.py LAYOUT.gds [TOPCELL]
Prints one line a rule and exits 1 on any violation, 2 when the layout can't be read.
"""

import sys
from pathlib import Path

import gdstk
import numpy as np

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

TIE_REACH = 20.0    # LU.b
SAMPLE = 0.1        # boundary step of the distance figure

# layer, wider than, parallel run above, space
WIDE_RULES = [
    ("Metal1", (8, 0), 0.30, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.60),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal2", (10, 0), 10.0, 10.0, 0.60),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 10.0, 10.0, 0.60),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 10.0, 10.0, 0.60),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 10.0, 10.0, 0.60),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

EPS = 1e-6


class LayoutError(Exception):
    pass


def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise LayoutError(f"{path}: not a readable GDS ({error})") from error
    cells = {cell.name: cell for cell in library.cells}
    if top is not None:
        if top not in cells:
            raise LayoutError(f"{path}: no cell {top}")
        return cells[top]
    tops = library.top_level()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, name one")
    return tops[0]


def shapes(cell, layer):
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def merge(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


# LU.B

def segments(polygons):
    starts, ends = [], []
    for polygon in polygons:
        points = polygon.points
        starts.append(points)
        ends.append(np.roll(points, -1, axis=0))
    if not starts:
        return np.zeros((0, 2)), np.zeros((0, 2))
    return np.concatenate(starts), np.concatenate(ends)


def distance_to(points, polygons, starts, ends):
    """Distance from each point to the nearest polygon (zero inside one)."""
    direction = ends - starts
    length2 = np.maximum((direction ** 2).sum(axis=1), EPS)
    best = np.full(len(points), np.inf)
    for chunk in range(0, len(points), 2000):
        p = points[chunk:chunk + 2000, None, :]
        t = np.clip(((p - starts) * direction).sum(axis=2) / length2, 0.0, 1.0)
        nearest = starts + t[..., None] * direction
        best[chunk:chunk + 2000] = np.sqrt(((p - nearest) ** 2).sum(axis=2)).min(axis=1)
    inside = np.array(gdstk.inside(points, polygons), dtype=bool)
    best[inside] = 0.0
    return best


def boundary_points(polygon):
    points = []
    vertices = polygon.points
    for a, b in zip(vertices, np.roll(vertices, -1, axis=0)):
        steps = max(1, int(np.ceil(np.hypot(*(b - a)) / SAMPLE)))
        for k in range(steps):
            points.append(a + (b - a) * k / steps)
    return np.array(points)


def tie_reach(cell):
    """N+ Activ outside NWell beyond TIE_REACH of a pSD substrate tie: (violations, worst distance)."""
    activ = merge(shapes(cell, ACTIV))
    implant = merge(shapes(cell, PSD))
    well = merge(shapes(cell, NWELL))
    outside = gdstk.boolean(activ, well, "not")
    ties = gdstk.boolean(outside, implant, "and")
    nplus = gdstk.boolean(outside, implant, "not")
    if not nplus:
        return [], 0.0
    if not ties:
        return [polygon.bounding_box() for polygon in nplus], float("inf")

    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=0.001)
    far = gdstk.boolean(nplus, reach, "not")
    violations = [polygon.bounding_box() for polygon in far if abs(polygon.area()) > EPS]

    starts, ends = segments(ties)
    worst = 0.0
    for polygon in nplus:
        points = boundary_points(polygon)
        worst = max(worst, float(distance_to(points, ties, starts, ends).max()))
    return violations, worst


# WIDE-METAL SPACING

def edges(polygon):
    """Axis-parallel edges with their outward normal: (axis, position, low, high, normal)."""
    points = polygon.points
    area2 = np.sum(points[:, 0] * np.roll(points[:, 1], -1) - np.roll(points[:, 0], -1) * points[:, 1])
    turn = 1.0 if area2 > 0 else -1.0
    found = []
    for a, b in zip(points, np.roll(points, -1, axis=0)):
        dx, dy = b - a
        if abs(dx) < EPS and abs(dy) > EPS:
            normal = turn * np.sign(dy)           # outward normal along x
            found.append(("x", a[0], min(a[1], b[1]), max(a[1], b[1]), normal))
        elif abs(dy) < EPS and abs(dx) > EPS:
            normal = -turn * np.sign(dx)          # outward normal along y
            found.append(("y", a[1], min(a[0], b[0]), max(a[0], b[0]), normal))
    return found


def on_boundary(edge, metal):
    """True when the metal is absent just outside this edge."""
    axis, position, low, high, normal = edge
    middle = (low + high) / 2
    probe = position + normal * 0.002
    point = (probe, middle) if axis == "x" else (middle, probe)
    return not gdstk.inside([point], metal)[0]


def wide_spacing(cell, layer, width, run, space):
    """Spaces under `space` between metal and its parts wider than `width`, over a run above `run`.

    Returns (violations, smallest space found beside a wide part over such a run, or None).
    """
    metal = merge(shapes(cell, layer))
    if not metal:
        return [], None
    core = gdstk.offset(metal, -width / 2 - EPS, join="miter")
    wide = gdstk.offset(core, width / 2 + EPS, join="miter") if core else []
    if not wide:
        return [], None

    wide_edges = [e for polygon in wide for e in edges(polygon) if on_boundary(e, metal)]
    metal_edges = [e for polygon in metal for e in edges(polygon)]
    violations, smallest = [], None
    for axis, position, low, high, normal in wide_edges:
        for other_axis, other_position, other_low, other_high, other_normal in metal_edges:
            if other_axis != axis or other_normal != -normal:
                continue
            gap = (other_position - position) * normal
            if gap <= EPS:
                continue
            overlap = min(high, other_high) - max(low, other_low)
            if overlap <= run + EPS:
                continue
            smallest = gap if smallest is None else min(smallest, gap)
            if gap < space - EPS:
                violations.append((axis, position, other_position, max(low, other_low), min(high, other_high)))
    return violations, smallest


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        cell = load(argv[1], argv[2] if len(argv) == 3 else None)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    failed = False
    far, worst = tie_reach(cell)
    print(f"LU.b: {len(far)} N+ areas beyond {TIE_REACH:g} um of a substrate tie, "
          f"farthest point {worst:.2f} um")
    for box in far:
        print(f"  LU.b violation near {box[0][0]:.3f},{box[0][1]:.3f} .. {box[1][0]:.3f},{box[1][1]:.3f}")
    failed |= bool(far)

    for name, layer, width, run, space in WIDE_RULES:
        violations, smallest = wide_spacing(cell, layer, width, run, space)
        shown = "none" if smallest is None else f"{smallest:.3f} um"
        print(f"{name} wide spacing (wider than {width:g}, run above {run:g}, space {space:g}): "
              f"{len(violations)} violations, smallest {shown}")
        for axis, a, b, low, high in violations:
            where = f"x {a:.3f}/{b:.3f}, y {low:.3f}..{high:.3f}" if axis == "x" else \
                f"y {a:.3f}/{b:.3f}, x {low:.3f}..{high:.3f}"
            print(f"  {name} space {abs(b - a):.3f} um at {where}")
        failed |= bool(violations)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
