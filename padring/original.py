# ---------------------------------------------------------------------------
# original.py: cell originality against the kit I/O library
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LAYERS = (
    ("Activ",   1, 0),
    ("GatPoly", 5, 0),
    ("Metal1",  8, 0),
)

ORIENTATIONS = tuple(
    db.Trans(rotation, mirror, 0, 0)
    for mirror in (False, True)
    for rotation in range(4)
)

KIT_IO_GDS = Path("ihp-sg13g2", "libs.ref", "sg13g2_io", "gds", "sg13g2_io.gds")


class OriginalError(Exception):
    """The comparison cannot be made, so no verdict is given."""


# ---------------------------------------------------------------------------
# Layout reading
# ---------------------------------------------------------------------------

@dataclass
class Shapes:
    name:   str
    layers: tuple   # merged db.Region per entry of LAYERS
    areas:  tuple
    bbox:   db.Box

    @classmethod
    def from_cell(cls, layout, cell):
        layers = []
        for _, number, datatype in LAYERS:
            index = layout.find_layer(number, datatype)
            if index is None:
                layers.append(db.Region())
            else:
                layers.append(db.Region(cell.begin_shapes_rec(index)).merged())
        layers = tuple(layers)
        bbox = db.Box()
        for region in layers:
            bbox += region.bbox()
        return cls(cell.name, layers, tuple(r.area() for r in layers), bbox)

    def is_empty(self):
        return all(region.is_empty() for region in self.layers)

    # Move by the corner of the box around all three layers together, never per
    # layer, because per-layer corners would hide layers shifted against each other.
    def normalised(self, trans=db.Trans()):
        full = db.Trans(-self.bbox.transformed(trans).p1) * trans
        layers = tuple(region.transformed(full) for region in self.layers)
        return Shapes(self.name, layers, self.areas, self.bbox.transformed(full))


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
    cells = [cell.normalised() for cell in cells]
    _kit_cache[key] = cells
    return cells


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def _equal(shapes, kit):
    # merged area and box size do not change under the 8 orientations
    if shapes.areas != kit.areas:
        return False
    size = (kit.bbox.width(), kit.bbox.height())
    for trans in ORIENTATIONS:
        box = shapes.bbox.transformed(trans)
        if (box.width(), box.height()) != size:
            continue
        moved = shapes.normalised(trans)
        if all((mine ^ theirs).is_empty()
               for mine, theirs in zip(moved.layers, kit.layers)):
            return True
    return False


def judge(shapes, kit):
    if shapes.is_empty():
        names = ", ".join(name for name, _, _ in LAYERS)
        raise OriginalError(f"{shapes.name}: no shapes on {names}")
    return [cell.name for cell in kit if _equal(shapes, cell)]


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
    """Names of the kit I/O cells that the cell equals, empty when original.

    Without cell_name the GDS must hold exactly one top cell.
    """
    cells = project_cells(cell_gds, cell_name)
    if len(cells) > 1:
        names = ", ".join(cell.name for cell in cells)
        raise OriginalError(f"{cell_gds}: several top cells ({names}), "
                            "name the one to compare")
    return judge(cells[0], kit_cells(kit_gds))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m padring.original",
        description="Compare cells with every cell of the kit I/O library "
                    "in Activ, GatPoly and Metal1 under all 8 orientations.")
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
                equals = judge(cell, kit)
            except OriginalError as error:
                print(f"error: {error}", file=sys.stderr)
                status = 2
                continue
            if equals:
                print(f"{cell.name}: equals {', '.join(equals)}")
                status = max(status, 1)
            else:
                print(f"{cell.name}: original against {len(kit)} kit I/O cells")
    return status


if __name__ == "__main__":
    sys.exit(main())
