# ---------------------------------------------------------------------------
# export.py: GDS and CDL views of a canvas
# ---------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
from pdkmaster.io.klayout import export2db

from c4m.pdk import ihpsg13g2 as kit

from ..kit.layers import BOUNDARY, LAYERS, TEXT

PDKMASTER_BOUNDARY = LAYERS["prBoundary"]
DBU = 0.001


def write_gds(canvas, path, width, height, islands=()):
    """Write the canvas as GDS with its boundary and substrate island markers."""
    layout = export2db(canvas.cell, gds_layers=kit.gds_layers,
                       textgds_layers=kit.textgds_layers, add_pin_label=False)
    layout.dbu = DBU
    top = layout.cell(canvas.name)

    # boundary on the kit's I/O boundary purpose
    old = layout.find_layer(*PDKMASTER_BOUNDARY)
    if old is not None:
        layout.clear_layer(old)
    boundary = layout.layer(*BOUNDARY)
    top.shapes(boundary).insert(db.DBox(0, 0, width, height))

    # DigiBnd and DigiSub over each core island; Magic reads only the first
    for box in islands:
        for spec in (LAYERS["DigiBnd"], LAYERS["DigiSub"]):
            top.shapes(layout.layer(*spec)).insert(db.DBox(box.x0, box.y0, box.x1, box.y1))

    _labels_on_pins(layout, top, canvas.pins)
    _net_labels(layout, top, canvas.labels)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


def _labels_on_pins(layout, top, pins):
    """One text label at the centre of every pin rectangle, on the metal's text purpose."""
    for net, layer, box in pins:
        number = kit.gds_layers[layer][0]
        index = layout.layer(number, TEXT)
        top.shapes(index).insert(db.DText(net, db.DTrans(box.cx, box.cy)))


def _net_labels(layout, top, labels):
    """Inner net names on the metal's drawing purpose, where Magic names the net by them."""
    for net, layer, x, y in labels:
        number, datatype = kit.gds_layers[layer]
        top.shapes(layout.layer(number, datatype)).insert(db.DText(net, db.DTrans(x, y)))


def write_cdl(canvas, path, subcircuits=(), substrate="iovss"):
    """CDL from the canvas circuit, never from the layout.

    PDKMaster writes rppd with its two ends only; the kit's model also takes
    the body, which is the common substrate, so it is added here.
    """
    lines = [f"* {canvas.name}: written by padring from its device list"]
    for circuit in subcircuits:
        lines.append(kit.netlistfab.export_circuit(circuit).rstrip())
    for line in kit.netlistfab.export_circuit(canvas.circuit).rstrip().splitlines():
        words = line.split()
        if len(words) > 3 and words[0].startswith("X") and words[3] == "rppd":
            line = " ".join(words[:3] + [substrate] + words[3:])
        lines.append(line)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
