# ---------------------------------------------------------------------------
# test_bench_inout.py: measurements of the bidirectional cell benches
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from padring.bench import inout
from padring.bench.inout import (
    C2P_SLEW, COPIES, CYCLES, JUDGED, LATCH_STARTS, LEAKAGE_STATES, RAMP_START, ROW_ORDER,
    ROW_TIME, TOGGLE_DELAY, TOGGLE_SPAN, TRUTH, _pwl, _steps, _transient, cycle_swings, delays,
    held_levels, judged_span, largest_currents, latch_held, latch_probes, leakage_figures,
    loopback_rows, powerdown_currents, powerdown_figures, receiver_figures, settled_currents,
    slew_ramp, swing_charges, swings_every_cycle, toggle_bound, trip_points, truth_rows,
    truth_states,
)
from padring.bench.measure import MeasureError, crossings, window, wrong_rows
from padring.spice.runner import Setting, SpiceError, render

CASES  = Path(__file__).resolve().parents[1] / "cases"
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


def truth_table(states, probes=PROBES):
    """Probe voltages held over each visit, with a 2 ns edge after each row change."""
    table = {"time": [0.0], **{probe: [states[0][probe]] for probe in probes}}
    for index, state in enumerate(states):
        for time in (index * ROW_TIME + 2e-9, (index + 1) * ROW_TIME):
            table["time"].append(time)
            for probe in probes:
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
# loopback
# ---------------------------------------------------------------------------
def with_p2c(states, vdd=VDD):
    """States with p2c following Dout where OE is high, and high where OE is low."""
    for row, state in zip(ROW_ORDER, states):
        state["v(p2c)"] = row[1] * vdd if row[0] else vdd
    return states


def loopback_table(states):
    return truth_table(states, PROBES + ["v(p2c)"])


def test_loopback_of_ideal_cell():
    table = loopback_table(with_p2c([ideal(row) for row in ROW_ORDER]))
    visits = truth_states(table, VDDIO, VDD)
    assert [state["p2c"] for state in visits[(1, 0)]] == [0, 0]
    assert [state["p2c"] for state in visits[(1, 1)]] == [1, 1]
    assert wrong_rows(loopback_rows(visits)) == 0


@pytest.mark.parametrize("row", [(1, 0), (1, 1)])
@pytest.mark.parametrize("visit", [0, 1])
def test_loopback_finds_one_wrong_visit(row, visit):
    states = with_p2c([ideal(each) for each in ROW_ORDER])
    index = [number for number, each in enumerate(ROW_ORDER) if each == row][visit]
    states[index]["v(p2c)"] = VDD - states[index]["v(p2c)"]
    visits = truth_states(loopback_table(states), VDDIO, VDD)
    assert wrong_rows(loopback_rows(visits)) == 1


def test_loopback_counts_inverted_p2c_in_both_rows():
    states = with_p2c([ideal(row) for row in ROW_ORDER])
    for row, state in zip(ROW_ORDER, states):
        if row[0]:
            state["v(p2c)"] = VDD - state["v(p2c)"]
    visits = truth_states(loopback_table(states), VDDIO, VDD)
    assert wrong_rows(loopback_rows(visits)) == 2


@pytest.mark.parametrize(("fraction", "wrong"), [(0.9 + 1e-6, 0), (0.9 - 1e-6, 1)])
def test_loopback_level_limit(fraction, wrong):
    states = with_p2c([ideal(row) for row in ROW_ORDER])
    states[ROW_ORDER.index((1, 1))]["v(p2c)"] = fraction * VDD
    visits = truth_states(loopback_table(states), VDDIO, VDD)
    assert wrong_rows(loopback_rows(visits)) == wrong


def test_loopback_ignores_rows_with_oe_low():
    states = with_p2c([ideal(row) for row in ROW_ORDER])
    for row, state in zip(ROW_ORDER, states):
        if not row[0]:
            state["v(p2c)"] = 0.5 * VDD
    visits = truth_states(loopback_table(states), VDDIO, VDD)
    assert wrong_rows(loopback_rows(visits)) == 0


