# ---------------------------------------------------------------------------
# inout.py: bidirectional pad cell with split driver
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from types import MappingProxyType
from typing import Mapping

from ..checks.spacing import FUNCTIONS, check_spacing, least_spacing, owned
from ..kit.frame import Frame
from ..kit.measured import Band, Strip
from ..kit.rules import RuleError, Rules
from ..layout.canvas import Box, Canvas, contacts, prims, snap
from ..layout.channel import StubOrderError
from ..layout.matrix import Matrix, thick_well_reach
from ..layout.padframe import (TAP_INSET, core_side, core_tie, draw_pad_strip, draw_rails,
                               keepout, ring_bands, tie_to_rail)
from .core import Core
from .driver import Driver
from .predriver import blocks, control_blocks, path
from .receiver import DN_Y, RX_Y, draw_receiver, down_shift_blocks, schmitt_blocks

PORTS = ("c2p", "c2p_en", "iovdd", "iovss", "p2c", "pad", "vdd", "vss")
LINE = 0.40              # Metal2 gate line width
LINE_PITCH = 0.80
LINES_TOP = 100.0
LINES_CLEAR = 1.34       # pre-driver matrix and power-down devices left of the gate lines
CONTROL_PLACES = {"a_pull": 4.0, "a_cap": 24.5, "b_pull": 34.0, "b_cap": 54.5}
IOVDD_RISER = (0.20, 0.50)  # Metal2 column of iovdd up the left edge, inside the keep-out
EDGE_TAP_WIDTH = 0.56    # ring-side tie at each edge, as wide as the kit's narrowest filler's
STUB_TIE = 0.60          # Metal2 column of a core-side stub's tie
RISER_CLEAR = 0.55
NUDGES = 60              # NMOS nudges of 0.1 um tried for an order of the stubs

# Metal2 drain straps: 2 mA an NMOS drain against the kit's 2 mA/um for
# Metal2; the PMOS straps are as wide for their length to the pad
NMOS_DRAIN_STRAP = 1.20
PMOS_DRAIN_STRAP = 1.20

# floorplan heights against the frame's rails
DRIVER_LIFT = 1.0        # NMOS driver above the pad strip
PAD_BUS_CLEAR = 0.70     # PMOS drain bus to the rails on either side
MATRIX_LIFT = 2.0        # pre-driver ntap strip above the lower edge of the upper iovdd rail
CONTROL_LIFT = 5.0       # power-down ntap strip above the lower edge of the upper iovss rail
VSS_TAP_LIFT = 0.6       # vss tap above the lower edge of the Metal3 vss rail

# left edges of the core-side gate groups, clear of the c2p and c2p_en pins
# and of the p2c buffer; the tie cells at the inner ends of the two PD groups
# hold their diffusions just over the pair spacing apart
CORE_GROUPS = {
    ("a", "pu"): 3.2,
    ("a", "pd"): 25.0,
    ("b", "pd"): 43.0,
    ("b", "pu"): 63.6,
}


# ---------------------------------------------------------------------------
# specification
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Guard:
    width: float
    space: float


@dataclass(frozen=True)
class Floorplan:
    """Heights the cell takes from the frame's Metal3 rails (um)."""
    nmos_y: float
    pmos_y: float
    pad_bus: tuple[float, float]
    iovdd_low: float
    iovss_below: float
    matrix_y: float
    control_y: float
    vss_tap: float

    @classmethod
    def of(cls, frame):
        pad_top = max(box[3] for _, box in frame.pad_rects())
        iovdd = frame.rails("iovdd", "Metal3")
        iovdd_low = min(iovdd, key=lambda rail: rail.y0)
        iovdd_high = max(iovdd, key=lambda rail: rail.y0)
        iovss_below = frame.rail_below("iovss", "Metal3", iovdd_low.y0)
        iovss_above = frame.rail_above("iovss", "Metal3", iovdd_high.y1)
        vss = min(frame.rails("vss", "Metal3"), key=lambda rail: rail.y0)
        return cls(
            nmos_y=pad_top + DRIVER_LIFT,
            pmos_y=iovdd_low.y0,
            pad_bus=(iovss_below.y1 + PAD_BUS_CLEAR, iovdd_low.y0 - PAD_BUS_CLEAR),
            iovdd_low=iovdd_low.y0,
            iovss_below=iovss_below.y1,
            matrix_y=iovdd_high.y0 + MATRIX_LIFT,
            control_y=iovss_above.y0 + CONTROL_LIFT,
            vss_tap=vss.y0 + VSS_TAP_LIFT,
        )


