# ---------------------------------------------------------------------------
# test_spacing.py: pair spacing of the pre-driver copies' diffusions
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from padring.build import ROOT
from padring.cells.inout import build_inout, inout_spec
from padring.cells.sizing import read_sizing
from padring.kit.frame import read_frame
from padring.kit.measured import kit_bands, kit_ties
from padring.kit.rules import read_rules
from padring.layout.canvas import Box
from padring.layout.padframe import core_span
from padring.checks.spacing import (Diffusion, SpacingError, check_spacing, distance, least_spacing,
                             nearest, owned)

LEAST = 10.0


def _shape(copy, function, x0, x1, y0=0.0, y1=1.0, place="block"):
    return Diffusion(copy, function, f"{place} {copy}", Box(x0, y0, x1, y1))


def _pair(gap, a_left=True, function="pd"):
    """One copy A and one copy B diffusion of a function, gap apart in x."""
    left, right = ("a", "b") if a_left else ("b", "a")
    shapes = [_shape(left, function, 0.0, 2.0), _shape(right, function, 2.0 + gap, 4.0 + gap)]
    other = "pu" if function == "pd" else "pd"
    shapes += [_shape("a", other, 0.0, 1.0, 50.0, 51.0), _shape("b", other, 0.0, 1.0, 80.0, 81.0)]
    return shapes


# ---------------------------------------------------------------------------
# limit from the specification
# ---------------------------------------------------------------------------

def test_least_spacing_is_the_locked_row():
    assert least_spacing() == LEAST


@pytest.mark.parametrize("text", [
    "[[spec]]\nname = \"inout_16ma_pair_spacing\"\nunit = \"um\"\n",
    "[[spec]]\nname = \"inout_16ma_pair_spacing\"\nmin = 10\nunit = \"mm\"\n",
    "[[spec]]\nname = \"inout_16ma_pair_spacing\"\nmin = \"10\"\nunit = \"um\"\n",
    "[[spec]]\nname = \"inout_16ma_pair_spacing\"\nmin = nan\nunit = \"um\"\n",
    "[[spec]]\nname = \"inout_16ma_pair_spacing\"\nmin = 0\nunit = \"um\"\n",
    "[[spec]]\nname = \"inout_16ma_pair_spacing\"\nmin = -10\nunit = \"um\"\n",
    "[[spec]]\nname = \"inout_16ma_qcrit\"\nmin = 1.0\nunit = \"pC\"\n",
    "[[spec]\nname = \"inout_16ma_pair_spacing\"\n",
    "kind = \"cells\"\n",
])
def test_a_missing_or_garbled_row_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SpacingError):
        least_spacing(path)


def test_an_absent_specification_fails(tmp_path):
    with pytest.raises(SpacingError, match="cannot read"):
        least_spacing(tmp_path / "absent.toml")


# ---------------------------------------------------------------------------
# check on synthetic diffusions
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("a_left", [True, False])
@pytest.mark.parametrize("function", ["pu", "pd"])
def test_just_under_the_spacing_fails(a_left, function):
    with pytest.raises(SpacingError, match=rf"{function} diffusions .* 9\.990 um apart"):
        check_spacing(_pair(9.99, a_left, function), LEAST)


@pytest.mark.parametrize("a_left", [True, False])
@pytest.mark.parametrize("function", ["pu", "pd"])
def test_just_over_the_spacing_passes(a_left, function):
    found = check_spacing(_pair(10.01, a_left, function), LEAST)
    assert found[function].distance == pytest.approx(10.01)
    assert (found[function].a.copy, found[function].b.copy) == ("a", "b")


def test_the_error_names_both_places():
    shapes = [Diffusion("a", "pd", "core gate core_a_pd6", Box(0.0, 0.0, 2.0, 1.0)),
              Diffusion("b", "pd", "core gate core_b_pd0", Box(11.0, 0.0, 12.0, 1.0)),
              _shape("a", "pu", 0.0, 1.0, 50.0, 51.0), _shape("b", "pu", 0.0, 1.0, 80.0, 81.0)]
    with pytest.raises(SpacingError) as error:
        check_spacing(shapes, LEAST)
    message = str(error.value)
    assert "core gate core_a_pd6 (0.000, 0.000)-(2.000, 1.000)" in message
    assert "core gate core_b_pd0 (11.000, 0.000)-(12.000, 1.000)" in message
    assert "9.000 um" in message


@pytest.mark.parametrize("reverse", [False, True])
def test_the_nearest_of_several_pairs_is_picked(reverse):
    shapes = [_shape("a", "pd", 0.0, 1.0), _shape("a", "pd", 5.0, 6.0, place="inner"),
              _shape("b", "pd", 17.5, 18.0), _shape("b", "pd", 16.5, 17.0, place="inner"),
              _shape("b", "pd", 30.0, 31.0)]
    if reverse:
        shapes.reverse()
    pair = nearest(shapes, "pd")
    assert pair.distance == pytest.approx(10.5)
    assert (pair.a.place, pair.b.place) == ("inner a", "inner b")


