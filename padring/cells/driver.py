# ---------------------------------------------------------------------------
# driver.py: split output driver in its double guard ring
# ---------------------------------------------------------------------------

from ..layout.canvas import Box, prims
from ..layout.guard import guard_ring, well_reach
from ..layout.mosrow import BUS_HEIGHT, MosRow

INNER_GAP_X = 1.2        # diffusion to inner ring
INNER_GAP_Y = 1.8        # room for the poly gate buses
STRAP = 0.26             # Metal1 over a diffusion contact column
SOURCE_M2 = 0.30
DRAIN_CONTACT_GAP = 0.51  # pad-side contact to gate, as the kit's drivers draw it


class Driver:
    """One driver of 2 x fingers gate stripes; copy A on the left stripe of each finger.

    The pad-side drains are wide, with their contact column 0.51 um from each
    gate, and carry a wide Metal2 strap; sources are minimum width.
    """

    def __init__(self, kind, fingers, device_w, l, gate_a, gate_b, rail, drain_strap, guard, rules):
        self.kind = kind
        self.guard = guard
        self.rules = rules
        self.pmos = kind == "pmos"
        self.rail = rail
        self.gate_a, self.gate_b = gate_a, gate_b
        self.drain_strap = drain_strap
        prim = "sg13g2_hv_pmos" if self.pmos else "sg13g2_hv_nmos"
        gates = [gate_a, gate_b] * fingers
        sd = [rail if i % 2 == 0 else "pad" for i in range(2 * fingers + 1)]
        wide = {"pad": 2 * DRAIN_CONTACT_GAP + rules["Cnt.a"]}
        self.row = MosRow(f"m{kind[0]}_", prim, device_w, l, gates, sd, rail, rules, wide)

    def create(self, canvas):
        self.row.create(canvas)

    def size(self):
        bus = self.rules["Gat.c"] + self.rules["Gat.b"] + BUS_HEIGHT + self.rules["Gat.d"]
        if bus > INNER_GAP_Y + 1e-9:
            raise ValueError(f"{self.kind} driver: the gate bus needs {bus:.3f} um to the "
                             f"inner ring, {INNER_GAP_Y} um is left")
        inner_w = self.row.width() + 2 * INNER_GAP_X
        inner_h = self.row.w + 2 * INNER_GAP_Y
        margin = 2 * (self.guard.width * 2 + self.guard.space)
        return inner_w + margin, inner_h + margin

    def draw(self, canvas, x0, y0, other_rail):
        """Draw with the outer ring's lower left corner at (x0, y0); returns the outer box."""
        width, height = self.size()
        outer = Box(x0, y0, x0 + width, y0 + height)
        ring, gap = self.guard.width, self.guard.space
        inner = outer.grown(-(2 * ring + gap))
        self.inner = inner
        row = self.row
        row.draw(canvas, inner.x0 + INNER_GAP_X, inner.y0 + INNER_GAP_Y)

        # Metal1 and Metal2 over every stripe
        self.drain_boxes, self.source_boxes = [], []
        for net, box in row.stripes:
            strap = Box(box.cx - STRAP / 2, box.y0, box.cx + STRAP / 2, box.y1)
            canvas.wire(net, "Metal1", strap)
            via = Box(strap.x0, strap.y0 + 0.1, strap.x1, strap.y1 - 0.1)
            canvas.via(net, "Metal1", via)
            half = (self.drain_strap if net == "pad" else SOURCE_M2) / 2
            m2 = Box(box.cx - half, via.y0, box.cx + half, via.y1)
            canvas.wire(net, "Metal2", m2)
            (self.drain_boxes if net == "pad" else self.source_boxes).append(m2)
        self.gate_metal = {
            self.gate_a: row.gate_bus(canvas, self.gate_a, "top"),
            self.gate_b: row.gate_bus(canvas, self.gate_b, "bottom"),
        }

        # double guard ring, own well type inside
        inner_kind, outer_kind = ("ntap", "ptap") if self.pmos else ("ptap", "ntap")
        if self.pmos:
            canvas.layouter.add_wire(net=canvas.nets[self.rail], wire=prims["NWell"],
                                     shape=inner.grown(ring + well_reach(self.rules)).rect())
        self.inner_ring = guard_ring(canvas, self.rail, inner_kind, inner, ring)
        self.outer_ring = guard_ring(canvas, other_rail, outer_kind, inner.grown(ring + gap), ring)
        return outer

    def exit_gates(self, canvas, lines, top, line_width):
        """Gate buses out through the right side of the rings to their Metal2 lines."""
        for net, metal in self.gate_metal.items():
            end = Box(self.inner.x1 - 0.9, metal.y0, self.inner.x1 - 0.3, metal.y1)
            canvas.wire(net, "Metal1", Box(metal.x0, metal.y0, end.x1, metal.y1))
            canvas.via(net, "Metal1", end.grown(0, 0.04))
            canvas.wire(net, "Metal2", Box(end.x0, metal.cy - line_width / 2,
                                           lines[net] + line_width / 2, metal.cy + line_width / 2))
            canvas.wire(net, "Metal2", Box(lines[net] - line_width / 2, metal.cy - line_width / 2,
                                           lines[net] + line_width / 2, top))
