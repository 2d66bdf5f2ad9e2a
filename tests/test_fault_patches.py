"""Every planted fault's patch must still apply to the tree it is planted in, since a patch whose context has moved
makes the sign-off's fault check end in an error instead of a caught fault."""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def dry_run(patch, tree):
    return subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--fuzz=0", "-d", str(tree), "-i", str(patch)],
                          capture_output=True, text=True)


def test_there_are_fault_patches():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_patch_applies_to_the_tree(patch):
    result = dry_run(patch, ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAILED" not in result.stdout and "offset" not in result.stdout, result.stdout


def test_a_patch_whose_context_moved_fails(tmp_path):
    # The logic fault against a copy of the controller with one line of its context changed
    (tmp_path / "rtl").mkdir()
    text = (ROOT / "rtl" / "sram_ctrl.sv").read_text()
    moved = text.replace("assign sense_raw", "assign sense_raw_moved", 1)
    assert moved != text
    (tmp_path / "rtl" / "sram_ctrl.sv").write_text(moved)
    result = dry_run(ROOT / "tests" / "faults" / "pre_n_without_clk_late.patch", tmp_path)
    assert result.returncode != 0


def test_a_missing_file_fails(tmp_path):
    result = dry_run(ROOT / "tests" / "faults" / "pre_n_without_clk_late.patch", tmp_path)
    assert result.returncode != 0
