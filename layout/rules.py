#!/usr/bin/env python3
"""Latch-up and wide-metal rule check"""

import argparse
import sys
import traceback
from pathlib import Path

import gdstk
import numpy as np

NM = 1000
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

# LU.b in um
LU_B = 20.0

# The kit deck's LU.b flags only N+ areas with no part in reach of a tie. This check measures
# the farthest point of each area instead, found to within half a nanometre by branch and bound.
TOLERANCE = 0.5

# Kit rules with layer, width above, parallel run above and least space (um). Mn.e and Mn.f
# cover Metal2 to Metal5, and the kit has no wide-line rule on TopMetal1.
WIDE_RULES = (
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
)


class RuleError(Exception):
    """A layout that the check cannot measure."""


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def place(point):
    return f"({point[0] / NM:.3f}, {point[1] / NM:.3f})"


def read_cell(path, name):
    if not path.is_file():
        raise RuleError(f"no file {path}")
    try:
        library = gdstk.read_gds(str(path), unit=1e-9)
    except OSError as error:
        raise RuleError(f"{path} is not a readable GDS ({error})") from None
    tops = library.top_level()
    if not tops:
        raise RuleError(f"{path} holds no cell")
    if name:
        cells = [cell for cell in library.cells if cell.name == name]
        if not cells:
            raise RuleError(f"{path} has no cell {name}")
        return cells[0]
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RuleError(f"{path} needs --cell, its top cells are {names}")
    return tops[0]


def shapes(cell, layer, name):
    """Flat polygons of one layer as integer nm vertices."""
    result = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        points = np.rint(polygon.points)
        if np.abs(polygon.points - points).max() > 1e-3:
            raise RuleError(f"{name} vertex off the 1 nm grid at {place(polygon.points[0])}")
        step = np.roll(points, -1, axis=0) - points
        slanted = (step[:, 0] != 0) & (step[:, 1] != 0)
        if slanted.any():
            raise RuleError(f"non-Manhattan edge on {name} at {place(points[slanted.argmax()])}")
        result.append(points.astype(np.int64))
    return result


def as_gdstk(polygons):
    return [gdstk.Polygon(points) for points in polygons]


def as_points(polygons):
    return [np.rint(polygon.points).astype(np.int64) for polygon in polygons]


def grid(polygons):
    every = np.concatenate(polygons)
    return np.unique(every[:, 0]), np.unique(every[:, 1])


def fill(polygons, xs, ys):
    """Cells of the xs by ys grid inside the polygons, by winding number."""
    winding = np.zeros((len(xs), len(ys)), dtype=np.int32)
    for points in polygons:
        x, y = points[:, 0], points[:, 1]
        following = np.roll(points, -1, axis=0)
        area = np.sum(x * following[:, 1] - following[:, 0] * y)
        vertical = (x == following[:, 0]) & (y != following[:, 1])
        column = np.searchsorted(xs, x[vertical])
        low = np.searchsorted(ys, np.minimum(y, following[:, 1])[vertical])
        high = np.searchsorted(ys, np.maximum(y, following[:, 1])[vertical])

        # Count each polygon counter-clockwise, so that a left edge adds one
        sign = -np.sign(following[vertical, 1] - y[vertical]) * np.sign(area)
        np.add.at(winding, (column, low), sign)
        np.add.at(winding, (column, high), -sign)
    return np.cumsum(np.cumsum(winding, axis=1, dtype=np.int32), axis=0, dtype=np.int32)[:-1, :-1] > 0


def runs(flags):
    """Row, start and stop of each run of True along the last axis."""
    change = np.diff(np.pad(flags, ((0, 0), (1, 1))).astype(np.int8), axis=1)
    row, start = np.nonzero(change == 1)
    _, stop = np.nonzero(change == -1)
    return row, start, stop


def rectangles(polygons):
    """Rectangles (x0, y0, x1, y1) in nm that tile the polygons."""
    xs, ys = grid(polygons)
    row, start, stop = runs(fill(polygons, xs, ys).T)
    return np.column_stack((xs[start], ys[row], xs[stop], ys[row + 1]))


def edges(inside, xs, ys):
    """Boundary segments (position, low, high) keyed by axis and the side they face."""
    padded = np.pad(inside, 1)
    result = {}
    for axis, lines, spans in ((0, xs, ys), (1, ys, xs)):
        cells = padded if axis == 0 else padded.T
        before, after = cells[:-1, 1:-1], cells[1:, 1:-1]
        for facing, flags in ((1, before & ~after), (-1, ~before & after)):
            row, start, stop = runs(flags)
            result[axis, facing] = np.column_stack((lines[row], spans[start], spans[stop]))
    return result


# LU.b

def nearest_tie(points, ties):
    """Distance in nm from each point to the nearest tie rectangle."""
    result = np.empty(len(points))
    for start in range(0, len(points), 4096):
        chunk = points[start:start + 4096, None, :]
        gap = np.maximum(np.maximum(ties[None, :, :2] - chunk, chunk - ties[None, :, 2:]), 0)
        result[start:start + 4096] = np.hypot(gap[..., 0], gap[..., 1]).min(axis=1)
    return result


