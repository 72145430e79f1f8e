# ---------------------------------------------------------------------------
# rules.py: kit and hardening rule table
# ---------------------------------------------------------------------------

import csv
import math
import re
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType

RULES_PATH = Path(__file__).resolve().parents[2] / "rules" / "sg13g2_rules.csv"
COLUMNS = ("name", "value", "unit", "section", "about")
UNITS = ("um", "um2", "count")
NAMED_SECTIONS = ("measured", "hardening")

_NAME = re.compile(r"[A-Za-z]+[0-9]*\.[A-Za-z0-9]+")
_SECTION = re.compile(r"[0-9]+(\.[0-9]+)*")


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


class Rules(Mapping):
    """Rule values by name; a name the table lacks is an error, never a default."""

    def __init__(self, values, source="rule table"):
        self._values = MappingProxyType(dict(values))
        self.source = source

    def __getitem__(self, name):
        try:
            return self._values[name]
        except KeyError:
            raise RuleError(f"{self.source}: no rule {name}") from None

    def __iter__(self):
        return iter(self._values)

    def __len__(self):
        return len(self._values)


def read_rules(path=None):
    path = Path(path) if path is not None else RULES_PATH
    return Rules({name: rule.value for name, rule in read_rule_table(path).items()}, str(path))
