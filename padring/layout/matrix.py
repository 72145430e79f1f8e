# ---------------------------------------------------------------------------
# matrix.py: thick-oxide gate matrix around one routing channel
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from .canvas import Box, prims, snap, snap_down
from .channel import TRACK_PITCH, Channel
from .mosrow import MosRow

TAP = 1.0                # tap strip height
TAP_GAP = 0.80           # tap strip to device diffusion, room for the pSD edge
GATE_REACH = 0.90        # diffusion edge to the channel, room for the gate contacts
PAD_HEIGHT = 0.36        # Metal1 landing of a gate contact and its Via1, over M1.d
WELL_SLACK = 0.08        # NWell past ties and p+ diffusion, over NW.c1 and NW.e1
OXIDE_SLACK = 0.03       # ThickGateOx past the taps, over TGO.a
IMPLANT_SLACK = 0.05     # pSD below the PMOS diffusion, over pSD.i1


def thick_well_reach(rules):
    """NWell past a tie or p+ diffusion inside ThickGateOx."""
    return max(rules["NW.c1"], rules["NW.e1"]) + WELL_SLACK


def oxide_reach(rules):
    return rules["TGO.a"] + OXIDE_SLACK


@dataclass
class Block:
    """One diffusion strip: gates[i] between stripes sd[i] and sd[i + 1]."""
    name: str
    kind: str
    gates: list
    sd: list
    w: float
    l: float = 0.45
    bulk: str = ""
    row: MosRow = field(default=None, repr=False)

    @property
    def pmos(self):
        return self.kind == "p"


