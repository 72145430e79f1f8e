# ---------------------------------------------------------------------------
# spec.py: rows of the locked specification
# ---------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "padring.limits.toml"


class SpecError(Exception):
    pass


def rows(path=None):
    """Every [[spec]] row of the limits file by name."""
    path = Path(path) if path is not None else LIMITS
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"cannot read {path}: {error}") from None
    entries = table.get("spec")
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{path} holds no [[spec]] rows")
    found = {}
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str):
            raise SpecError(f"{path}: a [[spec]] row has no name")
        if name in found:
            raise SpecError(f"{path}: row {name} appears twice")
        found[name] = entry
    return found


def bound(name, side, unit, corner=None, path=None):
    """The min or max of one row, in the row's unit, which must be the one given."""
    if side not in ("min", "max"):
        raise SpecError(f"no side {side!r}, only min or max")
    table = rows(path)
    if name not in table:
        raise SpecError(f"the specification has no row {name}")
    row = table[name]
    if row.get("unit") != unit:
        raise SpecError(f"row {name} is in {row.get('unit')!r}, not {unit!r}")
    if corner is not None and "corners" in row and corner not in row["corners"]:
        raise SpecError(f"row {name} does not hold at {corner}")
    value = row.get(side)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"row {name} has no finite {side}")
    return float(value)
