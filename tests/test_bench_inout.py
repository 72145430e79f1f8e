# ---------------------------------------------------------------------------
# test_bench_inout.py: measurements of the bidirectional cell benches
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from padring.bench import inout
from padring.bench.inout import (
    C2P_SLEW, COPIES, CYCLES, RAMP_START, ROW_ORDER, ROW_TIME, TOGGLE_DELAY, TOGGLE_SPAN, TRUTH,
    _pwl, _steps, _transient, delays, held_levels, judged_span, powerdown_currents,
    reached_levels, reaches, slew_ramp, swing_charges, toggle_bound, trip_points, truth_rows,
    truth_states,
)
from padring.bench.measure import MeasureError, crossings, wrong_rows
from padring.spice.runner import Setting, render

CASES  = Path(__file__).parent / "cases"
VDD    = 1.2
VDDIO  = 3.3
PERIOD = 20e-9


def pwl_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (time - t0) / (t1 - t0) * (v1 - v0)
    raise ValueError(f"{time} outside the wave")


def sampled(**waves):
    """A table holding every wave at the union of their corner points."""
    times = sorted({time for points in waves.values() for time, _ in points})
    table = {"time": times}
    for name, points in waves.items():
        table[name] = [pwl_at(points, time) for time in times]
    return table


# ---------------------------------------------------------------------------
# stimulus helpers
# ---------------------------------------------------------------------------
def test_slew_ramp_gives_c2p_slew_from_10_to_90_percent():
    scale, wave = [0.0, slew_ramp()], [0.0, 1.0]
    rise = crossings(scale, wave, 0.9, 1)[0] - crossings(scale, wave, 0.1, 1)[0]
    assert rise == pytest.approx(C2P_SLEW)


def test_steps_hold_each_level():
    times, levels = zip(*_steps([0.0, 1.2, 0.0], 10e-9, 1e-9))
    assert times == pytest.approx((0.0, 10e-9, 11e-9, 20e-9, 21e-9))
    assert levels == (0.0, 0.0, 1.2, 1.2, 0.0)


def test_steps_of_one_level():
    assert _steps([3.3], 10e-9, 1e-9) == [(0.0, 3.3)]


def test_steps_of_truth_order_rise_in_time():
    times = [time for time, _ in _steps([row[0] for row in ROW_ORDER], ROW_TIME, slew_ramp())]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_pwl_text():
    assert _pwl([(0.0, 0.0), (1.5e-9, 1.2), (2.125e-8, 3.3)]) == "0 0 1.5e-09 1.2 2.125e-08 3.3"


def test_pwl_keeps_every_truth_edge():
    words = _pwl(_steps([row[1] * VDD for row in ROW_ORDER], ROW_TIME, slew_ramp())).split()
    times = [float(word) for word in words[0::2]]
    edges = [later - earlier for earlier, later in zip(times[1::2], times[2::2])]
    assert edges == pytest.approx([slew_ramp()] * (len(ROW_ORDER) - 1), abs=1e-15)


def test_transient_bounds_steps():
    setting = Setting("tt", VDD, VDDIO, 25.0, Path("h"), Path("n"), Path("f"))
    values = _transient(setting, ROW_TIME * len(ROW_ORDER), 0.5e-9)
    assert (values["vdd"], values["vddio"]) == (VDD, VDDIO)
    assert values["step_limit"] == pytest.approx(20 * 2400, abs=1)
    assert render("@step_limit@", {"step_limit": values["step_limit"]}).isdigit()


# ---------------------------------------------------------------------------
# toggle class bound
# ---------------------------------------------------------------------------
def test_toggle_bound_reads_row(monkeypatch):
    monkeypatch.setattr(inout, "LIMITS", CASES / "bench_limits_toggle.toml")
    assert toggle_bound() == pytest.approx(75e6)


def test_toggle_bound_lies_inside_search_span():
    assert TOGGLE_SPAN[0] < toggle_bound() < TOGGLE_SPAN[1]


@pytest.mark.parametrize("name", [
    "bench_limits_absent.toml",
    "bench_limits_garbled.toml",
    "bench_limits_no_toggle.toml",
    "bench_limits_wrong_unit.toml",
    "bench_limits_no_min.toml",
])
def test_toggle_bound_fails_on_bad_limits(monkeypatch, name):
    monkeypatch.setattr(inout, "LIMITS", CASES / name)
    with pytest.raises(MeasureError):
        toggle_bound()


@pytest.mark.parametrize("name", ["bench_limits_text_min.toml", "bench_limits_nan_min.toml"])
def test_toggle_bound_fails_on_bad_min(monkeypatch, name):
    monkeypatch.setattr(inout, "LIMITS", CASES / name)
    with pytest.raises(MeasureError):
        toggle_bound()


