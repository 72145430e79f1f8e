# ---------------------------------------------------------------------------
# lef.py: LEF abstract written from a cell's layout
# ---------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..kit.layers import BOUNDARY, METALS as KIT_METALS, PIN, TEXT, VIAS as KIT_VIAS, number


class LefError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

METALS = tuple((name, number(name)) for name in KIT_METALS)
VIAS = tuple((name, number(name)) for name in KIT_VIAS)

WHOLE_CELL = ("Metal1", "Metal2", "Via1", "Via2")
UP_TO_SHAPES = ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

DRAWN = 0
LABEL = TEXT

DEFAULT_SITE = "sg13g2_ioSite"

DIRECTIONS = {"INPUT", "OUTPUT", "INOUT", "FEEDTHRU"}
USES = {"SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK"}
CLASSES = {
    "PAD", "PAD INPUT", "PAD OUTPUT", "PAD INOUT",
    "PAD POWER", "PAD SPACER", "PAD AREAIO",
}

DEFAULT_PINS = {
    "c2p":    ("INPUT",  "SIGNAL"),
    "c2p_en": ("INPUT",  "SIGNAL"),
    "p2c":    ("OUTPUT", "SIGNAL"),
    "pad":    ("INOUT",  "SIGNAL"),
    "iovdd":  ("INOUT",  "POWER"),
    "vdd":    ("INOUT",  "POWER"),
    "iovss":  ("INOUT",  "GROUND"),
    "vss":    ("INOUT",  "GROUND"),
}


# ---------------------------------------------------------------------------
# Layout reading
# ---------------------------------------------------------------------------

@dataclass
class CellAbstract:
    name: str
    dbu: float
    boundary: db.Box
    pins: dict = field(default_factory=dict)          # name -> metal -> Region
    obstructions: dict = field(default_factory=dict)  # layer -> Region


def _pin_shapes(layout, top, metal, number):
    """Check the labels of one metal's pin shapes and group them by net.

    Pin shapes and labels are taken from the top cell only, because cells
    placed inside a pad cell carry pins of their own that are not pins of
    the pad cell.
    """
    texts = []
    for shape in top.shapes(layout.layer(number, LABEL)).each():
        if shape.is_text():
            texts.append(shape.text)

    shapes = []
    for shape in top.shapes(layout.layer(number, PIN)).each():
        polygon = shape.polygon
        if polygon is not None:
            shapes.append(polygon)

    used = [False] * len(texts)
    nets = {}
    for polygon in shapes:
        names = set()
        for index, text in enumerate(texts):
            if polygon.inside(db.Point(text.x, text.y)):
                names.add(text.string)
                used[index] = True
        if not names:
            raise LefError(f"{metal} pin shape {polygon} has no label")
        if len(names) > 1:
            raise LefError(
                f"{metal} pin shape {polygon} holds labels "
                f"{', '.join(sorted(names))}")
        nets.setdefault(names.pop(), db.Region()).insert(polygon)

    for index, text in enumerate(texts):
        if not used[index]:
            raise LefError(
                f"{metal} label {text.string!r} at ({text.x}, {text.y}) "
                f"lies outside every pin shape")

    return {name: region.merged() for name, region in nets.items()}


def read_cell(gds_path, cell):
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"GDS file {path} not found")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"GDS file {path} cannot be read: {error}") from None

    top = layout.cell(cell)
    if top is None:
        raise LefError(f"cell {cell} not in {path}")

    # boundary
    boundaries = [
        shape for shape in top.shapes(layout.layer(*BOUNDARY)).each()
        if not shape.is_text()
    ]
    if len(boundaries) != 1:
        raise LefError(
            f"cell {cell} has {len(boundaries)} boundary shapes, "
            f"exactly one is needed")
    polygon = boundaries[0].polygon
    if polygon is None or not polygon.is_box():
        raise LefError(f"boundary of cell {cell} is not a rectangle")
    boundary = polygon.bbox()
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(
            f"boundary of cell {cell} starts at "
            f"{boundary.p1}, not at the origin")

    abstract = CellAbstract(cell, layout.dbu, boundary)

    # pins
    pin_regions = {}
    for metal, number in METALS:
        nets = _pin_shapes(layout, top, metal, number)
        drawn = db.Region(top.begin_shapes_rec(layout.layer(number, DRAWN)))
        names = sorted(nets)
        for index, name in enumerate(names):
            for other in names[index + 1:]:
                if not (nets[name] & nets[other]).is_empty():
                    raise LefError(
                        f"{metal} pin shapes of {name} and {other} overlap")
            if not (nets[name] - drawn).is_empty():
                raise LefError(
                    f"{metal} pin shape of {name} is not over drawn metal")
            abstract.pins.setdefault(name, {})[metal] = nets[name]
        pin_regions[metal] = db.Region()
        for region in nets.values():
            pin_regions[metal] += region

    # obstructions over the whole cell on Metal1, Metal2 and their vias, and on
    # the upper metals up to their highest shape, as the kit's pad cells have
    # them; pins stay open, and so does the strip above the upper metals where
    # core wires reach the top-edge pins
    cell_region = db.Region(boundary)
    for layer, number in METALS + VIAS:
        if layer in WHOLE_CELL:
            span = cell_region
        elif layer in UP_TO_SHAPES:
            drawn = db.Region(top.begin_shapes_rec(layout.layer(number, DRAWN))) & cell_region
            for region in (pins[layer] for pins in abstract.pins.values() if layer in pins):
                drawn -= db.Region([polygon for polygon in region.each()
                                    if polygon.bbox().top >= boundary.top])
            if drawn.is_empty():
                continue
            span = db.Region(db.Box(boundary.left, boundary.bottom,
                                    boundary.right, drawn.bbox().top))
        else:
            continue
        region = span - pin_regions.get(layer, db.Region())
        if not region.is_empty():
            abstract.obstructions[layer] = region.merged()

    return abstract


