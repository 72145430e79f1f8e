# ---------------------------------------------------------------------------
# diffusion.py: source and drain diffusion of every net, traced in the GDS
# ---------------------------------------------------------------------------

import hashlib
import json
from pathlib import Path

import klayout.db as db

from ..kit.layers import LAYERS, METALS, TEXT, VIAS
from ..upset.netlist import SUPPLIES, Circuit, Device, NetlistError, correspond, flatten

# the trace's devices stand for any MOS of their kind; the matcher only
# reads the kind
TRACE_MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


class TraceError(Exception):
    pass


def _layer(layout, name):
    return layout.layer(*LAYERS[name])


def trace(gds_path, top):
    """Devices, labelled nets and S/D shapes of one cell, traced flat in KLayout.

    Source and drain are Activ outside GatPoly, p-type under pSD; a gate is
    p-type inside NWell.  The body of an rppd resistor (GatPoly under SalBlock)
    is left out, so that its ends stay apart.
    """
    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(top)
    if cell is None:
        raise TraceError(f"{gds_path} holds no cell {top}")
    texts = _texts(layout, cell)
    # the trace reads the top cell's own shapes, so the cell is flattened first
    cell.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    l2n.threads = 1

    activ = l2n.make_polygon_layer(_layer(layout, "Activ"), "activ")
    poly_drawn = l2n.make_polygon_layer(_layer(layout, "GatPoly"), "poly_drawn")
    resistor = l2n.make_polygon_layer(_layer(layout, "SalBlock"), "salblock")
    psd = l2n.make_polygon_layer(_layer(layout, "pSD"), "psd")
    nwell = l2n.make_polygon_layer(_layer(layout, "NWell"), "nwell")
    cont = l2n.make_polygon_layer(_layer(layout, "Cont"), "cont")
    metals = [l2n.make_polygon_layer(_layer(layout, name), name) for name in METALS]
    vias = [l2n.make_polygon_layer(_layer(layout, name), name) for name in VIAS]

    # the flexcell gates overlap their own shapes, so every derived layer is
    # merged before devices are extracted from it
    poly = (poly_drawn - resistor).merged()
    gate = (activ & poly).merged()
    diffusion = (activ - poly).merged()
    p_diffusion = (diffusion & psd).merged()
    n_diffusion = (diffusion - psd).merged()
    p_gate = (gate & nwell).merged()
    n_gate = (gate - nwell).merged()
    for region, name in ((poly, "poly"), (p_diffusion, "p_sd"), (n_diffusion, "n_sd"),
                         (p_gate, "p_gate"), (n_gate, "n_gate")):
        l2n.register(region, name)

    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("n"),
                        {"SD": n_diffusion, "G": n_gate, "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("p"),
                        {"SD": p_diffusion, "G": p_gate, "P": poly})

    for region in [poly, n_diffusion, p_diffusion, cont] + metals + vias:
        l2n.connect(region)
    for region in (poly, n_diffusion, p_diffusion):
        l2n.connect(region, cont)
    l2n.connect(cont, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top)
    if circuit is None:
        raise TraceError(f"the trace of {top} holds no circuit")
    names = _labels(layout, texts, l2n, metals, circuit)
    return l2n, circuit, names, {"n": n_diffusion, "p": p_diffusion}


def _texts(layout, cell):
    """(metal, x, y, name) of every metal text, drawing or text purpose.

    Inner nets take only the top cell's texts.  Supply names count in every
    cell, since the gates of the core row carry their rails' names and the
    rails are joined by the ring above the cell.
    """
    found = []
    for metal_name in METALS:
        number, drawing = LAYERS[metal_name]
        for datatype in (drawing, TEXT):
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            shapes = cell.begin_shapes_rec(index)
            shapes.shape_flags = db.Shapes.STexts
            while not shapes.at_end():
                text = shapes.shape().text.transformed(shapes.trans())
                string = text.string.lower()
                inner = shapes.cell_index() != cell.cell_index()
                shapes.next()
                if inner and string not in SUPPLIES:
                    continue
                found.append((metal_name, text.x * layout.dbu, text.y * layout.dbu, string))
    return found


