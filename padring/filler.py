# ---------------------------------------------------------------------------
# filler.py: filler cells of the pad ring
# ---------------------------------------------------------------------------

from .draw import Box, Canvas, contacts, prims
from .frame_parts import NWELL_BAND, PSD_BAND, SUPPLIES, draw_rails

# The kit's pad cells carry an NWell band on iovdd and a pSD band on iovss
# that run through their left and right edges; a filler continues both to its
# boundary, where the kit's overhang merges with them, and ties them to their
# rails where it is wide enough to hold the straps clear of its edges. Tap
# metal runs to the boundary, because the kit's wide tap metal does.
NTAPS = ((19.0, 20.0), (47.0, 48.0))
PTAPS = ((77.0, 78.0), (105.0, 106.0), (129.5, 130.5))
TAP_INSET = 0.30
STRAP = 0.60
TIED_WIDTH = 5


def build_filler(width, frame, rules):
    name = f"rhio_filler_{width}"
    canvas = Canvas(name, SUPPLIES)
    canvas.finish_circuit()

    draw_rails(canvas, frame, width, rules)

    # bands through both edges
    canvas.layouter.add_wire(net=canvas.nets["iovdd"], wire=prims["NWell"],
                             shape=Box(0, NWELL_BAND[0], width, NWELL_BAND[1]).rect())
    canvas.shape("pSD", Box(0, PSD_BAND[0], width, PSD_BAND[1]))

    # tap strips
    for y0, y1 in NTAPS:
        box = Box(TAP_INSET, y0, width - TAP_INSET, y1)
        canvas.wire("iovdd", "Activ", box)
        canvas.wire("iovdd", "Metal1", Box(0, y0, width, y1))
        contacts(canvas, "iovdd", box)
    for y0, y1 in PTAPS:
        box = Box(TAP_INSET, y0, width - TAP_INSET, y1)
        canvas.wire("iovss", "Activ", box)
        canvas.wire("iovss", "Metal1", Box(0, y0, width, y1))
        contacts(canvas, "iovss", box, ptap=True)

    if width >= TIED_WIDTH:
        _tie(canvas, width, frame)

    canvas.boundary(Box(0, 0, width, frame.height))
    return canvas


def _tie(canvas, width, frame):
    """Metal2 straps from the tap strips to the Metal3 rails, in the middle of the cell."""
    x0, x1 = width / 2 - STRAP / 2, width / 2 + STRAP / 2
    iovdd = min(rail.y0 for rail in frame.rails("iovdd", "Metal3"))
    iovss_top = [rail for rail in frame.rails("iovss", "Metal3") if rail.y0 > iovdd][0]

    # ntap strips up to the lower iovdd rail
    low, high = NTAPS[0][0], iovdd + 1.0
    canvas.wire("iovdd", "Metal2", Box(x0, low, x1, high))
    for y0, y1 in NTAPS:
        canvas.via("iovdd", "Metal1", Box(x0, y0, x1, y1))
    canvas.via("iovdd", "Metal2", Box(x0, iovdd + 0.1, x1, high))

    # ptap strips joined on Metal1, down to the upper iovss rail
    canvas.wire("iovss", "Metal1", Box(x0, PTAPS[0][0], x1, PTAPS[-1][1]))
    strip = PTAPS[-1]
    box = Box(x0, max(strip[0], iovss_top.y0 + 0.1), x1, strip[1])
    canvas.wire("iovss", "Metal2", box)
    canvas.via("iovss", "Metal1", box)
    canvas.via("iovss", "Metal2", box)
