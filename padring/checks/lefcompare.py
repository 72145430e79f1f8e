# ---------------------------------------------------------------------------
# lefcompare.py: library LEF macro against the kit's of its kind
# ---------------------------------------------------------------------------

import klayout.db as db

from ..kit.frame import FrameError, read_lef

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
NM = 1000


def _box(x0, y0, x1, y1):
    return db.Box(round(x0 * NM), round(y0 * NM), round(x1 * NM), round(y1 * NM))


def _region(rects, layer):
    region = db.Region()
    for rect in rects:
        if rect.layer == layer:
            region.insert(_box(*rect.box))
    return region.merged()


def _pins(macro, layer):
    region = db.Region()
    for rects in macro.pins.values():
        region += _region(rects, layer)
    return region.merged()


def _cell(macro):
    return db.Region(_box(0.0, 0.0, macro.width, macro.height))


def open_area(macro, layer):
    """Where a router may put a wire of another net on one layer of the macro."""
    return (_cell(macro) - _region(macro.obstructions, layer) - _pins(macro, layer)).merged()


def _where(region):
    box = region.bbox()
    return (f"{box.left / NM:.3f} {box.bottom / NM:.3f} {box.right / NM:.3f} "
            f"{box.top / NM:.3f}, {region.area() / NM ** 2:.3f} um2")


def compare(ours, kit):
    """Differences between two macros that a ring builder would trip on.

    The abstract must carry the kit's class, size, site, pins and pin shapes,
    and leave no layer more open than the kit's cell does. Where the kit's
    cell is open from its top edge, the side the core's wires come from, the
    library's must be open too; obstruction elsewhere is allowed.
    """
    differences = []
    for what, own, theirs in (("CLASS", ours.kind, kit.kind),
                              ("SIZE", (ours.width, ours.height), (kit.width, kit.height)),
                              ("SITE", ours.site, kit.site)):
        if own != theirs:
            differences.append(f"{what} {own} where the kit has {theirs}")

    for pin in sorted(set(kit.pins) - set(ours.pins)):
        differences.append(f"pin {pin} is missing")
    for pin in sorted(set(ours.pins) - set(kit.pins)):
        differences.append(f"pin {pin} is not in the kit's cell")
    for pin in sorted(set(ours.pins) & set(kit.pins)):
        own, theirs = (ours.kinds or {}).get(pin), (kit.kinds or {}).get(pin)
        if own != theirs:
            differences.append(f"pin {pin} has DIRECTION and USE {own} where the kit has {theirs}")
        own_layers = {rect.layer for rect in ours.pins[pin]}
        kit_layers = {rect.layer for rect in kit.pins[pin]}
        if own_layers != kit_layers:
            differences.append(f"pin {pin} is on {', '.join(sorted(own_layers))} where the kit's "
                               f"is on {', '.join(sorted(kit_layers))}")
        for layer in sorted(own_layers & kit_layers):
            changed = _region(ours.pins[pin], layer) ^ _region(kit.pins[pin], layer)
            if not changed.is_empty():
                differences.append(f"pin {pin} on {layer} differs from the kit's over {_where(changed)}")

    cell = _cell(ours)
    outside = db.Region([_box(*rect.box) for rect in ours.obstructions]) - cell
    if not outside.is_empty():
        differences.append(f"obstructions reach past the boundary over {_where(outside)}")

    top_edge = db.Region(_box(0.0, kit.height - 0.001, kit.width, kit.height))
    for layer in METALS + VIAS:
        own, theirs = open_area(ours, layer), open_area(kit, layer)
        more = own - theirs
        if not more.is_empty():
            differences.append(f"{layer} is open where the kit's cell is obstructed, over {_where(more)}")
        less = theirs.interacting(top_edge) - own
        if not less.is_empty():
            differences.append(f"{layer} is obstructed where the kit's cell is open from the "
                               f"core side, over {_where(less)}")
    return differences


def read_macro(path, name):
    macros = read_lef(path).macros
    if name not in macros:
        raise FrameError(f"{path}: no MACRO {name}")
    return macros[name]


def kit_counterpart(kit_macros, ours, kinds):
    """The kit macro of the same kind: named in kinds, else the spacer of the same width."""
    if ours.name in kinds:
        name = kinds[ours.name]
        if name not in kit_macros:
            raise FrameError(f"the kit has no MACRO {name} to compare {ours.name} with")
        return kit_macros[name]
    same = [macro for macro in kit_macros.values()
            if macro.kind == ours.kind == "PAD SPACER" and macro.width == ours.width]
    if len(same) != 1:
        raise FrameError(f"{len(same)} kit spacers are {ours.width} um wide, "
                         f"so {ours.name} has no single counterpart")
    return same[0]
