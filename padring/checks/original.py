# ---------------------------------------------------------------------------
# original.py: distance of cells from the kit I/O library
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from ..kit.layers import BOUNDARY, LAYERS as KIT_LAYERS

LAYERS = tuple((name, *KIT_LAYERS[name]) for name in ("Activ", "GatPoly", "Metal1"))

# The kit's own pads at another drive strength, as tri-state or as the analog
# pad differ from their nearest kit sibling by 0.015 to 0.06, and unrelated
# kit cells (a filler against a supply pad) by 0.34 or more. A cell under
# this limit is counted as derived from its nearest kit cell.
NEAR_COPY = Fraction(15, 100)

# Every cell is brought to a 1 nm grid first, so that a copy written with
# another database unit is not read as a scaled, different cell.
DBU = 0.001

ORIENTATIONS = tuple(
    db.Trans(rotation, mirror, 0, 0)
    for mirror in (False, True)
    for rotation in range(4)
)

CORNERS = (
    ("lower left",  lambda box: db.Point(box.left,  box.bottom)),
    ("lower right", lambda box: db.Point(box.right, box.bottom)),
    ("upper left",  lambda box: db.Point(box.left,  box.top)),
    ("upper right", lambda box: db.Point(box.right, box.top)),
)

KIT_IO_GDS = Path("ihp-sg13g2", "libs.ref", "sg13g2_io", "gds", "sg13g2_io.gds")


class OriginalError(Exception):
    """The comparison cannot be made, so no verdict is given."""


# ---------------------------------------------------------------------------
# Layout reading
# ---------------------------------------------------------------------------

@dataclass
class Shapes:
    name:     str
    layers:   tuple    # merged db.Region per entry of LAYERS, on the DBU grid
    areas:    tuple
    bbox:     db.Box   # around the three layers together
    boundary: db.Box   # empty when the cell has no boundary shape

    @classmethod
    def from_cell(cls, layout, cell):
        scale = db.ICplxTrans(layout.dbu / DBU)
        layers = []
        for _, number, datatype in LAYERS:
            index = layout.find_layer(number, datatype)
            if index is None:
                layers.append(db.Region())
            else:
                region = db.Region(cell.begin_shapes_rec(index))
                layers.append(region.transformed(scale).merged())
        layers = tuple(layers)

        bbox = db.Box()
        for region in layers:
            bbox += region.bbox()

        boundary = db.Box()
        index = layout.find_layer(*BOUNDARY)
        if index is not None:
            boundary = db.Region(cell.begin_shapes_rec(index)).transformed(scale).bbox()

        areas = tuple(region.area() for region in layers)
        return cls(cell.name, layers, areas, bbox, boundary)

    def is_empty(self):
        return all(region.is_empty() for region in self.layers)


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise OriginalError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise OriginalError(f"{path}: unreadable ({error})") from error
    return layout


def default_kit_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise OriginalError("PDK_ROOT is not set, so the kit I/O GDS is unknown")
    return Path(root) / KIT_IO_GDS


_kit_cache = {}


def kit_cells(kit_gds=None):
    path = Path(kit_gds) if kit_gds is not None else default_kit_gds()
    if not path.is_file():
        raise OriginalError(f"{path}: no such file")
    key = (str(path.resolve()), path.stat().st_mtime_ns)
    if key in _kit_cache:
        return _kit_cache[key]

    layout = read_layout(path)
    cells = [Shapes.from_cell(layout, cell) for cell in layout.each_cell()]
    if not cells:
        raise OriginalError(f"{path}: no cells in the kit GDS")
    _kit_cache[key] = cells
    return cells


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

@dataclass
class Nearest:
    fraction:    Fraction   # XOR area over union area, summed over LAYERS
    kit:         tuple      # kit cells at that fraction, sorted by name
    orientation: db.Trans   # of the first of them, before the shift
    anchor:      str

    @property
    def near_copy(self):
        return self.fraction < NEAR_COPY


def _fraction(shapes, kit, trans, limit=None):
    # XOR and union from one boolean, as |A or B| = (|A| + |B| + |A xor B|) / 2
    pairs = sorted(zip(shapes.layers, kit.layers, shapes.areas, kit.areas),
                   key=lambda pair: pair[2] + pair[3], reverse=True)
    rest = sum(abs(pair[2] - pair[3]) for pair in pairs)
    differing = 0
    total = sum(shapes.areas) + sum(kit.areas)
    for mine, theirs, area_mine, area_theirs in pairs:
        xor = (mine.transformed(trans) ^ theirs).area()
        differing += 2 * xor
        total += xor
        rest -= abs(area_mine - area_theirs)

        # Stop once the layers left cannot bring the fraction down to the
        # limit, and return that bound, which lies above the limit.
        bound = Fraction(differing + 2 * rest, total + rest)
        if limit is not None and bound > limit:
            return bound
    return Fraction(differing, total)


