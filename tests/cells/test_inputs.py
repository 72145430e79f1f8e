# ---------------------------------------------------------------------------
# test_inputs.py: rule, sizing and frame changes reach the layout
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from padring.kit.frame import kit_lef
from padring.kit.layers import LAYERS

ROOT = Path(__file__).resolve().parents[2]
CELL = "rhio_inout_16ma"
FOLDERS = ("padring", "rules", "signoff", "sizing")

# one value of each input, changed in a copy
GATE_EXTENSION = ("Gat.c", "0.18", "0.30")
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
    name, old, new = GATE_EXTENSION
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


def changed_lef(target):
    old, new = IOVDD_RAIL
    text = kit_lef().read_text()
    start = text.index(f"MACRO {REFERENCE}\n")
    end = text.index(f"END {REFERENCE}", start)
    block = text[start:end]
    assert block.count(old) == 4, "the iovdd rail is not on Metal3 to TopMetal1 as expected"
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


def builds(project, work):
    """The cell built from the inputs as they are and with one value of each changed."""
    jobs = {
        "base":   (),
        "rule":   ("--rules", str(changed_rules(project, work / "rules.csv"))),
        "sizing": ("--sizing", str(changed_sizing(project, work / "sizing"))),
        "frame":  ("--lef", str(changed_lef(work / "io.lef"))),
    }
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(build, project, work / name, *options)
                   for name, options in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def _region(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS[layer]))).merged(), layout.dbu


def poly_area(path):
    region, dbu = _region(path, "GatPoly")
    return region.area() * dbu * dbu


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


def gate_stripes(project):
    """Length-weighted count of the gate stripes that reach a poly bus (um)."""
    driver = tomllib.loads((project / "sizing" / f"{CELL}.toml").read_text())["driver"]
    return (2 * driver["nmos_fingers"] * driver["nmos_l"]
            + 2 * driver["pmos_fingers"] * driver["pmos_rows"] * driver["pmos_l"])


# ---------------------------------------------------------------------------
# checks
# ---------------------------------------------------------------------------

def check_rule(project, built):
    """Every driver gate stripe runs Gat.c further to its bus."""
    _, old, new = GATE_EXTENSION
    grown = poly_area(built["rule"]) - poly_area(built["base"])
    expected = gate_stripes(project) * (float(new) - float(old))
    assert grown == pytest.approx(expected, abs=1e-3), \
        f"GatPoly grew by {grown:.4f} um2, {expected:.4f} um2 expected"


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


def test_rule_value_reaches_the_gate_buses(built):
    check_rule(ROOT, built)


def test_sizing_value_reaches_the_guard_rings(built):
    check_sizing(built)


def test_frame_value_reaches_the_pmos_driver(built):
    check_frame(built)


def test_planted_literal_stops_the_rule_reaching_the_layout(tmp_path):
    project = copy_project(tmp_path / "copy", "literal_gate_reach.patch")
    work = tmp_path / "work"
    work.mkdir()
    built = {"base": build(project, work / "base"),
             "rule": build(project, work / "rule",
                           "--rules", str(changed_rules(project, work / "rules.csv")))}
    with pytest.raises(AssertionError, match="GatPoly grew by 0.0000"):
        check_rule(project, built)


def test_missing_row_or_key_fails(tmp_path):
    project = copy_project(tmp_path / "copy")
    drop_row(project, "Gat.c")
    with pytest.raises(AssertionError, match="no single row Gat.c"):
        changed_rules(project, tmp_path / "rules.csv")
    sizing = project / "sizing" / f"{CELL}.toml"
    sizing.write_text(sizing.read_text().replace("ring_width    = 1.0", "ring_width    = 1.5"))
    with pytest.raises(AssertionError, match="no single ring_width"):
        changed_sizing(project, tmp_path / "sizing")


def test_build_without_the_row_fails(tmp_path):
    project = copy_project(tmp_path / "copy")
    drop_row(project, "Gat.c")
    with pytest.raises(AssertionError, match="no rule Gat.c"):
        build(project, tmp_path / "out")


def test_ring_of_unequal_sides_fails():
    outer, hole = db.DBox(0.0, 0.0, 10.0, 10.0), db.DBox(1.0, 1.0, 8.8, 9.0)
    with pytest.raises(AssertionError, match="unequal width"):
        ring_width((outer, hole))
    assert ring_width((outer, db.DBox(1.2, 1.2, 8.8, 8.8))) == 1.2
