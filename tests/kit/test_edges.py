# ---------------------------------------------------------------------------
# test_edges.py: edge bands of the kit's fillers and of the library cells
# ---------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from padring.kit import measured
from padring.kit.frame import read_frame
from padring.kit.rules import read_rules
from padring.layout.padframe import core_side, core_span, keepout

ROOT = Path(__file__).resolve().parents[2]
FILLERS = ("rhio_filler_1", "rhio_filler_2", "rhio_filler_5", "rhio_filler_10")
NWELL, PSD, BOUNDARY = (31, 0), (14, 0), (189, 4)
METAL1 = (8, 0)

# Metal1 strips at the edges of the kit's fillers
RING_TIES = ((6.0, 33.0), (34.0, 61.0), (65.0, 89.56), (90.56, 114.62), (115.62, 140.17))
CORE_STRIPS = ((148.42, 148.58), (156.92, 157.08), (166.92, 167.08))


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


def _ties(width, strips=RING_TIES + CORE_STRIPS):
    return [(METAL1, 0, y0, width, y1) for y0, y1 in strips]


def _heights(strips):
    return [(strip.y0, strip.y1) for strip in strips]


# ---------------------------------------------------------------------------
# measurement
# ---------------------------------------------------------------------------

def test_profile_of_agreeing_fillers():
    layout = _layout(("sg13g2_Filler200", 1, _filler(1)), ("sg13g2_Filler400", 2, _filler(2)))
    assert measured.edge_profile(layout) == (measured.Band("NWell", 5.38, 61.62),
                                       measured.Band("pSD", 64.82, 140.35))


def test_fillers_that_disagree_fail_in_either_order():
    for first, second in ((61.62, 61.63), (61.63, 61.62)):
        layout = _layout(("sg13g2_Filler200", 1, _filler(1, first)),
                         ("sg13g2_Filler400", 2, _filler(2, second)))
        with pytest.raises(measured.EdgeError):
            measured.edge_profile(layout)


def test_one_sided_band_fails():
    shapes = _filler(1) + [(NWELL, -0.5, 147.73, 0.5, 149.27)]
    with pytest.raises(measured.EdgeError):
        measured.edge_profile(_layout(("sg13g2_Filler200", 1, shapes)))


def test_shape_ending_on_the_edge_is_no_band():
    shapes = _filler(1) + [(NWELL, 1.0, 147.73, 2.0, 149.27)]
    assert measured.edge_profile(_layout(("sg13g2_Filler200", 1, shapes))) == \
        measured.edge_profile(_layout(("sg13g2_Filler200", 1, _filler(1))))


def test_no_filler_no_nwell_and_no_boundary_fail(tmp_path):
    with pytest.raises(measured.EdgeError):
        measured.edge_profile(_layout(("sg13g2_IOPadIn", 80, _filler(80))))
    with pytest.raises(measured.EdgeError):
        measured.edge_profile(_layout(("sg13g2_Filler200", 1, [(PSD, -0.18, 64.82, 1.18, 140.35)])))
    layout = db.Layout()
    layout.create_cell("sg13g2_Filler200")
    with pytest.raises(measured.EdgeError):
        measured.edge_profile(layout)


