# ---------------------------------------------------------------------------
# test_ringprobe.py: library cells abutted to kit I/O cells
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from padring import ringprobe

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


def test_filler_seams_catch_the_planted_band_fault(tmp_path):
    """The fillers of a copy built with tests/faults/filler_core_bands.patch."""
    copy = tmp_path / "copy"
    for folder in ("padring", "rules", "sizing"):
        shutil.copytree(ROOT / folder, copy / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "filler_core_bands.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True)
    subprocess.run([sys.executable, "-m", "padring.build", "--out", str(copy / "build")],
                   cwd=copy, check=True, capture_output=True)
    counts = ringprobe.run(copy / "build" / "gds", tmp_path / "run",
                           sequence=ringprobe.FILLER_SEAMS)
    assert counts.get("NW.b1", 0) > 0, counts
