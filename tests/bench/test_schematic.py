# ---------------------------------------------------------------------------
# test_schematic.py: parser, limits and one receiver run
# ---------------------------------------------------------------------------

import re
import subprocess

import pytest

from padring import spec
from padring.bench import schematic as bench
from padring.spice.runner import SpiceError

NAMES = ("trip_rise", "trip_fall")
GOOD = """
Circuit: receiver_schematic: receiver of rhio_inout_16ma with OE low
m_rise              =  1.634500e+00
trip_rise = 1.6345
trip_fall = 1.1075
Note: Simulation executed from .control section
"""


def in_range(corner):
    table = bench.limits(corner)
    figures = {}
    for deck in bench.FIGURES:
        for name in bench.FIGURES[deck]:
            low, high = table[name]
            if low is not None and high is not None:
                figures[name] = (low + high) / 2
            else:
                figures[name] = low if low is not None else high
    return figures


# ---------------------------------------------------------------------------
# parser
# ---------------------------------------------------------------------------

def test_parse_reads_figures_and_skips_measure_lines():
    assert bench.parse_output(GOOD, NAMES) == {"trip_rise": 1.6345, "trip_fall": 1.1075}


RECOVERED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""


def test_parse_accepts_gmin_fallback_that_completes():
    assert bench.parse_output(GOOD + RECOVERED, NAMES)["trip_fall"] == 1.1075


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("trip_fall = 1.1075\n", ""), "not printed"),
    (GOOD.replace("trip_fall = 1.1075", "trip_fall = "), "no number"),
    (GOOD.replace("trip_fall = 1.1075", "trip_fall = 1.1 1.2"), "no number"),
    (GOOD.replace("trip_fall = 1.1075", "trip_fall = 1.1O75"), "no number"),
    (GOOD.replace("trip_fall = 1.1075", "trip_fall = nan"), "not finite"),
    (GOOD + "trip_rise = 1.7\n", "twice"),
    (GOOD + "Error: measure  m_fall  when(WHEN) : out of interval\n", "reported"),
    (GOOD + " meas dc m_fall when v(p2c)=0.54 fall=1 failed!\n", "reported"),
    (GOOD + "Warning: Dynamic gmin stepping failed\n", "reported"),
    (GOOD + RECOVERED.replace("Note: True gmin stepping completed",
                              "Warning: True gmin stepping failed\n"
                              "Warning: source stepping failed"), "reported"),
    (GOOD + "doAnalyses: TRAN:  Timestep too small\n", "reported"),
    ("", "control section"),
    (GOOD.replace("Note: Simulation executed from .control section\n", ""), "control section"),
])
def test_parse_rejects_bad_output(text, message):
    with pytest.raises(SpiceError, match=message):
        bench.parse_output(text, NAMES)


# ---------------------------------------------------------------------------
# limits
# ---------------------------------------------------------------------------

def limit_cases():
    for corner in bench.CORNERS:
        for name, (low, high) in bench.limits(corner).items():
            for side, bound in (("low", low), ("high", high)):
                if bound is not None:
                    yield corner, name, side, bound


@pytest.mark.parametrize("corner", bench.CORNERS)
def test_judge_passes_figures_in_range(corner):
    figures = in_range(corner)
    for deck in bench.FIGURES:
        assert bench.judge(deck, corner, figures) == []


@pytest.mark.parametrize("corner, name, side, bound", list(limit_cases()))
def test_judge_fails_just_past_each_limit(corner, name, side, bound):
    deck = next(deck for deck in bench.FIGURES if name in bench.FIGURES[deck])
    step = max(abs(bound) * 1e-3, 1e-12)
    figures = in_range(corner)

    figures[name] = bound
    assert bench.judge(deck, corner, figures) == []

    figures[name] = bound - step if side == "low" else bound + step
    failures = bench.judge(deck, corner, figures)
    assert len(failures) == 1 and name in failures[0]


def test_judge_fails_missing_figure():
    figures = in_range("ss")
    del figures["trip_fall"]
    assert bench.judge("receiver", "ss", figures) == ["receiver ss: trip_fall missing"]


# ---------------------------------------------------------------------------
# runner
# ---------------------------------------------------------------------------

def fake_ngspice(tmp_path, body):
    program = tmp_path / "ngspice"
    program.write_text("#!/bin/sh\n" + body)
    program.chmod(0o755)
    return str(program)


def test_run_fails_on_short_output(tmp_path):
    program = fake_ngspice(tmp_path, "echo 'trip_rise = 1.6'\necho 'trip_fall = 1.1'\n"
                                     "echo 'Note: Simulation executed from .control section'\n")
    with pytest.raises(SpiceError, match="not printed: dn_over_up"):
        bench.run_deck("receiver", "ss", tmp_path, ngspice=program)


def test_run_fails_on_exit_code(tmp_path):
    program = fake_ngspice(tmp_path, "echo 'trip_rise = 1.6'\nexit 1\n")
    with pytest.raises(SpiceError, match="exited with 1"):
        bench.run_deck("receiver", "ss", tmp_path, ngspice=program)


def test_run_fails_on_unknown_corner_or_deck(tmp_path):
    with pytest.raises(bench.BenchError, match="corner"):
        bench.run_deck("receiver", "nokit", tmp_path)
    with pytest.raises(bench.BenchError, match="deck"):
        bench.run_deck("driver", "ss", tmp_path)


