# ---------------------------------------------------------------------------
# test_sizebench.py: driver finger sizing bench
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from padring import sizebench
from padring.sizebench import (
    CORNERS, DRIVER_FINGERS, FINGER_VALUES, Bench, DriverComparison, SizingError,
    bisect_least, check_driver, parse_values, prepare_deck, round_finger, rows_for,
    worst_deviation,
)

CASES = Path(__file__).parent / "cases"


def case(name: str) -> str:
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# output parsing
# ---------------------------------------------------------------------------
def test_parse_reads_every_value():
    values = parse_values(case("sizebench_finger_ok.txt"), FINGER_VALUES)
    assert values["finger_nmos_current"] == pytest.approx(2.0625365e-3)
    assert values["finger_pmos_current"] == pytest.approx(2.0592854e-3)
    assert values["finger_pmos_gate_cap"] == pytest.approx(8.9283033e-14)


@pytest.mark.parametrize("name", [
    "sizebench_finger_garbled.txt",
    "sizebench_finger_truncated.txt",
    "sizebench_finger_error.txt",
])
def test_parse_fails_on_bad_output(name):
    with pytest.raises(SizingError):
        parse_values(case(name), FINGER_VALUES)


def test_parse_fails_on_empty_output():
    with pytest.raises(SizingError, match="lacks"):
        parse_values("", FINGER_VALUES)


def test_parse_fails_on_repeated_value():
    text = case("sizebench_finger_ok.txt") + "finger_nmos_current = 1.0e-03\n"
    with pytest.raises(SizingError, match="more than once"):
        parse_values(text, FINGER_VALUES)


def test_parse_fails_on_non_finite_value():
    text = case("sizebench_finger_ok.txt").replace(
        "finger_nmos_current = 2.0625365e-03", "finger_nmos_current = nan")
    with pytest.raises(SizingError, match="finite"):
        parse_values(text, FINGER_VALUES)


# ---------------------------------------------------------------------------
# deck preparation
# ---------------------------------------------------------------------------
DECK = """* title
.param vddio = 3.0
.param nmos_w = 1u
.lib cornerMOShv.lib mos_ss
.temp 125
"""


def test_prepare_sets_corner_and_parameters():
    text = prepare_deck(DECK, CORNERS["tt"], {"nmos_w": "6.5u"})
    assert ".lib cornerMOShv.lib mos_tt" in text
    assert ".temp 25" in text
    assert ".param vddio = 3.3" in text
    assert ".param nmos_w = 6.5u" in text


@pytest.mark.parametrize("deck", [
    DECK.replace(".temp 125\n", ""),
    DECK + ".param nmos_w = 2u\n",
    DECK.replace(".lib cornerMOShv.lib mos_ss", ".lib other.lib mos_ss"),
])
def test_prepare_fails_without_exactly_one_line(deck):
    with pytest.raises(SizingError, match="expected exactly one"):
        prepare_deck(deck, CORNERS["ss"], {"nmos_w": "6.5u"})


# ---------------------------------------------------------------------------
# ngspice and kit missing
# ---------------------------------------------------------------------------
def test_missing_ngspice_by_name():
    with Bench(ngspice="ngspice-absent") as bench:
        with pytest.raises(SizingError, match="not found"):
            sizebench.measure_finger(bench, CORNERS["ss"], 12.0, 48.0)


