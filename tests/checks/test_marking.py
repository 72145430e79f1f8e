# ---------------------------------------------------------------------------
# test_marking.py: DigiBnd and DigiSub over thin-oxide devices
# ---------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from padring.checks import marking

ROOT = Path(__file__).resolve().parents[2]


def _gds(path, thick=False, markers=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rhio_probe")
    top.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 2000, 1000))
    top.shapes(layout.layer(5, 0)).insert(db.Box(900, -200, 1030, 1200))
    if thick:
        top.shapes(layout.layer(44, 0)).insert(db.Box(-500, -500, 2500, 1500))
    for spec in markers:
        top.shapes(layout.layer(*spec)).insert(db.Box(-1000, -1000, 3000, 2000))
    layout.write(str(path))
    return path


def test_both_markers_pass(tmp_path):
    path = _gds(tmp_path / "a.gds", markers=[(16, 0), (60, 0)])
    assert marking.check(path) == []


@pytest.mark.parametrize("present, missing", [((16, 0), "DigiSub"), ((60, 0), "DigiBnd")])
def test_one_marker_missing_fails(tmp_path, present, missing):
    faults = marking.check(_gds(tmp_path / "a.gds", markers=[present]))
    assert len(faults) == 1 and missing in faults[0]


def test_no_marker_fails_twice(tmp_path):
    faults = marking.check(_gds(tmp_path / "a.gds"))
    assert len(faults) == 2
    assert marking.main([str(tmp_path / "a.gds")]) == 1


def test_thick_oxide_needs_no_marker(tmp_path):
    assert marking.check(_gds(tmp_path / "a.gds", thick=True)) == []


def test_marker_short_of_the_gate_fails(tmp_path):
    path = tmp_path / "a.gds"
    layout = db.Layout()
    top = layout.create_cell("rhio_probe")
    top.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 2000, 1000))
    top.shapes(layout.layer(5, 0)).insert(db.Box(900, -200, 1030, 1200))
    for spec in ((16, 0), (60, 0)):
        top.shapes(layout.layer(*spec)).insert(db.Box(-1000, -1000, 1000, 2000))
    layout.write(str(path))
    assert len(marking.check(path)) == 2


def test_missing_and_garbled_gds_cannot_pass(tmp_path):
    with pytest.raises(marking.MarkingError):
        marking.check(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(marking.MarkingError):
        marking.check(garbled)
    assert marking.main([str(garbled)]) == 2
    assert marking.main([]) == 2


def test_built_cells_are_marked():
    cells = sorted((ROOT / "build" / "gds").glob("rhio_*.gds"))
    assert cells, "run make build first"
    assert marking.main([str(path) for path in cells]) == 0
