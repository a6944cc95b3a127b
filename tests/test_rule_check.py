"""Tests of tools/rule_check.py on small layouts drawn here with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "rule_check.py"

METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)
ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)


def draw(path, boxes):
    """Write a one-cell GDS of boxes [(layer, x0, y0, x1, y1) in um]."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x0, y0, x1, y1 in boxes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def run(path, *extra):
    done = subprocess.run([sys.executable, str(TOOL), str(path), *extra], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line and not line.startswith(" "):
            name, value = line.split(" = ")
            figures[name.strip()] = int(value)
    return done, figures


def tie(x, y):
    """A contacted substrate tie, 1 um square, with its corner at (x, y)."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (CONT, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


# Wide-line spacing: a 0.5 um wide Metal1 line, 5 um long, and a 0.2 um neighbour
@pytest.mark.parametrize("gap, expected", [(0.20, 1), (0.21, 1), (0.23, 0), (0.30, 0)])
def test_metal1_wide_space(tmp_path, gap, expected):
    gds = draw(tmp_path / "m1.gds", [(METAL1, 0, 0, 5, 0.5), (METAL1, 0, 0.5 + gap, 5, 0.7 + gap)])
    done, got = run(gds)
    assert got["wide_space_metal1_0p22_violations"] == expected
    assert done.returncode == expected


@pytest.mark.parametrize("order", ["wide first", "narrow first"])
def test_metal1_wide_space_both_orders_and_sides(tmp_path, order):
    wide = (METAL1, 0, 0, 5, 0.5)
    narrow = (METAL1, 0, -0.4, 5, -0.2)
    boxes = [wide, narrow] if order == "wide first" else [narrow, wide]
    _, got = run(draw(tmp_path / "m1.gds", boxes))
    assert got["wide_space_metal1_0p22_violations"] == 1


def test_two_narrow_lines_are_not_held_to_the_wide_space(tmp_path):
    # 0.3 um is not wider than 0.3 um
    _, got = run(draw(tmp_path / "m1.gds", [(METAL1, 0, 0, 5, 0.3), (METAL1, 0, 0.5, 5, 0.8)]))
    assert got["wide_space_metal1_0p22_violations"] == 0


@pytest.mark.parametrize("run_um, expected", [(1.0, 0), (1.2, 1)])
def test_parallel_run_above_1um(tmp_path, run_um, expected):
    boxes = [(METAL1, 0, 0, 5, 0.5), (METAL1, 0, 0.7, run_um, 0.9)]
    _, got = run(draw(tmp_path / "m1.gds", boxes))
    assert got["wide_space_metal1_0p22_violations"] == expected


def test_metal2_uses_its_own_width_and_space(tmp_path):
    # 0.23 um beside a 0.4 um line: fine on Metal1 rules, a violation on Metal2
    boxes = [(METAL2, 0, 0, 5, 0.4), (METAL2, 0, 0.63, 5, 0.83), (METAL1, 0, 0, 5, 0.4), (METAL1, 0, 0.63, 5, 0.83)]
    _, got = run(draw(tmp_path / "m.gds", boxes))
    assert got["wide_space_metal2_0p24_violations"] == 1
    assert got["wide_space_metal1_0p22_violations"] == 0


def test_ten_micron_plates_need_0p6(tmp_path):
    boxes = [(METAL1, 0, 0, 11, 11), (METAL1, 0, 11.5, 11, 22.5)]
    _, got = run(draw(tmp_path / "m.gds", boxes))
    assert got["wide_space_metal1_0p6_violations"] == 1
    boxes = [(METAL1, 0, 0, 11, 11), (METAL1, 0, 11.7, 11, 22.7)]
    _, got = run(draw(tmp_path / "m.gds", boxes))
    assert got["wide_space_metal1_0p6_violations"] == 0


def test_topmetal2_five_microns(tmp_path):
    boxes = [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 0, 10, 60, 16)]
    _, got = run(draw(tmp_path / "t.gds", boxes))
    assert got["wide_space_topmetal2_5p0_violations"] == 1
    boxes = [(TOPMETAL2, 0, 0, 40, 6), (TOPMETAL2, 0, 10, 40, 16)]
    _, got = run(draw(tmp_path / "t.gds", boxes))
    assert got["wide_space_topmetal2_5p0_violations"] == 0


# LU.b: N+ areas (Activ without pSD, outside NWell) against contacted ties
@pytest.mark.parametrize("distance, expected", [(15, 0), (25, 1)])
def test_nplus_near_and_far(tmp_path, distance, expected):
    boxes = tie(0, 0) + [(ACTIV, 1 + distance, 0, 3 + distance, 1)]
    done, got = run(draw(tmp_path / "lu.gds", boxes))
    assert got["lu_b_violations"] == expected
    assert done.returncode == expected


def test_every_part_of_a_long_nplus_strip_counts(tmp_path):
    # starts 5 um from the tie, ends 30 um from it: its far end is beyond reach
    boxes = tie(0, 0) + [(ACTIV, 6, 0, 31, 1)]
    _, got = run(draw(tmp_path / "lu.gds", boxes))
    assert got["lu_b_violations"] == 1


@pytest.mark.parametrize("order", ["tie first", "nplus first"])
def test_nplus_in_nwell_and_uncontacted_tie(tmp_path, order):
    # N+ inside NWell is no latch-up case; an uncontacted pSD island is no tie
    far = [(ACTIV, 40, 0, 42, 1), (NWELL, 38, -2, 44, 3)]
    fake_tie = [(ACTIV, 30, 0, 31, 1), (PSD, 29.9, -0.1, 31.1, 1.1)]
    near = [(ACTIV, 32, 0, 33, 1)]
    boxes = tie(0, 0) + far + fake_tie + near
    if order == "nplus first":
        boxes = boxes[::-1]
    _, got = run(draw(tmp_path / "lu.gds", boxes))
    assert got["lu_b_violations"] == 1


def test_missing_file_fails(tmp_path):
    done, _ = run(tmp_path / "none.gds")
    assert done.returncode == 1
    assert "no such file" in done.stderr


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"this is not a layout\n" * 20)
    done, _ = run(bad)
    assert done.returncode == 1
    assert "not readable" in done.stderr


def test_missing_cell_fails(tmp_path):
    gds = draw(tmp_path / "m1.gds", [(METAL1, 0, 0, 5, 0.5)])
    done, _ = run(gds, "--cell", "nocell")
    assert done.returncode == 1
    assert "no cell nocell" in done.stderr