def least_possible(shapes, kit):
    """Lower bound of the fraction from the areas alone, for any placement."""
    differing = sum(abs(mine - theirs) for mine, theirs in zip(shapes.areas, kit.areas))
    total = sum(shapes.areas) + sum(kit.areas)
    return Fraction(2 * differing, total + differing)


def _anchors(shapes, kit, trans):
    boxes = [("box", shapes.bbox, kit.bbox)]
    if not shapes.boundary.empty() and not kit.boundary.empty():
        boxes.append(("boundary", shapes.boundary, kit.boundary))
    for box_name, mine, theirs in boxes:
        mine = mine.transformed(trans)
        for corner_name, corner in CORNERS:
            yield f"{box_name} {corner_name}", corner(theirs) - corner(mine)


def difference(shapes, kit, limit=None):
    """Least fraction against one kit cell, with its orientation and anchor.

    Each orientation is tried at every corner of the box around the three
    layers and, where both cells have one, of the cell boundary. A fraction
    above limit is a lower bound only.
    """
    if kit.is_empty():
        return Fraction(1), ORIENTATIONS[0], "none"

    best = None
    ceiling = limit
    tried = set()
    for orientation in ORIENTATIONS:
        for anchor, shift in _anchors(shapes, kit, orientation):
            trans = db.Trans(shift) * orientation
            if trans in tried:
                continue
            tried.add(trans)
            fraction = _fraction(shapes, kit, trans, ceiling)
            if best is None or fraction < best[0]:
                best = (fraction, orientation, anchor)
                ceiling = fraction if ceiling is None else min(ceiling, fraction)
            if fraction == 0:
                return best
    return best


def judge(shapes, kit):
    if shapes.is_empty():
        names = ", ".join(name for name, _, _ in LAYERS)
        raise OriginalError(f"{shapes.name}: no shapes on {names}")

    # Kit cells whose area bound already lies above the best fraction found
    # are skipped. Ties are kept, so every kit cell at the least fraction is named.
    ranked = sorted(kit, key=lambda cell: least_possible(shapes, cell))
    best = None
    names = []
    for cell in ranked:
        if best is not None and least_possible(shapes, cell) > best[0]:
            break
        limit = None if best is None else best[0]
        fraction, orientation, anchor = difference(shapes, cell, limit)
        if best is None or fraction < best[0]:
            best = (fraction, orientation, anchor)
            names = [cell.name]
        elif fraction == best[0]:
            names.append(cell.name)
    return Nearest(best[0], tuple(sorted(names)), best[1], best[2])


def project_cells(cell_gds, cell_name=None):
    layout = read_layout(cell_gds)
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise OriginalError(f"{cell_gds}: no cell named {cell_name}")
        cells = [cell]
    else:
        cells = list(layout.each_top_cell())
        cells = [layout.cell(index) for index in cells]
    if not cells:
        raise OriginalError(f"{cell_gds}: no cells")
    return [Shapes.from_cell(layout, cell) for cell in cells]


def compare(cell_gds, cell_name=None, kit_gds=None):
    """Nearest kit I/O cell of one cell.

    Without cell_name the GDS must hold exactly one top cell.
    """
    cells = project_cells(cell_gds, cell_name)
    if len(cells) > 1:
        names = ", ".join(cell.name for cell in cells)
        raise OriginalError(f"{cell_gds}: several top cells ({names}), "
                            "name the one to compare")
    return judge(cells[0], kit_cells(kit_gds))


def verdict(name, nearest):
    state = f"near copy (under {float(NEAR_COPY):.2f})" if nearest.near_copy else "original"
    return f"{name}: {state}, {float(nearest.fraction):.4f} from {', '.join(nearest.kit)}"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m padring.checks.original",
        description="Report how far each cell lies from the nearest cell of the "
                    "kit I/O library in Activ, GatPoly and Metal1 under all 8 "
                    "orientations, and fail on a near copy.")
    parser.add_argument("gds", nargs="+", help="project GDS, every top cell is judged")
    parser.add_argument("--kit", help="kit I/O GDS (default under $PDK_ROOT)")
    arguments = parser.parse_args(argv)

    try:
        kit = kit_cells(arguments.kit)
    except OriginalError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    status = 0
    for path in arguments.gds:
        try:
            cells = project_cells(path)
        except OriginalError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
            continue
        for cell in cells:
            try:
                nearest = judge(cell, kit)
            except OriginalError as error:
                print(f"error: {error}", file=sys.stderr)
                status = 2
                continue
            print(verdict(cell.name, nearest))
            if nearest.near_copy:
                status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
