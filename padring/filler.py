# ---------------------------------------------------------------------------
# filler.py: filler cells of the pad ring
# ---------------------------------------------------------------------------

from .draw import Box, Canvas, snap
from .frame_parts import SUPPLIES, draw_rails, keepout

# tap bands, each centred on a rail of its own net
BANDS = (
    ("ptap", "iovss", 19.25),
    ("ntap", "iovdd", 78.75),
)
TAP_WIDTH = 1.0


def build_filler(width, frame, rules):
    name = f"rhio_filler_{width}"
    canvas = Canvas(name, SUPPLIES)
    canvas.finish_circuit()

    draw_rails(canvas, frame, width, rules)

    margin = keepout(rules)
    if width - 2 * margin >= TAP_WIDTH:
        for kind, net, centre in BANDS:
            box = Box(snap(margin + 0.31), centre - TAP_WIDTH / 2,
                      snap(width - margin - 0.31), centre + TAP_WIDTH / 2)
            if kind == "ptap":
                canvas.ptap(net, box)
            else:
                canvas.ntap(net, box)
            canvas.wire(net, "Metal2", box)
            canvas.via(net, "Metal1", box)
            canvas.via(net, "Metal2", box)

    canvas.boundary(Box(0, 0, width, frame.height))
    return canvas
