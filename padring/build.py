# ---------------------------------------------------------------------------
# build.py: table of cells and the library build
# ---------------------------------------------------------------------------

import argparse
import shutil
import sys
from pathlib import Path

from .cells.filler import build_filler, filler_spec
from .cells.inout import build_inout, inout_spec
from .cells.sizing import read_sizing
from .kit.frame import read_frame
from .kit.measured import kit_bands, kit_layout, kit_ties
from .kit.rules import read_rules
from .layout.padframe import core_span
from .views.diffusion import write_diffusion_map
from .views.export import write_cdl, write_gds
from .views.lef import DEFAULT_PINS, write_lef

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules" / "sg13g2_rules.csv"
SIZING = ROOT / "sizing"


def fillers(name, sizing, kit):
    return [filler_spec(width, kit.frame, kit.rules, kit.bands, kit.ties)
            for width in sizing["filler"]["widths"]]


def inouts(name, sizing, kit):
    return [inout_spec(name, sizing, kit.frame, kit.rules, kit.bands, kit.ties)]


# cells whose upset study reads the diffusion of each net from the GDS
STUDIED = ("rhio_inout_16ma",)

# every cell family: sizing file, LEF class, specifications and generator
CELLS = (
    ("rhio_filler.toml",      "PAD SPACER", fillers, build_filler),
    ("rhio_inout_16ma.toml",  "PAD INOUT",  inouts,  build_inout),
)


class Kit:
    """The kit's inputs, read once a build."""

    def __init__(self, rules_path=RULES, lef_path=None):
        self.frame = read_frame(lef_path)
        self.rules = read_rules(rules_path)
        layout = kit_layout()
        self.bands = kit_bands(layout)
        self.ties = kit_ties(core_span(self.frame)[0], layout)


def specs(kit, sizing_dir=SIZING):
    """(LEF class, generator, specification) of every cell of the table."""
    for file, lef_class, family, generator in CELLS:
        sizing = read_sizing(Path(sizing_dir) / file)
        for spec in family(Path(file).stem, sizing, kit):
            yield lef_class, generator, spec


def build(out, kit, sizing_dir=SIZING, only=None):
    built = []
    for lef_class, generator, spec in specs(kit, sizing_dir):
        if only and spec.name not in only:
            continue
        canvas = generator(spec)
        gds = write_gds(canvas, out / "gds" / f"{canvas.name}.gds", spec.width, kit.frame.height,
                        islands=getattr(canvas, "islands", ()))
        cdl = write_cdl(canvas, out / "cells" / f"{canvas.name}.cdl",
                        subcircuits=getattr(canvas, "subcircuits", ()))
        if canvas.name in STUDIED:
            write_diffusion_map(gds, cdl, canvas.name, out / "upset" / f"{canvas.name}.json")
        pins = {name: DEFAULT_PINS[name] for name in canvas.ports}
        write_lef(gds, canvas.name, pins, lef_class, out / "lef" / f"{canvas.name}.lef")
        built.append(canvas.name)
    missing = sorted(set(only or ()) - set(built))
    if missing:
        raise ValueError(f"no cell {', '.join(missing)} in the table of cells")
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m padring.build")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--views", action="store_true",
                        help="copy the CDL and LEF views over the committed ones")
    parser.add_argument("--rules", default=str(RULES), help="rule table")
    parser.add_argument("--sizing", default=str(SIZING), help="folder of sizing files")
    parser.add_argument("--lef", default=None, help="kit I/O LEF read for the frame")
    parser.add_argument("--cell", action="append", help="build only this cell (repeatable)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    names = build(out, Kit(args.rules, args.lef), args.sizing, args.cell)
    if args.views:
        for name in names:
            shutil.copy(out / "cells" / f"{name}.cdl", ROOT / "cells" / f"{name}.cdl")
            shutil.copy(out / "lef" / f"{name}.lef", ROOT / "lef" / f"{name}.lef")
    print(f"built {len(names)} cells: {' '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
