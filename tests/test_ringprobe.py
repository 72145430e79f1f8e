# ---------------------------------------------------------------------------
# test_ringprobe.py: library cells abutted to kit I/O cells
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from padring import edges, ringprobe
from padring.nets import Nets

ROOT = Path(__file__).resolve().parent.parent

REPORT = """<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <categories/>
 <items>
{items}
 </items>
</report-database>
"""


def _report(path, categories):
    items = "\n".join(f"  <item><category>'{name}'</category><cell>x</cell></item>"
                      for name in categories)
    path.write_text(REPORT.format(items=items))
    return path


def test_counts_every_category_in_either_order(tmp_path):
    one = ringprobe.violations(_report(tmp_path / "a.lyrdb", ["M1.b", "NW.b1", "M1.b"]))
    other = ringprobe.violations(_report(tmp_path / "b.lyrdb", ["NW.b1", "M1.b", "M1.b"]))
    assert one == other == {"M1.b": 2, "NW.b1": 1}


def test_empty_report_has_no_violation(tmp_path):
    assert ringprobe.violations(_report(tmp_path / "a.lyrdb", [])) == {}


def test_missing_garbled_and_foreign_reports_fail(tmp_path):
    with pytest.raises(ringprobe.ProbeError):
        ringprobe.violations(tmp_path / "none.lyrdb")
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text("<report-database><items><item>")
    with pytest.raises(ringprobe.ProbeError):
        ringprobe.violations(garbled)
    foreign = tmp_path / "foreign.lyrdb"
    foreign.write_text("<netlist/>")
    with pytest.raises(ringprobe.ProbeError):
        ringprobe.violations(foreign)
    bare = tmp_path / "bare.lyrdb"
    bare.write_text(REPORT.format(items="  <item><cell>x</cell></item>"))
    with pytest.raises(ringprobe.ProbeError):
        ringprobe.violations(bare)


def test_missing_library_cell_fails(tmp_path):
    with pytest.raises(ringprobe.ProbeError):
        ringprobe.assemble(tmp_path, tmp_path / "probe.gds")


def test_the_deck_finds_metal1_just_too_close(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    metal1 = layout.layer(8, 0)
    top.shapes(metal1).insert(db.Box(0, 0, 2000, 1000))
    top.shapes(metal1).insert(db.Box(2170, 0, 4170, 1000))
    top.shapes(metal1).insert(db.Box(0, 3000, 2000, 4000))
    top.shapes(metal1).insert(db.Box(2180, 3000, 4180, 4000))
    gds = tmp_path / "probe.gds"
    layout.write(str(gds))
    counts = ringprobe.deck(gds, "probe", tmp_path / "run", cores=2)
    assert counts.get("M1.b") == 1


def test_built_cells_abut_kit_cells_cleanly(tmp_path):
    assert (ROOT / "build" / "gds" / "rhio_inout_16ma.gds").is_file(), "run make build first"
    assert ringprobe.run(ROOT / "build" / "gds", tmp_path) == {}


def _patched_build(tmp_path, patch):
    """Library cells of a copy of the generator with one planted fault."""
    copy = tmp_path / "copy"
    for folder in ("padring", "rules", "sizing"):
        shutil.copytree(ROOT / folder, copy / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / patch)], cwd=copy, check=True)
    subprocess.run([sys.executable, "-m", "padring.build", "--out", str(copy / "build")],
                   cwd=copy, check=True, capture_output=True)
    return copy / "build" / "gds"


def test_filler_seams_catch_the_planted_band_fault(tmp_path):
    gds = _patched_build(tmp_path, "filler_core_bands.patch")
    counts = ringprobe.run(gds, tmp_path / "run", sequence=ringprobe.FILLER_SEAMS)
    assert counts.get("NW.b1", 0) > 0, counts


def test_net_trace_catches_the_planted_supply_short(tmp_path):
    gds = _patched_build(tmp_path, "core_bands_on_vdd.patch")
    assert ("iovdd", "vdd") in ringprobe.connect(gds, tmp_path / "run",
                                                 sequence=ringprobe.FILLER_SEAMS)


def test_built_row_keeps_four_supply_nets(tmp_path):
    assert ringprobe.connect(ROOT / "build" / "gds", tmp_path) == []


def test_supply_trace_of_a_missing_or_garbled_row_fails(tmp_path):
    with pytest.raises(ringprobe.ProbeError):
        ringprobe.supply_shorts(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"garbled")
    with pytest.raises(ringprobe.ProbeError):
        ringprobe.supply_shorts(garbled)

    # a row whose supplies carry no label is no pass
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(ringprobe.TOP)
    top.shapes(layout.layer(30, 0)).insert(db.DBox(0, 66, 80, 91.5))
    bare = tmp_path / "bare.gds"
    layout.write(str(bare))
    with pytest.raises(ringprobe.ProbeError):
        ringprobe.supply_shorts(bare)


def test_narrow_fillers_between_library_pads_are_tied(tmp_path):
    """The core-side bands of a 2 and a 1 um filler between two library pads."""
    sequence = ("rhio_inout_16ma", "rhio_filler_2", "rhio_filler_1", "rhio_inout_16ma")
    gds = ringprobe.assemble(ROOT / "build" / "gds", tmp_path / "row.gds", sequence)
    layout = db.Layout()
    layout.read(str(gds))
    nets = Nets(layout, layout.cell(ringprobe.TOP))
    groups = nets.supplies(1)
    for band in (band for band in edges.kit_bands() if band.layer == "NWell"):
        for x in (81.0, 82.5):
            assert nets.well_supplies(groups, x, (band.y0 + band.y1) / 2) == {band.net}, (band, x)
