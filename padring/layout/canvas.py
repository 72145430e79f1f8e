# ---------------------------------------------------------------------------
# canvas.py: drawing canvas on the PDKMaster circuit layouter
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

from pdkmaster.design import cell as _cell, library as _library
from pdkmaster.technology import geometry as geo

from c4m.pdk import ihpsg13g2 as kit

from ..kit.layers import METALS, VIAS

tech = kit.tech
prims = tech.primitives

GRID = 0.005
# cut width, and side and end enclosures by the metals below and above
_VIA_RULES = {"Metal1": ("V1.a", ("V1.c", "M2.c"), ("V1.c1", "M2.c1"))}
ARRAY_SPACE = {"Via1": "V1.b1", "Via2": "Vn.b1", "Via3": "Vn.b1", "Via4": "Vn.b1"}

library = _library.Library(name="readout_padring", tech=tech)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


@dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def rect(self):
        return geo.Rect(left=snap(self.x0), bottom=snap(self.y0),
                        right=snap(self.x1), top=snap(self.y1))

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)


# ---------------------------------------------------------------------------
# circuit collection
# ---------------------------------------------------------------------------

class Canvas:
    """A cell under construction: devices and subcells first, then shapes."""

    def __init__(self, name, ports, rules):
        self.name = name
        self.ports = list(ports)
        self.rules = rules
        self.cell = _cell.Cell(name=name, tech=tech, cktfab=kit.cktfab,
                               layoutfab=kit.layoutfab)
        library.cells += self.cell
        self.circuit = self.cell.new_circuit()
        self._connections = {}
        self.instances = {}
        self.layouter = None
        self.nets = {}
        self.pins = []
        self.labels = []

    # circuit ---------------------------------------------------------------

    def device(self, name, prim, terminals, **params):
        inst = self.circuit.instantiate(prims[prim], name=name, **params)
        self.instances[name] = inst
        for port, net in terminals.items():
            self._connections.setdefault(net, []).append(inst.ports[port])
        return inst

    def subcell(self, name, cell, terminals):
        inst = self.circuit.instantiate(cell, name=name)
        self.instances[name] = inst
        for port, net in terminals.items():
            self._connections.setdefault(net, []).append(inst.ports[port])
        return inst

    def finish_circuit(self, extra_nets=()):
        for net in list(self.ports) + list(extra_nets):
            self._connections.setdefault(net, [])
        order = sorted(self._connections, key=lambda net: (net not in self.ports, net))
        for net in order:
            childports = self._connections[net]
            self.nets[net] = self.circuit.new_net(
                name=net, external=net in self.ports, childports=childports)
        self.layouter = self.cell.new_circuitlayouter()

    # layout ----------------------------------------------------------------

    def place(self, name, x, y, rotation=None, **params):
        if rotation is not None:
            params["rotation"] = rotation
        return self.layouter.place(self.instances[name], x=snap(x), y=snap(y), **params)

    def wire(self, net, layer, box, pin=False, **params):
        if pin:
            params["pin"] = prims[f"{layer}.pin"]
            self.pins.append((net, layer, box))
        return self.layouter.add_wire(net=self.nets[net], wire=prims[layer],
                                      shape=box.rect(), **params)

    def label(self, net, layer, x, y):
        """A net name on a drawn metal shape of the top cell, for probes; not a pin."""
        if net not in self.nets:
            raise ValueError(f"label on unknown net {net}")
        self.labels.append((net, layer, snap(x), snap(y)))

    def via(self, net, lower, box, space=None):
        """One via array from metal lower to the metal above it over box."""
        index = METALS.index(lower)
        via = prims[VIAS[index]]
        # arrays of more than three rows and columns take the wider V1.b1 or Vn.b1
        if space is None:
            space = self.rules[ARRAY_SPACE[VIAS[index]]] if VIAS[index] in ARRAY_SPACE else via.min_space
        params = {"space": space}
        return self.layouter.add_wire(
            net=self.nets[net], wire=via, x=snap(box.cx), y=snap(box.cy),
            bottom_width=snap_down(box.width), bottom_height=snap_down(box.height),
            top_width=snap_down(box.width), top_height=snap_down(box.height), **params)

    def via_reach(self, lower):
        """Half width and half length of a single via's metal, from its centre."""
        cut, sides, ends = _VIA_RULES[lower]
        half = self.rules[cut] / 2
        return (half + max(self.rules[name] for name in sides),
                half + max(self.rules[name] for name in ends))

    def via_at(self, net, lower, x, y):
        """One via from metal lower up at (x, y), enclosed on the sides and at the ends."""
        side, end = self.via_reach(lower)
        return self.via(net, lower, Box(x - side, y - end, x + side, y + end))

    def shape(self, layer, box, net=None):
        """A bare shape on a layer that carries no net of its own (implant, oxide)."""
        self.layouter.layout.add_shape(layer=prims[layer], net=net, shape=box.rect())

    def boundary(self, box):
        self.layouter.layout.boundary = box.rect()


def contacts(canvas, net, box, ptap=False):
    """A contact array filling a diffusion box, with the pSD implant for a ptap."""
    params = {"bottom_implant": (prims["pSD"],)} if ptap else {}
    canvas.layouter.add_wire(
        net=canvas.nets[net], wire=prims["Cont"], bottom=prims["Activ"],
        x=snap(box.cx), y=snap(box.cy),
        bottom_width=snap_down(box.width), bottom_height=snap_down(box.height),
        top_width=snap_down(box.width), top_height=snap_down(box.height), **params)
