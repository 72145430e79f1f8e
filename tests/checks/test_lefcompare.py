# ---------------------------------------------------------------------------
# test_lefcompare.py: library LEFs against the kit's cells of each kind
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from padring.checks import lefcompare
from padring.kit.frame import FrameError, kit_lef, read_lef

ROOT = Path(__file__).resolve().parents[2]
CASES = Path(__file__).resolve().parents[1] / "cases"
CELLS = ("rhio_filler_1", "rhio_filler_2", "rhio_filler_5", "rhio_filler_10", "rhio_inout_16ma")
KINDS = {"rhio_inout_16ma": "sg13g2_IOPadInOut16mA"}


def _macro(tmp_path, name, case, *edits):
    text = (CASES / case).read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / f"{len(edits)}_{case}"
    path.write_text(text)
    return lefcompare.read_macro(path, name)


def _kit(tmp_path, *edits):
    return _macro(tmp_path, "kit_pad", "lefcompare_kit.lef", *edits)


def _ours(tmp_path, *edits):
    return _macro(tmp_path, "rhio_pad", "lefcompare_ours.lef", *edits)


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------

def test_matching_macro_has_no_difference(tmp_path):
    assert lefcompare.compare(_ours(tmp_path), _kit(tmp_path)) == []


def test_obstruction_just_short_of_a_rail_is_open(tmp_path):
    ours = _ours(tmp_path, ("RECT 0.000 0.000 80.000 160.000", "RECT 0.000 0.000 80.000 159.995"))
    differences = lefcompare.compare(ours, _kit(tmp_path))
    assert len(differences) == 1 and differences[0].startswith("Metal3 is open")


def test_obstruction_just_into_the_core_side_strip(tmp_path):
    ours = _ours(tmp_path, ("RECT 0.000 0.000 80.000 132.500", "RECT 0.000 0.000 80.000 132.505"))
    differences = lefcompare.compare(ours, _kit(tmp_path))
    assert len(differences) == 1 and differences[0].startswith("TopMetal2 is obstructed")


def test_comparison_is_one_sided_at_the_die_edge(tmp_path):
    # the kit's TopMetal2 is open below its lowest rail, away from the core
    differences = lefcompare.compare(_kit(tmp_path), _ours(tmp_path))
    assert [d.split(",")[0] for d in differences] == [
        "TopMetal2 is open where the kit's cell is obstructed"]


def test_obstruction_just_past_the_boundary(tmp_path):
    ours = _ours(tmp_path, ("      RECT 0.000 0.000 80.000 180.000 ;",
                            "      RECT 0.000 0.000 80.005 180.000 ;"))
    differences = lefcompare.compare(ours, _kit(tmp_path))
    assert len(differences) == 1 and differences[0].startswith("obstructions reach past")


@pytest.mark.parametrize("edit, start", [
    (("DIRECTION INPUT", "DIRECTION OUTPUT"), "pin c2p has DIRECTION"),
    (("USE POWER", "USE GROUND"), "pin vdd has DIRECTION"),
    (("RECT 18.225 179.710 18.725 180.000", "RECT 18.230 179.710 18.725 180.000"),
     "pin c2p on Metal3 differs"),
    (("CLASS PAD INOUT", "CLASS PAD SPACER"), "CLASS"),
    (("SIZE 80.000 BY 180.000", "SIZE 80.005 BY 180.000"), "SIZE"),
    (("SITE sg13g2_ioSite", "SITE other"), "SITE"),
])
def test_pin_and_macro_differences(tmp_path, edit, start):
    differences = lefcompare.compare(_ours(tmp_path, edit), _kit(tmp_path))
    assert differences and differences[0].startswith(start), differences


def test_pin_layers_and_names(tmp_path):
    ours = _ours(tmp_path, ("      LAYER Metal3 ;\n        RECT 18.225 179.710 18.725 180.000 ;\n", ""))
    assert any(d.startswith("pin c2p is on Metal2 where") for d in
               lefcompare.compare(ours, _kit(tmp_path)))
    ours = _ours(tmp_path, ("PIN vdd", "PIN vddx"), ("END vdd", "END vddx"))
    differences = lefcompare.compare(ours, _kit(tmp_path))
    assert "pin vdd is missing" in differences
    assert "pin vddx is not in the kit's cell" in differences


def test_missing_garbled_and_absent_macro_fail(tmp_path):
    with pytest.raises(FrameError):
        lefcompare.read_macro(tmp_path / "none.lef", "rhio_pad")
    garbled = tmp_path / "garbled.lef"
    garbled.write_text((CASES / "lefcompare_ours.lef").read_text().replace("END rhio_pad", ""))
    with pytest.raises(FrameError):
        lefcompare.read_macro(garbled, "rhio_pad")
    with pytest.raises(FrameError):
        lefcompare.read_macro(CASES / "lefcompare_ours.lef", "kit_pad")


def test_counterparts(tmp_path):
    kit = read_lef(kit_lef()).macros
    ours = _ours(tmp_path)
    with pytest.raises(FrameError):
        lefcompare.kit_counterpart(kit, ours, {})
    with pytest.raises(FrameError):
        lefcompare.kit_counterpart(kit, ours, {"rhio_pad": "sg13g2_nokit"})
    assert lefcompare.kit_counterpart(kit, ours, {"rhio_pad": "sg13g2_IOPadIn"}).name == "sg13g2_IOPadIn"


# ---------------------------------------------------------------------------
# the committed views
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit():
    return read_lef(kit_lef()).macros


@pytest.mark.parametrize("name", CELLS)
def test_cell_matches_the_kit(kit, name):
    ours = lefcompare.read_macro(ROOT / "lef" / f"{name}.lef", name)
    counterpart = lefcompare.kit_counterpart(kit, ours, KINDS)
    assert lefcompare.compare(ours, counterpart) == [], counterpart.name
