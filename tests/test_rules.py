# ==============================================================================
# test_rules.py    LU.b and wide-line spacing of layout/rules.py
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

RULES = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

ACTIV  = (1, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOP2   = (134, 0)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def write_gds(path, shapes, cell="camsi_core", child_at=None):
    """Write boxes in um, given per GDS layer, into one cell.

    With child_at the boxes go into a sub-cell placed once at that offset.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    holder = top
    if child_at is not None:
        holder = layout.create_cell("child")
        top.insert(db.DCellInstArray(holder.cell_index(), db.DTrans(db.DVector(*child_at))))
    for layer, items in shapes.items():
        index = layout.layer(*layer)
        for item in items:
            if isinstance(item, db.DPolygon):
                holder.shapes(index).insert(item)
            else:
                holder.shapes(index).insert(db.DBox(*item))
    layout.write(str(path))
    return path


def check(path, *options):
    return subprocess.run(
        [sys.executable, str(RULES), str(path), *options],
        capture_output=True,
        text=True,
        timeout=120,
    )


def violations(output, rule):
    """Location and measured value of each violation line of a rule."""
    found = []
    for line in output.splitlines():
        match = re.match(rf"{re.escape(rule)}\s+.*?\((-?[\d.]+), (-?[\d.]+)\)\s+(?:space )?([\d.]+) um", line)
        if match:
            found.append(tuple(float(group) for group in match.groups()))
    return found


def farthest(output):
    match = re.search(r"^LU\.b: .*farthest N\+ point ([\d.]+) um from a tie at \((-?[\d.]+), (-?[\d.]+)\)", output, re.M)
    assert match, output
    return tuple(float(group) for group in match.groups())


def nearest(output, rule):
    match = re.search(rf"^{re.escape(rule)}\s+\S+\s+(\d+) wide lines?, nearest ([\d.]+) um", output, re.M)
    assert match, output
    return int(match.group(1)), float(match.group(2))


def lines_side_by_side(width, length, space, left=0.0):
    return [(left, 0, left + width, length), (left + width + space, 0, left + 2 * width + space, length)]


def strip_with_ties(length, ties):
    """N+ strip 2 um high from x = 0 to length, butted ties 2 um square on top."""
    activ = [(0, 0, length, 2)] + [(x, 2, x + 2, 4) for x in ties]
    return {ACTIV: activ, PSD: [(x, 2, x + 2, 4) for x in ties]}


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def test_far_end_of_long_strip_fails(tmp_path):
    result = check(write_gds(tmp_path / "lu.gds", strip_with_ties(30, [3])))

    assert result.returncode == 1, result.stdout + result.stderr
    assert violations(result.stdout, "LU.b") == [(30.0, 0.0, pytest.approx(25.080, abs=0.001))]
    assert "LU.b: 1 violation in 1 N+ region" in result.stdout


def test_second_tie_keeps_strip_within_limit(tmp_path):
    result = check(write_gds(tmp_path / "lu.gds", strip_with_ties(30, [3, 20])))

    assert result.returncode == 0, result.stdout + result.stderr
    assert violations(result.stdout, "LU.b") == []
    distance, x, y = farthest(result.stdout)
    assert distance == pytest.approx(8.246, abs=0.001)
    assert (x, y) == (30.0, 0.0)


@pytest.mark.parametrize("length, verdict", [(42, 1), (38, 0)])
def test_farthest_point_between_two_end_ties(tmp_path, length, verdict):
    # Every corner touches a tie here, only the middle of the strip is far.
    shapes = {ACTIV: [(-2, 0, length + 2, 2)], PSD: [(-2, 0, 0, 2), (length, 0, length + 2, 2)]}
    result = check(write_gds(tmp_path / "lu.gds", shapes))

    assert result.returncode == verdict, result.stdout + result.stderr
    distance, x, _ = farthest(result.stdout)
    assert distance == pytest.approx(length / 2, abs=0.001)
    assert x == pytest.approx(length / 2, abs=0.002)


def test_strip_in_sub_cell_is_checked_flattened(tmp_path):
    result = check(write_gds(tmp_path / "lu.gds", strip_with_ties(30, [3]), child_at=(100, 50)))

    assert result.returncode == 1, result.stdout + result.stderr
    assert violations(result.stdout, "LU.b") == [(130.0, 50.0, pytest.approx(25.080, abs=0.001))]


def test_tie_inside_nwell_is_no_substrate_tie(tmp_path):
    shapes = strip_with_ties(10, [3])
    shapes[NWELL] = [(2, 2, 6, 6)]
    result = check(write_gds(tmp_path / "lu.gds", shapes))

    assert result.returncode == 1, result.stdout + result.stderr
    assert "LU.b: 1 violation, no substrate tie in the layout" in result.stdout


def test_n_plus_inside_nwell_is_left_alone(tmp_path):
    shapes = strip_with_ties(30, [3])
    shapes[NWELL] = [(-1, -1, 31, 5)]
    result = check(write_gds(tmp_path / "lu.gds", shapes))

    assert result.returncode == 0, result.stdout + result.stderr
    assert "LU.b: 0 violations, no N+ Activ outside NWell" in result.stdout


def test_slanted_n_plus_cannot_be_measured(tmp_path):
    triangle = db.DPolygon([db.DPoint(0, 0), db.DPoint(10, 0), db.DPoint(0, 10)])
    shapes = {ACTIV: [triangle, (-3, 0, -1, 2)], PSD: [(-3, 0, -1, 2)]}
    result = check(write_gds(tmp_path / "lu.gds", shapes))

    assert result.returncode == 2
    assert "not Manhattan" in result.stderr


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------
def test_metal1_wide_line_too_close(tmp_path):
    result = check(write_gds(tmp_path / "m1.gds", {METAL1: lines_side_by_side(0.5, 5, 0.20)}))

    assert result.returncode == 1, result.stdout + result.stderr
    assert violations(result.stdout, "M1.e") == [(0.6, 2.5, pytest.approx(0.200, abs=0.0005))]
    assert "wide-line spacing: 1 violation in 1 checked pair" in result.stdout


def test_metal1_wide_line_at_legal_space(tmp_path):
    result = check(write_gds(tmp_path / "m1.gds", {METAL1: lines_side_by_side(0.5, 5, 0.25)}))

    assert result.returncode == 0, result.stdout + result.stderr
    assert nearest(result.stdout, "M1.e") == (2, pytest.approx(0.250, abs=0.0005))
    assert "wide-line spacing: 0 violations in 1 checked pair" in result.stdout


def test_short_parallel_run_is_left_alone(tmp_path):
    lines = [(0, 0, 0.5, 5), (0.7, 4.2, 1.2, 9.2)]
    result = check(write_gds(tmp_path / "m1.gds", {METAL1: lines}))

    assert result.returncode == 0, result.stdout + result.stderr
    assert "M1.e    Metal1      2 wide lines, none within 0.44 um" in result.stdout


def test_narrow_metal1_pair_is_left_alone(tmp_path):
    result = check(write_gds(tmp_path / "m1.gds", {METAL1: lines_side_by_side(0.2, 5, 0.18)}))

    assert result.returncode == 0, result.stdout + result.stderr
    assert "M1.e" not in result.stdout
    assert "wide-line spacing: 0 violations in 0 checked pairs" in result.stdout


@pytest.mark.parametrize("layer, rule", [(METAL2, "M2.e"), (METAL3, "M3.e"), (METAL4, "M4.e"), (METAL5, "M5.e")])
def test_upper_metal_wide_line_at_metal1_space(tmp_path, layer, rule):
    result = check(write_gds(tmp_path / "mn.gds", {layer: lines_side_by_side(0.5, 5, 0.22)}))

    assert result.returncode == 1, result.stdout + result.stderr
    assert violations(result.stdout, rule) == [(0.61, 2.5, pytest.approx(0.220, abs=0.0005))]


def test_metal1_takes_the_same_pair(tmp_path):
    result = check(write_gds(tmp_path / "m1.gds", {METAL1: lines_side_by_side(0.5, 5, 0.22)}))

    assert result.returncode == 0, result.stdout + result.stderr
    assert nearest(result.stdout, "M1.e") == (2, pytest.approx(0.220, abs=0.0005))


def test_width_threshold_differs_between_metal1_and_metal2(tmp_path):
    shapes = {METAL1: lines_side_by_side(0.35, 5, 0.20), METAL2: lines_side_by_side(0.35, 5, 0.22, left=10)}
    result = check(write_gds(tmp_path / "m12.gds", shapes))

    assert result.returncode == 1, result.stdout + result.stderr
    assert violations(result.stdout, "M1.e") == [(0.45, 2.5, pytest.approx(0.200, abs=0.0005))]
    assert violations(result.stdout, "M2.e") == []


def test_wide_metal3_pair_too_close(tmp_path):
    result = check(write_gds(tmp_path / "m3.gds", {METAL3: lines_side_by_side(12, 15, 0.5)}))

    assert result.returncode == 1, result.stdout + result.stderr
    assert violations(result.stdout, "M3.f") == [(12.25, 7.5, pytest.approx(0.500, abs=0.0005))]
    assert violations(result.stdout, "M3.e") == []


def test_wide_metal3_pair_at_legal_space(tmp_path):
    result = check(write_gds(tmp_path / "m3.gds", {METAL3: lines_side_by_side(12, 15, 0.7)}))

    assert result.returncode == 0, result.stdout + result.stderr
    assert nearest(result.stdout, "M3.f") == (2, pytest.approx(0.700, abs=0.0005))


@pytest.mark.parametrize("length, verdict", [(60, 1), (40, 0)])
def test_topmetal2_wide_pair(tmp_path, length, verdict):
    result = check(write_gds(tmp_path / "tm2.gds", {TOP2: lines_side_by_side(6, length, 4)}))

    assert result.returncode == verdict, result.stdout + result.stderr
    expected = [(8.0, length / 2, pytest.approx(4.0, abs=0.0005))] if verdict else []
    assert violations(result.stdout, "TM2.bR") == expected


# ------------------------------------------------------------------------------
# Checks that cannot run
# ------------------------------------------------------------------------------
def test_missing_file(tmp_path):
    result = check(tmp_path / "absent.gds")

    assert result.returncode == 2
    assert "absent.gds: no such file" in result.stderr


def test_unreadable_file(tmp_path):
    path = tmp_path / "junk.gds"
    path.write_bytes(b"not a layout\n")
    result = check(path)

    assert result.returncode == 2
    assert "cannot be read" in result.stderr


def test_missing_top_cell(tmp_path):
    path = write_gds(tmp_path / "other.gds", {METAL1: lines_side_by_side(0.5, 5, 0.25)}, cell="other")
    result = check(path)

    assert result.returncode == 2
    assert "no cell camsi_core (top cells: other)" in result.stderr
    assert check(path, "--cell", "other").returncode == 0


def test_empty_cell(tmp_path):
    result = check(write_gds(tmp_path / "empty.gds", {}))

    assert result.returncode == 2
    assert "cell camsi_core is empty" in result.stderr


def test_no_checked_layer(tmp_path):
    result = check(write_gds(tmp_path / "poly.gds", {(5, 0): [(0, 0, 1, 1)]}))

    assert result.returncode == 2
    assert "nothing to check" in result.stderr
