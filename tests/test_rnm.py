import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import rnm  # noqa: E402

SCRIPT = ROOT / "benches" / "rnm.py"
CASES = ROOT / "tests" / "cases"


def inverter(vin, low, high, vdd=1.0):
    """Piecewise-linear inverter: vdd below low, 0 above high, a straight line between."""
    return np.interp(vin, [0.0, low, high, vdd], [vdd, vdd, 0.0, 0.0])


def write_curves(path, forced_q, forced_qb, vdd=1.0, step=0.001):
    sweep = np.linspace(0.0, vdd, round(vdd / step) + 1)
    rows = np.column_stack([sweep, forced_q(sweep), forced_qb(sweep)])
    text = " v-sweep v(xforce_q.qb) v(xforce_qb.q)\n"
    text += "".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows)
    path.write_text(text)
    return path


def run_script(*args, env=None):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          env=env or os.environ.copy())
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures


# KNOWN ANSWERS

def test_symmetric_inverters(tmp_path):
    # Inverters falling from 0.4 V to 0.6 V: the square in each lobe runs from (0, 0.6) to (0.4, 1.0).
    same = lambda v: inverter(v, 0.4, 0.6)
    path = write_curves(tmp_path / "curves.txt", same, same)
    code, figures = run_script(path)
    assert code == 0
    assert figures["rnm_mv"] == pytest.approx(400.0, abs=1.0)
    assert figures["rnm_q_low_mv"] == pytest.approx(400.0, abs=1.0)
    assert figures["rnm_q_high_mv"] == pytest.approx(400.0, abs=1.0)


def test_unequal_lobes_in_both_orders(tmp_path):
    # Near-ideal steps at a (q forced) and b (qb forced): the lobes are min(a, 1 - b) and min(1 - a, b).
    step_at = lambda threshold: (lambda v: inverter(v, threshold, threshold + 0.001))
    first = rnm.lobes(*rnm.read_curves(write_curves(tmp_path / "a.txt", step_at(0.3), step_at(0.4))))
    second = rnm.lobes(*rnm.read_curves(write_curves(tmp_path / "b.txt", step_at(0.4), step_at(0.3))))
    assert first == pytest.approx((0.300, 0.400), abs=0.002)
    assert second == pytest.approx((0.400, 0.300), abs=0.002)
    for name in ("a.txt", "b.txt"):
        code, figures = run_script(tmp_path / name)
        assert code == 0
        assert figures["rnm_mv"] == pytest.approx(300.0, abs=2.0)


def test_read_from_signoff_dir(tmp_path):
    same = lambda v: inverter(v, 0.45, 0.55)
    write_curves(tmp_path / rnm.CURVES, same, same)
    code, figures = run_script(env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert code == 0
    assert figures["rnm_mv"] == pytest.approx(450.0, abs=1.0)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    code, figures = run_script(tmp_path / "absent.txt")
    assert code != 0 and "rnm_mv" not in figures
    code, figures = run_script(env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert code != 0 and "rnm_mv" not in figures


@pytest.mark.parametrize("body", [
    "",
    " v-sweep v(a) v(b)\n",
    " v-sweep v(a) v(b)\n" + "0.0 1.0\n" * 20,
    " v-sweep v(a) v(b)\n" + "".join(f"{k / 100} 1.0 nan\n" for k in range(20)),
    " v-sweep v(a) v(b)\n" + "".join(f"{k / 100} 1.0 x\n" for k in range(20)),
    " v-sweep v(a) v(b)\n" + "".join(f"{(k % 10) / 100} {1 - k / 100} {1 - k / 100}\n" for k in range(20)),
])
def test_garbled_file_fails(tmp_path, body):
    path = tmp_path / "garbled.txt"
    path.write_text(body)
    code, figures = run_script(path)
    assert code != 0 and "rnm_mv" not in figures


def test_truncated_case_fails():
    code, figures = run_script(CASES / "rnm_truncated.txt")
    assert code != 0 and "rnm_mv" not in figures


def test_rising_curve_fails(tmp_path):
    path = write_curves(tmp_path / "rising.txt", lambda v: 1.0 - inverter(v, 0.4, 0.6) + 2 * v,
                        lambda v: inverter(v, 0.4, 0.6))
    with pytest.raises(ValueError):
        rnm.lobes(*rnm.read_curves(path))
    assert run_script(path)[0] != 0
