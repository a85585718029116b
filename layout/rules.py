#!/usr/bin/env python3
# ==============================================================================
# rules.py    Latch-up and wide-line spacing on drawn GDS
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_LIMIT = 20.0

# TopMetal1 has no wide-line rule in SG13G2, its ordinary space TM1.b is
# already 1.64 um.
#   rule      layer        GDS        wider than  run over  space (um)
WIDE_LINE_RULES = [
    ("M1.e",   "Metal1",    (8, 0),     0.30,      1.0,     0.22),
    ("M1.f",   "Metal1",    (8, 0),    10.0,      10.0,     0.60),
    ("M2.e",   "Metal2",    (10, 0),    0.39,      1.0,     0.24),
    ("M2.f",   "Metal2",    (10, 0),   10.0,      10.0,     0.60),
    ("M3.e",   "Metal3",    (30, 0),    0.39,      1.0,     0.24),
    ("M3.f",   "Metal3",    (30, 0),   10.0,      10.0,     0.60),
    ("M4.e",   "Metal4",    (50, 0),    0.39,      1.0,     0.24),
    ("M4.f",   "Metal4",    (50, 0),   10.0,      10.0,     0.60),
    ("M5.e",   "Metal5",    (67, 0),    0.39,      1.0,     0.24),
    ("M5.f",   "Metal5",    (67, 0),   10.0,      10.0,     0.60),
    ("TM2.bR", "TopMetal2", (134, 0),   5.0,      50.0,     5.00),
]


class CheckError(Exception):
    pass


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def at(x, y):
    return f"({x:.3f}, {y:.3f})"


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
def load(path, cell_name):
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot be read as a layout ({error})")

    if not layout.has_cell(cell_name):
        tops = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise CheckError(f"{path}: no cell {cell_name} (top cells: {tops})")
    cell = layout.cell(cell_name)
    if cell.bbox().empty():
        raise CheckError(f"{path}: cell {cell_name} is empty")

    # The recursive shape iterator gives every layer of the cell flattened.
    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index))

    used = [ACTIV] + [rule[2] for rule in WIDE_LINE_RULES]
    if all(region(layer).is_empty() for layer in used):
        raise CheckError(f"{path}: cell {cell_name} has no Activ or metal, nothing to check")
    return region, layout.dbu


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def rectangles(region, dbu, name):
    boxes = []
    for piece in region.decompose_trapezoids_to_region().each():
        if not piece.is_box():
            centre = piece.bbox().center()
            raise CheckError(f"{name} at {at(centre.x * dbu, centre.y * dbu)} is not Manhattan, LU.b cannot be measured")
        box = piece.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return np.array(boxes, dtype=float).reshape(-1, 4) * dbu


def distance_to(points, boxes):
    nearest = np.empty(len(points))
    for start in range(0, len(points), 4096):
        x = points[start:start + 4096, 0:1]
        y = points[start:start + 4096, 1:2]
        dx = np.maximum(np.maximum(boxes[:, 0] - x, x - boxes[:, 2]), 0.0)
        dy = np.maximum(np.maximum(boxes[:, 1] - y, y - boxes[:, 3]), 0.0)
        nearest[start:start + 4096] = np.hypot(dx, dy).min(axis=1)
    return nearest


def farthest_point(pieces, ties, tolerance):
    """Point of the pieces farthest from every tie, and its distance.

    Branch and bound over quartered cells: the distance changes by at most
    the cell's half diagonal within a cell, so a cell whose centre plus that
    radius cannot beat the best point found is dropped.
    """
    corners = np.concatenate([pieces[:, [0, 1]], pieces[:, [2, 1]], pieces[:, [0, 3]], pieces[:, [2, 3]]])
    distances = distance_to(corners, ties)
    best = distances.argmax()
    point, farthest = corners[best], distances[best]

    centres = (pieces[:, :2] + pieces[:, 2:]) / 2
    halves = (pieces[:, 2:] - pieces[:, :2]) / 2
    quarters = np.array([(-0.5, -0.5), (0.5, -0.5), (-0.5, 0.5), (0.5, 0.5)])
    while len(centres):
        distances = distance_to(centres, ties)
        best = distances.argmax()
        if distances[best] > farthest:
            point, farthest = centres[best], distances[best]
        keep = distances + np.hypot(halves[:, 0], halves[:, 1]) > farthest + tolerance
        centres = (centres[keep, None, :] + halves[keep, None, :] * quarters).reshape(-1, 2)
        halves = np.repeat(halves[keep] / 2, 4, axis=0)
    return point, farthest


