# ---------------------------------------------------------------------------
# test_diffusion.py: the diffusion map of the bidirectional cell's GDS
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import klayout.db as db
import pytest

from padring.upset.study import node_distance
from padring.views.diffusion import TraceError, diffusion_map

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds" / "rhio_inout_16ma.gds"
CDL = ROOT / "cells" / "rhio_inout_16ma.cdl"
MAP = ROOT / "build" / "upset" / "rhio_inout_16ma.json"


def built_map():
    if not MAP.is_file():
        raise AssertionError(f"{MAP} not built; run python -m padring.build first")
    return json.loads(MAP.read_text())


def test_map_holds_both_copies_of_every_driving_net():
    nets = built_map()["nets"]
    for base in ("pu", "pu_ls", "pu_lsb", "pd", "pd_ls", "pd_lsb", "pdn_s"):
        for copy in ("a", "b"):
            assert nets[f"{base}_{copy}"]["boxes"], f"{base}_{copy} has no diffusion"
    assert nets["xcore_a_pu1/_net0"]["kinds"] == "n"
    assert nets["px_a"]["kinds"] == "p"


def test_level_shifter_distance_against_the_gds():
    """Second measurement: the level-shifter drain columns read from Activ less GatPoly."""
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0))).merged()
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0))).merged()
    pieces = [polygon.bbox() for polygon in (activ - poly).each()]
    scale = 1 / layout.dbu

    def column(x0):
        return [box for box in pieces if abs(box.left / scale - x0) < 1e-3
                and abs(box.bottom / scale - 117.1) < 1e-3 and abs(box.top / scale - 127.1) < 1e-3]

    # the NMOS drain columns of both copies face each other across the gap
    nets = built_map()["nets"]
    nmos = {net: [box for box in nets[net]["boxes"] if box[1] == pytest.approx(117.1)]
            for net in ("pu_ls_a", "pu_ls_b")}
    first = max(nmos["pu_ls_a"], key=lambda box: box[0])
    second = min(nmos["pu_ls_b"], key=lambda box: box[0])
    assert column(first[0]) and column(second[0])
    gap = (column(second[0])[0].left - column(first[0])[0].right) / scale
    boxes = {net: entry["boxes"] for net, entry in nets.items()}
    assert node_distance(boxes, "pu_ls_a", "pu_ls_b") == pytest.approx(gap, abs=1e-3)


def test_wrong_cell_fails(tmp_path):
    with pytest.raises(TraceError, match="no cell"):
        diffusion_map(GDS, CDL, "nokit_cell")


def test_labels_on_no_metal_fail(tmp_path):
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell("rhio_inout_16ma")
    top.shapes(layout.layer(8, 0)).insert(db.DText("pu_a", db.DTrans(-5.0, -5.0)))
    broken = tmp_path / "broken.gds"
    layout.write(str(broken))
    with pytest.raises(TraceError, match="touches no metal"):
        diffusion_map(broken, CDL, "rhio_inout_16ma")
