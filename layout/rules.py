#!/usr/bin/env python3
"""LU.b latch-up distance and wide-metal spacing (M1.e/f, Mn.e/f, TM2.bR) of SG13G2 on a GDS."""

import argparse
import bisect
import math
import sys
from collections import defaultdict

import gdstk
import numpy as np

from layers import (ACTIV, IND, METAL1, METAL2, METAL3, METAL4, METAL5, NSD_BLOCK, NWELL, PSD,
                    PWELL_BLOCK, TOPMETAL2)

# drawing shapes only
METALS = {
    "Metal1": METAL1,
    "Metal2": METAL2,
    "Metal3": METAL3,
    "Metal4": METAL4,
    "Metal5": METAL5,
    "TopMetal2": TOPMETAL2,
}

LU_B_UM = 20.0

# rule, layers, space, width and parallel run in um
SPACING_RULES = [
    ("M1.e", ["Metal1"], 0.22, 0.3, 1.0),
    ("M1.f", ["Metal1"], 0.6, 10.0, 10.0),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.24, 0.39, 1.0),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.6, 10.0, 10.0),
    ("TM2.bR", ["TopMetal2"], 5.0, 5.0, 50.0),
]


class CheckError(Exception):
    pass


# reading


def load_cell(path, cell_name):
    try:
        _, precision = gdstk.gds_units(path)
        library = gdstk.read_gds(path, unit=1e-6)
    except OSError as err:
        raise CheckError(f"cannot read {path}: {err}")

    cells = {cell.name: cell for cell in library.cells}
    if cell_name is not None:
        if cell_name not in cells:
            raise CheckError(f"no cell {cell_name} in {path}")
        top = cells[cell_name]
    else:
        # KLayout stores its PCell context in an extra top cell
        tops = [c for c in library.top_level() if not c.name.startswith("$$$CONTEXT_INFO$$$")]
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops) or "none"
            raise CheckError(f"{path} has {len(tops)} top cells ({names}), name one with --cell")
        top = tops[0]

    for cell in [top] + top.dependencies(True):
        for reference in cell.references:
            if isinstance(reference.cell, str):
                raise CheckError(f"cell {cell.name} places {reference.cell}, which is not in {path}")
    return top, precision / 1e-6


def shapes(top, layer, grid, name):
    polygons = top.get_polygons(layer=layer[0], datatype=layer[1])
    for polygon in polygons:
        points = np.round(polygon.points / grid).astype(np.int64)
        step = np.roll(points, -1, axis=0) - points
        slanted = (step[:, 0] != 0) & (step[:, 1] != 0)
        if slanted.any():
            x, y = points[np.argmax(slanted)] * grid
            raise CheckError(f"non-Manhattan shape on {name} {layer[0]}/{layer[1]} at ({x:.3f}, {y:.3f}) um")
    return polygons


