# ---------------------------------------------------------------------------
# test_inputs.py: rule, sizing and frame changes reach the layout
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from padring.kit.frame import kit_lef
from padring.kit.layers import LAYERS

ROOT = Path(__file__).resolve().parents[2]
CELL = "rhio_inout_16ma"
FOLDERS = ("padring", "rules", "signoff", "sizing")

# One value of each input, changed in a copy. The rule is one that only the
# generator draws: rules that PDKMaster also applies to the devices it places
# (Gat.c, the contact rules) come from its technology there, and the rule
# table is held equal to it in tests/kit/test_rules.py.
WELL_ENCLOSURE = ("NW.c", "0.31", "0.40")
RING_WIDTH = ("ring_width", "1.0", "1.2")
IOVDD_RAIL = ("RECT 0.000 66.000 80.000 91.500", "RECT 0.000 66.500 80.000 91.500")
REFERENCE = "sg13g2_IOPadInOut16mA"


# ---------------------------------------------------------------------------
# copies of the inputs
# ---------------------------------------------------------------------------

def copy_project(target, patch=None):
    for folder in FOLDERS:
        shutil.copytree(ROOT / folder, target / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / patch)], cwd=target,
                       check=True)
    return target


def changed_rules(project, target):
    name, old, new = WELL_ENCLOSURE
    lines = (project / "rules" / "sg13g2_rules.csv").read_text().splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if line.startswith(f"{name},{old},")]
    assert len(found) == 1, f"no single row {name} at {old} in the rule table"
    lines[found[0]] = lines[found[0]].replace(f"{name},{old},", f"{name},{new},", 1)
    target.write_text("".join(lines))
    return target


def drop_row(project, name):
    table = project / "rules" / "sg13g2_rules.csv"
    table.write_text("".join(line for line in table.read_text().splitlines(keepends=True)
                             if not line.startswith(f"{name},")))


def changed_sizing(project, target):
    key, old, new = RING_WIDTH
    shutil.copytree(project / "sizing", target)
    path = target / f"{CELL}.toml"
    lines = path.read_text().splitlines(keepends=True)
    found = [index for index, line in enumerate(lines)
             if line.split("=")[0].strip() == key and line.split("=")[1].strip() == old]
    assert len(found) == 1, f"no single {key} = {old} in the sizing file"
    lines[found[0]] = lines[found[0]].replace(old, new, 1)
    path.write_text("".join(lines))
    return target


def changed_lef(target, rail=IOVDD_RAIL):
    old, new = rail
    text = kit_lef().read_text()
    start = text.index(f"MACRO {REFERENCE}\n")
    end = text.index(f"END {REFERENCE}", start)
    block = text[start:end]
    assert block.count(old) == 4, f"{old} is not on Metal3 to TopMetal1 as expected"
    target.write_text(text[:start] + block.replace(old, new) + text[end:])
    return target


# ---------------------------------------------------------------------------
# builds and measures
# ---------------------------------------------------------------------------

def build(project, out, *options):
    run = subprocess.run([sys.executable, "-m", "padring.build", "--out", str(out),
                          "--cell", CELL, *options],
                         cwd=project, capture_output=True, text=True,
                         env={**os.environ, "PYTHONPATH": str(project)})
    assert run.returncode == 0, run.stdout + run.stderr
    return out / "gds" / f"{CELL}.gds"


def build_or_error(project, out, *options):
    """The built GDS, or the AssertionError of a build that stopped."""
    try:
        return build(project, out, *options)
    except AssertionError as error:
        return error


def builds(project, work):
    """The cell built from the inputs as they are and with one value of each changed.

    A build that stops is kept as its error, so that one changed input does
    not take the other cases down with it.
    """
    jobs = {
        "base":   (),
        "rule":   ("--rules", str(changed_rules(project, work / "rules.csv"))),
        "sizing": ("--sizing", str(changed_sizing(project, work / "sizing"))),
        "frame":  ("--lef", str(changed_lef(work / "io.lef"))),
    }
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(build_or_error, project, work / name, *options)
                   for name, options in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def built_case(built, name):
    """The GDS of one case; a build that stopped fails the case with its message."""
    for case in ("base", name):
        if isinstance(built[case], AssertionError):
            raise built[case]
    return built


