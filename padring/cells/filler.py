# ---------------------------------------------------------------------------
# filler.py: filler cells of the pad ring
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from ..kit.frame import Frame
from ..kit.measured import Band
from ..kit.rules import Rules
from ..layout.canvas import Box, Canvas, contacts, prims, snap, snap_down
from ..layout.padframe import (SUPPLIES, TAP_INSET, core_side, core_tie, draw_rails,
                               rail_over, ring_bands, tie_to_rail)

# A filler continues every well and implant band of the kit's fillers to its
# boundary, where the kit's overhang merges with them, and ties the NWell
# bands to their rails where it is wide enough to hold the straps clear of its
# edges. Tap metal runs to the boundary, because the kit's tap metal does.
TAP = 1.0                # ring-side tap strip, centred in a kit tie strip
STRAP = 0.60
TIED_WIDTH = 5


# ---------------------------------------------------------------------------
# specification
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class FillerSpec:
    width: int
    frame: Frame
    rules: Rules
    bands: tuple[Band, ...]
    ntaps: tuple[tuple[float, float], ...]
    ptaps: tuple[tuple[float, float], ...]

    @property
    def name(self):
        return f"rhio_filler_{self.width}"


def filler_spec(width, frame, rules, bands, ties):
    """A filler of width um with one tap strip in each of the kit's ring-side
    tie strips: an ntap in the iovdd NWell band, a ptap in a pSD band."""
    nwell, implant = ring_bands(bands, frame)
    ntaps, ptaps = [], []
    for strip in ties:
        middle = (strip.y0 + strip.y1) / 2
        tap = (snap(middle - TAP / 2), snap(middle + TAP / 2))
        if not (strip.y0 <= tap[0] and tap[1] <= strip.y1):
            raise ValueError(f"kit tie strip {strip.y0} to {strip.y1} um is under the "
                             f"{TAP} um tap strip")
        if nwell.holds(Band("NWell", *tap)):
            ntaps.append(tap)
        elif implant.holds(Band("pSD", *tap)):
            ptaps.append(tap)
        else:
            raise ValueError(f"kit tie strip {strip.y0} to {strip.y1} um lies in no ring-side band")
    if not ntaps or not ptaps:
        raise ValueError(f"the kit's tie strips give {len(ntaps)} ntap and {len(ptaps)} ptap "
                         f"strips, at least one of each expected")
    return FillerSpec(width, frame, rules, tuple(bands), tuple(ntaps), tuple(ptaps))


# ---------------------------------------------------------------------------
# cell
# ---------------------------------------------------------------------------

def build_filler(spec):
    width, frame, rules, bands = spec.width, spec.frame, spec.rules, spec.bands
    canvas = Canvas(spec.name, SUPPLIES, rules)
    canvas.finish_circuit()

    draw_rails(canvas, frame, width, rules)

    # bands through both edges
    for band in bands:
        box = Box(0, band.y0, width, band.y1)
        if band.layer == "NWell":
            if band.net not in SUPPLIES:
                raise ValueError(f"NWell band {band.y0} to {band.y1} um has no supply net")
            canvas.layouter.add_wire(net=canvas.nets[band.net], wire=prims["NWell"],
                                     shape=box.rect())
        else:
            canvas.shape(band.layer, box)

    # tap strips
    for y0, y1 in spec.ntaps:
        box = Box(TAP_INSET, y0, width - TAP_INSET, y1)
        canvas.wire("iovdd", "Activ", box)
        canvas.wire("iovdd", "Metal1", Box(0, y0, width, y1))
        contacts(canvas, "iovdd", box)
    for y0, y1 in spec.ptaps:
        box = Box(TAP_INSET, y0, width - TAP_INSET, y1)
        canvas.wire("iovss", "Activ", box)
        canvas.wire("iovss", "Metal1", Box(0, y0, width, y1))
        contacts(canvas, "iovss", box, ptap=True)

    # core-side NWell bands, each with a tie along its middle on the kit's net
    core_taps = [(core_tie(band, rules), band.net) for band in bands
                 if band.layer == "NWell" and core_side(band, frame)]
    for (y0, y1), net in core_taps:
        inset = min(TAP_INSET, snap_down((width - rules["Act.d"] / (y1 - y0)) / 2))
        box = Box(inset, y0, width - inset, y1)
        canvas.wire(net, "Activ", box)
        canvas.wire(net, "Metal1", Box(0, y0, width, y1))
        contacts(canvas, net, box)

    if width >= TIED_WIDTH:
        _tie(canvas, spec)
        _tie_core(canvas, width, frame, core_taps)

    canvas.boundary(Box(0, 0, width, frame.height))
    return canvas


def _tie(canvas, spec):
    """Metal2 straps from the tap strips to the Metal3 rails, in the middle of the cell."""
    width, frame, ntaps, ptaps = spec.width, spec.frame, spec.ntaps, spec.ptaps
    x0, x1 = width / 2 - STRAP / 2, width / 2 + STRAP / 2
    iovdd = min(rail.y0 for rail in frame.rails("iovdd", "Metal3"))
    iovss_top = [rail for rail in frame.rails("iovss", "Metal3") if rail.y0 > iovdd][0]

    # ntap strips up to the lower iovdd rail
    low, high = ntaps[0][0], iovdd + 1.0
    canvas.wire("iovdd", "Metal2", Box(x0, low, x1, high))
    for y0, y1 in ntaps:
        canvas.via("iovdd", "Metal1", Box(x0, y0, x1, y1))
    canvas.via("iovdd", "Metal2", Box(x0, iovdd + 0.1, x1, high))

    # ptap strips joined on Metal1, down to the upper iovss rail
    canvas.wire("iovss", "Metal1", Box(x0, ptaps[0][0], x1, ptaps[-1][1]))
    strip = ptaps[-1]
    box = Box(x0, max(strip[0], iovss_top.y0 + 0.1), x1, strip[1])
    canvas.wire("iovss", "Metal2", box)
    canvas.via("iovss", "Metal1", box)
    canvas.via("iovss", "Metal2", box)


def _tie_core(canvas, width, frame, taps):
    """Each core-side tie to a Metal3 rail of its own net: a via stack in the
    middle of the cell, or a strap in a column of its own."""
    middle, column = width / 2, width / 2 + 2 * STRAP
    if column + STRAP / 2 > width - TAP_INSET:
        raise ValueError(f"a {width} um filler has no room for a second tie column")
    for (y0, y1), net in taps:
        x = middle if rail_over(frame, net, y0, y1) else column
        tie_to_rail(canvas, frame, net, x - STRAP / 2, x + STRAP / 2, y0, y1)
