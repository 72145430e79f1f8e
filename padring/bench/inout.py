# ---------------------------------------------------------------------------
# inout.py: benches of the bidirectional cell on its extracted netlist
# ---------------------------------------------------------------------------

from ..spec import LIMITS, SpecError, bound
from ..spice.runner import bench_deck, printed, run
from .measure import (MeasureError, crossings, first_crossing, highest_passing, integral,
                      level, read_table, value_at, window, wrong_rows)

# ---------------------------------------------------------------------------
# bench conditions
# ---------------------------------------------------------------------------

VOUT_DROP     = 0.4        # V, VOL and vddio - VOH
C2P_SLEW      = 0.1e-9     # s, 10 % to 90 %, as the kit's Liberty measures it
ROW_TIME      = 150e-9     # s a truth row is held; the 10 kOhm pull settles in 100 ns
RAMP_START    = 1e-6       # s, iovdd ramp of the power-down bench
RAMP_TIME     = 10e-6
RAMP_HOLD     = 2e-6
SETTLE_TIME   = 2e-6       # s, settled power-down runs from a set latch state
DELAY_HOLD    = 10e-9      # s each c2p level is held in the delay bench
CAP_RAMP      = 10e-9      # s, pad ramp of the capacitance bench
CAP_SETTLE    = 15e-9      # s after each ramp, for the receiver's rppd tail
SWEEP_TIME    = 2e-6       # s, pad sweep of the receiver bench, each way
P2C_LOAD      = 10e-15     # F on p2c in the receiver bench
CYCLES        = 5          # toggle cycles run; the first two are not judged
JUDGED        = 3
TOGGLE_SPAN   = (10e6, 1e9)
TOGGLE_STEPS  = 10         # log bisection steps, about 0.7 % of the span's ratio
POINTS        = 400        # time steps a toggle period

# A transient may take this many times its fewest steps (stop over the
# largest step) before it counts as stalled and fails.
STEP_FACTOR   = 20

# level-shifter outputs set at the start of a settled power-down run, as
# fractions of vddio; the unsafe start asks for PU low and PD high in both copies
LATCH_NETS    = ("pu_ls", "pu_lsb", "pd_ls", "pd_lsb")
LATCH_STARTS  = {"unsafe": (0, 1, 1, 0), "safe": (1, 0, 0, 1)}
LATCH_CELLS   = ("xlow", "xhigh")

# rows of the pre-driver truth table: (OE, Dout) -> (PU, PD, pad)
TRUTH = {
    (0, 0): (1, 0, "Z"),
    (0, 1): (1, 0, "Z"),
    (1, 0): (1, 1, 0),
    (1, 1): (0, 0, 1),
}
# every row twice, each time after another row
ROW_ORDER = ((0, 0), (1, 0), (1, 1), (0, 1), (1, 1), (0, 0), (0, 1), (1, 0))
COPIES = ("a", "b")


def slew_ramp():
    """Full-swing ramp time of a straight edge with C2P_SLEW from 10 % to 90 %."""
    return C2P_SLEW / 0.8


def toggle_bound():
    """The class toggle rate of the locked specification, in Hz."""
    try:
        rate = bound("inout_16ma_toggle", "min", "MHz", path=LIMITS)
    except SpecError as error:
        raise MeasureError(f"toggle row: {error}") from None
    if rate <= 0:
        raise MeasureError("the toggle row has no positive min in MHz")
    return rate * 1e6


def _folder(setting, name):
    folder = setting.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _transient(setting, stop, max_step):
    """Supplies, stop time, largest step and step bound of a transient deck."""
    return {"vdd": setting.vdd, "vddio": setting.vddio, "stop": stop, "max_step": max_step,
            "step_limit": int(STEP_FACTOR * stop / max_step)}


def _pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def _steps(levels, hold, edge):
    """PWL points of a signal that holds each level for hold, changing in edge."""
    points = [(0.0, levels[0])]
    for index, value in enumerate(levels[1:], start=1):
        start = index * hold
        points += [(start, levels[index - 1]), (start + edge, value)]
    return points


# ---------------------------------------------------------------------------
# truth
# ---------------------------------------------------------------------------