def test_missing_ngspice_on_path(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with Bench() as bench:
        with pytest.raises(SizingError, match="not found"):
            sizebench.measure_finger(bench, CORNERS["ss"], 12.0, 48.0)


def test_ngspice_exit_status():
    with Bench(ngspice="false") as bench:
        with pytest.raises(SizingError, match="exited with"):
            sizebench.measure_finger(bench, CORNERS["ss"], 12.0, 48.0)


def test_missing_kit(tmp_path):
    with pytest.raises(SizingError, match=".spiceinit"):
        Bench(pdk_root=str(tmp_path))


def test_cli_fails_without_ngspice(tmp_path):
    out = tmp_path / "report.txt"
    assert sizebench.main(["--ngspice", "ngspice-absent", "--out", str(out)]) == 1
    assert not out.exists()


# ---------------------------------------------------------------------------
# bisection
# ---------------------------------------------------------------------------
ROOT = 12.4


def step_current(width):
    # 1 nA either side of the 2 mA target, switching at ROOT
    return 2e-3 + (1e-9 if width >= ROOT else -1e-9)


@pytest.mark.parametrize("bracket", [(1.0, 40.0), (40.0, 1.0)])
def test_bisection_finds_step_root(bracket):
    width = bisect_least(step_current, 2e-3, bracket)
    assert ROOT <= width <= ROOT + sizebench.BISECTION_TOL


def test_bisection_on_linear_current():
    def current(width):
        return 2e-3 * width / ROOT

    width = bisect_least(current, 2e-3, (1.0, 40.0))
    assert current(width) >= 2e-3
    assert current(width - sizebench.BISECTION_TOL) < 2e-3


@pytest.mark.parametrize("bracket", [(ROOT + 0.01, 40.0), (1.0, ROOT - 0.01)])
def test_bisection_fails_when_bracket_misses(bracket):
    with pytest.raises(SizingError):
        bisect_least(step_current, 2e-3, bracket)


def test_bisection_fails_when_undecided():
    with pytest.raises(SizingError, match="undecided"):
        bisect_least(step_current, 2e-3, (1.0, 40.0), steps=5)


# ---------------------------------------------------------------------------
# rounding and rows
# ---------------------------------------------------------------------------
def test_round_adds_margin_and_keeps_exact_values():
    assert round_finger(12.0, 1) == pytest.approx(12.36)
    assert round_finger(12.001, 1) == pytest.approx(12.37)


def test_round_keeps_pmos_devices_on_grid():
    width = round_finger(46.68, 3)
    assert width == pytest.approx(48.09)
    assert round(width / 6 * 1000) % 5 == 0


@pytest.mark.parametrize("finger, rows", [
    (20.0, 1), (20.01, 2), (60.0, 3), (60.01, 4),
])
def test_rows_keep_devices_within_limit(finger, rows):
    assert rows_for(finger) == rows


# ---------------------------------------------------------------------------
# driver comparison
# ---------------------------------------------------------------------------
def comparison(device, deviation):
    finger = 2e-3
    return DriverComparison(device, DRIVER_FINGERS * finger * (1 + deviation), finger)


def test_driver_within_limit():
    check_driver([comparison("NMOS", 0.0499), comparison("PMOS", -0.0499)])


@pytest.mark.parametrize("deviation", [0.0501, -0.0501])
def test_driver_just_past_limit(deviation):
    with pytest.raises(SizingError, match="NMOS"):
        check_driver([comparison("NMOS", deviation), comparison("PMOS", 0.0)])


@pytest.mark.parametrize("order", [("NMOS", "PMOS"), ("PMOS", "NMOS")])
def test_driver_worst_in_both_orders(order):
    first = comparison(order[0], 0.01)
    second = comparison(order[1], 0.03)
    assert worst_deviation([first, second]) is second
    assert worst_deviation([second, first]) is second


def test_driver_fails_on_bad_finger_current():
    with pytest.raises(SizingError):
        check_driver([DriverComparison("NMOS", 16e-3, 0.0)])
    with pytest.raises(SizingError):
        check_driver([])


# ---------------------------------------------------------------------------
# whole driver against one finger at ss
# ---------------------------------------------------------------------------
def test_driver_matches_eight_fingers():
    with Bench() as bench:
        sizing = sizebench.solve(bench, CORNERS["ss"])
        comparisons = sizebench.compare_driver(bench, sizing)

    assert [entry.device for entry in comparisons] == ["NMOS", "PMOS"]
    for entry in comparisons:
        assert entry.finger_current >= sizebench.TARGET_CURRENT
        assert entry.deviation <= sizebench.DRIVER_TOLERANCE
    check_driver(comparisons)
