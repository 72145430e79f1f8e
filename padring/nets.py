# ---------------------------------------------------------------------------
# nets.py: supply nets traced through wells, ties and metal
# ---------------------------------------------------------------------------

import klayout.db as db

SUPPLIES = ("iovdd", "iovss", "vdd", "vss")
LABEL = 25

# conductors from NWell up through the metal stack (GDS layer, datatype 0);
# diffusion under a gate, poly and the substrate are left out, so that no
# transistor, resistor or substrate path joins two nets
METALS = (("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50),
          ("Metal5", 67), ("TopMetal1", 126), ("TopMetal2", 134))
VIAS = (("Via1", 19), ("Via2", 29), ("Via3", 49), ("Via4", 66),
        ("TopVia1", 125), ("TopVia2", 133))
RAIL_METALS = ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
NWELL, ACTIV, PSD, GATPOLY, CONT = (31, 0), (1, 0), (14, 0), (5, 0), (6, 0)


class NetError(ValueError):
    pass


class Nets:
    """Flat connectivity of one cell: NWell, its ties, contacts and every metal and via."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

        def layer(number):
            return self.l2n.make_layer(layout.layer(*number))

        self.nwell = layer(NWELL)
        tie = (layer(ACTIV) & self.nwell) - layer(PSD) - layer(GATPOLY)
        self.l2n.register(tie, "ntap")
        cont = layer(CONT)
        self.metals = {name: layer((number, 0)) for name, number in METALS}
        vias = [layer((number, 0)) for _, number in VIAS]

        for region in [self.nwell, tie, cont] + list(self.metals.values()) + vias:
            self.l2n.connect(region)
        self.l2n.connect(self.nwell, tie)
        self.l2n.connect(tie, cont)
        self.l2n.connect(cont, self.metals["Metal1"])
        stack = list(self.metals.values())
        for lower, via, upper in zip(stack, vias, stack[1:]):
            self.l2n.connect(lower, via)
            self.l2n.connect(via, upper)
        self.l2n.extract_netlist()

    def supplies(self, depth):
        """Supply labels on the rail metals, down to depth levels of hierarchy, by net."""
        groups = {}
        for name, number in METALS:
            if name not in RAIL_METALS:
                continue
            index = self.layout.find_layer(number, LABEL)
            if index is None:
                continue
            shapes = self.cell.begin_shapes_rec(index)
            shapes.max_depth = depth
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text() and shape.text.string in SUPPLIES:
                    point = shapes.trans() * db.Point(shape.text.x, shape.text.y)
                    where = db.DPoint(point.x * self.layout.dbu, point.y * self.layout.dbu)
                    net = self.l2n.probe_net(self.metals[name], where)
                    if net is None:
                        raise NetError(f"{self.cell.name}: label {shape.text.string} at "
                                       f"{where.x:.3f}, {where.y:.3f} um lies on no {name}")
                    groups.setdefault(net.cluster_id, set()).add(shape.text.string)
                shapes.next()
        return groups

    def well_supplies(self, groups, x, y):
        """Supply names reached from the NWell at (x, y) um; None where no NWell is."""
        net = self.l2n.probe_net(self.nwell, db.DPoint(x, y))
        if net is None:
            return None
        return groups.get(net.cluster_id, set())


def shorts(layout, cell, depth=1):
    """Sets of supply names that share one net, from the labels depth levels down."""
    groups = Nets(layout, cell).supplies(depth)
    return sorted({tuple(sorted(names)) for names in groups.values() if len(names) > 1})
