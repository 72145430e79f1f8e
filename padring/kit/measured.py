# ---------------------------------------------------------------------------
# measured.py: well, implant and tie bands at the kit cells' edges
# ---------------------------------------------------------------------------

import os
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

from ..checks.nets import Nets
from .layers import BOUNDARY, LAYERS
from .rules import RuleError

# wells and implants run through the left and right edges of the kit's cells
BAND_LAYERS = {name: LAYERS[name] for name in ("NWell", "pSD")}
KIT_FILLER = "sg13g2_Filler"
KIT_CELLS = ("sg13g2_IOPad", "sg13g2_Filler")
SIDES = ("left", "right")
KIT_GDS = Path("ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds")

# wells and implants
OVERHANG_LAYERS = ("NWell", "nBuLay", "nBuLay.block", "PWell", "PWell.block", "pSD", "nSD",
                   "nSD.block", "ThickGateOx", "SalBlock", "EXTBlock")


class EdgeError(ValueError):
    pass


@dataclass(frozen=True)
class Band:
    layer: str
    y0: float
    y1: float
    net: str = field(default="", compare=False)

    def holds(self, other):
        return self.y0 <= other.y0 and other.y1 <= self.y1


# ---------------------------------------------------------------------------
# measurement
# ---------------------------------------------------------------------------

def _layout(source, error=None):
    error = error or EdgeError
    if isinstance(source, db.Layout):
        return source, "layout"
    path = Path(source)
    if not path.is_file():
        raise error(f"{path}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path}: cannot read GDS ({problem})") from None
    return layout, str(path)


def _boundary(layout, cell, name):
    index = layout.find_layer(*BOUNDARY)
    box = db.Region(cell.shapes(index)).bbox() if index is not None else db.Box()
    if box.empty():
        raise EdgeError(f"{name}: cell {cell.name} has no boundary on "
                        f"{BOUNDARY[0]}/{BOUNDARY[1]}")
    return box


def _edge_cuts(frame):
    """The left and right edge lines, one database unit inside the boundary."""
    return {
        "left":  db.Box(frame.left, frame.bottom, frame.left + 1, frame.top),
        "right": db.Box(frame.right - 1, frame.bottom, frame.right, frame.top),
    }


def cross_sections(layout, cell, name="layout"):
    """Bands of every band layer along the left and right edge lines of a cell.

    Each edge is cut one database unit inside the boundary, so a shape that
    ends exactly on the edge is not counted.
    """
    sides = {}
    for side, cut in _edge_cuts(_boundary(layout, cell, name)).items():
        bands = []
        for layer, number in BAND_LAYERS.items():
            index = layout.find_layer(*number)
            if index is None:
                continue
            region = (db.Region(cell.begin_shapes_rec(index)) & db.Region(cut)).merged()
            for polygon in region.each():
                box = polygon.bbox()
                bands.append(Band(layer, round(box.bottom * layout.dbu, 3),
                                  round(box.top * layout.dbu, 3)))
        sides[side] = tuple(sorted(bands, key=lambda band: (band.layer, band.y0)))
    return sides


def _cell(source, cell_name):
    layout, name = _layout(source)
    cell = layout.cell(cell_name)
    if cell is None:
        raise EdgeError(f"{name}: no cell {cell_name}")
    return layout, cell, name


def cell_bands(source, cell_name):
    """Bands at both edges of one cell of a GDS file or layout."""
    return cross_sections(*_cell(source, cell_name))


def kit_bands(source=None):
    """The band profile of the kit's fillers, each NWell band with the net the kit ties it to."""
    layout, name = _layout(source if source is not None else kit_gds())
    return band_nets(layout, edge_profile(layout, name), name)


def edge_profile(layout, name="layout"):
    """The bands at the edges of the kit's fillers.

    Every kit filler must show the same bands at both edges; a kit whose
    fillers disagree is an error, because a filler of this library could then
    match only some of them.
    """
    fillers = sorted((cell for cell in layout.each_cell() if cell.name.startswith(KIT_FILLER)),
                     key=lambda cell: cell.name)
    if not fillers:
        raise EdgeError(f"{name}: no cell named {KIT_FILLER}*")
    profile = None
    for cell in fillers:
        for side, bands in cross_sections(layout, cell, name).items():
            if profile is None:
                profile, first = bands, f"{cell.name} {side}"
            elif bands != profile:
                raise EdgeError(f"{name}: the bands at the {side} edge of {cell.name} "
                                f"differ from those at the {first} edge")
    if not any(band.layer == "NWell" for band in profile):
        raise EdgeError(f"{name}: the kit's fillers carry no NWell band at their edges")
    return profile