def test_loopback_fails_without_p2c():
    visits = truth_states(truth_table([ideal(row) for row in ROW_ORDER]), VDDIO)
    with pytest.raises(MeasureError, match="no p2c reading"):
        loopback_rows(visits)


def test_loopback_fails_on_missing_row():
    visits = truth_states(loopback_table(with_p2c([ideal(row) for row in ROW_ORDER])), VDDIO, VDD)
    del visits[(1, 1)]
    with pytest.raises(MeasureError, match="OE=1 Dout=1 was never visited"):
        loopback_rows(visits)


def test_p2c_needs_vdd():
    table = loopback_table(with_p2c([ideal(row) for row in ROW_ORDER]))
    with pytest.raises(MeasureError, match="no vdd"):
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
# A pad following c2p: up through 90 % at a quarter period after each c2p rise
# and down through 10 % a quarter period after each fall, with levels as given.
def pad_wave(highs, lows, period=PERIOD, vddio=VDDIO):
    points = [(0.0, lows[0] * vddio)]
    for cycle in range(CYCLES):
        rise = TOGGLE_DELAY + cycle * period
        points += [(rise + period / 8, lows[cycle] * vddio),
                   (rise + 3 * period / 8, highs[cycle] * vddio),
                   (rise + 5 * period / 8, highs[cycle] * vddio),
                   (rise + 7 * period / 8, lows[cycle + 1] * vddio)]
    points.append((TOGGLE_DELAY + (CYCLES + 0.25) * period, lows[-1] * vddio))
    return sampled(**{"v(pad)": points})


def test_full_swing_passes_every_cycle():
    counts = cycle_swings(pad_wave([1.0] * CYCLES, [0.0] * (CYCLES + 1)), PERIOD, VDDIO)
    assert counts == [(1, 1)] * JUDGED
    assert swings_every_cycle(counts)


# one full swing in three cycles: the pooled minimum and maximum of the
# judged cycles still span 0 V to vddio
def test_half_rate_pad_fails():
    highs = [0.5, 0.5, 1.0, 0.5, 0.5]
    lows = [0.0, 0.5, 0.5, 0.5, 0.0, 0.5]
    table = pad_wave(highs, lows)
    judged = window(table["time"], table["v(pad)"], *judged_span(PERIOD))
    assert (min(judged), max(judged)) == pytest.approx((0.0, VDDIO))
    assert not swings_every_cycle(cycle_swings(table, PERIOD, VDDIO))


@pytest.mark.parametrize(("cycle", "high", "result"), [
    (2, 0.9 + 1e-6, True),
    (2, 0.9 - 1e-6, False),
    (4, 0.9 - 1e-6, False),
])
def test_high_level_limit(cycle, high, result):
    highs = [1.0] * CYCLES
    highs[cycle] = high
    counts = cycle_swings(pad_wave(highs, [0.0] * (CYCLES + 1)), PERIOD, VDDIO)
    assert swings_every_cycle(counts) is result


@pytest.mark.parametrize(("cycle", "low", "result"), [
    (3, 0.1 - 1e-6, True),
    (3, 0.1 + 1e-6, False),
    (5, 0.1 + 1e-6, False),
])
def test_low_level_limit(cycle, low, result):
    lows = [0.0] * (CYCLES + 1)
    lows[cycle] = low
    counts = cycle_swings(pad_wave([1.0] * CYCLES, lows), PERIOD, VDDIO)
    assert swings_every_cycle(counts) is result


def test_unjudged_cycles_do_not_count():
    highs = [0.5, 0.5, 1.0, 1.0, 1.0]
    lows = [0.5, 0.5, 0.0, 0.0, 0.0, 0.0]
    counts = cycle_swings(pad_wave(highs, lows), PERIOD, VDDIO)
    assert counts == [(1, 1)] * JUDGED