def truth_states(table, vddio, vdd=None, row_time=ROW_TIME, order=ROW_ORDER):
    """Probe states at the end of each visit of each row, keyed by row.

    p2c is read on the vdd domain where the table holds it and vdd is given.
    """
    if "v(p2c)" in table and vdd is None:
        raise MeasureError("p2c was probed but no vdd was given to read it")
    time = table["time"]
    visits = {}
    for index, row in enumerate(order):
        sample = (index + 1) * row_time - 1e-9
        pad = value_at(time, table["v(pad)"], sample)
        if abs(pad - vddio / 2) <= 0.1 * vddio:
            pad_state = "Z"
        else:
            pad_state = level(pad, vddio)
        state = {"pad": pad_state}
        if "v(p2c)" in table:
            state["p2c"] = level(value_at(time, table["v(p2c)"], sample), vdd)
        for copy in COPIES:
            for line in ("pu", "pd"):
                state[f"{line}_{copy}"] = level(
                    value_at(time, table[f"v(xdut.{line}_{copy})"], sample), vddio)
        visits.setdefault(row, []).append(state)
    return visits


def truth_rows(visits):
    """One judged row a truth-table row; every visit and copy must agree with it."""
    rows = []
    for row, (pu, pd, pad) in TRUTH.items():
        if row not in visits:
            raise MeasureError(f"row OE={row[0]} Dout={row[1]} was never visited")
        judged = {}
        for number, state in enumerate(visits[row]):
            judged[f"pad/{number}"] = (pad, state["pad"])
            for copy in COPIES:
                judged[f"pu_{copy}/{number}"] = (pu, state[f"pu_{copy}"])
                judged[f"pd_{copy}/{number}"] = (pd, state[f"pd_{copy}"])
        rows.append(judged)
    return rows


def loopback_rows(visits):
    """One judged row a truth-table row with OE high: p2c must read back Dout."""
    rows = []
    for row in sorted(TRUTH):
        oe, dout = row
        if not oe:
            continue
        if row not in visits:
            raise MeasureError(f"row OE={oe} Dout={dout} was never visited")
        judged = {}
        for number, state in enumerate(visits[row]):
            if "p2c" not in state:
                raise MeasureError(f"row OE={oe} Dout={dout} has no p2c reading")
            judged[f"p2c/{number}"] = (dout, state["p2c"])
        rows.append(judged)
    return rows


def truth(setting):
    oe = [row[0] * setting.vdd for row in ROW_ORDER]
    dout = [row[1] * setting.vdd for row in ROW_ORDER]
    values = {**_transient(setting, ROW_TIME * len(ROW_ORDER), 0.5e-9),
              "oe_wave": _pwl(_steps(oe, ROW_TIME, slew_ramp())),
              "dout_wave": _pwl(_steps(dout, ROW_TIME, slew_ramp())),
              "mid": setting.vddio / 2}
    folder = _folder(setting, "truth")
    run(bench_deck("inout_16ma_truth", setting, values), folder, "truth")
    probes = ["v(pad)", "v(p2c)"] + [f"v(xdut.{line}_{copy})" for copy in COPIES
                                     for line in ("pu", "pd")]
    table = read_table(folder / "truth.txt", probes)
    visits = truth_states(table, setting.vddio, setting.vdd)
    for row, states in visits.items():
        for state in states:
            print(f"# OE {row[0]} Dout {row[1]}: " + " ".join(f"{k} {v}" for k, v in state.items()))
    return {"wrong_rows": wrong_rows(truth_rows(visits)),
            "loopback_wrong_rows": wrong_rows(loopback_rows(visits))}


# ---------------------------------------------------------------------------
# power-down
# ---------------------------------------------------------------------------

def powerdown_currents(table):
    """Largest pad current during the ramp and the settled currents at its end, in A."""
    time = table["time"]
    figures = {}
    for name in ("i_low", "i_high"):
        values = table[name]
        figures[f"{name}_peak"] = max(abs(v) for v in window(time, values, RAMP_START, time[-1]))
        figures[f"{name}_static"] = abs(values[-1])
    return figures


def latch_probes():
    """Probe of every level-shifter output of both cells, with its net."""
    return {f"v({cell}.{net}_{copy})": net for cell in LATCH_CELLS for copy in COPIES
            for net in LATCH_NETS}


def latch_held(table, levels, vddio):
    """Fail unless every level-shifter output starts within 5 % of vddio of its set level."""
    for probe, net in latch_probes().items():
        start = table[probe][0]
        if abs(start - levels[net]) > 0.05 * vddio:
            raise MeasureError(f"{probe} starts at {start:.3f} V, not at its set "
                               f"{levels[net]:.3f} V")


def settled_currents(table):
    """Pad currents at the end of a settled run, in A."""
    return {name: abs(table[name][-1]) for name in ("i_low", "i_high")}


