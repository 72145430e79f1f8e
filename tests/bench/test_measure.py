# ---------------------------------------------------------------------------
# test_measure.py: crossings, levels, tables and searches
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from padring.bench.measure import (
    MeasureError, crossings, first_crossing, highest_passing, integral, level, read_table,
    value_at, window, wrong_rows,
)

CASES = Path(__file__).resolve().parents[1] / "cases"


# ---------------------------------------------------------------------------
# wrdata tables
# ---------------------------------------------------------------------------
def test_table_reads_named_columns():
    table = read_table(CASES / "bench_table.txt", ["v(pad)"])
    assert list(table) == ["time", "v(pad)"]
    assert table["time"] == pytest.approx([0, 1e-9, 2e-9, 3e-9, 4e-9])
    assert table["v(pad)"] == [3.3, 3.3, 2.5, 1.0, 0.0]


def test_table_keeps_requested_order():
    table = read_table(CASES / "bench_table.txt", ["v(pad)", "v(c2p)"])
    assert list(table) == ["time", "v(pad)", "v(c2p)"]
    assert table["v(c2p)"][-1] == 1.2


@pytest.mark.parametrize(("name", "message"), [
    ("bench_table_absent.txt",      "not found"),
    ("bench_table_empty.txt",       "empty"),
    ("bench_table_header_only.txt", "fewer than two points"),
    ("bench_table_truncated.txt",   "2 values for 3 columns"),
    ("bench_table_garbled.txt",     "no number"),
    ("bench_table_nan.txt",         "not finite"),
    ("bench_table_unsorted.txt",    "not monotonic"),
])
def test_table_fails_on_bad_file(name, message):
    with pytest.raises(MeasureError, match=message):
        read_table(CASES / name, ["v(pad)"])


def test_table_fails_on_missing_column():
    with pytest.raises(MeasureError, match="no column v\\(p2c\\)"):
        read_table(CASES / "bench_table.txt", ["v(pad)", "v(p2c)"])


@pytest.mark.parametrize("word", ["inf", "-inf", "1e999"])
def test_table_fails_on_infinite_value(tmp_path, word):
    path = tmp_path / "table.txt"
    path.write_text(f"time v(pad)\n0 0\n1e-9 {word}\n")
    with pytest.raises(MeasureError, match="not finite"):
        read_table(path, ["v(pad)"])


# A deck that forgets "set wr_singlescale" writes the scale ahead of every
# vector, so the header names time twice.
def test_table_fails_on_repeated_column():
    with pytest.raises(MeasureError):
        read_table(CASES / "bench_table_two_scales.txt", ["v(in)", "v(out)"])


# ---------------------------------------------------------------------------
# crossings
# ---------------------------------------------------------------------------
SCALE = [0.0, 1.0, 2.0, 3.0, 4.0]
WAVE  = [0.0, 1.0, 0.0, 1.0, 0.0]


def test_crossings_interpolate_each_edge():
    assert crossings(SCALE, WAVE, 0.25, 1) == pytest.approx([0.25, 2.25])
    assert crossings(SCALE, WAVE, 0.25, -1) == pytest.approx([1.75, 3.75])


def test_crossings_count_arrival_at_level():
    assert crossings([0, 1, 2], [0, 0.5, 1], 0.5, 1) == [1.0]
    assert crossings([0, 1, 2], [1, 0.5, 0], 0.5, -1) == [1.0]


def test_crossings_ignore_a_start_at_level():
    assert crossings([0, 1], [0.5, 1], 0.5, 1) == []


@pytest.mark.parametrize("direction", [0, 2, "up"])
def test_crossings_fail_on_direction(direction):
    with pytest.raises(MeasureError, match="direction"):
        crossings(SCALE, WAVE, 0.5, direction)


def test_crossings_fail_on_unequal_lengths():
    with pytest.raises(MeasureError, match="length"):
        crossings(SCALE, WAVE[:-1], 0.5, 1)


def test_first_crossing_after_point():
    assert first_crossing(SCALE, WAVE, 0.5, 1) == pytest.approx(0.5)
    assert first_crossing(SCALE, WAVE, 0.5, 1, after=0.6) == pytest.approx(2.5)


def test_first_crossing_counts_a_crossing_at_after():
    assert first_crossing(SCALE, WAVE, 0.5, -1, after=3.5) == pytest.approx(3.5)


def test_first_crossing_fails_just_past_last():
    with pytest.raises(MeasureError, match="no falling crossing"):
        first_crossing(SCALE, WAVE, 0.5, -1, after=3.5 + 1e-9)


# ---------------------------------------------------------------------------
# values, windows and integrals
# ---------------------------------------------------------------------------
@pytest.mark.parametrize(("point", "value"), [(0.0, 0.0), (0.5, 0.5), (1.25, 0.75), (4.0, 0.0)])
def test_value_at_interpolates(point, value):
    assert value_at(SCALE, WAVE, point) == pytest.approx(value)


def test_value_at_takes_left_value_at_repeated_point():
    assert value_at([0, 1, 1, 2], [0, 0, 5, 5], 1) == 0


@pytest.mark.parametrize("point", [-1e-12, 4.0 + 1e-12, math.nan])
def test_value_at_fails_outside_table(point):
    with pytest.raises(MeasureError, match="outside"):
        value_at(SCALE, WAVE, point)