def test_missing_and_garbled_gds_fail(tmp_path):
    with pytest.raises(measured.EdgeError):
        measured.kit_bands(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    with pytest.raises(measured.EdgeError):
        measured.kit_bands(garbled)
    with pytest.raises(measured.EdgeError):
        measured.cell_bands(_layout(("sg13g2_Filler200", 1, _filler(1))), "rhio_filler_1")


def test_band_just_short_is_missing():
    band = measured.Band("NWell", 147.73, 149.27)
    assert measured.missing([band], [measured.Band("NWell", 147.73, 149.27)]) == []
    assert measured.missing([band], [measured.Band("NWell", 147.73, 149.265)]) == [band]
    assert measured.missing([band], [measured.Band("NWell", 147.735, 149.27)]) == [band]
    assert measured.missing([band], [measured.Band("pSD", 147.73, 149.27)]) == [band]


def test_crowding_just_inside_and_just_outside_the_distance():
    band = measured.Band("NWell", 147.73, 149.27)
    for x, sides in ((2.415, ["left"]), (2.42, [])):
        layout = _layout(("cell", 80, [(NWELL, x, 148.0, 10.0, 149.0),
                                       (NWELL, 70.0, 100.0, 77.58, 101.0)]))
        assert measured.crowding(layout, "cell", band, 2.42) == sides


# ---------------------------------------------------------------------------
# tie strips
# ---------------------------------------------------------------------------

def test_tie_profile_of_agreeing_fillers():
    layout = _layout(("sg13g2_Filler200", 1, _ties(1)), ("sg13g2_Filler400", 2, _ties(2)))
    assert _heights(measured.tie_profile(layout, 140.0)) == list(RING_TIES + CORE_STRIPS)


def test_tie_strips_that_differ_fail_in_either_order():
    shifted = ((6.0, 33.005),) + RING_TIES[1:] + CORE_STRIPS
    for first, second in ((shifted, RING_TIES + CORE_STRIPS), (RING_TIES + CORE_STRIPS, shifted)):
        layout = _layout(("sg13g2_Filler200", 1, _ties(1, first)),
                         ("sg13g2_Filler400", 2, _ties(2, second)))
        with pytest.raises(measured.EdgeError):
            measured.tie_profile(layout, 140.0)


def test_core_side_strip_that_differs_is_left_out():
    wider = RING_TIES + ((148.42, 148.58), (156.9, 157.1), (166.92, 167.08))
    layout = _layout(("sg13g2_Filler200", 1, _ties(1)), ("sg13g2_Filler400", 2, _ties(2, wider)))
    assert _heights(measured.tie_profile(layout, 140.0)) == \
        list(RING_TIES + ((148.42, 148.58), (166.92, 167.08)))


def test_filler_without_metal1_at_one_edge_fails():
    one_sided = [(METAL1, 0.5, y0, 2, y1) for y0, y1 in RING_TIES + CORE_STRIPS]
    for cells in ((("sg13g2_Filler200", 1, _ties(1)), ("sg13g2_Filler400", 2, one_sided)),
                  (("sg13g2_Filler400", 2, one_sided),)):
        with pytest.raises(measured.EdgeError):
            measured.tie_profile(_layout(*cells), 140.0)
    with pytest.raises(measured.EdgeError):
        measured.tie_profile(_layout(("sg13g2_Filler200", 1, _filler(1))), 140.0)


def test_missing_and_garbled_gds_fail_for_ties(tmp_path):
    with pytest.raises(measured.EdgeError):
        measured.kit_ties(140.0, tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    with pytest.raises(measured.EdgeError):
        measured.kit_ties(140.0, garbled)
    with pytest.raises(measured.EdgeError):
        measured.cell_strips(_layout(("sg13g2_Filler200", 1, _ties(1))), "rhio_filler_1")


# ---------------------------------------------------------------------------
# the kit and the built cells
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def profile():
    return measured.kit_bands()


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
    for side, bands in measured.cell_bands(_built(name), name).items():
        assert measured.missing(profile, bands) == [], side


def test_inout_continues_or_clears_every_band(profile):
    name = "rhio_inout_16ma"
    distance = keepout(read_rules(ROOT / "rules" / "sg13g2_rules.csv"))
    for side, bands in measured.cell_bands(_built(name), name).items():
        for band in measured.missing(profile, bands):
            assert side not in measured.crowding(_built(name), name, band, distance), band


def test_inout_continues_every_band(profile):
    name = "rhio_inout_16ma"
    for side, bands in measured.cell_bands(_built(name), name).items():
        assert measured.missing(profile, bands) == [], side


@pytest.fixture(scope="module")
def strips(frame):
    return measured.kit_strips(core_span(frame)[0])


def test_kit_tie_strips(frame, strips):
    assert _heights(measured.kit_ties(core_span(frame)[0])) == list(RING_TIES)
    assert _heights(strips) == list(RING_TIES + CORE_STRIPS)


def seam_faults(own, kit, space, ties=()):
    """Metal1 strips at a cell edge that would meet the kit's own badly at a seam.

    Each strip must lie inside one kit strip or hold every kit strip it
    overlaps, so that the two merge without a notch, and keep the Metal1
    space from every kit strip it does not overlap. Every kit tie strip of
    ties must meet a strip of the cell, so an edge without tap metal fails.
    """
    faults = [(tie, "not met") for tie in ties
              if not any(tie.y0 < strip.y1 and strip.y0 < tie.y1 for strip in own)]
    for strip in own:
        touched = [other for other in kit if other.y0 < strip.y1 and strip.y0 < other.y1]
        inside = any(other.holds(strip) for other in touched)
        if touched and not inside and not all(strip.holds(other) for other in touched):
            faults.append((strip, "partial overlap"))
        near = [other for other in kit if other not in touched
                and max(other.y0 - strip.y1, strip.y0 - other.y1) < space - 1e-9]
        if near:
            faults.append((strip, "under the Metal1 space"))
    return faults


@pytest.mark.parametrize("own, faults", [
    ((10.0, 11.0), 0),          # inside a kit strip
    ((5.0, 62.0), 0),           # holds both kit strips it meets
    ((19.0, 36.0), 1),          # holds one, partly overlaps the other
    ((33.18, 33.82), 0),        # M1.b from both neighbours
    ((33.175, 33.82), 1),       # just under M1.b from the lower one
    ((33.18, 33.825), 1),       # just under M1.b from the upper one
])
def test_seam_faults(own, faults):
    kit = (measured.Strip(6.0, 33.0), measured.Strip(34.0, 61.0))
    assert len(seam_faults([measured.Strip(*own)], kit, 0.18)) == faults


@pytest.mark.parametrize("own, faults", [
    (((10.0, 11.0), (40.0, 41.0)), 0),
    (((10.0, 11.0),), 1),
    (((40.0, 41.0),), 1),
    ((), 2),
])
def test_seam_faults_of_an_unmet_tie(own, faults):
    kit = (measured.Strip(6.0, 33.0), measured.Strip(34.0, 61.0))
    found = seam_faults([measured.Strip(*strip) for strip in own], kit, 0.18, ties=kit)
    assert len(found) == faults


@pytest.mark.parametrize("name", FILLERS + ("rhio_inout_16ma",))
def test_metal1_meets_kit_strips(name, frame, strips):
    space = read_rules(ROOT / "rules" / "sg13g2_rules.csv")["M1.b"]
    ties = [strip for strip in strips if strip.y0 < core_span(frame)[0]]
    for side, own in measured.cell_strips(_built(name), name).items():
        assert seam_faults(own, strips, space, ties) == [], side