def _labels(layout, texts, l2n, metals, circuit):
    """Name of every trace net that a text lands on; two names on one net fail."""
    regions = dict(zip(METALS, metals))
    names = {}
    for metal_name, x, y, string in texts:
        net = l2n.probe_net(regions[metal_name], db.DPoint(x, y))
        if net is None:
            raise TraceError(f"label {string} on {metal_name} touches no metal")
        names.setdefault(net.cluster_id, set()).add(string)
    found = {}
    for net in circuit.each_net():
        labels = names.get(net.cluster_id, set())
        if len(labels) > 1:
            raise TraceError(f"one net carries the labels {', '.join(sorted(labels))}")
        if labels:
            found[net.cluster_id] = labels.pop()
    return found


def traced_circuit(circuit, labels):
    """The trace as a Circuit; labelled nets by their label, pieces of a supply joined."""
    def name(net):
        if net.cluster_id in labels:
            return labels[net.cluster_id]
        return f"${net.cluster_id}"

    seen = {}
    for cluster, label in labels.items():
        seen.setdefault(label, []).append(cluster)
    for label, clusters in seen.items():
        if len(clusters) > 1 and label not in SUPPLIES:
            raise TraceError(f"{len(clusters)} separate nets carry the label {label}")
    traced = Circuit(circuit.name, ())
    for device in circuit.each_device():
        kind = device.device_class().name
        terminals = {}
        for terminal in device.device_class().terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            if net is None:
                raise TraceError(f"device {device.expanded_name()} has no net on "
                                 f"{terminal.name}")
            terminals[terminal.name] = name(net)
        traced.devices.append(Device(f"{kind}{device.id()}", TRACE_MODELS[kind],
                                     (terminals["D"], terminals["G"], terminals["S"], "")))
    return traced


def diffusion_map(gds_path, cdl_path, top):
    """Schematic net -> {kinds, boxes in um} of every net with source or drain diffusion."""
    l2n, circuit, labels, regions = trace(gds_path, top)
    traced = traced_circuit(circuit, labels)
    schematic = flatten(Path(cdl_path).read_text(), top, separator="/")
    schematic_nets = set(schematic.nets())
    named = {label: label for label in set(labels.values()) if label in schematic_nets}
    try:
        mapping = correspond(traced, schematic, named, mos_only=True)
    except NetlistError as error:
        raise TraceError(f"trace of {top}: {error}") from None

    # a diffusion on no device is a tie strip, such as the ring-side edge
    # ties that join their neighbours' only by abutment
    on_devices = {name for device in traced.devices for name in device.terminals[:3]}
    dbu = l2n.internal_layout().dbu
    nets = {}
    for net in circuit.each_net():
        traced_name = labels.get(net.cluster_id, f"${net.cluster_id}")
        if traced_name not in on_devices:
            continue
        for kind, region in regions.items():
            shapes = l2n.shapes_of_net(net, region, True)
            if shapes.is_empty():
                continue
            if traced_name not in mapping:
                raise TraceError(f"diffusion of trace net {traced_name} has no schematic net")
            entry = nets.setdefault(mapping[traced_name], {"kinds": "", "boxes": []})
            if kind not in entry["kinds"]:
                entry["kinds"] = "".join(sorted(entry["kinds"] + kind))
            for polygon in shapes.merged().each():
                for piece in polygon.decompose_trapezoids():
                    box = piece.bbox()
                    if piece.num_points() != 4 or piece.area() != box.area():
                        raise TraceError(f"diffusion of {traced_name} is not rectilinear")
                    entry["boxes"].append([round(v * dbu, 4) for v in
                                           (box.left, box.bottom, box.right, box.top)])
    return nets


def write_diffusion_map(gds_path, cdl_path, top, out):
    digest = hashlib.sha256(Path(gds_path).read_bytes()).hexdigest()
    data = {"generator": "padring.views.diffusion", "cell": top, "gds_sha256": digest,
            "nets": diffusion_map(gds_path, cdl_path, top)}
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return out