# ---------------------------------------------------------------------------
# truth table
# ---------------------------------------------------------------------------
PROBES = ["v(pad)"] + [f"v(xdut.{line}_{copy})" for copy in COPIES for line in ("pu", "pd")]


def ideal(row, vddio=VDDIO):
    pu, pd, pad = TRUTH[row]
    voltages = {"v(pad)": vddio / 2 if pad == "Z" else pad * vddio}
    for copy in COPIES:
        voltages[f"v(xdut.pu_{copy})"] = pu * vddio
        voltages[f"v(xdut.pd_{copy})"] = pd * vddio
    return voltages


def truth_table(states):
    """Probe voltages held over each visit, with a 2 ns edge after each row change."""
    table = {"time": [0.0], **{probe: [states[0][probe]] for probe in PROBES}}
    for index, state in enumerate(states):
        for time in (index * ROW_TIME + 2e-9, (index + 1) * ROW_TIME):
            table["time"].append(time)
            for probe in PROBES:
                table[probe].append(state[probe])
    return table


def test_truth_reads_ideal_cell():
    visits = truth_states(truth_table([ideal(row) for row in ROW_ORDER]), VDDIO)
    assert visits[(1, 1)] == [{"pad": 1, "pu_a": 0, "pd_a": 0, "pu_b": 0, "pd_b": 0}] * 2
    assert visits[(0, 1)][1]["pad"] == "Z"
    assert wrong_rows(truth_rows(visits)) == 0


@pytest.mark.parametrize("row", [(0, 0), (1, 1)])
@pytest.mark.parametrize("visit", [0, 1])
def test_truth_finds_one_wrong_probe(row, visit):
    states = [ideal(each) for each in ROW_ORDER]
    index = [number for number, each in enumerate(ROW_ORDER) if each == row][visit]
    states[index]["v(xdut.pd_b)"] = VDDIO - states[index]["v(xdut.pd_b)"]
    assert wrong_rows(truth_rows(truth_states(truth_table(states), VDDIO))) == 1


@pytest.mark.parametrize(("offset", "state"), [
    (0.0,   "Z"),
    (0.25,  "Z"),
    (-0.25, "Z"),
    (0.25 + 1e-6,  None),
    (-0.25 - 1e-6, None),
])
def test_truth_pad_band(offset, state):
    vddio = 2.5
    states = [ideal(row, vddio) for row in ROW_ORDER]
    states[0]["v(pad)"] = vddio / 2 + offset
    assert truth_states(truth_table(states), vddio)[ROW_ORDER[0]][0]["pad"] == state


def test_truth_fails_on_missing_row():
    visits = truth_states(truth_table([ideal(row) for row in ROW_ORDER]), VDDIO)
    del visits[(0, 1)]
    with pytest.raises(MeasureError, match="OE=0 Dout=1 was never visited"):
        truth_rows(visits)


def test_truth_fails_on_short_table():
    table = truth_table([ideal(row) for row in ROW_ORDER[:-1]])
    with pytest.raises(MeasureError, match="outside"):
        truth_states(table, VDDIO)


# ---------------------------------------------------------------------------
# power-down currents
# ---------------------------------------------------------------------------
TIMES = [0.0, RAMP_START - 1e-9, RAMP_START, 6e-6, 11e-6, 31e-6]


def powerdown_table(low, high):
    return {"time": TIMES, "i_low": low, "i_high": high}


@pytest.mark.parametrize(("first", "second"), [(-5e-6, 3e-6), (3e-6, -5e-6)])
def test_powerdown_takes_largest_ramp_current(first, second):
    table = powerdown_table([0, 0, 1e-7, first, second, 2e-8],
                            [0, 0, 2e-7, second / 2, first / 2, -4e-8])
    figures = powerdown_currents(table)
    assert figures["i_low_peak"] == pytest.approx(5e-6)
    assert figures["i_high_peak"] == pytest.approx(2.5e-6)
    assert figures["i_low_static"] == pytest.approx(2e-8)
    assert figures["i_high_static"] == pytest.approx(4e-8)


def test_powerdown_counts_ramp_start():
    table = powerdown_table([0, 0, -7e-6, 1e-6, 1e-6, 0], [0] * 6)
    assert powerdown_currents(table)["i_low_peak"] == pytest.approx(7e-6)


def test_powerdown_ignores_time_before_ramp():
    table = powerdown_table([9e-3, 9e-3, 1e-6, 1e-6, 1e-6, 0], [0] * 6)
    assert powerdown_currents(table)["i_low_peak"] == pytest.approx(1e-6)