class Matrix:
    """NMOS blocks above a channel, PMOS blocks below it, taps outside both.

    Every gate and every diffusion stripe that is not on its band's rail
    reaches a channel track on a Metal2 stub; stripes on the rail join the
    tap strip on Metal1. A net seen once in the matrix (the inner node of a
    series stack) gets no stub.
    """

    def __init__(self, name, blocks, nwell="iovdd", substrate="iovss", p_limit=0.0):
        """p_limit: outside stubs starting below this y enter from the PMOS side."""
        self._p_limit = p_limit
        self.name = name
        self.blocks = list(blocks)
        self.nwell = nwell
        self.substrate = substrate

    def create(self, canvas):
        for block in self.blocks:
            prim = "sg13g2_hv_pmos" if block.pmos else "sg13g2_hv_nmos"
            bulk = block.bulk or (self.nwell if block.pmos else self.substrate)
            block.row = MosRow(f"{self.name}_{block.name}_", prim, block.w, block.l,
                               list(block.gates), list(block.sd), bulk, canvas.rules)
            block.row.create(canvas)

    def stubs(self, canvas):
        """(net, x, block or None, kind) of every stub the blocks need, before drawing."""
        counts = {}
        for block in self.blocks:
            for net in list(block.sd) + list(block.gates):
                counts[net] = counts.get(net, 0) + 1
        found = []
        for block in self.blocks:
            rail = self.nwell if block.pmos else self.substrate
            row = block.row
            for index, net in enumerate(block.sd):
                if net == rail or (counts[net] < 2 and net not in canvas.ports):
                    continue
                found.append((net, ("sd", block, index)))
            for index, net in enumerate(block.gates):
                found.append((net, ("gate", block, index)))
        return found

    def tracks(self, canvas, places, extra_stubs=()):
        """Tracks the channel needs; raises StubOrderError when the stubs cannot be ordered.

        Tracks depend only on each stub's x and on the side it enters from.
        PMOS stubs and stubs from below (y under the channel) enter near.
        """
        for block in self.blocks:
            block.row.x0 = places[block.name]
        dry = Channel(0.0, +1, canvas.rules)
        for net, (kind, block, index) in self.stubs(canvas):
            dry.add(net, self.stub_x(kind, block, index), -1.0 if block.pmos else 1.0)
        for net, x, y, _ in extra_stubs:
            dry.add(net, x, -1.0 if y < self._p_limit else 1.0)
        return dry.assign()

    def geometry(self, y_ntap, tracks):
        """Heights of the bands: PMOS bottom and top, channel, NMOS bottom and top, ptap."""
        y_p = y_ntap + TAP + TAP_GAP
        p_top = y_p + max(b.w for b in self.blocks if b.pmos)
        channel_y0 = p_top + GATE_REACH
        channel_y1 = channel_y0 + tracks * TRACK_PITCH
        y_n = channel_y1 + GATE_REACH
        n_top = y_n + max((b.w for b in self.blocks if not b.pmos), default=0.0)
        return y_p, p_top, channel_y0, channel_y1, y_n, n_top, n_top + TAP_GAP

    def draw(self, canvas, y_ntap, places, extra_stubs=()):
        """Draw with each block's left diffusion edge at places[name]; returns the channel.

        extra_stubs are (net, x, y, via) stubs from outside, such as risers
        and gate lines, which join the channel's tracks.
        """
        p_blocks = [b for b in self.blocks if b.pmos]
        n_blocks = [b for b in self.blocks if not b.pmos]
        for block in self.blocks:
            block.row.x0 = places[block.name]
        found = self.stubs(canvas)

        tracks = self.tracks(canvas, places, extra_stubs)

        y_p, p_top, channel_y0, channel_y1, y_n, n_top, y_ptap = self.geometry(y_ntap, tracks)
        self.channel = Channel(channel_y0, +1, canvas.rules)

        pad = canvas.rules["Cnt.a"] + 2 * canvas.rules["M1.c1"]
        for block in self.blocks:
            row = block.row
            row.draw(canvas, places[block.name], y_p if block.pmos else y_n)
            rail = self.nwell if block.pmos else self.substrate
            tap_edge = y_ntap + TAP if block.pmos else y_ptap

            # stripes: rail on Metal1 to the tap strip, the rest on Metal1 for a stub
            for net, stripe in row.stripes:
                grow = max(0.0, (PAD_HEIGHT - stripe.height) / 2)
                strap = Box(stripe.cx - pad / 2, stripe.y0 - grow, stripe.cx + pad / 2,
                            stripe.y1 + grow)
                if net == rail:
                    if block.pmos:
                        strap = Box(strap.x0, tap_edge - 0.1, strap.x1, strap.y1)
                    else:
                        strap = Box(strap.x0, strap.y0, strap.x1, tap_edge + 0.1)
                canvas.wire(net, "Metal1", strap)

            # gates: a contact on a poly tab on the channel side of the diffusion
            for index, net in enumerate(block.gates):
                x = row.gate_x(index)
                if block.pmos:
                    tab = Box(x - block.l / 2, row.active.y1, x + block.l / 2, row.active.y1 + 0.58)
                    y_contact = row.active.y1 + 0.40
                else:
                    tab = Box(x - block.l / 2, row.active.y0 - 0.58, x + block.l / 2, row.active.y0)
                    y_contact = row.active.y0 - 0.40
                canvas.wire(net, "GatPoly", tab)
                canvas.layouter.add_wire(
                    net=canvas.nets[net], wire=prims["Cont"], bottom=prims["GatPoly"],
                    x=snap(x), y=snap(y_contact),
                    bottom_width=snap(min(block.l, 0.45)),
                    bottom_height=snap(canvas.rules["Cnt.a"] + 2 * canvas.rules["Cnt.d"]),
                    top_width=snap(pad), top_height=PAD_HEIGHT)

        for net, (kind, block, index) in found:
            row = block.row
            x = self.stub_x(kind, block, index)
            if kind == "gate":
                y = row.active.y1 + 0.40 if block.pmos else row.active.y0 - 0.40
            else:
                stripe = row.stripes[index][1]
                y = stripe.y1 - 0.16 if block.pmos else stripe.y0 + 0.16
            self.channel.add(net, x, y)
        for net, x, y, via in extra_stubs:
            self.channel.add(net, x, y, via=via)
        if self.channel.assign() > tracks:
            raise ValueError(f"{self.name}: channel needs more tracks than its bands leave")

        # tap strips, wells and oxide
        reach, oxide = thick_well_reach(canvas.rules), oxide_reach(canvas.rules)
        p_span = Box(min(places[b.name] for b in p_blocks) - 0.6, y_ntap,
                     max(places[b.name] + b.row.width() for b in p_blocks) + 0.6, y_ntap + TAP)
        self.ntap = p_span
        _tap(canvas, self.nwell, p_span, ptap=False)
        if n_blocks:
            n_span = Box(min(places[b.name] for b in n_blocks) - 0.6, y_ptap,
                         max(places[b.name] + b.row.width() for b in n_blocks) + 0.6, y_ptap + TAP)
            self.ptap = n_span
            _tap(canvas, self.substrate, n_span, ptap=True)
            canvas.shape("ThickGateOx", Box(n_span.x0 - oxide, channel_y1, n_span.x1 + oxide,
                                            y_ptap + TAP + oxide))
            self.box = Box(min(p_span.x0, n_span.x0), y_ntap, max(p_span.x1, n_span.x1),
                           y_ptap + TAP)
        else:
            self.box = Box(p_span.x0, y_ntap, p_span.x1, channel_y1)
        well = Box(p_span.x0 - reach, y_ntap - reach, p_span.x1 + reach, p_top + reach)
        canvas.layouter.add_wire(net=canvas.nets[self.nwell], wire=prims["NWell"],
                                 shape=well.rect())
        implant = canvas.rules["pSD.i1"] + IMPLANT_SLACK
        canvas.shape("pSD", Box(p_span.x0 + 0.3, y_p - implant, p_span.x1 - 0.3, p_top + 0.7))
        canvas.shape("ThickGateOx", Box(p_span.x0 - oxide, y_ntap - oxide, p_span.x1 + oxide,
                                        channel_y0))
        return self.channel

    @staticmethod
    def stub_x(kind, block, index):
        row = block.row
        if kind == "gate":
            return snap(row.gate_x(index))
        return snap(row.stripe_x0(index) + row.sd_width(index) / 2)


def _tap(canvas, net, box, ptap):
    canvas.wire(net, "Activ", box)
    canvas.wire(net, "Metal1", box)
    if ptap:
        canvas.shape("pSD", box.grown(canvas.rules["pSD.c"]))
    else:
        canvas.layouter.add_wire(net=canvas.nets[net], wire=prims["NWell"],
                                 shape=box.grown(thick_well_reach(canvas.rules)).rect())
    params = {"bottom_implant": (prims["pSD"],)} if ptap else {}
    inner = box.grown(-0.2, 0)
    canvas.layouter.add_wire(
        net=canvas.nets[net], wire=prims["Cont"], bottom=prims["Activ"],
        x=snap(inner.cx), y=snap(inner.cy),
        bottom_width=snap_down(inner.width), bottom_height=TAP,
        top_width=snap_down(inner.width), top_height=TAP, **params)