def test_window_includes_both_ends():
    assert window(SCALE, [10, 11, 12, 13, 14], 1.0, 3.0) == [11, 12, 13]


def test_window_excludes_points_just_outside():
    assert window(SCALE, [10, 11, 12, 13, 14], 1.0 + 1e-9, 3.0 - 1e-9) == [12]


def test_window_fails_when_empty():
    with pytest.raises(MeasureError, match="no point"):
        window(SCALE, WAVE, 1.1, 1.9)


def test_integral_of_triangle():
    assert integral(SCALE, WAVE, 0.0, 4.0) == pytest.approx(2.0)


def test_integral_between_table_points():
    assert integral(SCALE, WAVE, 0.5, 1.5) == pytest.approx(0.75)


@pytest.mark.parametrize(("start", "stop"), [(1.0, 1.0), (2.0, 1.0)])
def test_integral_fails_on_empty_span(start, stop):
    with pytest.raises(MeasureError, match="empty span"):
        integral(SCALE, WAVE, start, stop)


def test_integral_fails_past_table():
    with pytest.raises(MeasureError, match="outside"):
        integral(SCALE, WAVE, 3.0, 4.5)


# ---------------------------------------------------------------------------
# logic levels
# ---------------------------------------------------------------------------
SUPPLY = 3.3


@pytest.mark.parametrize(("voltage", "state"), [
    (0.0,                         0),
    (SUPPLY * 0.1,                0),
    (SUPPLY * 0.1 + 1e-9,         None),
    (SUPPLY / 2,                  None),
    (SUPPLY * (1 - 0.1) - 1e-9,   None),
    (SUPPLY * (1 - 0.1),          1),
    (SUPPLY,                      1),
    (-0.2,                        0),
    (SUPPLY + 0.2,                1),
])
def test_level_limits(voltage, state):
    assert level(voltage, SUPPLY) == state


def test_level_takes_margin():
    assert level(0.5, 1.0, margin=0.5) == 1
    assert level(0.5 - 1e-9, 1.0, margin=0.5) == 0


@pytest.mark.parametrize("supply", [0.0, -1.2])
def test_level_fails_on_supply(supply):
    with pytest.raises(MeasureError, match="not a positive number"):
        level(0.0, supply)


# ---------------------------------------------------------------------------
# truth rows
# ---------------------------------------------------------------------------
GOOD = {"pad": ("Z", "Z"), "pu_a": (1, 1)}
BAD  = {"pad": (0, None), "pu_a": (1, 1)}


@pytest.mark.parametrize("rows", [
    [BAD, GOOD, GOOD],
    [GOOD, GOOD, BAD],
])
def test_wrong_rows_counts_first_and_last(rows):
    assert wrong_rows(rows) == 1


def test_wrong_rows_counts_every_wrong_row():
    assert wrong_rows([BAD, GOOD, BAD, BAD]) == 3


def test_wrong_rows_counts_rows_not_probes():
    assert wrong_rows([{"pad": (1, 0), "pu_a": (0, 1)}, GOOD]) == 1


@pytest.mark.parametrize(("expected", "measured"), [(0, 1), (1, None), ("Z", 0), (0, "Z")])
def test_wrong_rows_sees_each_mismatch(expected, measured):
    assert wrong_rows([GOOD, {"pad": (expected, measured)}]) == 1


def test_wrong_rows_passes_matching_rows():
    assert wrong_rows([GOOD, {"pd_b": (0, 0)}]) == 0


def test_wrong_rows_fails_on_empty_row():
    with pytest.raises(MeasureError, match="no probe"):
        wrong_rows([GOOD, {}])


@pytest.mark.parametrize("expected", [None, 2, "z"])
def test_wrong_rows_fails_on_expected_value(expected):
    with pytest.raises(MeasureError, match="expected value"):
        wrong_rows([{"pad": (expected, 0)}])


# ---------------------------------------------------------------------------
# log bisection
# ---------------------------------------------------------------------------
def test_search_never_overstates():
    rate = highest_passing(lambda value: value <= 123.0, 10.0, 1000.0, 20)
    assert rate <= 123.0
    assert rate == pytest.approx(123.0, rel=1e-4)


@pytest.mark.parametrize(("passes", "result"), [
    (lambda value: value <= 100.0, 100.0),
    (lambda value: value < 100.0,  10.0),
])
def test_search_one_step_splits_geometrically(passes, result):
    assert highest_passing(passes, 10.0, 1000.0, 1) == pytest.approx(result)


def test_search_fails_when_low_end_fails():
    with pytest.raises(MeasureError, match="low end"):
        highest_passing(lambda value: value < 10.0, 10.0, 1000.0, 5)


def test_search_fails_when_high_end_passes():
    with pytest.raises(MeasureError, match="high end"):
        highest_passing(lambda value: value <= 1000.0, 10.0, 1000.0, 5)


@pytest.mark.parametrize(("low", "high", "steps"), [
    (0.0,   1000.0, 5),
    (-10.0, 1000.0, 5),
    (100.0, 100.0,  5),
    (1000.0, 10.0,  5),
    (10.0,  1000.0, 0),
])
def test_search_fails_on_bad_span(low, high, steps):
    with pytest.raises(MeasureError):
        highest_passing(lambda value: value < 50.0, low, high, steps)