# ---------------------------------------------------------------------------
# toggle and swing
# ---------------------------------------------------------------------------
@pytest.mark.parametrize(("low", "high", "result"), [
    (0.1 * VDDIO,        0.9 * VDDIO,        True),
    (0.1 * VDDIO + 1e-9, 0.9 * VDDIO,        False),
    (0.1 * VDDIO,        0.9 * VDDIO - 1e-9, False),
    (0.0,                VDDIO,              True),
])
def test_reaches_limits(low, high, result):
    assert reaches(low, high, VDDIO) is result


def reach_table(pads):
    """Pad values at the judged span's ends, inside it and just ahead of it."""
    start, stop = judged_span(PERIOD)
    times = [0.0, start - 1e-12, start, start + PERIOD, stop - PERIOD, stop]
    return {"time": times, "v(pad)": pads}


@pytest.mark.parametrize("pads", [
    [1.6, 1.6, 0.2, 0.1, 3.1, 3.2],
    [1.6, 1.6, 3.2, 3.1, 0.1, 0.2],
])
def test_reached_levels_both_orders(pads):
    assert reached_levels(reach_table(pads), PERIOD) == (0.1, 3.2)


def test_reached_levels_ignore_early_cycles():
    table = reach_table([-0.5, 4.0, 0.3, 0.3, 3.0, 3.0])
    assert reached_levels(table, PERIOD) == (0.3, 3.0)


def toggle_table(lows, highs, vdd=VDD):
    """c2p toggles from TOGGLE_DELAY and rises once more after the last cycle.

    The pad holds lows[k] up to c2p rise k and highs[k] up to c2p fall k, so
    the low half of cycle k holds lows[k + 1].
    """
    edge = slew_ramp()
    c2p, pad = [(0.0, 0.0)], [(0.0, lows[0])]
    for cycle in range(CYCLES):
        rise = TOGGLE_DELAY + cycle * PERIOD
        fall = rise + PERIOD / 2
        c2p += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
        pad += [(rise + PERIOD / 4, lows[cycle]), (rise + PERIOD / 4 + 1e-12, highs[cycle]),
                (fall + PERIOD / 4, highs[cycle]), (fall + PERIOD / 4 + 1e-12, lows[cycle + 1])]
    last = TOGGLE_DELAY + CYCLES * PERIOD
    stop = last + PERIOD / 4
    c2p += [(last, 0.0), (last + edge, vdd), (stop, vdd)]
    return sampled(**{"v(c2p)": c2p, "v(pad)": pad + [(stop, lows[-1])]})


# The judged cycles are 2 to 4, so their low halves hold lows[3] to lows[5]
# and their high halves highs[2] to highs[4].
@pytest.mark.parametrize(("lows", "highs"), [
    ([0.0, 0.0, 0.0, 0.3, 0.1, 0.2], [3.3, 3.3, 3.0, 3.2, 3.1]),
    ([0.0, 0.0, 0.0, 0.2, 0.1, 0.3], [3.3, 3.3, 3.1, 3.2, 3.0]),
])
def test_held_levels_take_worst_both_orders(lows, highs):
    assert held_levels(toggle_table(lows, highs), PERIOD, VDD) == pytest.approx((0.3, 3.0))


def test_held_levels_ignore_first_cycles():
    table = toggle_table([1.5, 1.5, 1.5, 0.1, 0.1, 0.1], [1.0, 1.0, 3.2, 3.2, 3.2])
    assert held_levels(table, PERIOD, VDD) == pytest.approx((0.1, 3.2))


def test_held_levels_ignore_low_of_cycle_one():
    table = toggle_table([0.0, 0.0, 0.6, 0.2, 0.1, 0.15], [3.3] * CYCLES)
    assert held_levels(table, PERIOD, VDD)[0] == pytest.approx(0.2)


def test_held_levels_fail_without_toggle():
    table = toggle_table([0.0] * (CYCLES + 1), [3.3] * CYCLES, vdd=0.0)
    with pytest.raises(MeasureError, match="rose 0 and fell 0 times"):
        held_levels(table, PERIOD, VDD)


# ---------------------------------------------------------------------------
# delay
# ---------------------------------------------------------------------------
RISE_AT = 2e-9
FALL_AT = 12e-9
STOP    = 22e-9


def delay_table(pad):
    """c2p edges at RISE_AT and FALL_AT with the pad wave as given."""
    ramp = slew_ramp()
    c2p = [(0.0, 0.0), (RISE_AT, 0.0), (RISE_AT + ramp, VDD), (FALL_AT, VDD),
           (FALL_AT + ramp, 0.0), (STOP, 0.0)]
    return sampled(**{"v(c2p)": c2p, "v(pad)": pad})


def pad_swing(rise, fall):
    return [(0.0, 0.0), (rise, 0.0), (rise + 1e-9, VDDIO), (fall, VDDIO), (fall + 1e-9, 0.0),
            (STOP, 0.0)]