@dataclass(frozen=True)
class InoutSpec:
    """Everything the bidirectional cell's generator takes; the output ladder
    reuses it with other finger counts."""
    name: str
    frame: Frame
    rules: Rules
    bands: tuple[Band, ...]
    ties: tuple[Strip, ...]
    floorplan: Floorplan
    driver: Mapping
    guard: Guard
    predriver: Mapping
    receiver: Mapping

    @property
    def width(self):
        return self.frame.pitch


def inout_spec(name, sizing, frame, rules, bands, ties):
    guard = Guard(sizing["guard"]["ring_width"], sizing["guard"]["ring_space"])
    if guard.width < rules["HR.1"]:
        raise RuleError(f"{name}: guard ring width {guard.width:g} um is under HR.1, "
                        f"{rules['HR.1']:g} um")
    return InoutSpec(
        name=name, frame=frame, rules=rules, bands=tuple(bands), ties=tuple(ties),
        floorplan=Floorplan.of(frame),
        driver=MappingProxyType(dict(sizing["driver"])),
        guard=guard,
        predriver=MappingProxyType(dict(sizing["predriver"])),
        receiver=MappingProxyType(dict(sizing["receiver"])),
    )


# ---------------------------------------------------------------------------
# cell
# ---------------------------------------------------------------------------

def build_inout(spec):
    frame, rules, bands, floor = spec.frame, spec.rules, spec.bands, spec.floorplan
    driver = spec.driver
    canvas = Canvas(spec.name, PORTS, rules)
    width, height = spec.width, frame.height
    margin = keepout(rules)

    nmos = Driver("nmos", driver["nmos_fingers"], driver["nmos_finger_w"] / 2,
                  driver["nmos_l"], "pd_a", "pd_b", "iovss", NMOS_DRAIN_STRAP, spec.guard, rules)
    pmos = Driver("pmos", driver["pmos_fingers"] * driver["pmos_rows"],
                  driver["pmos_finger_w"] / (2 * driver["pmos_rows"]),
                  driver["pmos_l"], "pu_a", "pu_b", "iovdd", PMOS_DRAIN_STRAP, spec.guard, rules)
    nmos.create(canvas)
    pmos.create(canvas)
    core = Core(CORE_GROUPS)
    core.create(canvas)
    pre, rec = spec.predriver, spec.receiver
    matrix = Matrix("pre", blocks("a", pre) + blocks("b", pre), p_limit=floor.matrix_y + 5.0)
    matrix.create(canvas)
    control = Matrix("ctl", control_blocks(pre), p_limit=floor.control_y + 1.0)
    control.create(canvas)
    rx = Matrix("rx", schmitt_blocks(rec), p_limit=RX_Y + 5.0)
    rx.create(canvas)
    down = Matrix("dn", down_shift_blocks(rec), nwell="vdd", p_limit=DN_Y + 3.0)
    down.create(canvas)
    canvas.device("rx_r", "Rppd", {"port1": "pad", "port2": "rx_in"},
                  width=rec["rppd_w"], length=rec["rppd_l"])
    canvas.device("rx_dp_diode", "pdiode", {"anode": "rx_in", "cathode": "iovdd"},
                  width=rec["dp_w"], height=rec["dp_l"])
    canvas.finish_circuit(extra_nets=("pd_a", "pd_b", "pu_a", "pu_b"))

    draw_rails(canvas, frame, width, rules)
    draw_pad_strip(canvas, frame)

    # PMOS at the left under iovdd, gate lines at its right, NMOS under iovss
    # at the lower right with its lines beyond the PMOS lines
    p_box = pmos.draw(canvas, snap(margin + 0.1), floor.pmos_y, other_rail="iovss")
    order = ("pu_a", "pu_b", "pd_a", "pd_b")
    lines = {net: snap(p_box.x1 + 0.6 + LINE / 2 + index * LINE_PITCH)
             for index, net in enumerate(order)}
    n_width, _ = nmos.size()
    n_x1 = snap(lines["pd_a"] - LINE / 2 - 0.3)
    n_box = nmos.draw(canvas, snap(n_x1 - n_width), floor.nmos_y, other_rail="iovdd")
    if lines["pd_b"] + LINE / 2 + 0.9 > width - margin:
        raise ValueError(f"no room for the gate lines: pd_b at {lines['pd_b']:.2f} um")
    pmos.exit_gates(canvas, lines, LINES_TOP, LINE)
    nmos.exit_gates(canvas, lines, LINES_TOP, LINE)
    for net, x in lines.items():
        canvas.label(net, "Metal2", x, LINES_TOP - LINE)

    # sources to their rails
    for drv in (nmos, pmos):
        for box in drv.source_boxes:
            canvas.via(drv.rail, "Metal2", box)

    # drains to the pad
    pad_y = frame.pad_rects()[0][1][3] - 1.0
    for box in nmos.drain_boxes:
        canvas.wire("pad", "Metal2", Box(box.x0, pad_y, box.x1, box.y1))
    # PMOS drains meet on a Metal3 bus in the gap between the rails; those
    # clear of the NMOS driver carry on down to the pad strip
    bus = Box(p_box.x0 + 1.5, floor.pad_bus[0], p_box.x1, floor.pad_bus[1])
    canvas.wire("pad", "Metal3", bus)
    for box in pmos.drain_boxes:
        # drains clear of the NMOS driver run on down to the pad strip
        bottom = pad_y if box.x1 <= n_box.x0 - 1.0 else bus.y0 + 0.2
        canvas.wire("pad", "Metal2", Box(box.x0, bottom, box.x1, box.y1))
        canvas.via("pad", "Metal2", Box(box.x0, bus.y0 + 0.2, box.x1, bus.y1 - 0.2))

    # core-side pins where the kit has them, and the decode gates on their island
    for pin in ("c2p", "c2p_en", "p2c"):
        rects = {layer: Box(*rect) for layer, rect in frame.pin_rects(pin)}
        for layer, box in rects.items():
            canvas.wire(pin, layer, box, pin=True)
        if "Metal3" in rects:
            lower, upper = rects["Metal2"], rects["Metal3"]
            canvas.via(pin, "Metal2", Box(max(lower.x0, upper.x0), max(lower.y0, upper.y0),
                                          min(lower.x1, upper.x1), min(lower.y1, upper.y1)))
    core.place(canvas, frame)
    right = snap(lines["pu_a"] - LINE / 2 - LINES_CLEAR)
    ups = _predriver(canvas, matrix, core, lines, margin, floor, right)
    _control(canvas, control, matrix, core, ups, floor, margin, right)
    draw_receiver(canvas, rx, down, core, pmos, nmos, rec, floor.vss_tap)
    canvas.islands = [core.route(canvas, frame, margin)]
    canvas.subcircuits = _subcircuits(canvas)

    _ring_taps(canvas, nmos, pmos, floor, spec.guard.width)
    _edge_bands(canvas, nmos, *ring_bands(bands, frame), width, spec.ties)
    _core_stubs(canvas, frame, rules, bands, width, margin)

    canvas.boundary(Box(0, 0, width, height))

    # pair spacing of the copies, on the drawn diffusions
    canvas.diffusions = _diffusions(canvas, matrix, core)
    canvas.pair_spacing = check_spacing(canvas.diffusions, least_spacing())
    return canvas


