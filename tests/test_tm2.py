"""The check of space beside wide TopMetal2 lines (TM2.bR) on small drawn cases."""

import subprocess
from pathlib import Path

import pytest

from test_nwell import draw, klayout_python

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "tm2_spacing.py"

TOPMETAL2, IND, METAL1 = (134, 0), (27, 0), (8, 0)


def lines(*boxes, layer=TOPMETAL2):
    return [(layer, box) for box in boxes], []


def check(gds):
    return subprocess.run([klayout_python(), str(SCRIPT), str(gds)], capture_output=True,
                          text=True, timeout=120)


def failures(result):
    return [line for line in result.stdout.splitlines() if line.startswith("TM2.bR:")]


@pytest.mark.parametrize("second, where", [
    ((0, 12, 100, 22), "2.000 um apart at (50.000, 11.000) over a run of 100.000 um"),
    ((0, 12, 100, 14), "at (0.000, 0.000; 100.000, 10.000)"),
], ids=["two_wide_lines", "narrow_beside_wide"])
def test_two_microns_beside_a_wide_line_fail_once(tmp_path, second, where):
    gds = draw(tmp_path / "near.gds", lines((0, 0, 100, 10), second))
    result = check(gds)
    assert result.returncode == 1, result.stdout + result.stderr
    found = failures(result)
    assert len(found) == 1, found
    assert where in found[0]
    wide = 2 if second[3] - second[1] > 5 else 1
    assert result.stdout.splitlines()[-1] == (
        f"tm2_spacing: 2 TopMetal2 lines of top checked, {wide} over 5.0 um wide, 1 failed")


def test_wide_lines_five_microns_apart_pass(tmp_path):
    gds = draw(tmp_path / "apart.gds", lines((0, 0, 100, 10), (0, 15, 100, 25)))
    result = check(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == (
        "tm2_spacing: 2 TopMetal2 lines of top checked, 2 over 5.0 um wide, none within "
        "5.0 um of a wide line over a run of more than 50.0 um")


def test_run_under_fifty_microns_passes(tmp_path):
    gds = draw(tmp_path / "short.gds", lines((0, 0, 40, 10), (0, 12, 40, 22)))
    result = check(gds)
    assert result.returncode == 0, result.stdout + result.stderr


def test_lines_of_exactly_five_microns_are_not_wide(tmp_path):
    gds = draw(tmp_path / "five.gds", lines((0, 0, 100, 5), (0, 7, 100, 12)))
    result = check(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "0 over 5.0 um wide" in result.stdout


def test_wide_lines_under_ind_are_exempt(tmp_path):
    gds = draw(tmp_path / "ind.gds", lines((0, 0, 100, 10), (0, 12, 100, 22)),
               lines((-1, -1, 101, 23), layer=IND))
    result = check(gds)
    assert result.returncode == 0, result.stdout + result.stderr


def test_a_layout_without_topmetal2_is_undecided(tmp_path):
    gds = draw(tmp_path / "none.gds", lines((0, 0, 10, 10), layer=METAL1))
    result = check(gds)
    assert result.returncode == 1
    assert "holds no TopMetal2" in result.stderr
    assert not result.stdout


def test_a_missing_file_is_undecided(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "no GDS at" in result.stderr
