# ---------------------------------------------------------------------------
# marking.py: core island markers over every thin-oxide device
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

from ..kit.layers import LAYERS

ACTIV = LAYERS["Activ"]
GATPOLY = LAYERS["GatPoly"]
THICK_OXIDE = LAYERS["ThickGateOx"]
MARKERS = {name: LAYERS[name] for name in ("DigiBnd", "DigiSub")}


class MarkingError(ValueError):
    pass


def _region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def check(gds_path):
    """Return the faults of one GDS: thin-oxide gates not under both markers."""
    path = Path(gds_path)
    if not path.is_file():
        raise MarkingError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MarkingError(f"{path}: unreadable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MarkingError(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    gates = _region(layout, top, GATPOLY) & _region(layout, top, ACTIV)
    thin = gates - _region(layout, top, THICK_OXIDE)
    faults = []
    for name, spec in MARKERS.items():
        bare = thin - _region(layout, top, spec)
        if not bare.is_empty():
            box = bare.bbox()
            faults.append(f"{top.name}: {bare.count()} thin-oxide gates outside {name}, "
                          f"first near ({box.left / 1000:g}, {box.bottom / 1000:g})")
    return faults


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("marking: no GDS given", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            faults = check(path)
        except MarkingError as error:
            print(f"marking: {error}", file=sys.stderr)
            return 2
        for fault in faults:
            print(fault)
        status = max(status, 1 if faults else 0)
    return status


if __name__ == "__main__":
    sys.exit(main())
