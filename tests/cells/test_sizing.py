# ---------------------------------------------------------------------------
# test_sizing.py: sizing files against the schema
# ---------------------------------------------------------------------------

import copy
from pathlib import Path

import pytest

from padring.cells.sizing import (
    INT_LIST, POSITIVE, SCHEMA, Limits, SizingError, check_schema, read_sizing, validate_sizing,
)

CASES = Path(__file__).resolve().parents[1] / "cases"


@pytest.fixture
def inout():
    return read_sizing(CASES / "sizing_inout.toml")


def changed(data, section, key, value):
    result = copy.deepcopy(data)
    result[section][key] = value
    return result


# ---------------------------------------------------------------------------
# valid files
# ---------------------------------------------------------------------------

def test_inout(inout):
    assert inout["kind"] == "inout"
    assert inout["driver"]["nmos_fingers"] == 8
    assert inout["driver"]["pmos_rows"] == 3
    assert inout["guard"]["ring_space"] == 2.0
    assert isinstance(inout["guard"]["ring_space"], float)
    assert inout["predriver"]["ls_nmos_fingers"] == 3
    assert inout["receiver"]["rppd_l"] == 2.5


def test_filler():
    assert read_sizing(CASES / "sizing_filler.toml") == {
        "kind": "filler", "filler": {"widths": [1, 2, 5, 10, 20, 50]}}


# ---------------------------------------------------------------------------
# broken files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("sizing_unknown_key", r"sizing_unknown_key.toml: unknown key nmos_rows in \[driver\]"),
    ("sizing_zero_fingers", r"sizing_zero_fingers.toml: \[driver\] nmos_fingers must be an integer above 0, found 0"),
    ("sizing_string_number", r"sizing_string_number.toml: \[driver\] nmos_finger_w must be a number above 0, found '6.2' \(str given\)"),
    ("sizing_unknown_section", r"sizing_unknown_section.toml: unknown section \[clamp\] for kind inout"),
    ("sizing_missing_key", r"sizing_missing_key.toml: \[guard\] lacks ring_space"),
    ("sizing_unknown_kind", r"sizing_unknown_kind.toml: unknown kind 'inout16'"),
    ("sizing_garbled", r"sizing_garbled.toml: not valid TOML"),
    ("sizing_missing", r"sizing_missing.toml: sizing file not found"),
])
def test_broken_file(case, message):
    with pytest.raises(SizingError, match=message):
        read_sizing(CASES / f"{case}.toml")


# ---------------------------------------------------------------------------
# limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("key, value, good", [
    ("nmos_fingers", 1, True),
    ("nmos_fingers", 0, False),
    ("nmos_fingers", -1, False),
    ("nmos_fingers", 8.0, False),
    ("nmos_fingers", True, False),
    ("pmos_rows", 0, False),
    ("nmos_l", 1e-6, True),
    ("nmos_l", 0.0, False),
    ("nmos_l", -0.45, False),
    ("nmos_l", float("inf"), False),
    ("nmos_l", float("nan"), False),
    ("nmos_finger_w", [6.2], False),
])
def test_driver_limits(inout, key, value, good):
    data = changed(inout, "driver", key, value)
    if good:
        assert validate_sizing(data)["driver"][key] == value
    else:
        with pytest.raises(SizingError, match=rf"\[driver\] {key} must be"):
            validate_sizing(data)


def test_predriver_count(inout):
    with pytest.raises(SizingError, match=r"\[predriver\] ls_nmos_fingers must be an integer above 0"):
        validate_sizing(changed(inout, "predriver", "ls_nmos_fingers", 0))


def test_receiver_is_required(inout):
    data = copy.deepcopy(inout)
    del data["receiver"]["st_l"]
    with pytest.raises(SizingError, match=r"\[receiver\] lacks st_l"):
        validate_sizing(data)


@pytest.mark.parametrize("widths, message", [
    ([], "not a non-empty list"),
    ([1, 0], r"widths\[1\] must be an integer above 0"),
    ([0, 1], r"widths\[0\] must be an integer above 0"),
    ([1, 2.5], r"widths\[1\] must be an integer"),
    ([2, 2], "a width appears twice"),
    (5, "not a non-empty list"),
])
def test_filler_widths(widths, message):
    with pytest.raises(SizingError, match=message):
        validate_sizing({"kind": "filler", "filler": {"widths": widths}})


def test_missing_kind():
    with pytest.raises(SizingError, match="no top-level kind"):
        validate_sizing({"filler": {"widths": [1]}})


def test_section_must_be_a_table():
    with pytest.raises(SizingError, match="driver must be a section"):
        validate_sizing({"kind": "inout", "driver": 8})


# ---------------------------------------------------------------------------
# schema
# ---------------------------------------------------------------------------

def test_schema_holds_its_naming_rules():
    check_schema(SCHEMA)


NON_NEGATIVE = Limits(minimum=0)


@pytest.mark.parametrize("key, entry", [
    ("nmos_fingers", (float, POSITIVE)),
    ("clamp_count", (int, NON_NEGATIVE)),
    ("buf_stages", (INT_LIST, POSITIVE)),
    ("ring_width", (int, POSITIVE)),
    ("rppd_l", (float, NON_NEGATIVE)),
    ("gap", (str, POSITIVE)),
])
def test_schema_rejects_breaking_entries(key, entry):
    with pytest.raises(SizingError, match=rf"schema inout \[driver\] {key}"):
        check_schema({"inout": {"driver": {key: entry}}})


@pytest.mark.parametrize("value, good", [
    (1, True), (8, True), (0.999, False), (8.001, False),
])
def test_limits_bounds(value, good):
    limits = Limits(minimum=1, maximum=8)
    assert limits.admits(value) is good
    assert limits.describe() == "at least 1 and at most 8"