def _diffusions(canvas, matrix, core):
    """Activ of every PU and PD device and gate cell of both copies, with its owner."""
    owners = [(block.name.split("_")[0], path(block), f"{matrix.name} block {block.name}",
               block.row.active) for block in matrix.blocks if path(block) in FUNCTIONS]
    owners += [(copy, group, f"core gate {name}", box) for name, (copy, group), box in core.cells]
    shapes = []
    for polygon in canvas.layouter.layout.filter_polygons(mask=prims["Activ"].mask, split=True):
        bounds = polygon.shape.bounds
        shapes.append(Box(bounds.left, bounds.bottom, bounds.right, bounds.top))
    return owned(shapes, owners)


def _predriver(canvas, matrix, core, lines, margin, floor, right):
    """Both pre-driver copies in one matrix, copy A on the left, B on the right, each
    with its PU path left of its PD path, so that same-function paths are far apart.

    The core's outputs come down on risers, each in a widened gap just left
    of the first NMOS block that takes it.
    """
    gate_lines = [(net, lines[net], LINES_TOP, False) for net in ("pu_a", "pu_b", "pd_a", "pd_b")]
    places, risers, extra = _order(canvas, matrix, snap(margin + 1.2), right, gate_lines,
                                   core.handover, floor.control_y)
    for kind in ("n", "p"):
        ends = {copy: [(places[b.name], places[b.name] + b.row.width()) for b in matrix.blocks
                       if b.kind == kind and b.name.startswith(copy)] for copy in ("a", "b")}
        if max(e for _, e in ends["a"]) + 1.0 > min(s for s, _ in ends["b"]):
            raise ValueError(f"copies A and B overlap in the {kind} band")
        if max(e for _, e in ends["b"]) > right + 0.01:
            raise ValueError(f"{kind} band past the gate lines")
    ups = [(net, x) for net, x in risers if net.startswith("pdn_s")]
    for net, x in risers:
        if not net.startswith("pdn_s"):
            core.riser(net, x)
    channel = matrix.draw(canvas, floor.matrix_y, places, extra)
    channel.draw(canvas)

    # level-shifter outputs named for the power-down bench's initial conditions
    for net in LEVEL_SHIFTER_NETS:
        left, right = channel.span(net)
        canvas.label(net, "Metal1", (left + right) / 2, channel.track_y(net))

    # tap strips to the Metal3 rails, clear of the risers
    ntap = matrix.ntap.grown(-0.3, -0.1)
    canvas.wire("iovdd", "Metal2", ntap)
    canvas.via("iovdd", "Metal1", ntap)
    canvas.via("iovdd", "Metal2", ntap)
    strip = matrix.ptap
    clear = sorted((x - RISER_CLEAR, x + RISER_CLEAR) for _, x in risers)
    x = strip.x0 + 0.3
    for left_edge, right_edge in clear + [(strip.x1 - 0.3, strip.x1)]:
        if left_edge - x >= 1.0:
            piece = Box(x, strip.y0 + 0.1, left_edge, strip.y1 - 0.1)
            canvas.wire("iovss", "Metal2", piece)
            canvas.via("iovss", "Metal1", piece)
            canvas.via("iovss", "Metal2", piece)
        x = max(x, right_edge)
    return ups


