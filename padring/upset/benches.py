# ---------------------------------------------------------------------------
# benches.py: the upset study of rhio_inout_16ma and of the kit's cell
# ---------------------------------------------------------------------------

import hashlib
import json
import os
from pathlib import Path

from ..cells.sizing import read_sizing
from .netlist import (classify_inout, classify_kit, correspond, flatten, struck_nodes)
from .study import RANGE_CHARGE, StudyError, Subject, holder_lines, study

ROOT = Path(__file__).resolve().parents[2]
CELL = "rhio_inout_16ma"
KIT_CELL = "sg13g2_iopadinout16ma"
KIT_NETLIST = ("ihp-sg13g2", "libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi")
PORTS = ("c2p", "c2p_en", "iovdd", "iovss", "p2c", "pad", "vdd", "vss", "sub!")
# pairs are struck at the slow corner, where the restoring currents are weakest
PAIR_CORNERS = ("ss",)


def workers():
    return max(1, os.cpu_count() or 1)


def holder():
    return holder_lines(read_sizing(ROOT / "sizing" / f"{CELL}.toml")["driver"])


def diffusion_map(path, gds):
    """The build's diffusion map of the cell, checked against the GDS it was traced from."""
    if not path.is_file():
        raise StudyError(f"{path} not found; the build writes it")
    data = json.loads(path.read_text())
    digest = hashlib.sha256(gds.read_bytes()).hexdigest()
    if data.get("gds_sha256") != digest:
        raise StudyError(f"{path} was traced from another GDS than {gds}")
    return data["nets"]


def inout_subject(setting):
    circuit = flatten(setting.netlist.read_text(), CELL)
    schematic = flatten((ROOT / "cells" / f"{CELL}.cdl").read_text(), CELL, separator="/")
    schematic_nets = set(schematic.nets())
    named = {net: net for net in circuit.nets() if net in schematic_nets}
    names = correspond(circuit, schematic, named)
    nodes, skipped = struck_nodes(circuit, names, classify_inout)
    maps = diffusion_map(ROOT / "build" / "upset" / f"{CELL}.json",
                         ROOT / "build" / "gds" / f"{CELL}.gds")
    for node in nodes:
        traced = maps.get(node.schematic)
        if traced is None or traced["kinds"] != node.kinds:
            raise StudyError(f"{node.schematic} holds {node.kinds} diffusion in the extracted "
                             f"netlist and {traced and traced['kinds']} in the GDS trace")
    return Subject(deck="inout_16ma_upset", nodes=tuple(nodes), skipped=tuple(skipped),
                   ports=PORTS, watch=("pu_a", "pu_b", "pd_a", "pd_b"), holder=holder(),
                   diffusion={net: entry["boxes"] for net, entry in maps.items()})


def kit_subject(setting):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    circuit = flatten(Path(root, *KIT_NETLIST).read_text(), KIT_CELL)
    nodes, skipped = struck_nodes(circuit, {net: net for net in circuit.nets()}, classify_kit)
    return Subject(deck="kit_upset", nodes=tuple(nodes), skipped=tuple(skipped),
                   ports=PORTS, watch=("ngate", "pgate"), holder=holder())


def inout_upset(setting):
    return study(inout_subject(setting), setting, workers(),
                 pairs=setting.corner in PAIR_CORNERS)


def inout_upset_range(setting):
    """The same strikes up to 10 pC, for the datasheet; not run in CI."""
    return study(inout_subject(setting), setting, workers(), pairs=False, charge=RANGE_CHARGE)


def kit_upset(setting):
    return study(kit_subject(setting), setting, workers(), pairs=False)
