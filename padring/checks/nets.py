# ---------------------------------------------------------------------------
# nets.py: supply nets traced through wells, ties and metal
# ---------------------------------------------------------------------------

import klayout.db as db

from ..kit.layers import LAYERS, METALS as KIT_METALS, PIN, TEXT, VIAS as KIT_VIAS, number

SUPPLIES = ("iovdd", "iovss", "vdd", "vss")

# conductors from NWell up through the metal stack (GDS layer, datatype 0).
# Diffusion is cut by every gate and poly by every resistor body, and the
# substrate is left out, so that no transistor, resistor or substrate path
# joins two nets; NWell joins only n+ diffusion (an ntap), never p+, so that
# a diode does not either.
METALS = tuple((name, number(name)) for name in KIT_METALS)
VIAS = tuple((name, number(name)) for name in KIT_VIAS)
NWELL, ACTIV, PSD, GATPOLY, CONT, POLYRES = (
    LAYERS[name] for name in ("NWell", "Activ", "pSD", "GatPoly", "Cont", "PolyRes"))
TEXT_PURPOSES = (TEXT, PIN)


class NetError(ValueError):
    pass


class Nets:
    """Flat connectivity of one cell: NWell and its ties, diffusion, poly, contacts,
    and every metal and via."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

        def layer(number):
            return self.l2n.make_layer(layout.layer(*number))

        self.nwell = layer(NWELL)
        poly = layer(GATPOLY)
        diffusion = layer(ACTIV) - poly
        tie = (diffusion & self.nwell) - layer(PSD)
        wire = poly - layer(POLYRES)
        for name, region in (("diffusion", diffusion), ("ntap", tie), ("poly", wire)):
            self.l2n.register(region, name)
        cont = layer(CONT)
        self.metals = {name: layer((number, 0)) for name, number in METALS}
        vias = [layer((number, 0)) for _, number in VIAS]

        for region in [self.nwell, diffusion, tie, wire, cont] + list(self.metals.values()) + vias:
            self.l2n.connect(region)
        self.l2n.connect(self.nwell, tie)
        self.l2n.connect(tie, diffusion)
        self.l2n.connect(diffusion, cont)
        self.l2n.connect(wire, cont)
        self.l2n.connect(cont, self.metals["Metal1"])
        stack = list(self.metals.values())
        for lower, via, upper in zip(stack, vias, stack[1:]):
            self.l2n.connect(lower, via)
            self.l2n.connect(via, upper)
        self.l2n.extract_netlist()

    def supplies(self, depth):
        """Supply labels of every metal, on its label or pin purpose, down to depth
        levels of hierarchy, by net."""
        groups = {}
        for name, number in METALS:
            for purpose in TEXT_PURPOSES:
                index = self.layout.find_layer(number, purpose)
                if index is None:
                    continue
                shapes = self.cell.begin_shapes_rec(index)
                shapes.max_depth = depth
                while not shapes.at_end():
                    shape = shapes.shape()
                    if shape.is_text() and shape.text.string in SUPPLIES:
                        self._label(groups, name, shapes.trans(), shape.text)
                    shapes.next()
        return groups

    def _label(self, groups, metal, trans, text):
        point = trans * db.Point(text.x, text.y)
        where = db.DPoint(point.x * self.layout.dbu, point.y * self.layout.dbu)
        net = self.l2n.probe_net(self.metals[metal], where)
        if net is None:
            raise NetError(f"{self.cell.name}: label {text.string} at "
                           f"{where.x:.3f}, {where.y:.3f} um lies on no {metal}")
        groups.setdefault(net.cluster_id, set()).add(text.string)

    def well_supplies(self, groups, x, y):
        """Supply names reached from the NWell at (x, y) um; None where no NWell is."""
        net = self.l2n.probe_net(self.nwell, db.DPoint(x, y))
        if net is None:
            return None
        return groups.get(net.cluster_id, set())


def shorts(layout, cell, depth=1, every=False):
    """Sets of supply names that share one net, from the labels depth levels down.

    With every set, a supply that carries no label is an error, because a
    trace that reads no label of it cannot find it shorted.
    """
    groups = Nets(layout, cell).supplies(depth)
    seen = set().union(*groups.values()) if groups else set()
    unseen = [name for name in SUPPLIES if name not in seen]
    if every and unseen:
        raise NetError(f"{cell.name}: no label of {', '.join(unseen)} down to depth {depth}")
    return sorted({tuple(sorted(names)) for names in groups.values() if len(names) > 1})