def _order(canvas, matrix, left, right, gate_lines, handover, control_y):
    """Places, risers and outside stubs at the first NMOS nudge whose stubs can be
    ordered on the channel's tracks."""
    for attempt in range(NUDGES):
        places, risers = _places(matrix, left, right, 0.1 * attempt)
        extra = gate_lines + [(net, x, control_y if net.startswith("pdn_s") else handover,
                               False) for net, x in risers]
        try:
            matrix.tracks(canvas, places, extra)
        except StubOrderError:
            continue
        return places, risers, extra
    raise StubOrderError(f"no order of the {matrix.name} channel's stubs in {NUDGES} nudges")


RISER_NETS = ("pu_c", "pu_cb", "pd_c", "pd_cb", "vdd", "pdn_s")
LEVEL_SHIFTER_NETS = tuple(f"{net}_{copy}" for copy in ("a", "b")
                           for net in ("pu_ls", "pu_lsb", "pd_ls", "pd_lsb"))
GAP = 0.30
RISER_GAP = 0.50
RISER_PITCH = 0.45


def _control(canvas, control, matrix, core, ups, floor, margin, right):
    """Pull-ups and capacitors above the pre-driver matrix, on their own channel."""
    # the two bands take their heights from different rails
    space = floor.control_y - thick_well_reach(canvas.rules) - matrix.ptap.y1
    if space < canvas.rules["NW.f1"] - 1e-9:
        raise ValueError(f"power-down NWell {space:.3f} um above the pre-driver ptap strip, "
                         f"under NW.f1 {canvas.rules['NW.f1']:.2f} um")
    extra = [(net, x, floor.control_y - 0.5, False) for net, x in ups]
    extra += [("vdd", x, core.handover, False) for net, x in core.risers if net == "vdd"]
    # each block moves right until its stubs keep clear of every riser
    crossing = [x for _, x in core.risers] + [x for _, x in ups]
    places = {}
    end = 0.0
    for block in control.blocks:
        x = max(CONTROL_PLACES[block.name], snap(end + 1.0))
        while True:
            block.row.x0 = x
            stubs = [x_ for _, (kind, b, index) in control.stubs(canvas) if b is block
                     for x_ in [control.stub_x(kind, block, index)]]
            if all(abs(a - b) >= 0.5 for a in stubs for b in crossing):
                break
            x = snap(x + 0.1)
        places[block.name] = x
        end = x + block.row.width()
    if end > right:
        raise ValueError(f"power-down devices end at {end:.2f} um, past the gate lines")
    channel = control.draw(canvas, floor.control_y, places, extra)
    for net, x in core.risers:
        if net != "vdd":
            channel.passing(net, x, core.handover, floor.control_y)
    channel.draw(canvas)

    # iovdd from the matrix's ntap strip up the left edge
    low, high = matrix.ntap, control.ntap
    x0, x1 = (margin + offset for offset in IOVDD_RISER)
    canvas.wire("iovdd", "Metal1", Box(x0 - 0.1, low.y0, low.x0 + 0.5, low.y1))
    canvas.wire("iovdd", "Metal1", Box(x0 - 0.1, high.y0, high.x0 + 0.5, high.y1))
    canvas.wire("iovdd", "Metal2", Box(x0, low.y0 + 0.1, x1, high.y1 - 0.1))
    canvas.via("iovdd", "Metal1", Box(x0 - 0.05, low.y0 + 0.2, x1 + 0.05, low.y1 - 0.2))
    canvas.via("iovdd", "Metal1", Box(x0 - 0.05, high.y0 + 0.2, x1 + 0.05, high.y1 - 0.2))