def powerdown_settled(setting, start):
    levels = {net: share * setting.vddio for net, share in zip(LATCH_NETS, LATCH_STARTS[start])}
    values = {**_transient(setting, SETTLE_TIME, 2e-9), **levels}
    del values["vdd"]
    folder = _folder(setting, f"powerdown_{start}")
    run(bench_deck("inout_16ma_powerdown_settled", setting, values), folder, "settled")
    table = read_table(folder / "settled.txt", ["i_low", "i_high"] + list(latch_probes()))
    latch_held(table, levels, setting.vddio)
    return settled_currents(table)


def powerdown(setting):
    values = {**_transient(setting, RAMP_START + RAMP_TIME + RAMP_HOLD, 1e-9),
              "ramp_start": RAMP_START, "ramp_end": RAMP_START + RAMP_TIME}
    del values["vdd"]
    folder = _folder(setting, "powerdown")
    run(bench_deck("inout_16ma_powerdown", setting, values), folder, "powerdown")
    table = read_table(folder / "powerdown.txt", ("v(iovdd)", "i_low", "i_high"))
    if abs(table["v(iovdd)"][-1] - setting.vddio) > 1e-3:
        raise MeasureError("iovdd did not reach vddio")
    runs = {start: powerdown_settled(setting, start) for start in LATCH_STARTS}
    return powerdown_figures(powerdown_currents(table), runs)


def powerdown_figures(ramp, runs):
    """Figures in uA from the ramp's currents and the settled runs of each latch start.

    The settled figure is the largest of the ramp's end and every settled run;
    the pad figure is the largest current of all.
    """
    currents = dict(ramp)
    settled = [ramp["i_low_static"], ramp["i_high_static"]]
    for start in LATCH_STARTS:
        if start not in runs:
            raise MeasureError(f"no settled run from the {start} latch start")
        for name in ("i_low", "i_high"):
            currents[f"{name}_{start}"] = runs[start][name]
            settled.append(runs[start][name])
    figures = {f"{name}_ua": value * 1e6 for name, value in currents.items()}
    figures["pad_ua"] = max(currents.values()) * 1e6
    figures["static_ua"] = max(settled) * 1e6
    return figures


# ---------------------------------------------------------------------------
# drive
# ---------------------------------------------------------------------------

def drive(setting):
    values = {"vdd": setting.vdd, "vddio": setting.vddio,
              "vol": VOUT_DROP, "voh": setting.vddio - VOUT_DROP}
    output = run(bench_deck("inout_16ma_drive", setting, values),
                 _folder(setting, "drive"), "drive")
    currents = printed(output, ("iol", "ioh"))
    return {"iol_ma": currents["iol"] * 1e3, "ioh_ma": currents["ioh"] * 1e3}


# ---------------------------------------------------------------------------
# swing and toggle
# ---------------------------------------------------------------------------

TOGGLE_DELAY = 2e-9


def judged_span(period):
    return TOGGLE_DELAY + (CYCLES - JUDGED) * period, TOGGLE_DELAY + CYCLES * period


def cycle_swings(table, period, vddio):
    """Pad crossings of 90 % of vddio rising and 10 % falling in each judged cycle.

    Each cycle is one period from its c2p rise, and a crossing on the boundary
    counts in the later cycle, so that every crossing counts once.
    """
    time, pad = table["time"], table["v(pad)"]
    start, stop = judged_span(period)
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the table spans {time[0]:.4g} to {time[-1]:.4g} s, "
                           f"not the judged cycles {start:.4g} to {stop:.4g} s")
    ups = crossings(time, pad, 0.9 * vddio, 1)
    downs = crossings(time, pad, 0.1 * vddio, -1)
    counts = []
    for cycle in range(JUDGED):
        begin = start + cycle * period
        end = begin + period
        counts.append((sum(begin <= point < end for point in ups),
                       sum(begin <= point < end for point in downs)))
    return counts


def held_levels(table, period, vdd):
    """Worst pad level held at the end of each judged half cycle.

    The pad is read where c2p passes vdd / 2 to start the next edge, so the
    low level is the highest of those reads and the high level the lowest.
    A judged cycle's low half ends with the rise that opens the next cycle.
    """
    time, c2p, pad = table["time"], table["v(c2p)"], table["v(pad)"]
    start, stop = judged_span(period)
    rises = [t for t in crossings(time, c2p, vdd / 2, 1)
             if start + period / 2 < t <= stop + period / 4]
    falls = [t for t in crossings(time, c2p, vdd / 2, -1) if start < t <= stop]
    if len(rises) != JUDGED or len(falls) != JUDGED:
        raise MeasureError(f"c2p rose {len(rises)} and fell {len(falls)} times "
                           f"in {JUDGED} judged cycles")
    return (max(value_at(time, pad, t) for t in rises),
            min(value_at(time, pad, t) for t in falls))


