# ---------------------------------------------------------------------------
# core.py: core-side gates on the vss substrate island
# ---------------------------------------------------------------------------

from c4m.pdk import ihpsg13g2 as kit

from ..layout.canvas import Box, snap
from ..layout.channel import Channel

VDD_REACH = 0.61         # row's vdd rail into the Metal3 vdd rail, room for a Via2
ISLAND_MARGIN = 2.0
FEED_DEPTH = 12.0        # feeds and risers hand over this far below the row

# gate, terminals and the side each pin's stub leaves to (copy suffix added);
# a fill cell named by a net is a feed column taking that net down to the
# ring side. The PU and PD paths of each copy are separate groups so that no
# two gate line paths sit closer than the pair spacing.
GROUPS = {
    "pu": (
        ("tie",      {}),
        ("nand2_x1", {"i0": ("c2p_en", -1), "i1": ("c2p", -1), "nq": ("pu_c", 1)}),
        ("fill",     "pu_c"),
        ("inv_x1",   {"i": ("pu_c", 1), "nq": ("pu_cb", -1)}),
        ("tie",      {}),
    ),
    "pd": (
        ("tie",      {}),
        ("inv_x1",   {"i": ("c2p_en", -1), "nq": ("oen", -1)}),
        ("nor2_x1",  {"i0": ("oen", -1), "i1": ("c2p", -1), "nq": ("pd_c", 1)}),
        ("fill",     "pd_c"),
        ("inv_x1",   {"i": ("pd_c", 1), "nq": ("pd_cb", -1)}),
        ("fill",     "vdd"),
        ("tie",      {}),
    ),
}
SHARED = ("c2p", "c2p_en", "vdd")


def _cell(name):
    return kit.stdcelllib.cells[name]


def _net(net, copy):
    return net if net in SHARED or copy is None else f"{net}_{copy}"


