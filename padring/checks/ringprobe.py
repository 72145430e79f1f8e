# ---------------------------------------------------------------------------
# ringprobe.py: library cells between kit I/O cells, in the kit's deck
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from ..kit.layers import BOUNDARY
from .nets import NetError, shorts

ROOT = Path(__file__).resolve().parents[2]
TOP = "ring_probe"

# each filler between a kit supply cell and the kit's narrowest filler, and
# between two of those fillers, where the kit's core-side bands meet
FILLER_SEAMS = tuple(
    name
    for width in (1, 2, 5, 10)
    for name in ("sg13g2_IOPadIOVss", f"rhio_filler_{width}", "sg13g2_Filler200",
                 f"rhio_filler_{width}", "sg13g2_Filler200")
)

# every library cell sits between two kit cells of different kinds, and the
# last run abuts library cells to each other
SEQUENCE = (
    "sg13g2_Filler2000", "rhio_filler_1", "sg13g2_IOPadIn", "rhio_filler_2",
    "sg13g2_IOPadOut16mA", "rhio_filler_5", "sg13g2_IOPadIOVdd", "rhio_filler_10",
    "sg13g2_IOPadInOut16mA", "rhio_inout_16ma", "sg13g2_IOPadVss", "rhio_filler_10",
    "rhio_inout_16ma", "rhio_filler_1", "rhio_inout_16ma", "rhio_inout_16ma",
    "rhio_filler_2", "rhio_filler_5", "sg13g2_Filler200",
) + FILLER_SEAMS


class ProbeError(RuntimeError):
    pass