def test_crossing_on_cycle_boundary_counts_once():
    start, stop = judged_span(PERIOD)
    time = [0.0, start - PERIOD / 4, start + PERIOD, start + PERIOD * 1.25, stop + PERIOD / 4]
    pad = [0.0, 0.0, 0.9 * VDDIO, VDDIO, VDDIO]
    counts = cycle_swings({"time": time, "v(pad)": pad}, PERIOD, VDDIO)
    assert [up for up, _ in counts] == [0, 1, 0]


def test_ringing_pad_fails():
    table = pad_wave([1.0] * CYCLES, [0.0] * (CYCLES + 1))
    start, _ = judged_span(PERIOD)
    time, pad = table["time"], table["v(pad)"]
    dip = start + PERIOD * 0.55
    index = next(number for number, point in enumerate(time) if point > dip)
    time.insert(index, dip)
    pad.insert(index, 0.8 * VDDIO)
    counts = cycle_swings({"time": time, "v(pad)": pad}, PERIOD, VDDIO)
    assert counts[0] == (2, 1)
    assert not swings_every_cycle(counts)


def test_cycle_swings_fail_on_short_table():
    table = pad_wave([1.0] * CYCLES, [0.0] * (CYCLES + 1))
    _, stop = judged_span(PERIOD)
    keep = [number for number, point in enumerate(table["time"]) if point < stop - PERIOD / 2]
    short = {name: [values[number] for number in keep] for name, values in table.items()}
    with pytest.raises(MeasureError, match="not the judged cycles"):
        cycle_swings(short, PERIOD, VDDIO)


def test_swings_fail_on_wrong_cycle_count():
    with pytest.raises(MeasureError, match="2 cycles"):
        swings_every_cycle([(1, 1), (1, 1)])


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


@pytest.mark.parametrize(("rise", "fall"), [(1.8, 1.4), (1.4, 1.8)])
def test_hysteresis_is_rise_less_fall(rise, fall):
    figures = receiver_figures(receiver_table(switching(rise, fall)), VDD)
    assert figures["hysteresis_v"] == pytest.approx(rise - fall)


@pytest.mark.parametrize("hysteresis", [0.3 - 1e-4, 0.3 + 1e-4])
def test_hysteresis_near_its_row(hysteresis):
    figures = receiver_figures(receiver_table(switching(1.5 + hysteresis, 1.5)), VDD)
    assert figures["hysteresis_v"] == pytest.approx(hysteresis, abs=1e-6)


def test_hysteresis_fails_without_p2c_edge():
    with pytest.raises(MeasureError, match="rose 0 and fell 0"):
        receiver_figures(receiver_table([(0.0, 0.0), (2 * SWEEP, 0.0)]), VDD)


# ---------------------------------------------------------------------------
# settled power-down currents
# ---------------------------------------------------------------------------
def ramp_currents(low=1e-11, high=2e-11):
    return {"i_low_peak": 3e-6, "i_high_peak": 1e-6, "i_low_static": low, "i_high_static": high}


def test_unsafe_start_asks_for_driver_on():
    levels = dict(zip(("pu_ls", "pu_lsb", "pd_ls", "pd_lsb"), LATCH_STARTS["unsafe"]))
    assert levels["pu_lsb"] == 1 and levels["pu_ls"] == 0
    assert levels["pd_lsb"] == 0 and levels["pd_ls"] == 1
    assert LATCH_STARTS["safe"] == tuple(1 - share for share in LATCH_STARTS["unsafe"])


@pytest.mark.parametrize(("unsafe", "safe"), [(5e-6, 2e-6), (2e-6, 5e-6)])
def test_static_takes_largest_settled_run(unsafe, safe):
    runs = {"unsafe": {"i_low": 1e-12, "i_high": unsafe},
            "safe": {"i_low": safe, "i_high": 1e-12}}
    figures = powerdown_figures(ramp_currents(), runs)
    assert figures["static_ua"] == pytest.approx(5.0)
    assert figures["pad_ua"] == pytest.approx(5.0)


