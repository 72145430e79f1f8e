# ---------------------------------------------------------------------------
# sizing.py: per-cell sizing file and its schema
# ---------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Limits:
    minimum: float | None = None
    maximum: float | None = None
    above: float | None = None

    def admits(self, value):
        return ((self.minimum is None or value >= self.minimum)
                and (self.maximum is None or value <= self.maximum)
                and (self.above is None or value > self.above))

    def describe(self):
        parts = []
        if self.above is not None:
            parts.append(f"above {self.above:g}")
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return " and ".join(parts) or "any value"


POSITIVE = Limits(above=0)
INT_LIST = "list of int"

COUNT_SUFFIXES = ("_fingers", "_rows", "_count", "_stages")
SIZE_SUFFIXES = ("_w", "_l", "_width", "_space")


# ---------------------------------------------------------------------------
# schema
# ---------------------------------------------------------------------------

# kind -> section -> key -> (type, limits); lengths in um
SCHEMA = {
    "filler": {
        "filler": {
            "widths":        (INT_LIST, POSITIVE),
        },
    },
    "inout": {
        "driver": {
            "nmos_fingers":  (int, POSITIVE),
            "pmos_fingers":  (int, POSITIVE),
            "nmos_finger_w": (float, POSITIVE),
            "pmos_finger_w": (float, POSITIVE),
            "nmos_l":        (float, POSITIVE),
            "pmos_l":        (float, POSITIVE),
            "pmos_rows":     (int, POSITIVE),
        },
        "guard": {
            "ring_width":    (float, POSITIVE),
            "ring_space":    (float, POSITIVE),
        },
        "predriver": {
            "ls_nmos_w":       (float, POSITIVE),
            "ls_nmos_fingers": (int, POSITIVE),
            "ls_pmos_w":       (float, POSITIVE),
            "gate_nmos_w":     (float, POSITIVE),
            "gate_pmos_w":     (float, POSITIVE),
            "gate_l":          (float, POSITIVE),
            "pu1_nmos_w":      (float, POSITIVE),
            "pu1_pmos_w":      (float, POSITIVE),
            "pu_nmos_w":       (float, POSITIVE),
            "pu_nmos_fingers": (int, POSITIVE),
            "pu_pmos_w":       (float, POSITIVE),
            "pu_pmos_fingers": (int, POSITIVE),
            "pd1_nmos_w":      (float, POSITIVE),
            "pd1_pmos_w":      (float, POSITIVE),
            "pd_nmos_w":       (float, POSITIVE),
            "pd_pmos_w":       (float, POSITIVE),
            "sense_w":         (float, POSITIVE),
            "sense_l":         (float, POSITIVE),
            "pull_w":          (float, POSITIVE),
            "pull_l":          (float, POSITIVE),
            "cap_w":           (float, POSITIVE),
            "cap_l":           (float, POSITIVE),
        },
        "receiver": {
            "rppd_w":        (float, POSITIVE),
            "rppd_l":        (float, POSITIVE),
            "clamp_nmos_w":  (float, POSITIVE),
            "clamp_nmos_fingers": (int, POSITIVE),
            "dp_w":          (float, POSITIVE),
            "dp_l":          (float, POSITIVE),
            "st_nmos_w":     (float, POSITIVE),
            "st_pmos_w":     (float, POSITIVE),
            "st_fb_nmos_w":  (float, POSITIVE),
            "st_fb_pmos_w":  (float, POSITIVE),
            "st_l":          (float, POSITIVE),
            "down_nmos_w":   (float, POSITIVE),
            "down_pmos_w":   (float, POSITIVE),
        },
    },
}

# Sections whose keys may be left out until the generator draws them. Every
# key of every other section is required.
PLACEHOLDER_SECTIONS = {}


def check_schema(schema):
    """Hold every count key to a positive int and every size key to a positive float."""
    for kind, sections in schema.items():
        for section, keys in sections.items():
            for key, (kind_of, limits) in keys.items():
                where = f"schema {kind} [{section}] {key}"
                if key.endswith(COUNT_SUFFIXES) and (kind_of is not int or not _positive(limits)):
                    raise SizingError(f"{where}: a count must be a positive int")
                if key.endswith(SIZE_SUFFIXES) and (kind_of is not float or not _positive(limits)):
                    raise SizingError(f"{where}: a width or length must be a positive float")
                if kind_of not in (int, float, INT_LIST):
                    raise SizingError(f"{where}: unknown type {kind_of!r}")


def _positive(limits):
    return not limits.admits(0) and limits.admits(1e-9)


# ---------------------------------------------------------------------------
# values
# ---------------------------------------------------------------------------

def _kind_name(kind_of):
    return {int: "an integer", float: "a number", INT_LIST: "a list of integers"}[kind_of]


def _value(where, kind_of, limits, value):
    def fail(reason):
        return SizingError(f"{where} must be {_kind_name(kind_of)} {limits.describe()}, "
                           f"found {value!r} ({reason})")

    if kind_of is INT_LIST:
        if not isinstance(value, list) or not value:
            raise fail("not a non-empty list")
        items = [_value(f"{where}[{index}]", int, limits, item) for index, item in enumerate(value)]
        if len(set(items)) != len(items):
            raise fail("a width appears twice")
        return items

    # TOML booleans are ints to Python, and a float never stands for a count.
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise fail(f"{type(value).__name__} given")
    if kind_of is int and not isinstance(value, int):
        raise fail("not a whole number")
    if not math.isfinite(value):
        raise fail("not finite")
    if not limits.admits(value):
        raise fail("out of range")
    return kind_of(value)


def validate_sizing(data, source="sizing"):
    """Checked copy of parsed sizing data, with every size as a float."""
    if "kind" not in data:
        raise SizingError(f"{source}: no top-level kind (one of {', '.join(SCHEMA)})")
    kind = data["kind"]
    if kind not in SCHEMA:
        raise SizingError(f"{source}: unknown kind {kind!r} (one of {', '.join(SCHEMA)})")
    schema = SCHEMA[kind]
    placeholders = PLACEHOLDER_SECTIONS.get(kind, ())

    result = {"kind": kind}
    for section, entries in data.items():
        if section == "kind":
            continue
        if section not in schema:
            raise SizingError(f"{source}: unknown section [{section}] for kind {kind} "
                              f"(one of {', '.join(schema)})")
        if not isinstance(entries, dict):
            raise SizingError(f"{source}: {section} must be a section, found {entries!r}")
        checked = {}
        for key, value in entries.items():
            if key not in schema[section]:
                raise SizingError(f"{source}: unknown key {key} in [{section}]")
            kind_of, limits = schema[section][key]
            checked[key] = _value(f"{source}: [{section}] {key}", kind_of, limits, value)
        result[section] = checked

    for section, keys in schema.items():
        if section in placeholders:
            continue
        if section not in result:
            raise SizingError(f"{source}: section [{section}] is missing")
        missing = [key for key in keys if key not in result[section]]
        if missing:
            raise SizingError(f"{source}: [{section}] lacks {', '.join(missing)}")
    return result


def read_sizing(path):
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise SizingError(f"{path}: sizing file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None
    except OSError as error:
        raise SizingError(f"{path}: cannot read sizing file ({error})") from None
    return validate_sizing(data, str(path))


check_schema(SCHEMA)