def toggle_run(setting, frequency, name):
    period = 1.0 / frequency
    values = {**_transient(setting, TOGGLE_DELAY + (CYCLES + 0.25) * period, period / POINTS),
              "delay": TOGGLE_DELAY, "edge": slew_ramp(),
              "high": period / 2 - slew_ramp(), "period": period}
    folder = _folder(setting, name)
    run(bench_deck("inout_16ma_toggle", setting, values), folder, "toggle")
    return read_table(folder / "toggle.txt", ("v(c2p)", "v(pad)"))


def swings_every_cycle(counts):
    """True when each judged cycle rises through 90 % and falls through 10 % once."""
    if len(counts) != JUDGED:
        raise MeasureError(f"{len(counts)} cycles counted, not {JUDGED}")
    return all(count == (1, 1) for count in counts)


def swing(setting):
    period = 1.0 / toggle_bound()
    low, high = held_levels(toggle_run(setting, 1.0 / period, "swing"), period, setting.vdd)
    return {"low_fraction": low / setting.vddio, "high_fraction": high / setting.vddio}


def toggle(setting):
    tried = []

    def passes(frequency):
        table = toggle_run(setting, frequency, f"toggle_{len(tried):02d}")
        counts = cycle_swings(table, 1.0 / frequency, setting.vddio)
        tried.append(frequency)
        print(f"# {frequency / 1e6:9.3f} MHz: rising through 90 % / falling through 10 % "
              "in each judged cycle " + " ".join(f"{up}/{down}" for up, down in counts))
        return swings_every_cycle(counts)

    rate = highest_passing(passes, *TOGGLE_SPAN, TOGGLE_STEPS)
    return {"rate_mhz": rate / 1e6}


# ---------------------------------------------------------------------------
# delay
# ---------------------------------------------------------------------------

def delays(table, vdd, vddio, rise_at, fall_at):
    """c2p to pad delays at 50 % of each supply, for the edges after rise_at and fall_at."""
    time, c2p, pad = table["time"], table["v(c2p)"], table["v(pad)"]
    c2p_rise = first_crossing(time, c2p, vdd / 2, 1, after=rise_at)
    c2p_fall = first_crossing(time, c2p, vdd / 2, -1, after=fall_at)
    pad_rise = first_crossing(time, pad, vddio / 2, 1, after=c2p_rise)
    pad_fall = first_crossing(time, pad, vddio / 2, -1, after=c2p_fall)
    if pad_rise >= c2p_fall or pad_fall >= time[-1]:
        raise MeasureError("the pad did not follow c2p within its hold time")
    return pad_rise - c2p_rise, pad_fall - c2p_fall


def delay(setting):
    ramp = slew_ramp()
    rise_at, fall_at = 2e-9, 2e-9 + DELAY_HOLD
    wave = [(0, 0), (rise_at, 0), (rise_at + ramp, setting.vdd),
            (fall_at, setting.vdd), (fall_at + ramp, 0)]
    values = {**_transient(setting, fall_at + DELAY_HOLD, 20e-12), "dout_wave": _pwl(wave)}
    folder = _folder(setting, "delay")
    run(bench_deck("inout_16ma_delay", setting, values), folder, "delay")
    table = read_table(folder / "delay.txt", ("v(c2p)", "v(pad)"))
    rise, fall = delays(table, setting.vdd, setting.vddio, rise_at, fall_at)
    return {"rise_ns": rise * 1e9, "fall_ns": fall * 1e9}


# ---------------------------------------------------------------------------
# pad capacitance
# ---------------------------------------------------------------------------

def swing_charges(table, spans):
    """Charge into the pad over each (start, stop) span, in C."""
    return [integral(table["time"], table["i_pad"], start, stop) for start, stop in spans]