def farthest_point(area, ties):
    """Largest distance from any point of the area rectangles to a tie, and that point."""
    corners = np.concatenate((area[:, :2], area[:, 2:], area[:, [0, 3]], area[:, [2, 1]])).astype(float)
    distance = nearest_tie(corners, ties)
    worst, where = distance.max(), corners[distance.argmax()]
    centre = (area[:, :2] + area[:, 2:]) / 2
    half = (area[:, 2:] - area[:, :2]) / 2
    for _ in range(64):
        if not len(centre):
            return worst, where
        distance = nearest_tie(centre, ties)
        if distance.max() > worst:
            worst, where = distance.max(), centre[distance.argmax()]

        # Split the cells whose far corners could still lie farther than the worst found
        open_cells = distance + np.hypot(half[:, 0], half[:, 1]) > worst + TOLERANCE
        half = half[open_cells] / 2
        centre = np.concatenate([centre[open_cells] + half * sign for sign in ((-1, -1), (-1, 1), (1, -1), (1, 1))])
        half = np.tile(half, (4, 1))
    raise RuleError(f"LU.b search near {place(where)} did not converge in 64 splits")


def check_latchup(layers):
    activ, psd, nwell = layers[ACTIV], layers[PSD], layers[NWELL]

    # Split Activ outside NWell into N+ and substrate ties
    nplus = as_points(gdstk.boolean(as_gdstk(activ), as_gdstk(psd + nwell), "not"))
    ties = as_points(gdstk.boolean(gdstk.boolean(as_gdstk(activ), as_gdstk(psd), "and"), as_gdstk(nwell), "not"))
    if not nplus:
        raise RuleError("no N+ area (Activ without pSD, outside NWell) to check LU.b on")
    if not ties:
        raise RuleError(f"{len(nplus)} N+ areas and no substrate tie (Activ in pSD, outside NWell)")
    print(f"LU.b on {plural(len(nplus), 'N+ area')} and {plural(len(ties), 'tie')}", file=sys.stderr)

    # Measure each N+ area
    tie_rectangles = rectangles(ties)
    found = [farthest_point(rectangles([area]), tie_rectangles) for area in nplus]
    worst, where = max(found, key=lambda item: item[0])
    print(f"lu_b_worst_um = {worst / NM:.3f} at {place(where)}")
    violations = [(distance, point) for distance, point in found if distance > LU_B * NM]
    for distance, point in violations:
        print(f"violation LU.b Activ at {place(point)} distance {distance / NM:.3f} um bound {LU_B:.3f} um")
    return len(violations)


# Wide-metal spacing

def wide_gaps(polygons, width, run):
    """Gaps (space, x, y) in nm beside lines wider than width over a parallel run above run."""
    # Open the layer by half the width, as the kit deck does, so that a line of exactly the
    # threshold width vanishes and is not wide
    half = round(width * NM) / 2
    wide = gdstk.offset(gdstk.offset(as_gdstk(polygons), -half, join="miter", use_union=True),
                        half, join="miter", use_union=True)
    if not wide:
        return None
    wide = as_points(wide)
    xs, ys = grid(polygons + wide)
    metal = edges(fill(polygons, xs, ys), xs, ys)
    line = edges(fill(wide, xs, ys), xs, ys)

    # Pair each wide-line edge with the metal edges that face it
    gaps = [np.empty((0, 3))]
    for axis in (0, 1):
        for facing in (1, -1):
            far = metal[axis, -facing]
            for start in range(0, len(line[axis, facing]), 256):
                near = line[axis, facing][start:start + 256]
                space = (far[None, :, 0] - near[:, None, 0]) * facing
                low = np.maximum(near[:, None, 1], far[None, :, 1])
                high = np.minimum(near[:, None, 2], far[None, :, 2])
                i, j = np.nonzero((space > 0) & (high - low > round(run * NM)))
                across = (near[i, 0] + far[j, 0]) / 2
                along = (low[i, j] + high[i, j]) / 2
                point = (across, along) if axis == 0 else (along, across)
                gaps.append(np.column_stack((space[i, j], *point)))

    # Drop gaps found from both sides
    return np.unique(np.concatenate(gaps), axis=0)


def check_wide_metal(layers):
    count = 0
    for rule, name, layer, width, run, bound in WIDE_RULES:
        gaps = wide_gaps(layers[layer], width, run) if layers[layer] else None
        if gaps is None:
            print(f"{rule} has no {name} line wider than {width:g} um", file=sys.stderr)
            continue
        if not len(gaps):
            print(f"{rule} has no neighbour over a run above {run:g} um", file=sys.stderr)
            continue
        print(f"{rule} on {plural(len(gaps), 'gap')} beside {name} lines wider than {width:g} um", file=sys.stderr)
        figure = rule.lower().replace(".", "_")
        space, x, y = gaps[gaps[:, 0].argmin()]
        print(f"{figure}_space_min_um = {space / NM:.3f} bound {bound:.3f} at {place((x, y))}")
        for space, x, y in gaps[gaps[:, 0] < round(bound * NM)]:
            print(f"violation {rule} {name} at {place((x, y))} space {space / NM:.3f} um bound {bound:.3f} um")
            count += 1
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rules", description="Measure LU.b and the wide-metal spacing rules.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to check, by default the single top cell")
    arguments = parser.parse_args(argv)
    try:
        cell = read_cell(arguments.gds, arguments.cell)
        print(f"checking cell {cell.name} of {arguments.gds}", file=sys.stderr)
        names = {ACTIV: "Activ", PSD: "pSD", NWELL: "NWell"} | {rule[2]: rule[1] for rule in WIDE_RULES}
        layers = {layer: shapes(cell, layer, name) for layer, name in names.items()}
        violations = check_latchup(layers) + check_wide_metal(layers)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        # Exit 2 rather than Python's 1, so that a crash never reads as a list of violations
        traceback.print_exc()
        return 2
    print(plural(violations, "violation"), file=sys.stderr)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
