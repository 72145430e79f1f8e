# ---------------------------------------------------------------------------
# guard.py: closed tap rings around a device row
# ---------------------------------------------------------------------------

from .canvas import Box, contacts, prims

CONTACT_INSET = 0.20     # contact array to the ring's edges


def ring_sides(inner, width):
    """Four side boxes of a ring of width around inner; the horizontal sides span the corners."""
    outer = inner.grown(width)
    return [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]


def well_reach(rules):
    """NWell past an ntap ring, the larger of NW.c and NW.e so that the same edge
    holds where the ring's well also encloses p+ diffusion (the PMOS driver)."""
    return max(rules["NW.c"], rules["NW.e"])


def guard_ring(canvas, net, kind, inner, width):
    """A closed ptap or ntap ring; returns its outer box.

    Each side carries its own contact array kept clear of the corners, because
    arrays that meet at a corner merge into bars the kit's deck rejects.
    """
    rules = canvas.rules
    outer = inner.grown(width)
    sides = ring_sides(inner, width)
    for side in sides:
        canvas.wire(net, "Activ", side)
        canvas.wire(net, "Metal1", side)
    if kind == "ptap":
        for side in sides:
            canvas.shape("pSD", side.grown(rules["pSD.c"]))
    else:
        for side in sides:
            canvas.layouter.add_wire(net=canvas.nets[net], wire=prims["NWell"],
                                     shape=side.grown(well_reach(rules)).rect())
    corner = width + CONTACT_INSET
    for index, side in enumerate(sides):
        if index < 2:
            region = Box(side.x0 + corner, side.y0 + CONTACT_INSET, side.x1 - corner,
                         side.y1 - CONTACT_INSET)
        else:
            region = side.grown(-CONTACT_INSET)
        if region.width < rules["Cnt.a"] or region.height < rules["Cnt.a"]:
            continue
        contacts(canvas, net, region, ptap=kind == "ptap")
    return outer
