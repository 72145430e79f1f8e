# ---------------------------------------------------------------------------
# inout.py: bidirectional pad cell with split driver
# ---------------------------------------------------------------------------

from .core import Core
from .draw import Box, Canvas, snap
from .driver import Driver
from .frame_parts import draw_pad_strip, draw_rails, keepout

PORTS = ("c2p", "c2p_en", "iovdd", "iovss", "p2c", "pad", "vdd", "vss")
LINE = 0.40              # Metal2 gate line width

# left edges of the core-side gate groups; each gate line path keeps 10 um
# from the others, clear of the c2p and c2p_en pins and of the p2c buffer
CORE_GROUPS = {
    ("a", "pu"): 3.2,
    ("a", "pd"): 25.0,
    ("b", "pd"): 42.0,
    ("b", "pu"): 70.2,
}
LINE_PITCH = 0.80


def build_inout(name, frame, rules, sizing):
    driver = sizing["driver"]
    canvas = Canvas(name, PORTS)
    width, height = frame.pitch, frame.height
    margin = keepout(rules)

    nmos = Driver("nmos", driver["nmos_fingers"], driver["nmos_finger_w"] / 2,
                  driver["nmos_l"], 1, "pd_a", "pd_b", "iovss")
    pmos = Driver("pmos", driver["pmos_fingers"] * driver["pmos_rows"],
                  driver["pmos_finger_w"] / (2 * driver["pmos_rows"]),
                  driver["pmos_l"], 1, "pu_a", "pu_b", "iovdd")
    nmos.create(canvas)
    pmos.create(canvas)
    core = Core(CORE_GROUPS)
    core.create(canvas)
    canvas.finish_circuit(extra_nets=("pd_a", "pd_b", "pu_a", "pu_b"))

    draw_rails(canvas, frame, width, rules)
    draw_pad_strip(canvas, frame)

    # drivers side by side, gate lines in the gap
    n_box = nmos.draw(canvas, snap(margin + 0.1), 4.0, other_rail="iovdd")
    p_width, _ = pmos.size()
    p_x0 = snap(width - margin - 0.1 - p_width)
    p_box = pmos.draw(canvas, p_x0, 66.0, other_rail="iovss")
    lines = {net: snap(n_box.x1 + 0.6 + LINE / 2 + index * LINE_PITCH)
             for index, net in enumerate(("pd_a", "pd_b", "pu_b", "pu_a"))}
    assert lines["pu_a"] + LINE / 2 + 0.6 <= p_box.x0, "no room for the gate lines"
    top_of_lines = 100.0

    # driver sources to their rails, drains to the pad strip
    pad_y = frame.pad_rects()[0][1][3] - 1.0
    for drv in (nmos, pmos):
        for box in drv.source_boxes:
            canvas.via(drv.rail, "Metal2", box)
        for box in drv.drain_boxes:
            canvas.wire("pad", "Metal2", Box(box.x0, pad_y, box.x1, box.y1))

    # gate buses out to their lines
    for drv, side in ((nmos, "right"), (pmos, "left")):
        for net, metals in drv.gate_metal.items():
            for metal in metals:
                if side == "right":
                    end = Box(drv.inner.x1 - 0.9, metal.y0, drv.inner.x1 - 0.3, metal.y1)
                    canvas.wire(net, "Metal1", Box(metal.x0, metal.y0, end.x1, metal.y1))
                    canvas.via(net, "Metal1", end.grown(0, 0.04))
                    canvas.wire(net, "Metal2", Box(end.x0, metal.cy - LINE / 2,
                                                   lines[net] + LINE / 2, metal.cy + LINE / 2))
                    canvas.wire(net, "Metal2", Box(lines[net] - LINE / 2, metal.cy - LINE / 2,
                                                   lines[net] + LINE / 2, top_of_lines))
                else:
                    end = Box(drv.inner.x0 + 0.3, metal.y0, drv.inner.x0 + 0.9, metal.y1)
                    canvas.wire(net, "Metal1", Box(end.x0, metal.y0, metal.x1, metal.y1))
                    canvas.via(net, "Metal1", end.grown(0, 0.04))
                    canvas.wire(net, "Metal2", Box(lines[net] - LINE / 2, metal.cy - LINE / 2,
                                                   end.x1, metal.cy + LINE / 2))
                    canvas.wire(net, "Metal2", Box(lines[net] - LINE / 2, metal.cy - LINE / 2,
                                                   lines[net] + LINE / 2, top_of_lines))

    # core-side pins where the kit has them, and the decode gates on their island
    for pin in ("c2p", "c2p_en", "p2c"):
        for layer, rect in frame.pin_rects(pin):
            if layer == "Metal2":
                canvas.wire(pin, "Metal2", Box(*rect), pin=True)
    canvas.islands = [core.draw(canvas, frame, margin)]
    canvas.subcircuits = _subcircuits(canvas)

    # rings to their rails
    _ring_taps(canvas, nmos, pmos, frame)

    canvas.boundary(Box(0, 0, width, height))
    return canvas


def _ring_taps(canvas, nmos, pmos, frame):
    # inner rings sit under their own rail
    for drv in (nmos, pmos):
        ring = drv.inner_ring
        side = Box(ring.x0 + 1.5, ring.y1 - 1.0, ring.x1 - 1.5, ring.y1)
        canvas.wire(drv.rail, "Metal2", side)
        canvas.via(drv.rail, "Metal1", side.grown(-0.1))
        canvas.via(drv.rail, "Metal2", side.grown(-0.1))

    # NMOS outer ring up to iovdd, PMOS outer ring down to iovss
    ring = nmos.outer_ring
    strap = Box(ring.x0 + 0.2, ring.y0 + 0.2, ring.x0 + 0.8, 67.5)
    canvas.wire("iovdd", "Metal2", strap)
    canvas.via("iovdd", "Metal1", Box(strap.x0, ring.y0 + 0.2, strap.x1, ring.y1 - 0.2))
    canvas.via("iovdd", "Metal2", Box(strap.x0, 66.2, strap.x1, 67.4))

    ring = pmos.outer_ring
    strap = Box(ring.x1 - 0.8, 58.0, ring.x1 - 0.2, ring.y1 - 0.2)
    canvas.wire("iovss", "Metal2", strap)
    canvas.via("iovss", "Metal1", Box(strap.x0, ring.y0 + 0.2, strap.x1, ring.y1 - 0.2))
    canvas.via("iovss", "Metal2", Box(strap.x0, 58.1, strap.x1, 59.8))


def _subcircuits(canvas):
    """Circuits of the placed library gates, each once, for the CDL."""
    seen = {}
    for inst in canvas.circuit.instances:
        cell = getattr(inst, "cell", None)
        if cell is not None and cell.name not in seen:
            seen[cell.name] = cell.circuit
    return [seen[name] for name in sorted(seen)]