def test_a_diagonal_pair_is_measured_corner_to_corner():
    assert distance(Box(0.0, 0.0, 1.0, 1.0), Box(7.0, 9.0, 8.0, 10.0)) == pytest.approx(10.0)
    assert distance(Box(7.0, 9.0, 8.0, 10.0), Box(0.0, 0.0, 1.0, 1.0)) == pytest.approx(10.0)
    assert distance(Box(0.0, 0.0, 2.0, 2.0), Box(1.0, 1.0, 3.0, 3.0)) == 0.0


@pytest.mark.parametrize("copy, function", [("a", "pu"), ("b", "pu"), ("a", "pd"), ("b", "pd")])
def test_a_missing_copy_or_function_fails(copy, function):
    shapes = [shape for shape in _pair(20.0, True, "pd") + _pair(20.0, True, "pu")
              if not (shape.copy == copy and shape.function == function)]
    with pytest.raises(SpacingError, match=f"no {function} diffusion of copy {copy.upper()}"):
        check_spacing(shapes, LEAST)


def test_no_diffusion_at_all_fails():
    with pytest.raises(SpacingError, match="no pu diffusion"):
        check_spacing([], LEAST)


# ---------------------------------------------------------------------------
# attribution of the layout's diffusions
# ---------------------------------------------------------------------------

def test_a_diffusion_belongs_to_the_owner_it_overlaps():
    region = Box(10.0, 0.0, 12.0, 2.0)
    shapes = [Box(11.0, 0.5, 13.5, 1.5), Box(12.0, 0.0, 14.0, 2.0), Box(0.0, 0.0, 1.0, 1.0)]
    found = owned(shapes, [("b", "pd", "block b_n_pd", region)])
    assert [d.box for d in found] == [Box(11.0, 0.5, 13.5, 1.5)]
    assert (found[0].copy, found[0].function, found[0].place) == ("b", "pd", "block b_n_pd")


def test_an_owner_without_diffusion_fails():
    with pytest.raises(SpacingError, match="no diffusion found in block a_n_pd"):
        owned([Box(0.0, 0.0, 1.0, 1.0)], [("a", "pd", "block a_n_pd", Box(5.0, 5.0, 6.0, 6.0))])


# ---------------------------------------------------------------------------
# built cell
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cell():
    sizing = read_sizing(ROOT / "sizing" / "rhio_inout_16ma.toml")
    frame = read_frame()
    return build_inout(inout_spec("rhio_inout_16ma_spacing", sizing, frame,
                                  read_rules(ROOT / "rules" / "sg13g2_rules.csv"), kit_bands(),
                                  kit_ties(core_span(frame)[0])))


def _part(cell, prefix, function):
    return nearest([d for d in cell.diffusions if d.place.startswith(prefix)], function)


def test_built_cell_keeps_the_pair_spacing(cell):
    found = cell.pair_spacing
    assert set(found) == {"pu", "pd"}
    assert found["pu"].distance == pytest.approx(20.85, abs=1e-3)
    assert found["pd"].distance == pytest.approx(10.21, abs=1e-3)
    assert (found["pd"].a.place, found["pd"].b.place) == ("core gate core_a_pd6",
                                                          "core gate core_b_pd0")


@pytest.mark.parametrize("prefix, function, figure", [
    ("pre ", "pu", 20.85), ("pre ", "pd", 21.68),
    ("core ", "pu", 55.01), ("core ", "pd", 10.21),
])
def test_built_cell_figures_in_the_matrix_and_the_core(cell, prefix, function, figure):
    assert _part(cell, prefix, function).distance == pytest.approx(figure, abs=1e-3)


def test_built_cell_measures_every_device_and_gate_cell(cell):
    places = {d.place for d in cell.diffusions}
    assert "pre block a_n_lspu1" in places and "pre block b_p_pd" in places
    assert "core gate core_a_pu0" in places and "core gate core_b_pd6" in places
    assert not any("pdninv" in place or "sense" in place for place in places)


def test_build_stops_on_the_planted_core_groups(tmp_path):
    copy = tmp_path / "copy"
    for folder in ("padring", "rules", "sizing", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    patch = Path(ROOT / "tests" / "faults" / "core_pd_groups_close.patch")
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True)
    run = subprocess.run([sys.executable, "-m", "padring.build", "--out", str(copy / "build")],
                         cwd=copy, capture_output=True, text=True)
    assert run.returncode != 0
    assert "SpacingError: pd diffusions of copies A and B are 9.210 um apart" in run.stderr
    assert "core gate core_a_pd6 (32.305" in run.stderr
    assert "core gate core_b_pd0 (42.105" in run.stderr


def test_core_pd_figure_against_the_written_gds():
    """A second measurement of the core PD figure: the Activ-free span of the
    core row between the two PD groups, read from the built GDS alone."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / "rhio_inout_16ma.gds"))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0))).merged()
    scale = 1 / layout.dbu
    row = db.Box(int(30 * scale), int(150 * scale), int(46 * scale), int(165 * scale))
    inside = sorted((box.left / scale, box.right / scale)
                    for box in (polygon.bbox() for polygon in (activ & db.Region(row)).each()))
    spans = [start - end for (_, end), (start, _) in zip(inside, inside[1:])]
    assert max(spans) == pytest.approx(10.21, abs=1e-3)