@pytest.mark.parametrize(("low", "high"), [(4e-6, 1e-6), (1e-6, 4e-6)])
def test_static_counts_ramp_end(low, high):
    runs = {start: {"i_low": 1e-12, "i_high": 1e-12} for start in LATCH_STARTS}
    figures = powerdown_figures(ramp_currents(low, high), runs)
    assert figures["static_ua"] == pytest.approx(4.0)


def test_static_leaves_out_ramp_peak():
    runs = {start: {"i_low": 1e-12, "i_high": 1e-12} for start in LATCH_STARTS}
    figures = powerdown_figures(ramp_currents(), runs)
    assert figures["static_ua"] == pytest.approx(2e-5)
    assert figures["pad_ua"] == pytest.approx(3.0)


def test_static_fails_without_a_start():
    with pytest.raises(MeasureError, match="safe latch start"):
        powerdown_figures(ramp_currents(), {"unsafe": {"i_low": 0.0, "i_high": 0.0}})


def test_settled_currents_take_magnitude_at_end():
    table = {"time": [0.0, 1e-6, 2e-6], "i_low": [5e-6, 1e-6, -3e-9], "i_high": [0, 0, 2e-9]}
    assert settled_currents(table) == pytest.approx({"i_low": 3e-9, "i_high": 2e-9})


def latch_table(levels, vddio=VDDIO):
    return {probe: [levels[net] * vddio, levels[net] * vddio]
            for probe, net in latch_probes().items()}


def test_latch_probes_cover_both_copies_and_cells():
    probes = latch_probes()
    assert len(probes) == 16
    assert probes["v(xhigh.pd_lsb_b)"] == "pd_lsb"


@pytest.mark.parametrize(("offset", "held"), [(0.05 * VDDIO - 1e-6, True),
                                              (0.05 * VDDIO + 1e-6, False)])
def test_latch_held_limit(offset, held):
    shares = dict(zip(("pu_ls", "pu_lsb", "pd_ls", "pd_lsb"), LATCH_STARTS["unsafe"]))
    levels = {net: share * VDDIO for net, share in shares.items()}
    table = latch_table(shares)
    table["v(xlow.pd_lsb_a)"][0] += offset
    if held:
        latch_held(table, levels, VDDIO)
    else:
        with pytest.raises(MeasureError, match="pd_lsb_a"):
            latch_held(table, levels, VDDIO)


# ---------------------------------------------------------------------------
# leakage
# ---------------------------------------------------------------------------
def state_currents(vdd=1e-9, iovdd=1e-6):
    return {f"{state}_{supply}": (vdd if supply == "vdd" else iovdd)
            for state in LEAKAGE_STATES for supply in ("vdd", "iovdd")}


@pytest.mark.parametrize(("first", "second"), [("on_d1", "off_p1_d0"), ("off_p1_d0", "on_d1")])
def test_leakage_takes_largest_state(first, second):
    currents = state_currents()
    currents[f"{first}_vdd"] = 3e-6
    currents[f"{second}_vdd"] = 2e-6
    currents[f"{second}_iovdd"] = -8e-6
    figures = largest_currents(currents)
    assert figures["vdd"] == (pytest.approx(3e-6), first)
    assert figures["iovdd"] == (pytest.approx(8e-6), second)


def test_leakage_fails_on_missing_state():
    currents = state_currents()
    del currents["off_p0_d1_iovdd"]
    with pytest.raises(MeasureError, match="off_p0_d1_iovdd"):
        largest_currents(currents)


@pytest.mark.parametrize("output", [
    "on_d0_vdd = 1e-9\non_d0_iovdd = oops\n",
    "on_d0_vdd = 1e-9\n",
])
def test_leakage_output_garbled_or_short(output):
    with pytest.raises(SpiceError):
        leakage_figures(output)


def test_leakage_figures_from_output():
    lines = [f"{name} = {value!r}" for name, value in state_currents().items()]
    lines[3] = "on_d1_iovdd = -2.5e-06"
    figures = leakage_figures("\n".join(lines))
    assert figures["iovdd_ua"] == pytest.approx(2.5)
    assert figures["vdd_ua"] == pytest.approx(1e-3)