@pytest.mark.parametrize(("rise", "fall"), [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_delays_both_edges(rise, fall):
    table = delay_table(pad_swing(RISE_AT + rise, FALL_AT + fall))
    shift = 0.5e-9 - slew_ramp() / 2
    assert delays(table, VDD, VDDIO, RISE_AT, FALL_AT) == pytest.approx(
        (rise + shift, fall + shift))


@pytest.mark.parametrize("late", [-1e-12, 1e-12])
def test_delays_pad_rise_against_c2p_fall(late):
    c2p_rise = RISE_AT + slew_ramp() / 2
    c2p_fall = FALL_AT + slew_ramp() / 2
    table = delay_table(pad_swing(c2p_fall - 0.5e-9 + late, 18e-9))
    if late > 0:
        with pytest.raises(MeasureError, match="did not follow"):
            delays(table, VDD, VDDIO, RISE_AT, FALL_AT)
    else:
        rise, _ = delays(table, VDD, VDDIO, RISE_AT, FALL_AT)
        assert rise == pytest.approx(c2p_fall - c2p_rise + late)


@pytest.mark.parametrize(("pad", "message"), [
    ([(0.0, 0.0), (STOP, 0.0)],                                   "no rising crossing"),
    ([(0.0, 0.0), (4e-9, 0.0), (5e-9, VDDIO), (STOP, VDDIO)],     "no falling crossing"),
])
def test_delays_fail_on_missing_pad_edge(pad, message):
    with pytest.raises(MeasureError, match=message):
        delays(delay_table(pad), VDD, VDDIO, RISE_AT, FALL_AT)


# ---------------------------------------------------------------------------
# pad capacitance
# ---------------------------------------------------------------------------
def charge_table(up, down):
    pad = [(0.0, 0.0), (1e-9, up), (9e-9, up), (10e-9, 0.0), (11e-9, down), (19e-9, down),
           (20e-9, 0.0)]
    return sampled(i_pad=pad)


@pytest.mark.parametrize(("up", "down"), [(2e-4, -3e-4), (3e-4, -2e-4)])
def test_swing_charges_keep_span_order(up, down):
    charges = swing_charges(charge_table(up, down), ((0.0, 10e-9), (10e-9, 20e-9)))
    assert charges == pytest.approx([9e-9 * up, 9e-9 * down])


def test_swing_charges_fail_past_table():
    with pytest.raises(MeasureError, match="outside"):
        swing_charges(charge_table(2e-4, -2e-4), ((0.0, 10e-9), (10e-9, 25e-9)))


# ---------------------------------------------------------------------------
# receiver trip points
# ---------------------------------------------------------------------------
SWEEP = 2e-6
EDGE  = 1e-9


def receiver_table(p2c):
    """The pad is swept up and back down over SWEEP each way."""
    pad = [(0.0, 0.0), (SWEEP, VDDIO), (2 * SWEEP, 0.0)]
    return sampled(**{"v(pad)": pad, "v(p2c)": p2c})


def switching(rise_trip, fall_trip):
    """p2c corner points switching at the given pad levels of each sweep."""
    up = rise_trip / VDDIO * SWEEP - EDGE / 2
    down = (2 - fall_trip / VDDIO) * SWEEP - EDGE / 2
    return [(0.0, 0.0), (up, 0.0), (up + EDGE, VDD), (down, VDD), (down + EDGE, 0.0),
            (2 * SWEEP, 0.0)]


@pytest.mark.parametrize(("rise", "fall"), [(1.8, 1.4), (1.4, 1.8)])
def test_trip_points_both_orders(rise, fall):
    trips = trip_points(receiver_table(switching(rise, fall)), VDD)
    assert trips == pytest.approx((rise, fall))


@pytest.mark.parametrize(("p2c", "message"), [
    ([(0.0, 0.0), (2 * SWEEP, 0.0)], "rose 0 and fell 0"),
    ([(0.0, 0.0), (1e-6, 0.0), (1.001e-6, VDD), (1.2e-6, VDD), (1.201e-6, 0.0),
      (1.4e-6, 0.0), (1.401e-6, VDD), (3e-6, VDD), (3.001e-6, 0.0), (2 * SWEEP, 0.0)],
     "rose 2 and fell 2"),
    ([(0.0, VDD), (1e-6, VDD), (1.001e-6, 0.0), (3e-6, 0.0), (3.001e-6, VDD),
      (2 * SWEEP, VDD)],
     "fell before it rose"),
])
def test_trip_points_fail_on_bad_sweep(p2c, message):
    with pytest.raises(MeasureError, match=message):
        trip_points(receiver_table(p2c), VDD)