def _places(matrix, left, right, nudge):
    """Left edges of the blocks and the riser x positions.

    Copy A packs from left and copy B against the right edge; NMOS blocks
    move right by nudge.
    """
    places, risers = {}, []
    for copy in ("a", "b"):
        for kind in ("n", "p"):
            band = [b for b in matrix.blocks if b.kind == kind and b.name.startswith(copy)]
            wanted = {f"{name}_{copy}" if name != "vdd" else name for name in RISER_NETS}
            layout, width = [], 0.0
            for index, block in enumerate(band):
                used = list(block.gates) + list(block.sd)
                nets = list(dict.fromkeys(net for net in used if net in wanted)) if kind == "n" else []
                slot = RISER_GAP + RISER_PITCH * (len(nets) - 1) if nets else 0.0
                gap = max(slot, GAP if index else 0.0)
                layout.append((block, width + gap, nets))
                width += gap + block.row.width()
                for net in nets:
                    wanted.discard(net)
            shift = nudge if kind == "n" else 0.0
            x0 = left + shift if copy == "a" else right - width - shift
            for block, offset, nets in layout:
                places[block.name] = snap(x0 + offset)
                start = x0 + offset - RISER_GAP / 2 - RISER_PITCH * (len(nets) - 1)
                for number, net in enumerate(nets):
                    risers.append((net, snap(start + RISER_PITCH * number)))
    return places, risers


def _ring_taps(canvas, nmos, pmos, floor, ring_width):
    # inner rings sit under their own rail
    for drv in (nmos, pmos):
        ring = drv.inner_ring
        side = Box(ring.x0 + 1.5, ring.y1 - ring_width, ring.x1 - 1.5, ring.y1)
        canvas.wire(drv.rail, "Metal2", side)
        canvas.via(drv.rail, "Metal1", side.grown(-0.1))
        canvas.via(drv.rail, "Metal2", side.grown(-0.1))

    # NMOS outer ring out to the right and up to iovdd
    ring = nmos.outer_ring
    x = snap(ring.x1 + 2.0)
    canvas.wire("iovdd", "Metal1", Box(ring.x1 - 0.5, ring.y0, x + 0.6, ring.y0 + ring_width))
    rail = floor.iovdd_low
    strap = Box(x, ring.y0 + 0.1, x + 0.6, rail + 1.5)
    canvas.wire("iovdd", "Metal2", strap)
    canvas.via("iovdd", "Metal1", Box(strap.x0, ring.y0 + 0.1, strap.x1, ring.y0 + ring_width - 0.1))
    canvas.via("iovdd", "Metal2", Box(strap.x0, rail + 0.2, strap.x1, rail + 1.4))

    # PMOS outer ring down to iovss along its left side
    ring = pmos.outer_ring
    rail = floor.iovss_below
    strap = Box(ring.x0 + 0.2, rail - 2.0, ring.x0 + 0.8, ring.y1 - 0.2)
    canvas.wire("iovss", "Metal2", strap)
    canvas.via("iovss", "Metal1", Box(strap.x0, ring.y0 + 0.2, strap.x1, ring.y1 - 0.2))
    canvas.via("iovss", "Metal2", Box(strap.x0, rail - 1.9, strap.x1, rail - 0.2))


def edge_ties(nwell, implant, ties, rules):
    """Heights of the ntap and ptap at each edge: each spans the kit's tie
    strips in its band, so that its Metal1 holds them whole at the seam."""
    spans = []
    for band, enclosure in ((nwell, "NW.e"), (implant, "pSD.c1")):
        inside = [strip for strip in ties if band.y0 <= strip.y0 and strip.y1 <= band.y1]
        if not inside:
            raise ValueError(f"no kit tie strip in the {band.layer} band {band.y0} to {band.y1} um")
        y0, y1 = min(strip.y0 for strip in inside), max(strip.y1 for strip in inside)
        if min(y0 - band.y0, band.y1 - y1) < rules[enclosure] - 1e-9:
            raise ValueError(f"edge tie {y0} to {y1} um is enclosed by its {band.layer} band "
                             f"{band.y0} to {band.y1} um by less than {enclosure}")
        spans.append((y0, y1))
    return spans


