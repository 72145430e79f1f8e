# ---------------------------------------------------------------------------
# test_judge.py: upset criteria at their time limits
# ---------------------------------------------------------------------------

import pytest

from padring.bench.measure import MeasureError
from padring.upset import judge
from padring.upset.judge import STATES, deviation, transitions, upsets

VDD, VDDIO = 1.2, 3.3
STATE = {state.name: state for state in STATES}


def pulse_table(pad_level, pad_dip, width, p2c_level=None, p2c_width=0.0, stop=6e-9):
    """Pad and p2c flat, each with one rectangular excursion from 1 ns of the given width."""
    start = 1e-9
    time = [0.0, start - 1e-12, start, start + width, start + width + 1e-12, stop]
    pad = [pad_level, pad_level, pad_dip, pad_dip, pad_level, pad_level]
    if width == 0:
        pad = [pad_level] * len(time)
    p2c_level = VDD if pad_level > VDDIO / 2 else 0.0 if p2c_level is None else p2c_level
    other = VDD - p2c_level
    if p2c_width:
        p2c_time = [0.0, start - 1e-12, start, start + p2c_width, start + p2c_width + 1e-12, stop]
        p2c = [p2c_level, p2c_level, other, other, p2c_level, p2c_level]
        p2c = [value for _, value in sorted(zip(p2c_time, p2c))]
        merged = sorted(set(time) | set(p2c_time))
        pad = judge.resample(time, pad, merged)
        p2c = judge.resample(p2c_time, p2c, merged)
        time = merged
    else:
        p2c = [p2c_level] * len(time)
    return {"time": time, "v(pad)": pad, "v(p2c)": p2c}


# ---------------------------------------------------------------------------
# steady states, each criterion just under and just over its time
# ---------------------------------------------------------------------------

@pytest.mark.parametrize(("width", "upset"), [(0.19e-9, False), (0.21e-9, True)])
def test_mid_swing_time(width, upset):
    table = pulse_table(VDDIO, 1.0, width)
    found, _ = upsets(STATE["drive_high"], table, VDD, VDDIO)
    assert found["mid"] is upset


@pytest.mark.parametrize(("width", "upset"), [(0.19e-9, False), (0.21e-9, True)])
def test_level_time_low(width, upset):
    table = pulse_table(0.0, 0.9, width)
    found, _ = upsets(STATE["hold_low"], table, VDD, VDDIO)
    assert found["level"] is upset


@pytest.mark.parametrize(("dip", "upset"), [(2.01, False), (1.99, True)])
def test_level_threshold_high(dip, upset):
    table = pulse_table(VDDIO, dip, 1e-9)
    found, _ = upsets(STATE["hold_high"], table, VDD, VDDIO)
    assert found["level"] is upset
    assert "mid" not in found


@pytest.mark.parametrize(("width", "upset"), [(0.09e-9, False), (0.11e-9, True)])
def test_p2c_time(width, upset):
    table = pulse_table(0.0, 0.0, 0.0, p2c_level=0.0, p2c_width=width)
    found, _ = upsets(STATE["drive_low"], table, VDD, VDDIO)
    assert found["p2c"] is upset


def test_excursion_running_at_the_end_counts():
    time = [0.0, 4e-9, 4.95e-9, 5e-9]
    table = {"time": time, "v(pad)": [0.0, 0.0, 0.0, 2.0], "v(p2c)": [0.0] * 4}
    found, _ = upsets(STATE["hold_low"], table, VDD, VDDIO)
    assert found["level"]


# ---------------------------------------------------------------------------
# toggled edge against its unstruck reach
# ---------------------------------------------------------------------------

def edge_table(reach, stop=10e-9, lag=0.5e-9):
    time = [0.0, reach - 0.3e-9, reach, stop]
    pad = [0.0, 0.0, VDDIO, VDDIO]
    p2c = [0.0, 0.0, VDD, VDD]
    p2c_time = [0.0, reach + lag - 0.01e-9, reach + lag, stop]
    merged = sorted(set(time) | set(p2c_time))
    return {"time": merged, "v(pad)": judge.resample(time, pad, merged),
            "v(p2c)": judge.resample(p2c_time, p2c, merged)}


@pytest.mark.parametrize(("late", "upset"), [(1.99e-9, False), (2.01e-9, True)])
def test_edge_lateness(late, upset):
    reference_reach = upsets(STATE["toggle_rise"], edge_table(3e-9), VDD, VDDIO)[1]
    found, reach = upsets(STATE["toggle_rise"], edge_table(3e-9 + late), VDD, VDDIO,
                          reference_reach)
    assert found["edge"] is upset
    assert reach > reference_reach


def test_edge_never_reached_upsets():
    time = [0.0, 10e-9]
    table = {"time": time, "v(pad)": [0.0, 0.0], "v(p2c)": [0.0, 0.0]}
    found, reach = upsets(STATE["toggle_rise"], table, VDD, VDDIO, 3e-9)
    assert found["edge"] and reach is None


# the pad passes vddio / 2 0.15 ns before it reaches the new level, so p2c
# follows it by lag + 0.145 ns against P2C_LAG
@pytest.mark.parametrize(("lag", "upset"), [(1.34e-9, False), (1.37e-9, True)])
def test_p2c_lag_on_an_edge(lag, upset):
    found, _ = upsets(STATE["toggle_rise"], edge_table(3e-9, lag=lag), VDD, VDDIO, 3e-9)
    assert found["p2c"] is upset


# ---------------------------------------------------------------------------
# filtering and disturbance
# ---------------------------------------------------------------------------

def test_short_pulses_are_removed_in_pairs():
    narrow = ([0, 1, 1.05, 1.1, 3], [0, 0, 1, 0, 0])
    wide = ([0, 1, 1.05, 2, 2.5, 3], [0, 0, 1, 1, 0, 0])
    assert transitions(*narrow, 0.5, 0.2) == []
    assert len(transitions(*wide, 0.5, 0.2)) == 2


def test_transitions_need_matching_lengths():
    with pytest.raises(MeasureError):
        transitions([0, 1], [0], 0.5, 0.1)


@pytest.mark.parametrize("sign", [1, -1])
def test_deviation_keeps_the_larger_excursion_either_way(sign):
    reference = {"time": [0, 1, 2, 3], "v(pad)": [0, 0, 0, 0]}
    table = {"time": [0, 1, 2, 3], "v(pad)": [0, sign * 0.3, -sign * 0.1, 0]}
    assert deviation(table, reference, "v(pad)") == pytest.approx(sign * 0.3)


def test_deviation_past_the_reference_fails():
    reference = {"time": [0, 1], "v(pad)": [0, 0]}
    table = {"time": [0, 2], "v(pad)": [0, 0]}
    with pytest.raises(MeasureError):
        deviation(table, reference, "v(pad)")