def padcap(setting):
    up = 5e-9
    down = up + CAP_RAMP + CAP_SETTLE
    stop = down + CAP_RAMP + CAP_SETTLE
    wave = [(0, 0), (up, 0), (up + CAP_RAMP, setting.vddio),
            (down, setting.vddio), (down + CAP_RAMP, 0)]
    values = {**_transient(setting, stop, 50e-12), "pad_wave": _pwl(wave)}
    folder = _folder(setting, "padcap")
    run(bench_deck("inout_16ma_padcap", setting, values), folder, "padcap")
    table = read_table(folder / "padcap.txt", ("v(pad)", "i_pad"))
    rising, falling = swing_charges(table, ((up, down), (down, stop)))
    if rising <= 0 or falling >= 0:
        raise MeasureError("the pad charge has the wrong sense on a ramp")
    rise_pf = rising / setting.vddio * 1e12
    fall_pf = -falling / setting.vddio * 1e12
    return {"rise_pf": rise_pf, "fall_pf": fall_pf, "pad_pf": max(rise_pf, fall_pf)}


# ---------------------------------------------------------------------------
# receiver
# ---------------------------------------------------------------------------

def trip_points(table, vdd):
    """Pad levels where p2c passes vdd / 2, once rising and once falling."""
    time, pad, p2c = table["time"], table["v(pad)"], table["v(p2c)"]
    ups = crossings(time, p2c, vdd / 2, 1)
    downs = crossings(time, p2c, vdd / 2, -1)
    if len(ups) != 1 or len(downs) != 1:
        raise MeasureError(f"p2c rose {len(ups)} and fell {len(downs)} times on one sweep")
    if downs[0] <= ups[0]:
        raise MeasureError("p2c fell before it rose on a sweep that rises first")
    return value_at(time, pad, ups[0]), value_at(time, pad, downs[0])


def receiver(setting):
    start = 20e-9
    top = start + SWEEP_TIME
    wave = [(0, 0), (start, 0), (top, setting.vddio), (top + 20e-9, setting.vddio),
            (top + 20e-9 + SWEEP_TIME, 0)]
    values = {**_transient(setting, top + 40e-9 + SWEEP_TIME, 2e-9),
              "pad_wave": _pwl(wave), "p2c_load": P2C_LOAD}
    folder = _folder(setting, "receiver")
    run(bench_deck("inout_16ma_receiver", setting, values), folder, "receiver")
    table = read_table(folder / "receiver.txt", ("v(pad)", "v(p2c)"))
    return receiver_figures(table, setting.vdd)


def receiver_figures(table, vdd):
    """Trip points and hysteresis, the rising less the falling trip point."""
    rise, fall = trip_points(table, vdd)
    return {"trip_rise_v": rise, "trip_fall_v": fall, "hysteresis_v": rise - fall}


# ---------------------------------------------------------------------------
# leakage
# ---------------------------------------------------------------------------

# DC states: driving cell with Dout low and high, disabled cell with the pad
# at 0 V (p0) and at vddio (p1) and Dout low and high
LEAKAGE_STATES = ("on_d0", "on_d1", "off_p0_d0", "off_p0_d1", "off_p1_d0", "off_p1_d1")
SUPPLIES = ("vdd", "iovdd")


def largest_currents(currents):
    """Largest magnitude of each supply's current over the states, with its state."""
    missing = [f"{state}_{supply}" for state in LEAKAGE_STATES for supply in SUPPLIES
               if f"{state}_{supply}" not in currents]
    if missing:
        raise MeasureError("no current for " + ", ".join(missing))
    figures = {}
    for supply in SUPPLIES:
        named = [(abs(currents[f"{state}_{supply}"]), state) for state in LEAKAGE_STATES]
        value, state = max(named)
        figures[supply] = (value, state)
    return figures


def leakage(setting):
    values = {"vdd": setting.vdd, "vddio": setting.vddio}
    output = run(bench_deck("inout_16ma_leakage", setting, values),
                 _folder(setting, "leakage"), "leakage")
    return leakage_figures(output)


def leakage_figures(output):
    """Figures in uA from the deck's printed currents: every state and each largest."""
    names = [f"{state}_{supply}" for state in LEAKAGE_STATES for supply in SUPPLIES]
    currents = printed(output, names)
    figures = {f"{name}_ua": value * 1e6 for name, value in currents.items()}
    for supply, (value, state) in largest_currents(currents).items():
        print(f"# largest {supply} current in state {state}")
        figures[f"{supply}_ua"] = value * 1e6
    return figures


BENCHES = {
    "inout_16ma_truth": truth,
    "inout_16ma_powerdown": powerdown,
    "inout_16ma_drive": drive,
    "inout_16ma_swing": swing,
    "inout_16ma_toggle": toggle,
    "inout_16ma_delay": delay,
    "inout_16ma_padcap": padcap,
    "inout_16ma_receiver": receiver,
    "inout_16ma_leakage": leakage,
}
