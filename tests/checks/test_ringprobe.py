# ---------------------------------------------------------------------------
# test_ringprobe.py: library cells abutted to kit I/O cells
# ---------------------------------------------------------------------------

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from padring.checks import ringprobe
from padring.checks.nets import Nets
from padring.kit import measured

ROOT = Path(__file__).resolve().parents[2]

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


def _touch(path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("")


def test_tables_are_named_from_the_five_rule_folders(tmp_path):
    for name in ("feol/5_1_nwell.drc", "beol/5_16_metal1.drc", "beol/5_17_metaln.drc",
                 "forbidden/forbidden.drc", "geometry/3_1_offgrid.drc", "pin/7_4_pin.drc",
                 "other/9_9_extra.drc", "antenna.drc", "beol/notes.txt"):
        _touch(tmp_path / "rule_decks" / name)
    assert ringprobe.tables(tmp_path) == ["nwell", "metal1", "metaln", "forbidden",
                                          "offgrid", "pin"]


def test_a_deck_without_tables_fails(tmp_path):
    _touch(tmp_path / "rule_decks" / "antenna.drc")
    with pytest.raises(ringprobe.ProbeError):
        ringprobe.tables(tmp_path)
    with pytest.raises(ringprobe.ProbeError):
        ringprobe.deck(tmp_path / "probe.gds", "probe", tmp_path / "run", folder=tmp_path)


def test_tables_match_the_kit_runner():
    folder = ringprobe.deck_dir()
    spec = importlib.util.spec_from_file_location("run_drc", folder / "run_drc.py")
    runner = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(runner)

    # the switches the probe leaves at the runner's defaults
    switches = {key: "false" for key in ("no_feol", "no_beol", "no_forbidden", "no_offgrid",
                                         "no_angle", "no_pin")}
    ours = ringprobe.tables(folder)
    assert "metal1" in ours
    assert len(ours) == len(set(ours))
    assert set(ours) == set(runner.get_list_of_tables(str(folder), switches))


def _runs(folder, tables):
    """Reports of synthetic tables and the exit and log of each run."""
    runs = {}
    for name, (exit_code, categories, log) in tables.items():
        if categories is not None:
            _report(folder / f"probe_top_{name}.lyrdb", categories)
        runs[name] = (exit_code, log)
    return runs


def test_reports_of_every_table_are_summed_in_either_order(tmp_path):
    tables = {"metal1": (1, ["M1.b", "M1.a"], "Passed"),
              "metaln": (1, ["M2.b"], ""),
              "nwell": (0, [], "")}
    runs = _runs(tmp_path, tables)
    forward = ringprobe.collect(tmp_path, "probe", "top", runs)
    backward = ringprobe.collect(tmp_path, "probe", "top", dict(reversed(list(runs.items()))))
    assert forward == backward == {"M1.a": 1, "M1.b": 1, "M2.b": 1}


def test_reports_of_other_runs_are_not_read(tmp_path):
    runs = _runs(tmp_path, {"metal1": (0, [], "")})
    _report(tmp_path / "probe_top_full.lyrdb", ["M1.b"])
    _report(tmp_path / "probe_top_metaln.lyrdb", ["M2.b"])
    assert ringprobe.collect(tmp_path, "probe", "top", runs) == {}


def test_a_table_that_raised_fails_despite_its_report(tmp_path):
    crashed = "22-Dec | ERROR   | metal1 generated an exception: Command 'klayout' returned 1"
    runs = _runs(tmp_path, {"metal1": (0, [], crashed), "metaln": (0, [], "")})
    with pytest.raises(ringprobe.ProbeError, match="metal1"):
        ringprobe.collect(tmp_path, "probe", "top", runs)

    trace = "Traceback (most recent call last):\n  File \"run_drc.py\", line 580"
    runs = _runs(tmp_path, {"metal1": (1, ["M1.b"], trace)})
    with pytest.raises(ringprobe.ProbeError, match="metal1"):
        ringprobe.collect(tmp_path, "probe", "top", runs)


def test_a_table_without_its_report_fails(tmp_path):
    runs = _runs(tmp_path, {"metal1": (0, [], ""), "metaln": (0, None, "")})
    _report(tmp_path / "probe_top_full.lyrdb", [])
    with pytest.raises(ringprobe.ProbeError, match="probe_top_metaln"):
        ringprobe.collect(tmp_path, "probe", "top", runs)


def test_an_exit_that_disagrees_with_the_report_fails(tmp_path):
    for exit_code, categories in ((0, ["M1.b"]), (1, []), (2, []), (2, ["M1.b"])):
        runs = _runs(tmp_path, {"metal1": (exit_code, categories, "")})
        with pytest.raises(ringprobe.ProbeError, match="exit"):
            ringprobe.collect(tmp_path, "probe", "top", runs)


def test_no_table_run_fails(tmp_path):
    with pytest.raises(ringprobe.ProbeError):
        ringprobe.collect(tmp_path, "probe", "top", {})


def test_no_core_fails(tmp_path):
    with pytest.raises(ringprobe.ProbeError, match="cores"):
        ringprobe.deck(tmp_path / "probe.gds", "probe", tmp_path / "run", cores=0)


def _metal1_pairs(path):
    """One Metal1 pair 10 nm under the kit's M1.b space (0.18 um) and one just at it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    metal1 = layout.layer(8, 0)
    top.shapes(metal1).insert(db.Box(0, 0, 2000, 1000))
    top.shapes(metal1).insert(db.Box(2170, 0, 4170, 1000))
    top.shapes(metal1).insert(db.Box(0, 3000, 2000, 4000))
    top.shapes(metal1).insert(db.Box(2180, 3000, 4180, 4000))
    layout.write(str(path))
    return path


def test_the_deck_finds_metal1_just_too_close(tmp_path):
    counts = ringprobe.deck(_metal1_pairs(tmp_path / "probe.gds"), "probe", tmp_path / "run",
                            cores=2)
    assert counts.get("M1.b") == 1


def test_a_crashed_metal1_table_fails_the_deck(tmp_path):
    folder = tmp_path / "drc"
    shutil.copytree(ringprobe.deck_dir(), folder)
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "drc_table_crash.patch")],
                   cwd=folder, check=True)
    gds = _metal1_pairs(tmp_path / "probe.gds")
    with pytest.raises(ringprobe.ProbeError, match="metal1"):
        ringprobe.deck(gds, "probe", tmp_path / "run", cores=2, folder=folder)


def test_built_cells_abut_kit_cells_cleanly(tmp_path):
    assert (ROOT / "build" / "gds" / "rhio_inout_16ma.gds").is_file(), "run make build first"
    assert ringprobe.run(ROOT / "build" / "gds", tmp_path) == {}


def _patched_build(tmp_path, patch):
    """Library cells of a copy of the generator with one planted fault."""
    copy = tmp_path / "copy"
    for folder in ("padring", "rules", "signoff", "sizing"):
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
    for band in (band for band in measured.kit_bands() if band.layer == "NWell"):
        for x in (81.0, 82.5):
            assert nets.well_supplies(groups, x, (band.y0 + band.y1) / 2) == {band.net}, (band, x)