# ---------------------------------------------------------------------------
# LEF text
# ---------------------------------------------------------------------------

def _microns(value, dbu):
    nanometres = value * dbu * 1000
    rounded = round(nanometres)
    if abs(nanometres - rounded) > 1e-6:
        raise LefError(f"coordinate {value * dbu} um is off the 1 nm grid")
    return f"{rounded / 1000:.3f}"


def _rect(box, dbu):
    return " ".join(
        _microns(value, dbu)
        for value in (box.left, box.bottom, box.right, box.top))


def _rectangles(region, metal):
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            if not piece.is_box():
                raise LefError(f"{metal} polygon {polygon} is not Manhattan")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (
        box.bottom, box.left, box.top, box.right))


def format_lef(abstract, pin_kinds, cls, site=DEFAULT_SITE):
    if cls not in CLASSES:
        raise LefError(f"class {cls!r} is not a LEF pad class")

    for name, kind in pin_kinds.items():
        if not isinstance(kind, (tuple, list)) or len(kind) != 2:
            raise LefError(f"pin {name} kind {kind!r} is not (DIRECTION, USE)")
        direction, use = kind
        if direction not in DIRECTIONS or use not in USES:
            raise LefError(f"pin {name} kind {kind!r} is not a LEF direction and use")

    missing = sorted(set(pin_kinds) - set(abstract.pins))
    if missing:
        raise LefError(
            f"cell {abstract.name} has no shape for pin {', '.join(missing)}")
    unknown = sorted(set(abstract.pins) - set(pin_kinds))
    if unknown:
        raise LefError(
            f"cell {abstract.name} has labelled pin {', '.join(unknown)} "
            f"with no direction and use")

    dbu = abstract.dbu
    name = abstract.name
    width = _microns(abstract.boundary.width(), dbu)
    height = _microns(abstract.boundary.height(), dbu)

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        f"    CLASS {cls} ;",
        "    ORIGIN 0.000 0.000 ;",
        f"    FOREIGN {name} 0.000 0.000 ;",
        f"    SIZE {width} BY {height} ;",
        "    SYMMETRY X Y R90 ;",
        f"    SITE {site} ;",
    ]

    for pin in sorted(abstract.pins):
        direction, use = pin_kinds[pin]
        lines += [
            f"  PIN {pin}",
            f"    DIRECTION {direction} ;",
            f"    USE {use} ;",
            "    PORT",
        ]
        for metal, _ in METALS:
            region = abstract.pins[pin].get(metal)
            if region is None:
                continue
            lines.append(f"      LAYER {metal} ;")
            for box in _rectangles(region, metal):
                lines.append(f"        RECT {_rect(box, dbu)} ;")
        lines += ["    END", f"  END {pin}"]

    if abstract.obstructions:
        lines.append("  OBS")
        for layer, _ in METALS + VIAS:
            region = abstract.obstructions.get(layer)
            if region is None:
                continue
            lines.append(f"    LAYER {layer} ;")
            for box in _rectangles(region, layer):
                lines.append(f"      RECT {_rect(box, dbu)} ;")
        lines.append("  END")

    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def lef_text(gds_path, cell, pin_kinds, cls, site=DEFAULT_SITE):
    return format_lef(read_cell(gds_path, cell), pin_kinds, cls, site)


def write_lef(gds_path, cell, pin_kinds, cls, out_path, site=DEFAULT_SITE):
    text = lef_text(gds_path, cell, pin_kinds, cls, site)
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="ascii", newline="\n")
    return out


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    """Write one cell's LEF with the default pin table.

    The default table names every pin of the library. Only the entries
    whose pin the cell carries are passed on, so a filler or supply cell
    can use the same table. A labelled pin missing from the table is
    still an error, as in the library call.
    """
    parser = argparse.ArgumentParser(prog="python -m padring.views.lef")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("cls", metavar="CLASS")
    parser.add_argument("out")
    parser.add_argument("--site", default=DEFAULT_SITE)
    args = parser.parse_args(argv)

    try:
        abstract = read_cell(args.gds, args.cell)
        pin_kinds = {
            name: kind for name, kind in DEFAULT_PINS.items()
            if name in abstract.pins
        }
        text = format_lef(abstract, pin_kinds, args.cls, args.site)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="ascii", newline="\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