def _region(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS[layer]))).merged(), layout.dbu


def rings(path):
    """Every closed Activ ring, lowest first: (outer box, hole box) in um."""
    region, dbu = _region(path, "Activ")
    found = []
    for polygon in region.each():
        if polygon.holes() != 1:
            continue
        outer = polygon.bbox()
        hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
        found.append((outer.to_dtype(dbu), hole.to_dtype(dbu)))
    return sorted(found, key=lambda ring: (ring[0].bottom, ring[0].left))


def ring_width(ring):
    outer, hole = ring
    sides = {round(hole.left - outer.left, 3), round(outer.right - hole.right, 3),
             round(hole.bottom - outer.bottom, 3), round(outer.top - hole.top, 3)}
    assert len(sides) == 1, f"ring sides of unequal width {sorted(sides)}"
    return sides.pop()


def well_reach(path, ring):
    """NWell past the outer edge of a ring on each side (um), from the smallest
    NWell shape that holds the ring."""
    region, dbu = _region(path, "NWell")
    outer = ring[0]
    holding = [box for box in (polygon.bbox().to_dtype(dbu) for polygon in region.each())
               if (box & outer) == outer]
    assert holding, "no NWell holds the ring"
    well = min(holding, key=lambda box: box.area())
    sides = {round(outer.left - well.left, 3), round(well.right - outer.right, 3),
             round(outer.bottom - well.bottom, 3), round(well.top - outer.top, 3)}
    assert len(sides) == 1, f"NWell past the ring by unequal amounts {sorted(sides)}"
    return sides.pop()


# ---------------------------------------------------------------------------
# checks
# ---------------------------------------------------------------------------

def check_rule(built):
    """The NWell of both ntap guard rings reaches NW.c past them."""
    _, old, new = WELL_ENCLOSURE
    base, changed = rings(built["base"]), rings(built["rule"])
    assert len(base) == len(changed) == 4, (len(base), len(changed))

    # NMOS outer ring and PMOS inner ring, the two ntap rings
    for index in (0, 3):
        found = (well_reach(built["base"], base[index]), well_reach(built["rule"], changed[index]))
        assert found == (float(old), float(new)), \
            f"ring {index}: NWell past it by {found[0]} and {found[1]} um, {old} and {new} expected"


def check_sizing(built):
    """All four guard rings take the new width and keep their spacing."""
    _, old, new = RING_WIDTH
    base, changed = rings(built["base"]), rings(built["sizing"])
    assert len(base) == len(changed) == 4, (len(base), len(changed))
    assert [ring_width(ring) for ring in base] == [float(old)] * 4
    assert [ring_width(ring) for ring in changed] == [float(new)] * 4
    for found in (base, changed):
        for outer, inner in ((found[0], found[1]), (found[2], found[3])):
            assert round(inner[0].left - outer[1].left, 3) == 1.0


def check_frame(built):
    """The PMOS driver's rings sit on the moved iovdd rail; the NMOS rings stay."""
    old = float(IOVDD_RAIL[0].split()[2])
    new = float(IOVDD_RAIL[1].split()[2])
    base, changed = rings(built["base"]), rings(built["frame"])
    assert len(base) == len(changed) == 4, (len(base), len(changed))
    assert round(base[2][0].bottom, 3) == old
    assert round(changed[2][0].bottom, 3) == new
    for low, high in zip(base[:2], changed[:2]):
        assert low[0] == high[0]
    for low, high in zip(base[2:], changed[2:]):
        assert round(high[0].bottom - low[0].bottom, 3) == round(new - old, 3)


# ---------------------------------------------------------------------------
# tests
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return builds(ROOT, tmp_path_factory.mktemp("inputs"))


def test_rule_value_reaches_the_guard_ring_wells(built):
    check_rule(built_case(built, "rule"))