def band_nets(layout, profile, name="layout"):
    """Each NWell band with the supply that the kit's cells tie it to.

    Every kit pad cell and filler is traced from its rail labels through
    metal, contacts and ties to the band at its left edge. A cell that leaves
    the band untied does not count; a cell that ties it to two supplies, two
    cells that disagree, or a band that no cell ties is an error.
    """
    cells = sorted((cell for cell in layout.each_cell()
                    if cell.name.startswith(KIT_CELLS)
                    and not cell.shapes(layout.find_layer(*BOUNDARY)).is_empty()),
                   key=lambda cell: cell.name)
    wells = [band for band in profile if band.layer == "NWell"]
    found = {band: {} for band in wells}
    for cell in cells:
        nets = Nets(layout, cell)
        groups = nets.supplies(0)
        left = _boundary(layout, cell, name).left * layout.dbu
        for band in wells:
            names = nets.well_supplies(groups, left + 0.01, (band.y0 + band.y1) / 2)
            if names is None:
                raise EdgeError(f"{name}: {cell.name} has no NWell in the band "
                                f"{band.y0} to {band.y1} um at its left edge")
            if len(names) > 1:
                raise EdgeError(f"{name}: {cell.name} ties the NWell band {band.y0} to "
                                f"{band.y1} um to {', '.join(sorted(names))}")
            for net in names:
                found[band].setdefault(net, []).append(cell.name)

    tied = []
    for band in profile:
        if band.layer != "NWell":
            tied.append(band)
            continue
        if len(found[band]) != 1:
            detail = "; ".join(f"{net} in {', '.join(cells)}" for net, cells in
                               sorted(found[band].items())) or "no cell ties it"
            raise EdgeError(f"{name}: the NWell band {band.y0} to {band.y1} um has no single "
                            f"supply ({detail})")
        tied.append(replace(band, net=next(iter(found[band]))))
    return tuple(tied)


def missing(profile, bands):
    """Bands of the profile that a cell edge does not carry over their whole height."""
    return [band for band in profile
            if not any(own.layer == band.layer and own.holds(band) for own in bands)]


def crowding(source, cell_name, band, distance):
    """Edges at which a cell draws the band's layer within distance of the edge
    over the band's height, where a neighbour's band would meet it.

    A band that a cell does not continue must find its layer clear by the
    keep-out, or the kit's overhang on that side reaches the cell's shapes.
    """
    layout, cell, name = _cell(source, cell_name)
    if band.layer not in BAND_LAYERS:
        raise EdgeError(f"{band.layer} is not a band layer")
    frame = _boundary(layout, cell, name)
    index = layout.find_layer(*BAND_LAYERS[band.layer])
    if index is None:
        return []
    reach = round(distance / layout.dbu)
    y0, y1 = round(band.y0 / layout.dbu), round(band.y1 / layout.dbu)
    strips = {
        "left":  db.Box(frame.left, y0 - reach, frame.left + reach, y1 + reach),
        "right": db.Box(frame.right - reach, y0 - reach, frame.right, y1 + reach),
    }
    shapes = db.Region(cell.begin_shapes_rec(index))
    return [side for side in SIDES if not (shapes & db.Region(strips[side])).is_empty()]


# ---------------------------------------------------------------------------
# kit overhang
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Overhang:
    value: float
    cell: str
    layer: str


def kit_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit I/O GDS cannot be found")
    return Path(root) / KIT_GDS


def kit_layout():
    """The kit's I/O GDS, read once for every measurement of a build."""
    return _layout(kit_gds())[0]