class Core:
    """Decode gates of copies A and B and the receiver's output buffer."""

    def __init__(self, origins):
        """origins maps (copy, group) to the left edge of that group's gates."""
        self.rows = dict(origins)
        self.placed = []
        self.risers = []

    def create(self, canvas):
        for (copy, group), _ in self.rows.items():
            for index, (gate, pins) in enumerate(GROUPS[group]):
                terminals = {"vdd": "vdd", "vss": "vss"}
                if isinstance(pins, dict):
                    terminals.update({pin: _net(net, copy) for pin, (net, _) in pins.items()})
                name = f"core_{copy}_{group}{index}"
                canvas.subcell(name, _cell(gate), terminals)
                self.placed.append((name, gate, (copy, group), index, pins))
        canvas.subcell("core_rx", _cell("buf_x2"),
                       {"vdd": "vdd", "vss": "vss", "i": "rx_dn", "q": "p2c"})
        for side in ("l", "r"):
            canvas.subcell(f"core_rx_tie_{side}", _cell("tie"), {"vdd": "vdd", "vss": "vss"})

    def place(self, canvas, frame):
        """Place the gates and collect their stubs; risers leave at y = self.handover."""
        height = _cell("inv_x1").layout.boundary.top
        self.height = height

        # the row's vss rail lies under the Metal3 vss rail, its vdd rail
        # reaches into the Metal3 vdd rail above
        self.vdd_rail = frame.rail_above("vdd", "Metal3", frame.rails("vss", "Metal3")[0].y1)
        self.row_y = snap(self.vdd_rail.y0 + VDD_REACH - height)
        row_y = self.row_y
        self.lower = Channel(row_y - 0.6, -1, canvas.rules)
        self.upper = Channel(row_y + height + 0.6, 1, canvas.rules)
        self.handover = row_y - FEED_DEPTH
        self.ties = []
        self.cells = []

        # decode groups
        for key, x0 in self.rows.items():
            copy = key[0]
            x = x0
            for name, gate, row_key, index, pins in self.placed:
                if row_key != key:
                    continue
                cell = _cell(gate)
                canvas.place(name, x, row_y)
                width = cell.layout.boundary.right
                if gate != "fill":
                    self.cells.append((name, key, Box(x, row_y, x + width, row_y + height)))
                if gate == "tie":
                    self.ties.append(Box(x, row_y, x + width, row_y + height))
                elif isinstance(pins, str):
                    self._feed(canvas, _net(pins, copy), snap(x + width / 2))
                else:
                    for pin, (net, side) in pins.items():
                        pin_box = _pin_box(cell, pin)
                        px = snap(x + pin_box.cx)
                        channel = self.upper if side > 0 else self.lower
                        py = row_y + (pin_box.y1 - 0.2 if side > 0 else pin_box.y0 + 0.2)
                        channel.add(_net(net, copy), px, py)
                x += width

        # receiver output buffer onto the p2c pin
        buf = _cell("buf_x2")
        tie = _cell("tie").layout.boundary.right
        q = _pin_box(buf, "q")
        p2c = [Box(*rect) for layer, rect in frame.pin_rects("p2c") if layer == "Metal2"][0]
        x_buf = snap(p2c.cx - q.cx)
        canvas.place("core_rx_tie_l", x_buf - tie, row_y)
        canvas.place("core_rx", x_buf, row_y)
        canvas.place("core_rx_tie_r", x_buf + buf.layout.boundary.right, row_y)
        self.ties.append(Box(x_buf - tie, row_y, x_buf, row_y + height))
        self.ties.append(Box(x_buf + buf.layout.boundary.right, row_y,
                             x_buf + buf.layout.boundary.right + tie, row_y + height))
        side, _ = canvas.via_reach("Metal1")
        canvas.via("p2c", "Metal1", Box(p2c.cx - side, row_y + q.y1 - 0.4,
                                        p2c.cx + side, row_y + q.y1 - 0.11))
        i = _pin_box(buf, "i")
        self.rx_x = snap(x_buf + i.cx)
        self.lower.add("rx_dn", self.rx_x, row_y + i.y0 + 0.2)

        # input pins down to the lower channel
        for pin in ("c2p", "c2p_en"):
            rect = [Box(*r) for layer, r in frame.pin_rects(pin) if layer == "Metal2"][0]
            self.lower.add(pin, snap(rect.cx), rect.y0 + 0.3, via=False)

    def _feed(self, canvas, net, x):
        """A net taken down through a fill cell to the lower channel, from its upper
        track or from the vdd rail."""
        edge = self.lower.edge
        if net == "vdd":
            y_rail = self.row_y + self.height - 0.56
            canvas.via_at("vdd", "Metal1", x, y_rail)
            half, end = canvas.rules["Mn.a"] / 2, canvas.rules["V1.a"] / 2 + canvas.rules["M2.c1"]
            canvas.wire("vdd", "Metal2", Box(x - half, edge - end, x + half, y_rail + end))
        else:
            self.upper.add(net, x, edge, via=False)
        self.lower.add(net, x, edge, via=False)

    def riser(self, net, x):
        """Take net from its lower track down to the hand-over height at x."""
        self.lower.add(net, x, self.handover, via=False)
        self.risers.append((net, x))

    def route(self, canvas, frame, margin):
        """Draw both channels, the rail taps and the island; returns the island."""
        lower, upper, height = self.lower, self.upper, self.height
        lower.draw(canvas)
        upper.draw(canvas)

        # rails of every row to the Metal3 core rails over the tie cells
        for box in self.ties:
            vss = Box(box.x0 + 0.1, self.row_y + 0.1, box.x1 - 0.1, self.row_y + 1.02)
            canvas.wire("vss", "Metal2", vss)
            canvas.via("vss", "Metal1", vss)
            canvas.via("vss", "Metal2", vss)
            vdd = Box(box.x0 + 0.1, self.row_y + height - 0.9, box.x1 - 0.1,
                      self.row_y + height + 0.3)
            canvas.wire("vdd", "Metal1", vdd)
            canvas.wire("vdd", "Metal2", vdd)
            canvas.via("vdd", "Metal1", Box(vdd.x0, vdd.y0, vdd.x1, self.row_y + height - 0.1))
            canvas.via("vdd", "Metal2", Box(vdd.x0, self.vdd_rail.y0 + 0.02, vdd.x1, vdd.y1))

        # substrate island under every thin-oxide gate
        top = upper.extent() + ISLAND_MARGIN
        self.island = Box(margin, lower.extent() - ISLAND_MARGIN, frame.pitch - margin,
                          max(top, self.row_y + height + ISLAND_MARGIN))
        return self.island


def _pin_box(cell, pin):
    for shape in cell.layout.filter_polygons(net=cell.circuit.nets[pin], split=True,
                                             depth=0):
        if shape.mask.name.endswith(".pin"):
            bounds = shape.shape.bounds
            return Box(bounds.left, bounds.bottom, bounds.right, bounds.top)
    raise ValueError(f"no pin {pin} in {cell.name}")
