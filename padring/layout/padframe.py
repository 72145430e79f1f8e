# ---------------------------------------------------------------------------
# padframe.py: rails, pad strip and edge keep-out of a pad cell
# ---------------------------------------------------------------------------

from ..kit.layers import METALS
from ..kit.measured import Band
from .canvas import Box

SUPPLIES = ("iovdd", "iovss", "vdd", "vss")
TAP_INSET = 0.30         # tie diffusion clear of the left and right edges
TOP_METAL_WIDTH = {"TopMetal1": "TM1.a", "TopMetal2": "TM2.a"}


def keepout(rules):
    """Distance from the left and right edges kept free of wells, diffusion and
    Metal1/2, apart from the edge bands and the ties of their stubs.

    The kit's cells draw NWell up to the overhang past their boundary, on a net
    this cell does not know, so an abutting cell keeps the spacing of NWells on
    different nets beyond that overhang.
    """
    return rules["kit.overhang"] + rules["NW.b1"]


def core_span(frame):
    """Lowest and highest edge of the vdd and vss rails."""
    rails = frame.rails("vdd") + frame.rails("vss")
    return min(rail.y0 for rail in rails), max(rail.y1 for rail in rails)


def core_side(band, frame):
    """Whether a band lies under the core rails."""
    low, high = core_span(frame)
    return low <= band.y0 and band.y1 <= high


def core_tie(band, rules):
    """Tie diffusion along the middle of a core-side NWell band.

    The kit encloses these ties by the thick-oxide value NW.e1, so the tie
    lines up with the kit's own at every seam.
    """
    y0, y1 = band.y0 + rules["NW.e1"], band.y1 - rules["NW.e1"]
    least = rules["Cnt.a"] + 2 * rules["Cnt.c"]
    if y1 - y0 < least - 1e-9:
        raise ValueError(f"NWell band {band.y0} to {band.y1} um leaves {y1 - y0:.3f} um "
                         f"for its tie, under the {least:.2f} um a contact needs")
    return round(y0, 3), round(y1, 3)


def ring_bands(bands, frame):
    """The ring-side iovdd NWell band and the span of the ring-side pSD bands."""
    ring = [band for band in bands if not core_side(band, frame)]
    nwells = [band for band in ring if band.layer == "NWell"]
    implants = [band for band in ring if band.layer == "pSD"]
    if len(nwells) != 1 or not implants:
        raise ValueError(f"the edge bands hold {len(nwells)} ring-side NWell bands and "
                         f"{len(implants)} ring-side pSD bands, one and at least one expected")
    return nwells[0], Band("pSD", min(band.y0 for band in implants),
                           max(band.y1 for band in implants))


def draw_rails(canvas, frame, width, rules):
    """Every rail of the frame across the full cell width, labelled as a pin.

    A cell narrower than a top metal's least width draws that rail past both
    edges, as the kit's narrowest filler does, and keeps the pin inside.
    """
    for rail in frame.rails():
        box = Box(0.0, rail.y0, width, rail.y1)
        least = rules[TOP_METAL_WIDTH[rail.layer]] if rail.layer in TOP_METAL_WIDTH else 0.0
        if width < least:
            grow = (least - width) / 2
            canvas.wire(rail.net, rail.layer, box.grown(grow, 0.0))
        canvas.wire(rail.net, rail.layer, box, pin=True)


def draw_pad_strip(canvas, frame):
    """The pad pin along the bottom edge on Metal2 to TopMetal2, stacked together."""
    strips = {layer: Box(*rect) for layer, rect in frame.pad_rects()}
    for layer, box in strips.items():
        canvas.wire("pad", layer, box, pin=True)
    order = [layer for layer in METALS if layer in strips]
    for lower, upper in zip(order, order[1:]):
        overlap = _overlap(strips[lower], strips[upper])
        canvas.via("pad", lower, overlap.grown(-0.5))
    return strips


def _overlap(a, b):
    return Box(max(a.x0, b.x0), max(a.y0, b.y0), min(a.x1, b.x1), min(a.y1, b.y1))


def rail_over(frame, net, y0, y1):
    """Whether a Metal3 rail of net covers the height y0 to y1."""
    return any(rail.y0 <= y0 and y1 <= rail.y1 for rail in frame.rails(net, "Metal3"))


def tie_to_rail(canvas, frame, net, x0, x1, y0, y1):
    """Metal2 and vias from a Metal1 tie strip (y0 to y1) to a Metal3 rail of its net.

    A strip under such a rail gets a via stack over the column x0 to x1; any
    other runs on a Metal2 strap in that column to the nearest one.
    """
    rails = frame.rails(net, "Metal3")
    if not rails:
        raise ValueError(f"no Metal3 rail of {net} for the tie at y {y0} um")
    tie = Box(x0, y0, x1, y1)
    if rail_over(frame, net, y0, y1):
        canvas.wire(net, "Metal2", tie)
        canvas.via(net, "Metal1", tie)
        canvas.via(net, "Metal2", tie)
        return
    rail = min(rails, key=lambda rail: min(abs(rail.y1 - y0), abs(rail.y0 - y1)))
    landing = (Box(x0, rail.y1 - 1.0, x1, rail.y1 - 0.1) if rail.y1 <= y0
               else Box(x0, rail.y0 + 0.1, x1, rail.y0 + 1.0))
    canvas.wire(net, "Metal2", Box(x0, min(landing.y0, y0), x1, max(landing.y1, y1)))
    canvas.via(net, "Metal1", tie)
    canvas.via(net, "Metal2", landing)
