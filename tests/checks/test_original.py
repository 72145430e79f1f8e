# ---------------------------------------------------------------------------
# test_original.py: distance from the kit I/O cells
# ---------------------------------------------------------------------------

import itertools
import os
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from padring.checks import original
from padring.checks.original import NEAR_COPY, OriginalError, compare, main

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
METAL1   = (8, 0)
METAL2   = (10, 0)
BOUNDARY = (189, 4)
LAYERS   = (ACTIV, GATPOLY, METAL1)

OFFSET = db.Trans(31_415, -27_183)
ROOT   = Path(__file__).resolve().parents[2]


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


def flat(layout, cell_name, boundary=True):
    cell = layout.cell(cell_name)
    regions = {}
    for layer in LAYERS + ((BOUNDARY,) if boundary else ()):
        index = layout.find_layer(*layer)
        regions[layer] = db.Region(cell.begin_shapes_rec(index))
    return regions


def write_gds(path, cells, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    for name, regions in cells.items():
        cell = layout.create_cell(name)
        for (number, datatype), region in regions.items():
            cell.shapes(layout.layer(number, datatype)).insert(region)
    layout.write(str(path))
    return path


def area(regions):
    return sum(regions[layer].merged().area() for layer in LAYERS if layer in regions)


def moved(regions, trans):
    return {layer: region.transformed(trans) for layer, region in regions.items()}


def line(name, fraction, kit):
    state = "near copy (under 0.15)" if fraction < NEAR_COPY else "original"
    return f"{name}: {state}, {float(fraction):.4f} from {kit}"


def made_up():
    return {
        ACTIV:   db.Region(db.Box(0, 0, 80_000, 2_000)),
        GATPOLY: db.Region(db.Box(5_000, -500, 5_130, 2_500)),
        METAL1:  db.Region([db.Box(0, 0, 80_000, 500), db.Box(0, 179_500, 80_000, 180_000)]),
    }


# 100 um square on Metal1 with a hole of the given area, so the fraction
# against the whole square is the hole area over the square area
SQUARE = 100_000
HOLE_WIDTH = 30_000


def square(hole_height=0):
    region = db.Region(db.Box(0, 0, SQUARE, SQUARE))
    if hole_height:
        region -= db.Region(db.Box(20_000, 10_000, 20_000 + HOLE_WIDTH, 10_000 + hole_height))
    return {METAL1: region}


# ---------------------------------------------------------------------------
# Near copies of a kit cell
# ---------------------------------------------------------------------------

def test_unchanged_copy(tmp_path, kit_layout, kit_gds, capsys):
    regions = moved(flat(kit_layout, "sg13g2_IOPadIn"), OFFSET * db.Trans.R90)
    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": regions})

    nearest = compare(gds, kit_gds=kit_gds)
    assert nearest.fraction == 0
    assert nearest.kit == ("sg13g2_IOPadIn",)
    assert nearest.near_copy

    assert main([str(gds), "--kit", str(kit_gds)]) == 1
    assert capsys.readouterr().out == line("rhio_fake", 0, "sg13g2_IOPadIn") + "\n"


@pytest.mark.parametrize("trans", original.ORIENTATIONS, ids=str)
def test_every_orientation(tmp_path, kit_layout, kit_gds, trans):
    regions = moved(flat(kit_layout, "sg13g2_IOPadOut4mA", boundary=False), OFFSET * trans)
    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": regions})

    nearest = compare(gds, kit_gds=kit_gds)
    assert nearest.fraction == 0
    assert nearest.kit == ("sg13g2_IOPadOut4mA",)
    assert main([str(gds), "--kit", str(kit_gds)]) == 1


def test_equal_kit_cells_both_named(tmp_path, kit_layout, kit_gds):
    regions = moved(flat(kit_layout, "sg13g2_IOPadVss"), OFFSET * db.Trans.M45)
    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": regions})

    nearest = compare(gds, kit_gds=kit_gds)
    assert nearest.fraction == 0
    assert nearest.kit == ("sg13g2_IOPadIOVss", "sg13g2_IOPadVss")


def test_default_kit_from_pdk_root(tmp_path, kit_layout):
    regions = moved(flat(kit_layout, "sg13g2_Filler200"), OFFSET)
    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": regions})

    nearest = compare(gds)
    assert (nearest.fraction, nearest.kit) == (0, ("sg13g2_Filler200",))


def test_other_database_unit(tmp_path, kit_layout, kit_gds):
    regions = moved(flat(kit_layout, "sg13g2_IOPadIn"), db.Trans.R180)
    regions = moved(regions, db.ICplxTrans(2.0))
    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": regions}, dbu=0.0005)

    nearest = compare(gds, kit_gds=kit_gds)
    assert (nearest.fraction, nearest.kit) == (0, ("sg13g2_IOPadIn",))


def test_module_exit_code(tmp_path, kit_layout, kit_gds):
    regions = moved(flat(kit_layout, "sg13g2_Filler200"), OFFSET * db.Trans.R270)
    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": regions})

    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(
        [sys.executable, "-m", "padring.checks.original", str(gds), "--kit", str(kit_gds)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == line("rhio_fake", 0, "sg13g2_Filler200") + "\n"


@pytest.mark.parametrize("which", ["first", "median"])
def test_one_metal1_shape_removed(tmp_path, kit_layout, kit_gds, which):
    regions = flat(kit_layout, "sg13g2_IOPadIn")
    polygons = list(regions[METAL1].each())
    if which == "median":
        polygons.sort(key=lambda polygon: polygon.area())
        polygons.insert(0, polygons.pop(len(polygons) // 2))
    regions[METAL1] = db.Region(polygons[1:])
    removed = area(flat(kit_layout, "sg13g2_IOPadIn")) - area(regions)
    assert removed > 0

    regions = moved(regions, OFFSET * db.Trans.R90)
    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": regions})

    nearest = compare(gds, kit_gds=kit_gds)
    assert nearest.fraction == Fraction(removed, removed + area(regions))
    assert nearest.fraction < NEAR_COPY
    assert nearest.kit == ("sg13g2_IOPadIn",)
    assert main([str(gds), "--kit", str(kit_gds)]) == 1


@pytest.mark.parametrize("place", [
    "inside",
    "outside lower left",
    "outside upper right",
    "outside lower left, no boundary",
    "outside upper right, no boundary",
    "outside upper left, no boundary",
])
def test_one_small_shape_added(tmp_path, kit_layout, kit_gds, place):
    regions = flat(kit_layout, "sg13g2_IOPadOut4mA", boundary="no boundary" not in place)
    box = regions[ACTIV].bbox() + regions[METAL1].bbox()
    corners = {
        "inside":      db.Point(box.center().x, box.bottom + 50_000),
        "lower left":  db.Point(box.left - 8_000, box.bottom - 8_000),
        "upper right": db.Point(box.right + 7_000, box.top + 7_000),
        "upper left":  db.Point(box.left - 8_000, box.top + 7_000),
    }
    corner = next(point for key, point in corners.items() if key in place)
    before = area(regions)
    regions[METAL1] += db.Region(db.Box(corner, corner + db.Vector(1_000, 1_000)))
    added = area(regions) - before
    assert added > 0

    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": moved(regions, OFFSET * db.Trans.M135)})
    nearest = compare(gds, kit_gds=kit_gds)
    assert nearest.fraction == Fraction(added, area(regions))
    assert nearest.fraction < NEAR_COPY
    assert nearest.kit == ("sg13g2_IOPadOut4mA",)
    assert main([str(gds), "--kit", str(kit_gds)]) == 1


def test_shapes_added_on_opposite_sides(tmp_path, kit_layout, kit_gds):
    regions = flat(kit_layout, "sg13g2_IOPadOut4mA")
    box = regions[ACTIV].bbox() + regions[METAL1].bbox()
    before = area(regions)
    regions[METAL1] += db.Region([
        db.Box(box.left - 3_000, box.bottom - 3_000, box.left - 2_000, box.bottom - 2_000),
        db.Box(box.right + 2_000, box.top + 2_000, box.right + 3_000, box.top + 3_000),
    ])

    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": moved(regions, OFFSET * db.Trans.R180)})
    nearest = compare(gds, kit_gds=kit_gds)
    assert nearest.fraction == Fraction(area(regions) - before, area(regions))
    assert nearest.fraction < NEAR_COPY
    assert nearest.kit == ("sg13g2_IOPadOut4mA",)
    assert nearest.anchor.startswith("boundary")


def test_one_shape_shifted_by_one_grid_step(tmp_path, kit_layout, kit_gds):
    regions = flat(kit_layout, "sg13g2_IOPadIn")
    merged = regions[METAL1].merged()
    polygons = list(merged.each())
    shifted = db.Region(polygons[1:]) + db.Region(polygons[0].moved(1, 0))
    assert shifted.merged().area() == merged.area()
    assert not (shifted ^ merged).is_empty()

    regions[METAL1] = shifted
    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": moved(regions, OFFSET)})
    nearest = compare(gds, kit_gds=kit_gds)
    assert 0 < nearest.fraction < Fraction(1, 1000)
    assert nearest.kit == ("sg13g2_IOPadIn",)


def test_kit_cell_missing_one_layer(tmp_path, kit_layout, kit_gds):
    regions = flat(kit_layout, "sg13g2_Filler200")
    activ = regions.pop(ACTIV).merged().area()
    metal1 = regions[METAL1].merged().area()
    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": regions})

    nearest = compare(gds, kit_gds=kit_gds)
    assert nearest.fraction == Fraction(activ, activ + metal1)
    assert nearest.kit == ("sg13g2_Filler200",)


def test_made_up_cell(tmp_path, kit_gds, capsys):
    gds = write_gds(tmp_path / "made_up.gds", {"rhio_made_up": made_up()})

    nearest = compare(gds, kit_gds=kit_gds)
    assert nearest.fraction > Fraction(1, 2)
    assert main([str(gds), "--kit", str(kit_gds)]) == 0
    assert capsys.readouterr().out == line("rhio_made_up", nearest.fraction,
                                           ", ".join(nearest.kit)) + "\n"


# ---------------------------------------------------------------------------
# Limit and the least fraction
# ---------------------------------------------------------------------------

def limit_height():
    height = NEAR_COPY * SQUARE * SQUARE / HOLE_WIDTH
    assert height.denominator == 1
    return int(height)


@pytest.mark.parametrize("step, status", [(-1, 1), (0, 0), (1, 0)],
                         ids=["under", "at", "over"])
def test_limit(tmp_path, capsys, step, status):
    height = limit_height() + step
    kit = write_gds(tmp_path / "kit.gds", {"kit_square": square()})
    gds = write_gds(tmp_path / "cell.gds", {"rhio_square": moved(square(height), OFFSET)})

    expected = Fraction(HOLE_WIDTH * height, SQUARE * SQUARE)
    nearest = compare(gds, kit_gds=kit)
    assert nearest.fraction == expected
    assert nearest.near_copy == (step < 0)

    assert main([str(gds), "--kit", str(kit)]) == status
    assert capsys.readouterr().out == line("rhio_square", expected, "kit_square") + "\n"


# Same area as the cell but another outline, so its area bound is zero while
# its fraction is the largest of the three
def stretched():
    return {METAL1: db.Region(db.Box(0, 0, 2 * SQUARE, SQUARE // 2))}


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))), ids=str)
def test_least_of_unequal_kit_cells(tmp_path, order):
    tenth = SQUARE * SQUARE // 10 // HOLE_WIDTH
    cells = [
        ("kit_near",    square(tenth)),
        ("kit_far",     square(2 * tenth)),
        ("kit_stretch", stretched()),
    ]
    kit = write_gds(tmp_path / "kit.gds", dict(cells[index] for index in order))
    gds = write_gds(tmp_path / "cell.gds", {"rhio_square": moved(square(), OFFSET)})

    nearest = compare(gds, kit_gds=kit)
    assert nearest.kit == ("kit_near",)
    assert nearest.fraction == Fraction(HOLE_WIDTH * tenth, SQUARE * SQUARE)


@pytest.mark.parametrize("name, near_copy", [
    ("sg13g2_IOPadAnalog", True),
    ("sg13g2_Filler10000", False),
])
def test_limit_against_kit_siblings(kit_gds, name, near_copy):
    kit = original.kit_cells(kit_gds)
    cell = next(shapes for shapes in kit if shapes.name == name)
    others = [shapes for shapes in kit if shapes.name != name]

    assert original.judge(cell, others).near_copy == near_copy


def test_pruned_search_equals_full_search(tmp_path, kit_layout, kit_gds):
    regions = flat(kit_layout, "sg13g2_IOPadIn")
    regions[METAL1] = db.Region(list(regions[METAL1].each())[3:])
    gds = write_gds(tmp_path / "fake.gds", {"rhio_fake": regions})

    cell = original.project_cells(gds)[0]
    kit = original.kit_cells(kit_gds)
    pads = [shapes for shapes in kit if shapes.name.startswith("sg13g2_IOPad")]
    full = {shapes.name: original.difference(cell, shapes)[0] for shapes in pads}
    least = min(full.values())

    nearest = compare(gds, kit_gds=kit_gds)
    assert nearest.fraction == least
    assert nearest.kit == tuple(sorted(name for name, value in full.items() if value == least))
    for shapes in pads:
        assert original.least_possible(cell, shapes) <= full[shapes.name]


# ---------------------------------------------------------------------------
# Several cells and files
# ---------------------------------------------------------------------------

def test_every_top_cell_judged(tmp_path, kit_layout, kit_gds, capsys):
    cells = {
        "rhio_made_up": made_up(),
        "rhio_fake":    moved(flat(kit_layout, "sg13g2_Filler200"), OFFSET),
    }
    gds = write_gds(tmp_path / "two.gds", cells)

    with pytest.raises(OriginalError, match="several top cells"):
        compare(gds, kit_gds=kit_gds)
    made_up_nearest = compare(gds, "rhio_made_up", kit_gds=kit_gds)
    assert not made_up_nearest.near_copy
    assert compare(gds, "rhio_fake", kit_gds=kit_gds).kit == ("sg13g2_Filler200",)

    assert main([str(gds), "--kit", str(kit_gds)]) == 1
    lines = sorted(capsys.readouterr().out.splitlines())
    assert lines == [
        line("rhio_fake", 0, "sg13g2_Filler200"),
        line("rhio_made_up", made_up_nearest.fraction, ", ".join(made_up_nearest.kit)),
    ]


@pytest.mark.parametrize("order", [0, 1])
def test_unreadable_file_wins_over_near_copy(tmp_path, kit_layout, kit_gds, order):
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