def kit_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ProbeError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def assemble(gds_dir, out, sequence=SEQUENCE):
    """Abut a sequence of cells at y 0 by each cell's boundary and write one GDS."""
    layout = db.Layout()
    layout.read(str(kit_dir() / "libs.ref" / "sg13g2_io" / "gds" / "sg13g2_io.gds"))
    for name in sorted({name for name in sequence if name.startswith("rhio_")}):
        path = Path(gds_dir) / f"{name}.gds"
        if not path.is_file():
            raise ProbeError(f"{path}: no such GDS")
        layout.read(str(path))
    top = layout.create_cell(TOP)
    x = 0
    for name in sequence:
        cell = layout.cell(name)
        if cell is None:
            raise ProbeError(f"no cell {name}")
        index = layout.find_layer(*BOUNDARY)
        boundary = db.Region(cell.shapes(index)).bbox() if index is not None else db.Box()
        if boundary.empty():
            raise ProbeError(f"{name} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(x - boundary.left, 0))))
        x += boundary.width()
    layout.write(str(out))
    return out


def violations(report):
    """Rule name and count of every category with items in a KLayout report database."""
    path = Path(report)
    if not path.is_file():
        raise ProbeError(f"{path}: no report")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise ProbeError(f"{path}: unreadable report ({error})") from None
    root = tree.getroot()
    if root.tag != "report-database" or root.find("items") is None:
        raise ProbeError(f"{path}: not a report database")
    counts = {}
    for item in root.find("items").iter("item"):
        category = item.findtext("category")
        if category is None:
            raise ProbeError(f"{path}: item without a category")
        name = category.strip().strip("'")
        counts[name] = counts.get(name, 0) + 1
    return counts


# rule folders the kit's runner reads tables from, in its order
TABLE_FOLDERS = ("feol", "beol", "forbidden", "geometry", "pin")

# a table whose KLayout run failed, in the runner's parallel and single modes
CRASH_MARKS = ("generated an exception", "Traceback (most recent call last)")


def deck_dir():
    return kit_dir() / "libs.tech" / "klayout" / "tech" / "drc"


def tables(folder):
    """Tables of a DRC deck folder, named from each rule file as the kit's runner names them."""
    names = []
    for group in TABLE_FOLDERS:
        for path in sorted((Path(folder) / "rule_decks" / group).glob("*.drc")):
            parts = path.stem.split("_")
            names.append("_".join(parts[2:]) if len(parts) >= 3 else path.stem)
    if not names:
        raise ProbeError(f"{folder}: no DRC tables")
    return list(dict.fromkeys(names))


def collect(folder, stem, top, runs):
    """Violations by rule from the report of every table, given each table's exit and log."""
    if not runs:
        raise ProbeError("no DRC table ran")
    counts = {}
    for name, (exit_code, log) in runs.items():
        for mark in CRASH_MARKS:
            if mark in log:
                raise ProbeError(f"DRC table {name} crashed ({mark!r} in its log)")
        found = violations(Path(folder) / f"{stem}_{top}_{name}.lyrdb")
        if exit_code != (1 if found else 0):
            raise ProbeError(f"DRC table {name} ended with exit {exit_code} "
                             f"and {sum(found.values())} violations")
        for rule, count in found.items():
            counts[rule] = counts.get(rule, 0) + count
    return counts


def deck(gds, top, run_dir, cores=4, folder=None):
    """Run the kit's DRC deck, or a copy of its folder, on one GDS and return violations by rule."""
    folder = Path(folder) if folder is not None else deck_dir()
    run_dir = Path(run_dir)
    out = (run_dir / "drc").resolve()
    out.mkdir(parents=True, exist_ok=True)
    stem = Path(gds).stem
    names = tables(folder)
    if cores < 1:
        raise ProbeError(f"cores must be at least 1, not {cores}")

    # The kit's rule values are passed by name, because the runner looks for
    # them beside its own folder and falls back to the deck's defaults, which
    # differ in a few rules, when it runs from a copy.
    values = (kit_dir() / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib"
              / "sg13g2_tech_mod.json")
    if not values.is_file():
        raise ProbeError(f"{values}: no such rule values")

    # stale reports would stand in for a table that writes none
    for name in names:
        (out / f"{stem}_{top}_{name}.lyrdb").unlink(missing_ok=True)

    # One runner per table keeps each table's report, because the runner
    # deletes the table reports once it merges more than one. Density needs
    # a filled chip, so it is left to the ring block.
    def check(name):
        command = [os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"), "run_drc.py",
                   f"--path={Path(gds).resolve()}", f"--topcell={top}", f"--run_dir={out}",
                   f"--table={name}", f"--drc_json={values}", "--mp=1",
                   "--no_density", "--disable_extra_rules"]
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        return result.returncode, result.stdout + result.stderr

    with ThreadPoolExecutor(max_workers=cores) as pool:
        runs = dict(zip(names, pool.map(check, names)))

    (run_dir / "drc.log").write_text("".join(
        f"--- table {name}, exit {exit_code}\n{log}" for name, (exit_code, log) in runs.items()))
    return collect(out, stem, top, runs)


def supply_shorts(gds, top=TOP):
    """Supply names that share a net across the abutted row (see nets.py)."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ProbeError(f"{gds}: cannot read GDS ({error})") from None
    cell = layout.cell(top)
    if cell is None:
        raise ProbeError(f"{gds}: no cell {top}")
    try:
        return shorts(layout, cell, depth=1, every=True)
    except NetError as error:
        raise ProbeError(str(error)) from None


def connect(gds_dir, run_dir, sequence=SEQUENCE):
    """Abut a sequence and return its supply shorts, without the deck."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    return supply_shorts(assemble(gds_dir, run_dir / f"{TOP}.gds", sequence))


def run(gds_dir, run_dir, cores=4, sequence=SEQUENCE):
    """Violations of the kit's deck by rule, and each supply short as one more item."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = assemble(gds_dir, run_dir / f"{TOP}.gds", sequence)
    counts = deck(gds, TOP, run_dir, cores)
    for names in supply_shorts(gds):
        counts[f"short {'+'.join(names)}"] = 1
    return counts


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    gds_dir = Path(args[0]) if args else ROOT / "build" / "gds"
    run_dir = Path(args[1]) if len(args) > 1 else ROOT / "build" / "ringprobe"
    try:
        counts = run(gds_dir, run_dir)
    except ProbeError as error:
        print(f"ringprobe: {error}", file=sys.stderr)
        return 2
    for name, count in sorted(counts.items()):
        print(f"{name}: {count}")
    print(f"ringprobe: {sum(counts.values())} violations in {len(SEQUENCE)} abutted cells")
    return 1 if counts else 0


if __name__ == "__main__":
    sys.exit(main())