def _edge_bands(canvas, nmos, nwell, implant, width, ties):
    """Continue the kit's iovdd NWell band and iovss pSD band through both edges."""
    # The bands stop at the boundary, where the kit's overhang merges with
    # them; Metal1 runs to the boundary to join the kit's wide tap metal. The
    # bands reach past the ties by the kit's own tie enclosure, NW.e1.
    rules = canvas.rules
    tap = TAP_INSET + EDGE_TAP_WIDTH
    reach = tap + rules["NW.e1"]
    (n_y0, n_y1), (p_y0, p_y1) = edge_ties(nwell, implant, ties, rules)
    for x0, x1, edge0, edge1 in ((TAP_INSET, tap, 0.0, reach),
                                 (width - tap, width - TAP_INSET, width - reach, width)):
        ntap = Box(x0, n_y0, x1, n_y1)
        canvas.layouter.add_wire(net=canvas.nets["iovdd"], wire=prims["NWell"],
                                 shape=Box(edge0, nwell.y0, edge1, nwell.y1).rect())
        canvas.wire("iovdd", "Activ", ntap)
        canvas.wire("iovdd", "Metal1", Box(edge0 if edge0 == 0.0 else ntap.x0, ntap.y0,
                                           ntap.x1 if edge0 == 0.0 else width, ntap.y1))
        contacts(canvas, "iovdd", ntap)
        ptap = Box(x0, p_y0, x1, p_y1)
        canvas.shape("pSD", Box(edge0, implant.y0, edge1, implant.y1))
        canvas.wire("iovss", "Activ", ptap)
        canvas.wire("iovss", "Metal1", Box(edge0 if edge0 == 0.0 else ptap.x0, ptap.y0,
                                           ptap.x1 if edge0 == 0.0 else width, ptap.y1))
        contacts(canvas, "iovss", ptap, ptap=True)

    # NWell columns tied to the NMOS outer ring on Metal1
    ring = nmos.outer_ring
    canvas.wire("iovdd", "Metal1", Box(0.0, n_y0, ring.x0 + 0.5, n_y0 + 1.0))
    canvas.wire("iovdd", "Metal1", Box(ring.x1 - 0.5, n_y0, width, n_y0 + 1.0))


def _core_stubs(canvas, frame, rules, bands, width, margin):
    """The kit's core-side bands continued into the keep-out at both edges.

    Each NWell stub carries a tie on the net the kit gives the band, taken to
    a Metal3 rail of that net inside the keep-out, so the kit's band and any
    filler band beside it are tied at this cell's edge. The stubs stop short
    of the substrate island by the NWell space.
    """
    reach = margin - rules["NW.b"]
    for band in bands:
        if not core_side(band, frame):
            continue
        for x0, x1 in ((0.0, reach), (width - reach, width)):
            box = Box(x0, band.y0, x1, band.y1)
            if band.layer != "NWell":
                canvas.shape(band.layer, box)
                continue
            canvas.layouter.add_wire(net=canvas.nets[band.net], wire=prims["NWell"],
                                     shape=box.rect())
            y0, y1 = core_tie(band, rules)
            if x0 == 0.0:
                tap = Box(TAP_INSET, y0, x1 - rules["NW.e1"], y1)
                strip = Box(0.0, y0, tap.x1, y1)
            else:
                tap = Box(x0 + rules["NW.e1"], y0, width - TAP_INSET, y1)
                strip = Box(tap.x0, y0, width, y1)
            canvas.wire(band.net, "Activ", tap)
            canvas.wire(band.net, "Metal1", strip)
            contacts(canvas, band.net, tap)
            tie_to_rail(canvas, frame, band.net, tap.cx - STUB_TIE / 2, tap.cx + STUB_TIE / 2,
                        y0, y1)


def _subcircuits(canvas):
    """Circuits of the placed library gates, each once, for the CDL."""
    seen = {}
    for inst in canvas.circuit.instances:
        cell = getattr(inst, "cell", None)
        if cell is not None and cell.name not in seen:
            seen[cell.name] = cell.circuit
    return [seen[name] for name in sorted(seen)]