def box_text(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return f"({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f}) um"


# LU.b


def uncovered(nplus, ties, distance, grid):
    # gdstk takes a round join's tolerance as points per full circle, and its default
    # of 2 gives a bevel. We set it so that the chords sag by half a grid step at most.
    points = math.pi / math.acos(1 - min(1.0, grid / 2 / distance))
    grown = gdstk.offset(ties, distance, join="round", tolerance=points, precision=grid, use_union=True)
    return gdstk.boolean(nplus, grown, "not", precision=grid)


def check_latchup(top, grid):
    layers = {name: shapes(top, layer, grid, name) for name, layer in
              [("Activ", ACTIV), ("pSD", PSD), ("nSD.block", NSD_BLOCK),
               ("NWell", NWELL), ("PWell.block", PWELL_BLOCK)]}

    # same layer logic as the kit's nact_fet and ptap
    not_pwell = layers["NWell"] + layers["PWell.block"]
    nactiv = gdstk.boolean(layers["Activ"], layers["pSD"] + layers["nSD.block"], "not", precision=grid)
    nplus = gdstk.boolean(nactiv, not_pwell, "not", precision=grid)
    pactiv = gdstk.boolean(layers["Activ"], layers["pSD"], "and", precision=grid)
    ties = gdstk.boolean(pactiv, not_pwell, "not", precision=grid)

    print(f"lu_b_nplus_areas = {len(nplus)}")
    print(f"lu_b_ties = {len(ties)}")
    if not nplus:
        raise CheckError("LU.b cannot run: no N+ Activ outside NWell")
    if not ties:
        raise CheckError("LU.b cannot run: no pSD-PWell tie")

    left = uncovered(nplus, ties, LU_B_UM, grid)

    # largest N+ to tie distance, by bisection down to one database unit
    boxes = np.array([polygon.bounding_box() for polygon in nplus + ties])
    span = boxes[:, 1].max(axis=0) - boxes[:, 0].min(axis=0)
    low, high = 0.0, float(np.hypot(*span)) + 1.0
    while high - low > grid:
        middle = (low + high) / 2
        if uncovered(nplus, ties, middle, grid):
            low = middle
        else:
            high = middle

    print(f"lu_b_max_distance_um = {high:.3f}")
    print(f"lu_b_limit_um = {LU_B_UM:g}")
    print(f"lu_b_violations = {len(left)}")
    for polygon in left:
        print(f"LU.b: N+ Activ farther than {LU_B_UM:g} um from every tie at {box_text(polygon)}")
    return len(left)


# wide-metal spacing


def boundary(polygons, grid):
    """Maximal boundary edges of a merged Manhattan region.

    Each edge is (axis, position, start, end, side); axis "y" holds horizontal
    edges at y = position, side is +1 where the outside lies toward +x or +y.
    """
    lines = defaultdict(list)
    for polygon in polygons:
        points = np.round(polygon.points / grid).astype(np.int64)
        x, y = points[:, 0], points[:, 1]
        if np.dot(x, np.roll(y, -1)) - np.dot(y, np.roll(x, -1)) < 0:
            points = points[::-1]
        for (xa, ya), (xb, yb) in zip(points, np.roll(points, -1, axis=0)):
            if ya == yb and xa != xb:
                lines["y", ya].append((min(xa, xb), max(xa, xb), -1 if xb > xa else 1))
            elif xa == xb and ya != yb:
                lines["x", xa].append((min(ya, yb), max(ya, yb), 1 if yb > ya else -1))

    # boolean output joins holes to the outline by a slit whose two sides cancel here
    edges = []
    for (axis, position), pieces in lines.items():
        steps = defaultdict(int)
        for start, end, side in pieces:
            steps[start] += side
            steps[end] -= side
        stops = sorted(steps)
        side = 0
        for start, end in zip(stops, stops[1:]):
            side += steps[start]
            if side == 0:
                continue
            if edges and edges[-1][:2] == (axis, position) and edges[-1][3] == start and edges[-1][4] == side:
                edges[-1] = (axis, position, edges[-1][2], end, side)
            else:
                edges.append((axis, position, start, end, side))
    return edges


def opening(polygons, width, grid):
    shrunk = gdstk.offset(polygons, -width / 2, join="miter", tolerance=2, precision=grid, use_union=True)
    return gdstk.offset(shrunk, width / 2, join="miter", tolerance=2, precision=grid, use_union=True)


def spacing_markers(pieces, width, space, run, grid, exclude=()):
    facing = defaultdict(list)
    for index, piece in enumerate(pieces):
        for axis, position, start, end, side in boundary([piece], grid):
            facing[axis, side].append((position, start, end, index))
    for group in facing.values():
        group.sort()
    positions = {key: [edge[0] for edge in group] for key, group in facing.items()}

    space_units = round(space / grid)
    run_units = round(run / grid)
    markers = []
    for index, piece in enumerate(pieces):
        source = gdstk.boolean(piece, exclude, "not", precision=grid) if exclude else [piece]
        for axis, position, start, end, side in boundary(opening(source, width, grid), grid):
            group = facing.get((axis, -side), [])
            places = positions.get((axis, -side), [])
            if side > 0:
                first = bisect.bisect_right(places, position)
                last = bisect.bisect_left(places, position + space_units)
            else:
                first = bisect.bisect_right(places, position - space_units)
                last = bisect.bisect_left(places, position)

            # a notch inside one piece is not a space between lines
            for other, other_start, other_end, other_index in group[first:last]:
                low, high = max(start, other_start), min(end, other_end)
                if other_index == index or high - low <= run_units:
                    continue
                near, far = sorted((position, other))
                if axis == "y":
                    corners = (low * grid, near * grid), (high * grid, far * grid)
                else:
                    corners = (near * grid, low * grid), (far * grid, high * grid)
                markers.append(gdstk.rectangle(*corners))
    return gdstk.boolean(markers, [], "or", precision=grid)


def check_spacing(top, grid):
    regions = {}
    for name, layer in METALS.items():
        regions[name] = gdstk.boolean(shapes(top, layer, grid, name), [], "or", precision=grid)
        print(f"{name.lower()}_pieces = {len(regions[name])}")
        if not regions[name]:
            print(f"{name} not present")
    if not any(regions.values()):
        raise CheckError("spacing cannot run: no Metal1 to Metal5 or TopMetal2 shapes")

    inductor = shapes(top, IND, grid, "IND")
    total = 0
    for rule, names, space, width, run in SPACING_RULES:
        present = [name for name in names if regions[name]]
        if not present:
            print(f"{rule} not checked, {' '.join(names)} not present")
            continue
        count = 0
        for name in present:
            # TM2.bR is not checked inside IND regions
            exclude = inductor if rule == "TM2.bR" else ()
            layer_rule = rule.replace("Mn", "M" + name[-1])
            for marker in spacing_markers(regions[name], width, space, run, grid, exclude):
                print(f"{layer_rule}: {name} space under {space:g} um beside a line wider than {width:g} um "
                      f"over a run above {run:g} um at {box_text(marker)}")
                count += 1
        print(f"{rule.lower().replace('.', '_')}_violations = {count}")
        total += count
    return total


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of SG13G2 on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, the top cell by default")
    args = parser.parse_args()

    try:
        top, grid = load_cell(args.gds, args.cell)
    except CheckError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    print(f"cell {top.name}, database unit {grid:g} um")

    violations = 0
    errors = []
    for check in (check_latchup, check_spacing):
        try:
            violations += check(top, grid)
        except CheckError as err:
            errors.append(str(err))

    print(f"violations = {violations}")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    if errors:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
