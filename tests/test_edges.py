# ---------------------------------------------------------------------------
# test_edges.py: edge bands of the kit's fillers and of the library cells
# ---------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from padring import edges
from padring.frame import read_frame
from padring.frame_parts import core_side, keepout
from padring.rules import read_rules

ROOT = Path(__file__).resolve().parent.parent
FILLERS = ("rhio_filler_1", "rhio_filler_2", "rhio_filler_5", "rhio_filler_10")
NWELL, PSD, BOUNDARY = (31, 0), (14, 0), (189, 4)


def _cell(layout, name, width, shapes):
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(0, 0, width, 180))
    for layer, x0, y0, x1, y1 in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    return cell


def _layout(*cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, width, shapes in cells:
        _cell(layout, name, width, shapes)
    return layout


def _filler(width, top=61.62):
    return [(NWELL, -0.5, 5.38, width + 0.5, top), (PSD, -0.18, 64.82, width + 0.18, 140.35)]


# ---------------------------------------------------------------------------
# measurement
# ---------------------------------------------------------------------------

def test_profile_of_agreeing_fillers():
    layout = _layout(("sg13g2_Filler200", 1, _filler(1)), ("sg13g2_Filler400", 2, _filler(2)))
    assert edges.edge_profile(layout) == (edges.Band("NWell", 5.38, 61.62),
                                       edges.Band("pSD", 64.82, 140.35))


def test_fillers_that_disagree_fail_in_either_order():
    for first, second in ((61.62, 61.63), (61.63, 61.62)):
        layout = _layout(("sg13g2_Filler200", 1, _filler(1, first)),
                         ("sg13g2_Filler400", 2, _filler(2, second)))
        with pytest.raises(edges.EdgeError):
            edges.edge_profile(layout)


def test_one_sided_band_fails():
    shapes = _filler(1) + [(NWELL, -0.5, 147.73, 0.5, 149.27)]
    with pytest.raises(edges.EdgeError):
        edges.edge_profile(_layout(("sg13g2_Filler200", 1, shapes)))


def test_shape_ending_on_the_edge_is_no_band():
    shapes = _filler(1) + [(NWELL, 1.0, 147.73, 2.0, 149.27)]
    assert edges.edge_profile(_layout(("sg13g2_Filler200", 1, shapes))) == \
        edges.edge_profile(_layout(("sg13g2_Filler200", 1, _filler(1))))


def test_no_filler_no_nwell_and_no_boundary_fail(tmp_path):
    with pytest.raises(edges.EdgeError):
        edges.edge_profile(_layout(("sg13g2_IOPadIn", 80, _filler(80))))
    with pytest.raises(edges.EdgeError):
        edges.edge_profile(_layout(("sg13g2_Filler200", 1, [(PSD, -0.18, 64.82, 1.18, 140.35)])))
    layout = db.Layout()
    layout.create_cell("sg13g2_Filler200")
    with pytest.raises(edges.EdgeError):
        edges.edge_profile(layout)


def test_missing_and_garbled_gds_fail(tmp_path):
    with pytest.raises(edges.EdgeError):
        edges.kit_bands(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    with pytest.raises(edges.EdgeError):
        edges.kit_bands(garbled)
    with pytest.raises(edges.EdgeError):
        edges.cell_bands(_layout(("sg13g2_Filler200", 1, _filler(1))), "rhio_filler_1")


def test_band_just_short_is_missing():
    band = edges.Band("NWell", 147.73, 149.27)
    assert edges.missing([band], [edges.Band("NWell", 147.73, 149.27)]) == []
    assert edges.missing([band], [edges.Band("NWell", 147.73, 149.265)]) == [band]
    assert edges.missing([band], [edges.Band("NWell", 147.735, 149.27)]) == [band]
    assert edges.missing([band], [edges.Band("pSD", 147.73, 149.27)]) == [band]


def test_crowding_just_inside_and_just_outside_the_distance():
    band = edges.Band("NWell", 147.73, 149.27)
    for x, sides in ((2.415, ["left"]), (2.42, [])):
        layout = _layout(("cell", 80, [(NWELL, x, 148.0, 10.0, 149.0),
                                       (NWELL, 70.0, 100.0, 77.58, 101.0)]))
        assert edges.crowding(layout, "cell", band, 2.42) == sides


# ---------------------------------------------------------------------------
# the kit and the built cells
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def profile():
    return edges.kit_bands()


@pytest.fixture(scope="module")
def frame():
    return read_frame()


def _built(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    assert path.is_file(), "run make build first"
    return path


def test_kit_profile_holds_core_side_nwell_bands(profile, frame):
    core = [band for band in profile if band.layer == "NWell" and core_side(band, frame)]
    ring = [band for band in profile if band.layer == "NWell" and not core_side(band, frame)]
    assert len(core) >= 1 and len(ring) == 1
    assert all(band.net in ("iovdd", "vdd") for band in core + ring)


@pytest.mark.parametrize("name", FILLERS)
def test_filler_continues_every_band(name, profile):
    for side, bands in edges.cell_bands(_built(name), name).items():
        assert edges.missing(profile, bands) == [], side


def test_inout_continues_or_clears_every_band(profile):
    name = "rhio_inout_16ma"
    distance = keepout(read_rules(ROOT / "rules" / "sg13g2_rules.csv"))
    for side, bands in edges.cell_bands(_built(name), name).items():
        for band in edges.missing(profile, bands):
            assert side not in edges.crowding(_built(name), name, band, distance), band


def test_inout_continues_every_band(profile):
    name = "rhio_inout_16ma"
    for side, bands in edges.cell_bands(_built(name), name).items():
        assert edges.missing(profile, bands) == [], side