def measure_overhang(source=None):
    """Greatest extension of a well or implant beyond the boundary of any cell.

    source is a GDS path or a klayout.db.Layout, the kit I/O GDS by default.
    Only cells that carry a boundary shape of their own are measured.
    """
    layout, name = _layout(source if source is not None else kit_gds(), RuleError)

    boundary = layout.find_layer(*BOUNDARY)
    layers = {label: layout.find_layer(*LAYERS[label]) for label in OVERHANG_LAYERS}
    best = None
    measured = 0
    for cell in sorted(layout.each_cell(), key=lambda cell: cell.name):
        if boundary is None or cell.shapes(boundary).is_empty():
            continue
        measured += 1
        frame = db.Region(cell.shapes(boundary)).bbox()
        for label, index in layers.items():
            if index is None:
                continue
            region = db.Region(cell.begin_shapes_rec(index))
            if region.is_empty():
                continue
            box = region.bbox()
            excess = max(frame.left - box.left, box.right - frame.right,
                         frame.bottom - box.bottom, box.top - frame.top)
            if best is None or excess > best[0]:
                best = (excess, cell.name, label)
    if not measured:
        raise RuleError(f"{name}: no cell carries a boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    if best is None or best[0] <= 0:
        return Overhang(0.0, "", "")
    return Overhang(round(best[0] * layout.dbu, 6), best[1], best[2])


# ---------------------------------------------------------------------------
# tie strips
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Strip:
    """A Metal1 strip through a cell edge."""
    y0: float
    y1: float

    def holds(self, other):
        return self.y0 <= other.y0 and other.y1 <= self.y1


def _spans(layout, cell, layer, cut):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    region = (db.Region(cell.begin_shapes_rec(index)) & db.Region(cut)).merged()
    boxes = (polygon.bbox() for polygon in region.each())
    return sorted((round(box.bottom * layout.dbu, 3), round(box.top * layout.dbu, 3))
                  for box in boxes)


def _heights(strips):
    return ", ".join(f"{strip.y0}-{strip.y1}" for strip in strips) or "none"


def edge_strips(layout, cell, name="layout"):
    """Metal1 strips along the left and right edge lines of a cell."""
    return {side: tuple(Strip(y0, y1) for y0, y1 in _spans(layout, cell, "Metal1", cut))
            for side, cut in _edge_cuts(_boundary(layout, cell, name)).items()}


def cell_strips(source, cell_name):
    """Metal1 strips at both edges of one cell of a GDS file or layout."""
    return edge_strips(*_cell(source, cell_name))


def tie_profile(layout, below, name="layout"):
    """The Metal1 strips at the edges of the kit's fillers.

    A strip is on the ring side when it starts below `below` (um). Every kit
    filler must show the same ring-side strips at both edges, or the kit is in
    error. Of the strips above, only those that every filler shows at both
    edges are kept.
    """
    fillers = sorted((cell for cell in layout.each_cell() if cell.name.startswith(KIT_FILLER)),
                     key=lambda cell: cell.name)
    if not fillers:
        raise EdgeError(f"{name}: no cell named {KIT_FILLER}*")
    edges = [(f"{side} edge of {cell.name}", strips) for cell in fillers
             for side, strips in edge_strips(layout, cell, name).items()]

    # ring side
    first, reference = edges[0]
    ring = [strip for strip in reference if strip.y0 < below]
    for edge, strips in edges[1:]:
        own = [strip for strip in strips if strip.y0 < below]
        if own != ring:
            raise EdgeError(f"{name}: the Metal1 strips below {below} um at the {edge} "
                            f"({_heights(own)}) differ from those at the {first} "
                            f"({_heights(ring)})")
    if not ring:
        raise EdgeError(f"{name}: the kit's fillers carry no Metal1 strip below {below} um "
                        f"at their edges")

    # strips shared by every edge
    return tuple(strip for strip in reference if all(strip in strips for _, strips in edges))


def kit_strips(below, source=None):
    """The tie profile of the kit's fillers, with the ring side ending at `below` (um)."""
    layout, name = _layout(source if source is not None else kit_gds())
    return tie_profile(layout, below, name)


def kit_ties(below, source=None):
    """The kit's ring-side tie strips, those that start below `below` (um).

    The caller passes the lowest edge of the core rails, read from the frame.
    """
    return tuple(strip for strip in kit_strips(below, source) if strip.y0 < below)
