# ---------------------------------------------------------------------------
# rules.py: kit and hardening rule table
# ---------------------------------------------------------------------------

import csv
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

RULES_PATH = Path(__file__).resolve().parent.parent / "rules" / "sg13g2_rules.csv"
COLUMNS = ("name", "value", "unit", "section", "about")
UNITS = ("um", "um2", "count")
NAMED_SECTIONS = ("measured", "hardening")

_NAME = re.compile(r"[A-Za-z]+[0-9]*\.[A-Za-z0-9]+")
_SECTION = re.compile(r"[0-9]+(\.[0-9]+)*")

KIT_GDS = Path("ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds")
BOUNDARY = (189, 4)

# Wells and implants (GDS layer and datatype from the layer table, section 2
# of the kit's layout rules)
OVERHANG_LAYERS = {
    "NWell":        (31, 0),
    "nBuLay":       (32, 0),
    "nBuLay.block": (32, 21),
    "PWell":        (46, 0),
    "PWell.block":  (46, 21),
    "pSD":          (14, 0),
    "nSD":          (7, 0),
    "nSD.block":    (7, 21),
    "ThickGateOx":  (44, 0),
    "SalBlock":     (28, 0),
    "EXTBlock":     (111, 0),
}


class RuleError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    unit: str
    section: str
    about: str


# ---------------------------------------------------------------------------
# rule table
# ---------------------------------------------------------------------------

def _row(path, line, cells):
    name, value, unit, section, about = (cell.strip() for cell in cells)

    def fail(message):
        return RuleError(f"{path}:{line}: {message}")

    if not _NAME.fullmatch(name):
        raise fail(f"'{name}' is not a rule name")
    try:
        number = float(value)
    except ValueError:
        raise fail(f"{name}: value '{value}' is not a number") from None
    if not math.isfinite(number) or number < 0:
        raise fail(f"{name}: value '{value}' is not a finite, non-negative number")
    if unit not in UNITS:
        raise fail(f"{name}: unit '{unit}' is not one of {', '.join(UNITS)}")
    if not (_SECTION.fullmatch(section) or section in NAMED_SECTIONS):
        raise fail(f"{name}: section '{section}' is neither a section number "
                   f"nor one of {', '.join(NAMED_SECTIONS)}")
    if not about:
        raise fail(f"{name}: the about column is empty")
    return Rule(name, number, unit, section, about)


def read_rule_table(path=None):
    """Every row of the rule table by name, with its value, unit, section and about."""
    path = Path(path) if path is not None else RULES_PATH
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            rows = list(_rows(stream))
    except FileNotFoundError:
        raise RuleError(f"{path}: rule table not found") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise RuleError(f"{path}: cannot read rule table ({error})") from None

    if not rows:
        raise RuleError(f"{path}: rule table is empty")
    line, header = rows[0]
    header = tuple(cell.strip() for cell in header)
    if header != COLUMNS:
        missing = [column for column in COLUMNS if column not in header]
        extra = [column for column in header if column not in COLUMNS]
        raise RuleError(f"{path}:{line}: header must be {','.join(COLUMNS)} "
                        f"(missing: {', '.join(missing) or 'none'}, "
                        f"unexpected: {', '.join(extra) or 'none'})")
    if len(rows) == 1:
        raise RuleError(f"{path}: rule table has a header and no rules")

    table = {}
    for line, cells in rows[1:]:
        if len(cells) != len(COLUMNS):
            raise RuleError(f"{path}:{line}: {len(cells)} columns, expected {len(COLUMNS)}")
        rule = _row(path, line, cells)
        if rule.name in table:
            raise RuleError(f"{path}:{line}: {rule.name} appears twice")
        table[rule.name] = rule
    return table


def _rows(stream):
    reader = csv.reader(stream, strict=True)
    for cells in reader:
        if len(cells) > 1 or (cells and cells[0].strip()):
            yield reader.line_num, cells


def read_rules(path=None):
    return {name: rule.value for name, rule in read_rule_table(path).items()}


# ---------------------------------------------------------------------------
# kit overhang
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Overhang:
    value: float
    cell: str
    layer: str


def kit_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit I/O GDS cannot be found")
    return Path(root) / KIT_GDS


def measure_overhang(source=None):
    """Greatest extension of a well or implant beyond the boundary of any cell.

    source is a GDS path or a klayout.db.Layout, the kit I/O GDS by default.
    Only cells that carry a boundary shape of their own are measured.
    """
    import klayout.db as kdb

    if isinstance(source, kdb.Layout):
        layout, name = source, "layout"
    else:
        path = Path(source) if source is not None else kit_gds()
        name = str(path)
        if not path.is_file():
            raise RuleError(f"{path}: GDS file not found")
        layout = kdb.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path}: cannot read GDS ({error})") from None

    boundary = layout.find_layer(*BOUNDARY)
    layers = {label: layout.find_layer(*number) for label, number in OVERHANG_LAYERS.items()}
    best = None
    measured = 0
    for cell in sorted(layout.each_cell(), key=lambda cell: cell.name):
        if boundary is None or cell.shapes(boundary).is_empty():
            continue
        measured += 1
        frame = kdb.Region(cell.shapes(boundary)).bbox()
        for label, index in layers.items():
            if index is None:
                continue
            region = kdb.Region(cell.begin_shapes_rec(index))
            if region.is_empty():
                continue
            box = region.bbox()
            excess = max(frame.left - box.left, box.right - frame.right,
                         frame.bottom - box.bottom, box.top - frame.top)
            if best is None or excess > best[0]:
                best = (excess, cell.name, label)
    if not measured:
        raise RuleError(f"{name}: no cell carries a boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    if best is None or best[0] <= 0:
        return Overhang(0.0, "", "")
    return Overhang(round(best[0] * layout.dbu, 6), best[1], best[2])
