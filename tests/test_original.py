# ---------------------------------------------------------------------------
# test_original.py: originality check against the kit I/O cells
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from padring import original
from padring.original import OriginalError, compare, main

ACTIV   = (1, 0)
GATPOLY = (5, 0)
METAL1  = (8, 0)
METAL2  = (10, 0)
LAYERS  = (ACTIV, GATPOLY, METAL1)

OFFSET = db.Trans(31_415, -27_183)
ROOT   = Path(__file__).resolve().parents[1]


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_gds():
    return Path(os.environ["PDK_ROOT"]) / original.KIT_IO_GDS


@pytest.fixture(scope="module")
def kit_layout(kit_gds):
    layout = db.Layout()
    layout.read(str(kit_gds))
    return layout


@pytest.fixture(scope="module")
def kit_count(kit_layout):
    return kit_layout.cells()


def flat(layout, cell_name):
    cell = layout.cell(cell_name)
    regions = {}
    for number, datatype in LAYERS:
        index = layout.find_layer(number, datatype)
        regions[(number, datatype)] = db.Region(cell.begin_shapes_rec(index))
    return regions


def write_gds(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, regions in cells.items():
        cell = layout.create_cell(name)
        for (number, datatype), region in regions.items():
            cell.shapes(layout.layer(number, datatype)).insert(region)
    layout.write(str(path))
    return path


def moved(regions, trans):
    return {layer: region.transformed(trans) for layer, region in regions.items()}


def made_up():
    return {
        ACTIV:   db.Region(db.Box(0, 0, 80_000, 2_000)),
        GATPOLY: db.Region(db.Box(5_000, -500, 5_130, 2_500)),
        METAL1:  db.Region([db.Box(0, 0, 80_000, 500), db.Box(0, 179_500, 80_000, 180_000)]),
    }


# ---------------------------------------------------------------------------
# Equal to a kit cell
# ---------------------------------------------------------------------------

def test_moved_and_rotated_copy_equals(tmp_path, kit_layout, kit_gds, capsys):
    regions = moved(flat(kit_layout, "sg13g2_IOPadIn"), OFFSET * db.Trans.R90)
    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": regions})

    assert compare(gds, kit_gds=kit_gds) == ["sg13g2_IOPadIn"]
    assert main([str(gds), "--kit", str(kit_gds)]) == 1
    assert capsys.readouterr().out == "rhio_fake: equals sg13g2_IOPadIn\n"


@pytest.mark.parametrize("trans", original.ORIENTATIONS, ids=str)
def test_every_orientation_equals(tmp_path, kit_layout, kit_gds, trans):
    regions = moved(flat(kit_layout, "sg13g2_IOPadOut4mA"), OFFSET * trans)
    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": regions})

    assert compare(gds, kit_gds=kit_gds) == ["sg13g2_IOPadOut4mA"]


def test_every_kit_cell_reported(tmp_path, kit_layout, kit_gds):
    regions = moved(flat(kit_layout, "sg13g2_IOPadVss"), OFFSET * db.Trans.M45)
    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": regions})

    assert sorted(compare(gds, kit_gds=kit_gds)) == ["sg13g2_IOPadIOVss", "sg13g2_IOPadVss"]


def test_default_kit_from_pdk_root(tmp_path, kit_layout):
    regions = moved(flat(kit_layout, "sg13g2_Filler200"), OFFSET)
    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": regions})

    assert compare(gds) == ["sg13g2_Filler200"]


def test_module_exit_code(tmp_path, kit_layout, kit_gds):
    regions = moved(flat(kit_layout, "sg13g2_Filler200"), OFFSET * db.Trans.R270)
    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": regions})

    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(
        [sys.executable, "-m", "padring.original", str(gds), "--kit", str(kit_gds)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == "rhio_fake: equals sg13g2_Filler200\n"


# ---------------------------------------------------------------------------
# Original
# ---------------------------------------------------------------------------

def test_one_metal1_shape_removed(tmp_path, kit_layout, kit_gds, kit_count, capsys):
    regions = flat(kit_layout, "sg13g2_IOPadIn")
    polygons = list(regions[METAL1].each())
    regions[METAL1] = db.Region(polygons[1:])
    regions = moved(regions, OFFSET * db.Trans.R90)
    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": regions})

    assert compare(gds, kit_gds=kit_gds) == []
    assert main([str(gds), "--kit", str(kit_gds)]) == 0
    assert capsys.readouterr().out == f"rhio_fake: original against {kit_count} kit I/O cells\n"


def test_one_shape_shifted_by_one_grid_step(tmp_path, kit_layout, kit_gds):
    regions = flat(kit_layout, "sg13g2_IOPadIn")
    merged = regions[METAL1].merged()
    polygons = list(merged.each())
    shifted = db.Region(polygons[1:]) + db.Region(polygons[0].moved(1, 0))

    # same area, so the area pre-filter passes and only the XOR can tell
    assert shifted.merged().area() == merged.area()
    assert not (shifted ^ merged).is_empty()

    regions[METAL1] = shifted
    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": moved(regions, OFFSET)})
    assert compare(gds, kit_gds=kit_gds) == []


def test_layers_turned_apart(tmp_path, kit_layout, kit_gds):
    regions = flat(kit_layout, "sg13g2_IOPadIn")
    box = db.Box()
    for region in regions.values():
        box += region.bbox()
    mirror = db.Trans(box.left + box.right, 0) * db.Trans.M90
    mirrored = regions[METAL1].transformed(mirror)
    assert not (mirrored ^ regions[METAL1]).is_empty()
    regions[METAL1] = mirrored

    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": regions})
    assert compare(gds, kit_gds=kit_gds) == []


def test_kit_cell_missing_one_layer(tmp_path, kit_layout, kit_gds):
    regions = flat(kit_layout, "sg13g2_Filler200")
    del regions[ACTIV]
    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": regions})

    assert compare(gds, kit_gds=kit_gds) == []


def test_made_up_cell(tmp_path, kit_gds, kit_count, capsys):
    gds = write_gds(tmp_path / "made_up.gds", {"rhio_made_up": made_up()})

    assert compare(gds, kit_gds=kit_gds) == []
    assert main([str(gds), "--kit", str(kit_gds)]) == 0
    assert capsys.readouterr().out == f"rhio_made_up: original against {kit_count} kit I/O cells\n"


# ---------------------------------------------------------------------------
# Several cells and files
# ---------------------------------------------------------------------------

def test_every_top_cell_judged(tmp_path, kit_layout, kit_gds, kit_count, capsys):
    cells = {
        "rhio_made_up": made_up(),
        "rhio_fake":    moved(flat(kit_layout, "sg13g2_Filler200"), OFFSET),
    }
    gds = write_gds(tmp_path / "two.gds", cells)

    with pytest.raises(OriginalError, match="several top cells"):
        compare(gds, kit_gds=kit_gds)
    assert compare(gds, "rhio_made_up", kit_gds=kit_gds) == []
    assert compare(gds, "rhio_fake", kit_gds=kit_gds) == ["sg13g2_Filler200"]

    assert main([str(gds), "--kit", str(kit_gds)]) == 1
    lines = sorted(capsys.readouterr().out.splitlines())
    assert lines == [
        "rhio_fake: equals sg13g2_Filler200",
        f"rhio_made_up: original against {kit_count} kit I/O cells",
    ]


@pytest.mark.parametrize("order", [0, 1])
def test_unreadable_file_wins_over_equal(tmp_path, kit_layout, kit_gds, order):
    fake = write_gds(tmp_path / "fake.gds", {"rhio_fake": flat(kit_layout, "sg13g2_Filler200")})
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    paths = [str(fake), str(garbled)]
    if order:
        paths.reverse()

    assert main(paths + ["--kit", str(kit_gds)]) == 2


# ---------------------------------------------------------------------------
# Cannot run
# ---------------------------------------------------------------------------

def test_kit_missing(tmp_path):
    gds = write_gds(tmp_path / "made_up.gds", {"rhio_made_up": made_up()})
    kit = tmp_path / "nokit" / "sg13g2_io.gds"

    with pytest.raises(OriginalError):
        compare(gds, kit_gds=kit)
    assert main([str(gds), "--kit", str(kit)]) == 2


def test_kit_missing_under_pdk_root(tmp_path, monkeypatch):
    gds = write_gds(tmp_path / "made_up.gds", {"rhio_made_up": made_up()})

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert main([str(gds)]) == 2

    monkeypatch.delenv("PDK_ROOT")
    assert main([str(gds)]) == 2


def test_kit_without_cells(tmp_path):
    gds = write_gds(tmp_path / "made_up.gds", {"rhio_made_up": made_up()})
    kit = write_gds(tmp_path / "empty_kit.gds", {})

    with pytest.raises(OriginalError, match="no cells"):
        compare(gds, kit_gds=kit)
    assert main([str(gds), "--kit", str(kit)]) == 2


def test_kit_garbled(tmp_path):
    gds = write_gds(tmp_path / "made_up.gds", {"rhio_made_up": made_up()})
    kit = tmp_path / "kit.gds"
    kit.write_text("not a stream file\n")

    with pytest.raises(OriginalError, match="unreadable"):
        compare(gds, kit_gds=kit)
    assert main([str(gds), "--kit", str(kit)]) == 2


def test_project_gds_missing(tmp_path, kit_gds):
    gds = tmp_path / "absent.gds"

    with pytest.raises(OriginalError, match="no such file"):
        compare(gds, kit_gds=kit_gds)
    assert main([str(gds), "--kit", str(kit_gds)]) == 2


def test_project_gds_garbled(tmp_path, kit_gds):
    gds = tmp_path / "garbled.gds"
    gds.write_text("rhio_fake\nnot a stream file\n")

    with pytest.raises(OriginalError, match="unreadable"):
        compare(gds, kit_gds=kit_gds)
    assert main([str(gds), "--kit", str(kit_gds)]) == 2


def test_project_gds_truncated(tmp_path, kit_gds):
    whole = write_gds(tmp_path / "whole.gds", {"rhio_made_up": made_up()})
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole.read_bytes()[:200])

    with pytest.raises(OriginalError):
        compare(gds, kit_gds=kit_gds)
    assert main([str(gds), "--kit", str(kit_gds)]) == 2


def test_project_gds_without_cells(tmp_path, kit_gds):
    gds = write_gds(tmp_path / "empty.gds", {})

    with pytest.raises(OriginalError, match="no cells"):
        compare(gds, kit_gds=kit_gds)
    assert main([str(gds), "--kit", str(kit_gds)]) == 2


def test_cell_name_absent(tmp_path, kit_gds):
    gds = write_gds(tmp_path / "made_up.gds", {"rhio_made_up": made_up()})

    with pytest.raises(OriginalError, match="no cell named"):
        compare(gds, "rhio_other", kit_gds=kit_gds)


def test_no_shapes_on_the_three_layers(tmp_path, kit_gds, capsys):
    gds = write_gds(tmp_path / "metal2.gds", {"rhio_metal2": {METAL2: db.Region(db.Box(0, 0, 80_000, 180_000))}})

    with pytest.raises(OriginalError, match="no shapes"):
        compare(gds, kit_gds=kit_gds)
    assert main([str(gds), "--kit", str(kit_gds)]) == 2
    assert capsys.readouterr().out == ""


def test_zero_area_shapes_only(tmp_path, kit_gds):
    path = db.Path([db.Point(0, 0), db.Point(10_000, 0)], 0)
    gds = write_gds(tmp_path / "zero.gds", {"rhio_zero": {METAL1: db.Region(path)}})

    with pytest.raises(OriginalError, match="no shapes"):
        compare(gds, kit_gds=kit_gds)
