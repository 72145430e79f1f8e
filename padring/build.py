# ---------------------------------------------------------------------------
# build.py: generate every cell and its views
# ---------------------------------------------------------------------------

import argparse
import shutil
import sys
from pathlib import Path

from .edges import kit_bands
from .export import write_cdl, write_gds
from .filler import build_filler
from .frame import read_frame
from .inout import build_inout
from .lef import DEFAULT_PINS, write_lef
from .rules import read_rules
from .sizing import read_sizing

ROOT = Path(__file__).resolve().parent.parent

# LEF class of each kind
CLASSES = {"filler": "PAD SPACER", "inout": "PAD INOUT"}


def cells(frame, rules, bands):
    filler = read_sizing(ROOT / "sizing" / "rhio_filler.toml")
    for width in filler["filler"]["widths"]:
        yield "filler", width, build_filler(width, frame, rules, bands)
    inout = read_sizing(ROOT / "sizing" / "rhio_inout_16ma.toml")
    yield "inout", frame.pitch, build_inout("rhio_inout_16ma", frame, rules, inout, bands)


def build(out):
    frame = read_frame()
    rules = read_rules(ROOT / "rules" / "sg13g2_rules.csv")
    bands = kit_bands()
    built = []
    for kind, width, canvas in cells(frame, rules, bands):
        gds = write_gds(canvas, out / "gds" / f"{canvas.name}.gds", width, frame.height,
                        islands=getattr(canvas, "islands", ()))
        write_cdl(canvas, out / "cells" / f"{canvas.name}.cdl",
                  subcircuits=getattr(canvas, "subcircuits", ()))
        pins = {name: DEFAULT_PINS[name] for name in canvas.ports}
        write_lef(gds, canvas.name, pins, CLASSES[kind], out / "lef" / f"{canvas.name}.lef")
        built.append(canvas.name)
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m padring.build")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--views", action="store_true",
                        help="copy the CDL and LEF views over the committed ones")
    args = parser.parse_args(argv)
    out = Path(args.out)
    names = build(out)
    if args.views:
        for name in names:
            shutil.copy(out / "cells" / f"{name}.cdl", ROOT / "cells" / f"{name}.cdl")
            shutil.copy(out / "lef" / f"{name}.lef", ROOT / "lef" / f"{name}.lef")
    print(f"built {len(names)} cells: {' '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