def latch_up(region, dbu):
    outside_wells = region(NWELL) + region(PWELL_BLOCK)
    activ = region(ACTIV)
    n_plus = activ - region(PSD) - region(NSD_BLOCK) - outside_wells
    ties = (activ & region(PSD)) - outside_wells

    violations = 0
    if n_plus.is_empty():
        print("LU.b: 0 violations, no N+ Activ outside NWell")
        return violations

    if ties.is_empty():
        for polygon in n_plus.each_merged():
            centre = polygon.bbox().center()
            print(f"LU.b    N+ Activ    {at(centre.x * dbu, centre.y * dbu)}  no substrate tie in the layout")
            violations += 1
        print(f"LU.b: {plural(violations, 'violation')}, no substrate tie in the layout")
        return violations

    tie_boxes = rectangles(ties, dbu, "substrate tie")
    worst, worst_point = -1.0, None
    for polygon in n_plus.each_merged():
        pieces = rectangles(db.Region(polygon), dbu, "N+ Activ")
        point, distance = farthest_point(pieces, tie_boxes, dbu / 2)
        if distance > LU_B_LIMIT + 1e-6:
            print(f"LU.b    N+ Activ    {at(*point)}  {distance:.3f} um from the nearest tie, limit {LU_B_LIMIT:g} um")
            violations += 1
        if distance > worst:
            worst, worst_point = distance, point

    print(f"LU.b: {plural(violations, 'violation')} in {plural(n_plus.count(), 'N+ region')}, "
          f"farthest N+ point {worst:.3f} um from a tie at {at(*worst_point)}")
    return violations


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------
def wide_line_spacing(region, dbu):
    violations = 0
    checked = 0
    for rule, name, layer, width, run, space in WIDE_LINE_RULES:
        metal = region(layer)
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Shielding stays off because the wide part shares its edges with the
        # metal it came from, and those shared edges would shield every pair.
        # Each gap between two wide lines is then found from both sides.
        window = 2 * space
        pairs = metal.separation_check(wide, round(window / dbu), min_projection=round(run / dbu) + 1, shielded=False)
        gaps = sorted({(pair.distance(), str(pair.bbox())): pair for pair in pairs.each()}.items())
        checked += len(gaps)

        for (distance, _), pair in gaps:
            if distance < round(space / dbu):
                centre = pair.bbox().center()
                print(f"{rule:<7} {name:<11} {at(centre.x * dbu, centre.y * dbu)}  space {distance * dbu:.3f} um, rule {space:g} um")
                violations += 1

        nearest = f"nearest {gaps[0][0][0] * dbu:.3f} um" if gaps else f"none within {window:g} um"
        print(f"{rule:<7} {name:<11} {plural(wide.count(), 'wide line')}, {nearest} (rule {space:g} um)")

    print(f"wide-line spacing: {plural(violations, 'violation')} in {plural(checked, 'checked pair')}")
    return violations


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line metal spacing of a drawn GDS.")
    parser.add_argument("gds", type=Path, help="layout file")
    parser.add_argument("--cell", default="camsi_core", help="top cell, checked flattened")
    arguments = parser.parse_args()

    try:
        region, dbu = load(arguments.gds, arguments.cell)
        violations = latch_up(region, dbu)
        violations += wide_line_spacing(region, dbu)
    except CheckError as error:
        print(f"rules.py: {error}, check failed", file=sys.stderr)
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
