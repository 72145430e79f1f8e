# ---------------------------------------------------------------------------
# test_spec.py: rows of the locked specification
# ---------------------------------------------------------------------------

import pytest

from padring import spec
from padring.spec import SpecError, bound, rows

ROW = '''[[spec]]
name    = "inout_16ma_delay_rise_ss"
max     = 3.64
unit    = "ns"
corners = ["ss"]

[[spec]]
name    = "inout_16ma_trip_fall"
min     = 0.8
unit    = "V"
'''


@pytest.fixture
def limits(tmp_path):
    def write(text):
        path = tmp_path / "limits.toml"
        path.write_text(text)
        return path
    return write


def test_reads_the_locked_file():
    table = rows()
    assert "inout_16ma_toggle" in table
    assert bound("inout_16ma_trip_rise", "max", "V") == 2.0


def test_reads_each_side_and_corner(limits):
    path = limits(ROW)
    assert bound("inout_16ma_delay_rise_ss", "max", "ns", corner="ss", path=path) == 3.64
    assert bound("inout_16ma_trip_fall", "min", "V", corner="tt", path=path) == 0.8


@pytest.mark.parametrize("args, message", [
    (("inout_16ma_delay_rise_tt", "max", "ns"), "no row"),
    (("inout_16ma_delay_rise_ss", "max", "ps"), "not 'ps'"),
    (("inout_16ma_delay_rise_ss", "min", "ns"), "no finite min"),
    (("inout_16ma_delay_rise_ss", "typ", "ns"), "only min or max"),
])
def test_wrong_request_fails(limits, args, message):
    with pytest.raises(SpecError, match=message):
        bound(*args, path=limits(ROW))


def test_row_of_another_corner_fails(limits):
    with pytest.raises(SpecError, match="does not hold at tt"):
        bound("inout_16ma_delay_rise_ss", "max", "ns", corner="tt", path=limits(ROW))


@pytest.mark.parametrize("value", ['"3.64"', "true", "nan", "inf"])
def test_value_that_is_no_finite_number_fails(limits, value):
    path = limits(ROW.replace("max     = 3.64", f"max     = {value}"))
    with pytest.raises(SpecError, match="no finite max"):
        bound("inout_16ma_delay_rise_ss", "max", "ns", path=path)


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[spec\\]\\] rows"),
    ("kind = 'cells'\n", "no \\[\\[spec\\]\\] rows"),
    (ROW + "[[spec\n", "cannot read"),
    (ROW + ROW, "appears twice"),
    ("[[spec]]\nmax = 1\n", "has no name"),
])
def test_bad_file_fails(limits, text, message):
    with pytest.raises(SpecError, match=message):
        rows(limits(text))


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spec, "LIMITS", tmp_path / "none.toml")
    with pytest.raises(SpecError, match="cannot read"):
        rows()