# ---------------------------------------------------------------------------
# limits from the specification
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", bench.CORNERS)
def test_delay_limits_are_the_specification_rows(corner):
    table = bench.limits(corner)
    for edge in ("rise", "fall"):
        row = spec.bound(f"inout_16ma_delay_{edge}_{corner}", "max", "ns")
        share = bench.DELAY_SHARE[corner]
        assert table[f"delay_{edge}"] == (0, pytest.approx(share * row * 1e-9))


def test_tt_delay_limits_keep_the_wiring_budget():
    """No looser than the 1.7 ns and 1.5 ns the schematic was held to at tt."""
    table = bench.limits("tt")
    assert table["delay_rise"][1] <= 1.7e-9
    assert table["delay_fall"][1] <= 1.5e-9


def test_trip_and_powerdown_limits_are_the_specification_rows():
    table = bench.limits("ss")
    low = spec.bound("inout_16ma_trip_fall", "min", "V")
    high = spec.bound("inout_16ma_trip_rise", "max", "V")
    assert table["trip_fall"] == table["trip_rise"] == (low, high)
    powerdown = spec.bound("inout_16ma_powerdown", "max", "uA") * 1e-6
    for name in ("off_pad_i_low", "off_pad_i_high", "ramp_pad_i"):
        assert table[name] == (0, pytest.approx(powerdown))


def test_a_changed_row_moves_the_limit(tmp_path, monkeypatch):
    text = spec.LIMITS.read_text()
    changed = tmp_path / "limits.toml"
    changed.write_text(text.replace('name   = "inout_16ma_trip_rise"\nfigure = '
                                    '"inout_16ma_receiver.trip_rise_v"\nmax    = 2.0',
                                    'name   = "inout_16ma_trip_rise"\nfigure = '
                                    '"inout_16ma_receiver.trip_rise_v"\nmax    = 1.9'))
    assert changed.read_text() != text
    monkeypatch.setattr(spec, "LIMITS", changed)
    assert bench.limits("tt")["trip_rise"] == (0.8, 1.9)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace('name   = "inout_16ma_powerdown"', 'name   = "inout_16ma_pdn"'),
    lambda text: text.replace('max    = 1\nunit   = "uA"', 'max    = 1\nunit   = "nA"'),
    lambda text: text.replace('max     = 3.64', 'max     = "3.64"'),
    lambda text: text + "[[spec\n",
], ids=["no_row", "wrong_unit", "text_max", "garbled"])
def test_limits_fail_on_a_bad_specification(tmp_path, monkeypatch, edit):
    changed = tmp_path / "limits.toml"
    changed.write_text(edit(spec.LIMITS.read_text()))
    monkeypatch.setattr(spec, "LIMITS", changed)
    with pytest.raises(bench.BenchError, match="specification"):
        bench.limits("ss")


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------

def test_trip_threshold_takes_the_higher_copy_in_both_orders(tmp_path):
    deck = (bench.BENCHES / "predriver_schematic.sp").read_text()
    pick = re.search(r"^let m_v = .*$", deck, re.M).group(0)
    for first, second in ((0.80, 0.85), (0.85, 0.80)):
        (tmp_path / "pick.sp").write_text(
            "pick\nr1 a 0 1\n.control\n"
            f"let m_trip_a = {first}\nlet m_trip_b = {second}\n{pick}\n"
            'echo "picked = $&m_v"\n.endc\n.end\n')
        result = subprocess.run(["ngspice", "-b", "pick.sp"], cwd=tmp_path,
                                capture_output=True, text=True)
        assert bench.printed(result.stdout, ("picked",))["picked"] == pytest.approx(0.90)


def test_flexcell_gates_match_pdkmaster_export():
    from c4m.pdk.ihpsg13g2 import stdcell
    from c4m.pdk.ihpsg13g2.spice import netlistfab

    gates = {
        "predriver": {
            "lv_inv_x1": ("stdcelllib", "inv_x1"),
            "lv_nand2_x1": ("stdcelllib", "nand2_x1"),
            "lv_nor2_x1": ("stdcelllib", "nor2_x1"),
            "hv_inv_x1": ("stdcell3v3lib", "inv_x1"),
            "hv_nand2_x1": ("stdcell3v3lib", "nand2_x1"),
            "hv_nor2_x1": ("stdcell3v3lib", "nor2_x1"),
        },
        "receiver": {"lv_buf_x2": ("stdcelllib", "buf_x2")},
    }
    for deck, cells in gates.items():
        text = (bench.BENCHES / f"{deck}_schematic.sp").read_text()
        for local, (library, cell) in cells.items():
            body = re.search(rf"^\.subckt {local} (.*?)^\.ends", text, re.M | re.S).group(1)
            circuit = getattr(stdcell, library).cells[cell].circuit
            exported = netlistfab.export_circuit(circuit)
            expected = re.search(rf"^\.subckt {cell} (.*?)^\.ends", exported, re.M | re.S).group(1)
            assert body.split() == expected.split(), local


# ---------------------------------------------------------------------------
# both decks at both corners
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("deck", bench.FIGURES)
@pytest.mark.parametrize("corner", bench.CORNERS)
def test_deck_meets_its_limits(tmp_path, deck, corner):
    figures = bench.run_deck(deck, corner, tmp_path)
    print(" ".join(f"{name}={value:.4g}" for name, value in figures.items()))
    if deck == "receiver":
        assert figures["trip_fall"] < figures["trip_rise"]
    assert bench.judge(deck, corner, figures) == []
