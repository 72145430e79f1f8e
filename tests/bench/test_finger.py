# ---------------------------------------------------------------------------
# test_finger.py: driver finger sizing bench
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from padring import spec
from padring.bench import finger
from padring.bench.finger import (
    CORNERS, Bench, SizingError, bisect_least, check_drawn, check_finger,
    prepare_deck, round_finger, rows_for, target_currents,
)
from padring.cells.sizing import read_sizing

REPO = Path(__file__).resolve().parents[2]
CASES = Path(__file__).resolve().parents[1] / "cases"


def case(name: str) -> str:
    return (CASES / name).read_text()


def fake_ngspice(folder: Path, name: str, replace=None) -> str:
    """A program that prints a case file as ngspice's output and exits 0."""
    folder.mkdir(parents=True, exist_ok=True)
    text = case(name)
    if replace:
        text = text.replace(*replace)
    (folder / "output.txt").write_text(text)
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\ncat {folder / 'output.txt'}\n")
    program.chmod(0o755)
    return str(program)


# ---------------------------------------------------------------------------
# output of a run
# ---------------------------------------------------------------------------
def test_run_reads_every_value(tmp_path):
    with Bench(fake_ngspice(tmp_path, "sizebench_finger_ok.txt"), base=tmp_path) as bench:
        values = finger.measure_finger(bench, CORNERS["ss"], 12.86, 48.12)
    assert values["finger_nmos_current"] == pytest.approx(2.0625365e-3)
    assert values["finger_pmos_current"] == pytest.approx(2.0592854e-3)
    assert values["finger_pmos_gate_cap"] == pytest.approx(8.9283033e-14)


@pytest.mark.parametrize("name, replace", [
    ("sizebench_finger_garbled.txt", None),
    ("sizebench_finger_truncated.txt", None),
    ("sizebench_finger_error.txt", None),
    ("sizebench_finger_ok.txt", ("finger_nmos_current = 2.0625365e-03",
                                 "finger_nmos_current = nan")),
    ("sizebench_finger_ok.txt", ("finger_pmos_gate_cap = 8.9283033e-14",
                                 "finger_pmos_gate_cap = 8.9283033e-14\n"
                                 "finger_pmos_gate_cap = 8.9e-14")),
    ("sizebench_finger_ok.txt", ("Note: Simulation executed", "Warning: Timestep too small\n"
                                 "Note: Simulation executed")),
], ids=["garbled", "truncated", "error", "nan", "twice", "timestep"])
def test_run_fails_on_bad_output(tmp_path, name, replace):
    with Bench(fake_ngspice(tmp_path, name, replace), base=tmp_path) as bench:
        with pytest.raises(SizingError):
            finger.measure_finger(bench, CORNERS["ss"], 12.86, 48.12)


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
            finger.measure_finger(bench, CORNERS["ss"], 12.0, 48.0)


def test_missing_ngspice_on_path(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with Bench() as bench:
        with pytest.raises(SizingError, match="not found"):
            finger.measure_finger(bench, CORNERS["ss"], 12.0, 48.0)


def test_ngspice_exit_status():
    with Bench(ngspice="false") as bench:
        with pytest.raises(SizingError, match="exited with"):
            finger.measure_finger(bench, CORNERS["ss"], 12.0, 48.0)


def test_missing_kit(tmp_path):
    with Bench(pdk_root=str(tmp_path), base=tmp_path) as bench:
        with pytest.raises(SizingError, match="no compiled models"):
            finger.measure_finger(bench, CORNERS["ss"], 12.0, 48.0)


def test_missing_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with Bench(base=tmp_path) as bench:
        with pytest.raises(SizingError, match="PDK_ROOT is not set"):
            finger.measure_finger(bench, CORNERS["ss"], 12.0, 48.0)


def test_cli_fails_without_ngspice(tmp_path):
    out = tmp_path / "report.txt"
    assert finger.main(["--ngspice", "ngspice-absent", "--out", str(out)]) == 1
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
    assert ROOT <= width <= ROOT + finger.BISECTION_TOL


def test_bisection_on_linear_current():
    def current(width):
        return 2e-3 * width / ROOT

    width = bisect_least(current, 2e-3, (1.0, 40.0))
    assert current(width) >= 2e-3
    assert current(width - finger.BISECTION_TOL) < 2e-3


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
# finger currents against the specification
# ---------------------------------------------------------------------------
def test_targets_are_the_specification_rows_shared_by_the_fingers():
    targets = target_currents(8)
    assert targets["finger_nmos_current"] == pytest.approx(
        spec.bound("inout_16ma_iol", "min", "mA") * 1e-3 / 8)
    assert targets["finger_pmos_current"] == pytest.approx(
        spec.bound("inout_16ma_ioh", "min", "mA") * 1e-3 / 8)


TARGETS = {"finger_nmos_current": 2e-3, "finger_pmos_current": 2e-3}


def test_finger_at_target_passes():
    check_finger({"finger_nmos_current": 2e-3, "finger_pmos_current": 2.0001e-3}, TARGETS)


@pytest.mark.parametrize("device", ["finger_nmos_current", "finger_pmos_current"])
def test_finger_just_under_target_fails(device):
    values = {name: 2.1e-3 for name in TARGETS}
    values[device] = 1.9999e-3
    with pytest.raises(SizingError, match=device):
        check_finger(values, TARGETS)


def test_finger_without_a_value_fails():
    with pytest.raises(SizingError, match="no finger_pmos_current"):
        check_finger({"finger_nmos_current": 3e-3}, TARGETS)


# ---------------------------------------------------------------------------
# drawn widths at ss
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def driver():
    return read_sizing(REPO / "sizing" / "rhio_inout_16ma.toml")["driver"]


def test_drawn_fingers_reach_their_share_at_ss(tmp_path, driver):
    with Bench(base=tmp_path) as bench:
        values = check_drawn(bench, driver)
    print({name: f"{values[name] * 1e3:.4f} mA" for name in target_currents()})
    targets = target_currents(driver["nmos_fingers"])
    for name, target in targets.items():
        assert values[name] >= target


@pytest.mark.parametrize("key, device", [
    ("nmos_finger_w", "finger_nmos_current"),
    ("pmos_finger_w", "finger_pmos_current"),
])
def test_fingers_without_their_margin_fail(tmp_path, driver, key, device):
    """The drawn widths carry 3 % over the solved ones; 4 % less must miss."""
    narrow = dict(driver)
    narrow[key] = round(driver[key] * 0.96, 2)
    with Bench(base=tmp_path) as bench:
        with pytest.raises(SizingError, match=device):
            check_drawn(bench, narrow)


def test_drawn_rows_must_hold_the_pmos_finger(tmp_path, driver):
    wrong = dict(driver, pmos_rows=driver["pmos_rows"] + 1)
    with Bench(base=tmp_path) as bench:
        with pytest.raises(SizingError, match="rows"):
            check_drawn(bench, wrong)
