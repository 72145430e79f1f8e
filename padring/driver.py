# ---------------------------------------------------------------------------
# driver.py: split output driver in its double guard ring
# ---------------------------------------------------------------------------

from .draw import Box, guard_ring, prims, snap
from .mosrow import MosRow

RING_WIDTH = 1.0
INNER_GAP_X = 1.2        # diffusion to inner ring
INNER_GAP_Y = 1.8        # room for the poly gate buses
RING_GAP = 1.0           # inner ring to outer ring
STRAP = 0.26             # Metal1 over a diffusion contact column
DRAIN_M2 = 0.50


class Driver:
    """One driver of 2 x fingers gate stripes; copy A on the left stripe of each finger."""

    def __init__(self, kind, fingers, device_w, l, rows, gate_a, gate_b, rail):
        self.kind = kind
        self.pmos = kind == "pmos"
        self.rail = rail
        self.gate_a, self.gate_b = gate_a, gate_b
        prim = "sg13g2_hv_pmos" if self.pmos else "sg13g2_hv_nmos"
        gates = [gate_a, gate_b] * fingers
        sd = [rail if i % 2 == 0 else "pad" for i in range(2 * fingers + 1)]
        self.rows = [MosRow(f"m{kind[0]}{row}_", prim, device_w, l, gates, sd, rail)
                     for row in range(rows)]

    def create(self, canvas):
        for row in self.rows:
            row.create(canvas)

    def size(self):
        row = self.rows[0]
        inner_w = row.width() + 2 * INNER_GAP_X
        inner_h = len(self.rows) * (row.w + 2 * INNER_GAP_Y)
        margin = 2 * (RING_WIDTH * 2 + RING_GAP)
        return inner_w + margin, inner_h + margin

    def draw(self, canvas, x0, y0, other_rail):
        """Draw with the outer ring's lower left corner at (x0, y0); returns the outer box."""
        width, height = self.size()
        outer = Box(x0, y0, x0 + width, y0 + height)
        inner = outer.grown(-(2 * RING_WIDTH + RING_GAP))
        self.inner = inner
        pitch_y = self.rows[0].w + 2 * INNER_GAP_Y
        self.drain_boxes, self.source_boxes, self.gate_metal = [], [], {self.gate_a: [], self.gate_b: []}
        for index, row in enumerate(self.rows):
            row.draw(canvas, inner.x0 + INNER_GAP_X, inner.y0 + index * pitch_y + INNER_GAP_Y)
            for net, box in row.stripes:
                strap = Box(box.cx - STRAP / 2, box.y0, box.cx + STRAP / 2, box.y1)
                canvas.wire(net, "Metal1", strap)
                via = Box(strap.x0, strap.y0 + 0.1, strap.x1, strap.y1 - 0.1)
                canvas.via(net, "Metal1", via)
                m2 = Box(box.cx - DRAIN_M2 / 2, via.y0, box.cx + DRAIN_M2 / 2, via.y1)
                canvas.wire(net, "Metal2", m2)
                (self.drain_boxes if net == "pad" else self.source_boxes).append(m2)
            self.gate_metal[self.gate_a].append(row.gate_bus(canvas, self.gate_a, "top"))
            self.gate_metal[self.gate_b].append(row.gate_bus(canvas, self.gate_b, "bottom"))

        # double guard ring, own well type inside
        inner_kind, outer_kind = ("ntap", "ptap") if self.pmos else ("ptap", "ntap")
        inner_net, outer_net = (self.rail, other_rail)
        if self.pmos:
            canvas.layouter.add_wire(net=canvas.nets[self.rail], wire=prims["NWell"],
                                     shape=inner.grown(RING_WIDTH + 0.31).rect())
        self.inner_ring = guard_ring(canvas, inner_net, inner_kind, inner, RING_WIDTH)
        self.outer_ring = guard_ring(canvas, outer_net, outer_kind,
                                     inner.grown(RING_WIDTH + RING_GAP), RING_WIDTH)
        return outer
