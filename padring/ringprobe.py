# ---------------------------------------------------------------------------
# ringprobe.py: library cells between kit I/O cells, in the kit's deck
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

from .nets import NetError, shorts

ROOT = Path(__file__).resolve().parent.parent
BOUNDARY = (189, 4)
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


def deck(gds, top, run_dir, cores=4):
    """Run the kit's DRC deck on one GDS and return its violations by rule."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    folder = kit_dir() / "libs.tech" / "klayout" / "tech" / "drc"

    # density needs a filled chip, so it is left to the ring block
    command = [os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"), "run_drc.py",
               f"--path={Path(gds).resolve()}", f"--topcell={top}",
               f"--run_dir={(run_dir / 'drc').resolve()}",
               f"--mp={cores}", "--no_density", "--disable_extra_rules"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (run_dir / "drc.log").write_text(result.stdout + result.stderr)
    reports = sorted((run_dir / "drc").glob("*.lyrdb"))
    if not reports:
        raise ProbeError(f"the kit's deck wrote no report (exit {result.returncode})")
    counts = {}
    for report in reports:
        for name, count in violations(report).items():
            counts[name] = counts.get(name, 0) + count
    if result.returncode not in (0, 1) or (result.returncode == 1 and not counts):
        raise ProbeError(f"the kit's deck ended with exit {result.returncode}")
    return counts


def supply_shorts(gds, top=TOP):
    """Supply names that share a net across the abutted row (see padring/nets.py)."""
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
