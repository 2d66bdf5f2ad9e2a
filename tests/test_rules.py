import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402


def write(tmp_path, shapes, name="t.gds"):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("top")
    for layer, (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    path = tmp_path / name
    library.write_gds(str(path))
    return path


def tie(x0, y0):
    return [(rules.ACTIV, (x0, y0, x0 + 0.3, y0 + 0.3)), (rules.PSD, (x0 - 0.03, y0 - 0.03, x0 + 0.33, y0 + 0.33))]


def nplus(x0, width=1.0):
    return [(rules.ACTIV, (x0, 0.0, x0 + width, 0.3))]


# LU.B

@pytest.mark.parametrize("far_edge, expected", [(19.9, 0), (20.1, 1)])
def test_tie_reach_limit(tmp_path, far_edge, expected):
    # tie's right edge at x = 0.3; the N+ area ends far_edge beyond it
    path = write(tmp_path, tie(0.0, 0.0) + nplus(1.3, far_edge - 1.0))
    far, worst = rules.tie_reach(rules.load(path))
    assert len(far) == expected
    assert worst == pytest.approx(far_edge, abs=0.02)


def test_tie_reach_worst_in_both_orders(tmp_path):
    near = nplus(1.3, 4.0)                       # ends 5.0 um from the tie
    distant = [(rules.ACTIV, (-12.3, 0.0, -11.3, 0.3))]   # 12.3 um from the tie's left edge
    for order, name in ((near + distant, "a.gds"), (distant + near, "b.gds")):
        far, worst = rules.tie_reach(rules.load(write(tmp_path, tie(0.0, 0.0) + order, name)))
        assert far == []
        assert worst == pytest.approx(12.3, abs=0.02)


def test_nwell_hides_nplus(tmp_path):
    shapes = tie(0.0, 0.0) + nplus(30.0) + [(rules.NWELL, (29.0, -1.0, 32.0, 1.3))]
    far, _ = rules.tie_reach(rules.load(write(tmp_path, shapes)))
    assert far == []


def test_no_tie_fails(tmp_path):
    far, worst = rules.tie_reach(rules.load(write(tmp_path, nplus(0.0))))
    assert len(far) == 1 and worst == float("inf")


# WIDE METAL

def lines(layer, wide, space, run=2.0, flip=False):
    a = (layer, (0.0, 0.0, wide, run))
    b = (layer, (wide + space, 0.0, wide + space + 0.2, run))
    return [b, a] if flip else [a, b]


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_space(tmp_path, space, expected, flip):
    cell = rules.load(write(tmp_path, lines((8, 0), 0.4, space, flip=flip)))
    violations, smallest = rules.wide_spacing(cell, (8, 0), 0.30, 1.0, 0.22)
    assert len(violations) == expected
    assert smallest == pytest.approx(space, abs=1e-4)


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("space, expected", [(0.23, 1), (0.25, 0)])
def test_metal2_wide_space(tmp_path, space, expected, flip):
    cell = rules.load(write(tmp_path, lines((10, 0), 0.5, space, flip=flip)))
    violations, smallest = rules.wide_spacing(cell, (10, 0), 0.39, 1.0, 0.24)
    assert len(violations) == expected
    assert smallest == pytest.approx(space, abs=1e-4)


def test_narrow_lines_and_short_runs_are_exempt(tmp_path):
    narrow = rules.load(write(tmp_path, lines((8, 0), 0.3, 0.19), "narrow.gds"))
    assert rules.wide_spacing(narrow, (8, 0), 0.30, 1.0, 0.22) == ([], None)
    short = rules.load(write(tmp_path, lines((8, 0), 0.4, 0.19, run=0.9), "short.gds"))
    assert rules.wide_spacing(short, (8, 0), 0.30, 1.0, 0.22)[0] == []


def test_smallest_space_in_both_orders(tmp_path):
    close = [((10, 0), (0.0, 0.0, 0.5, 2.0)), ((10, 0), (0.8, 0.0, 1.0, 2.0))]      # 0.30 to the right
    closer = [((10, 0), (-0.46, 0.0, -0.21, 2.0))]                                   # 0.21 to the left
    for order, name in ((close + closer, "a.gds"), (closer + close, "b.gds")):
        violations, smallest = rules.wide_spacing(rules.load(write(tmp_path, order, name)), (10, 0), 0.39, 1.0, 0.24)
        assert len(violations) == 1
        assert smallest == pytest.approx(0.21, abs=1e-4)


# BAD INPUT

def test_missing_layout_fails(tmp_path, capsys):
    assert rules.main(["rules.py", str(tmp_path / "none.gds")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_garbled_layout_fails(tmp_path, capsys):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    assert rules.main(["rules.py", str(path)]) == 2


def test_main_reports_violation(tmp_path, capsys):
    path = write(tmp_path, tie(0.0, 0.0) + lines((8, 0), 0.4, 0.21))
    assert rules.main(["rules.py", str(path)]) == 1
    assert "Metal1 wide spacing" in capsys.readouterr().out