# Listed miss: with 1.2 um rings the PMOS driver widens by 0.8 um and its
# iovdd strap at the right of the gate lines runs into the rx_st corridor,
# which the receiver draws at a fixed x (75.6 um).  The diffusion trace of
# the build finds rx_st joined to iovdd and stops the build.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="1.2 um rings bring the PMOS driver's iovdd strap onto rx_st")
def test_sizing_value_reaches_the_guard_rings(built):
    check_sizing(built_case(built, "sizing"))


def test_frame_value_reaches_the_pmos_driver(built):
    check_frame(built_case(built, "frame"))


def test_planted_literal_stops_the_rule_reaching_the_layout(tmp_path):
    project = copy_project(tmp_path / "copy", "literal_ring_well.patch")
    work = tmp_path / "work"
    work.mkdir()
    built = {"base": build(project, work / "base"),
             "rule": build(project, work / "rule",
                           "--rules", str(changed_rules(project, work / "rules.csv")))}
    with pytest.raises(AssertionError, match="by 0.31 and 0.31 um, 0.31 and 0.40 expected"):
        check_rule(built)


# rail moves that bring the power-down band and the pre-driver matrix together
CROWDING = {
    "iovss": ("RECT 0.000 126.000 80.000 134.000", "RECT 0.000 124.500 80.000 134.000"),
    "iovdd": ("RECT 0.000 93.500 80.000 119.000", "RECT 0.000 95.000 80.000 119.000"),
}


@pytest.mark.parametrize("net", sorted(CROWDING))
def test_rail_move_that_crowds_the_power_down_band_stops_the_build(net, tmp_path):
    lef = changed_lef(tmp_path / "io.lef", CROWDING[net])
    with pytest.raises(AssertionError, match=r"power-down NWell -0.100 um .* under NW.f1 0.62"):
        build(ROOT, tmp_path / "out", "--lef", str(lef))


@pytest.mark.parametrize("fingers, message", [
    (4, "StubOrderError: no order of the pre channel's stubs"),
    (7, "ValueError: copies A and B overlap"),
])
def test_other_finger_counts_stop_the_build(fingers, message, tmp_path):
    sizing = shutil.copytree(ROOT / "sizing", tmp_path / "sizing")
    path = sizing / f"{CELL}.toml"
    text = path.read_text()
    for key in ("nmos_fingers", "pmos_fingers"):
        assert f"{key}  = 8" in text
        text = text.replace(f"{key}  = 8", f"{key}  = {fingers}")
    path.write_text(text)
    with pytest.raises(AssertionError, match=message):
        build(ROOT, tmp_path / "out", "--sizing", str(sizing))


def test_missing_row_or_key_fails(tmp_path):
    project = copy_project(tmp_path / "copy")
    drop_row(project, "NW.c")
    with pytest.raises(AssertionError, match="no single row NW.c"):
        changed_rules(project, tmp_path / "rules.csv")
    sizing = project / "sizing" / f"{CELL}.toml"
    sizing.write_text(sizing.read_text().replace("ring_width    = 1.0", "ring_width    = 1.5"))
    with pytest.raises(AssertionError, match="no single ring_width"):
        changed_sizing(project, tmp_path / "sizing")


def test_build_without_the_row_fails(tmp_path):
    project = copy_project(tmp_path / "copy")
    drop_row(project, "NW.c")
    with pytest.raises(AssertionError, match="no rule NW.c"):
        build(project, tmp_path / "out")


def test_rule_check_of_a_wrong_reach_fails(built):
    # the base build offered as the changed one, in both orders
    with pytest.raises(AssertionError, match="0.31 and 0.31 um"):
        check_rule({"base": built["base"], "rule": built["base"]})
    with pytest.raises(AssertionError, match="0.4 and 0.31 um"):
        check_rule({"base": built["rule"], "rule": built["base"]})


def test_ring_of_unequal_sides_fails():
    outer, hole = db.DBox(0.0, 0.0, 10.0, 10.0), db.DBox(1.0, 1.0, 8.8, 9.0)
    with pytest.raises(AssertionError, match="unequal width"):
        ring_width((outer, hole))
    assert ring_width((outer, db.DBox(1.2, 1.2, 8.8, 8.8))) == 1.2
