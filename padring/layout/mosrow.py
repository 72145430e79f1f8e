# ---------------------------------------------------------------------------
# mosrow.py: rows of thick-oxide gates sharing diffusion
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from .canvas import Box, prims, snap

BUS_HEIGHT = 0.40        # poly bus under its contact row


def sd_width(rules):
    """Least source/drain stripe: a contact with Cnt.f to the gate on each side."""
    return rules["Cnt.a"] + 2 * rules["Cnt.f"]


@dataclass
class MosRow:
    """One row of gates: gates[i] sits between diffusion stripes sd[i] and sd[i+1]."""
    prefix: str
    prim: str
    w: float
    l: float
    gates: list
    sd: list
    bulk: str
    rules: dict
    wide: dict = field(default_factory=dict)
    names: list = field(default_factory=list)

    def sd_width(self, index):
        return self.wide.get(self.sd[index], sd_width(self.rules))

    def stripe_x0(self, index):
        return self.x0 + sum(self.sd_width(k) for k in range(index)) + index * self.l

    @property
    def pmos(self):
        return self.prim.endswith("pmos")

    def create(self, canvas):
        if len(self.sd) != len(self.gates) + 1:
            raise ValueError(f"{self.prefix}: {len(self.gates)} gates need "
                             f"{len(self.gates) + 1} source/drain nets, got {len(self.sd)}")
        for index, gate in enumerate(self.gates):
            name = f"{self.prefix}{index}"
            canvas.device(name, self.prim, {
                "sourcedrain1": self.sd[index], "sourcedrain2": self.sd[index + 1],
                "gate": gate, "bulk": self.bulk}, w=self.w, l=self.l)
            self.names.append(name)

    def width(self):
        return sum(self.sd_width(k) for k in range(len(self.sd))) + len(self.gates) * self.l

    def draw(self, canvas, x0, y0):
        """Place the row with its diffusion's lower left corner at (x0, y0)."""
        rules = self.rules
        least = sd_width(rules)
        self.x0, self.y0 = x0, y0
        self.active = Box(x0, y0, x0 + self.width(), y0 + self.w)
        for index, name in enumerate(self.names):
            canvas.place(name, self.gate_x(index), y0 + self.w / 2, sd_width=least)

        # wide stripes get their diffusion between the gates' own
        for index, net in enumerate(self.sd):
            if self.sd_width(index) > least:
                left = self.stripe_x0(index)
                canvas.wire(net, "Activ", Box(left, y0, left + self.sd_width(index), y0 + self.w))
        if self.pmos:
            canvas.shape("pSD", self.active.grown(rules["pSD.c"]))

        # diffusion contacts and Metal1 stripes
        self.stripes = []
        contact, inset, end = rules["Cnt.a"], rules["Cnt.c"], rules["M1.c1"]
        implant = {"bottom_implant": (prims["pSD"],)} if self.pmos else {}
        for index, net in enumerate(self.sd):
            x = self.stripe_x0(index) + self.sd_width(index) / 2
            box = Box(x - contact / 2, y0 + inset, x + contact / 2, y0 + self.w - inset)
            canvas.layouter.add_wire(
                net=canvas.nets[net], wire=prims["Cont"], bottom=prims["Activ"],
                x=snap(x), y=snap(box.cy),
                bottom_width=snap(contact + 2 * inset), bottom_height=snap(self.w),
                top_width=contact, top_height=snap(box.height + 2 * end), **implant)
            self.stripes.append((net, Box(x - contact / 2, box.y0 - end,
                                          x + contact / 2, box.y1 + end)))
        return self.active

    def gate_x(self, index):
        return self.stripe_x0(index) + self.sd_width(index) + self.l / 2

    def gate_bus(self, canvas, net, side):
        """Poly bus above or below the diffusion joining every gate of net."""
        indices = [i for i, gate in enumerate(self.gates) if gate == net]
        reach = self.rules["Gat.c"] + self.rules["Gat.b"]
        pad = self.rules["Cnt.a"] + 2 * self.rules["M1.c1"]
        if side == "top":
            y_bus0 = self.active.y1 + reach
            y_bus1 = y_bus0 + BUS_HEIGHT
            for i in indices:
                x = self.gate_x(i)
                canvas.wire(net, "GatPoly", Box(x - self.l / 2, self.active.y1, x + self.l / 2, y_bus0))
        else:
            y_bus1 = self.active.y0 - reach
            y_bus0 = y_bus1 - BUS_HEIGHT
            for i in indices:
                x = self.gate_x(i)
                canvas.wire(net, "GatPoly", Box(x - self.l / 2, y_bus1, x + self.l / 2, self.active.y0))
        x_first = self.gate_x(indices[0]) - self.l / 2
        x_last = self.gate_x(indices[-1]) + self.l / 2
        bus = Box(x_first, y_bus0, x_last, y_bus1)
        canvas.wire(net, "GatPoly", bus)
        canvas.layouter.add_wire(
            net=canvas.nets[net], wire=prims["Cont"], bottom=prims["GatPoly"],
            x=snap(bus.cx), y=snap(bus.cy),
            bottom_width=snap(bus.width), bottom_height=BUS_HEIGHT,
            top_width=snap(bus.width), top_height=snap(pad))
        metal = Box(bus.x0, bus.cy - pad / 2, bus.x1, bus.cy + pad / 2)
        return metal
