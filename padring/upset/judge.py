# ---------------------------------------------------------------------------
# judge.py: upset criteria on the waveforms of one strike
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from ..bench.measure import MeasureError

# criteria, as times in s and levels in V
MID_TIME   = 0.2e-9      # the pad past vddio / 2
LEVEL_TIME = 0.2e-9      # the pad out of its 3.3 V CMOS level
P2C_TIME   = 0.1e-9      # p2c past vdd / 2
EDGE_LATE  = 2e-9        # a toggled edge later than without the strike
LEVEL_LOW  = 0.8         # VIL and VIH of 3.3 V CMOS
LEVEL_HIGH = 2.0
# p2c may follow a pad edge by up to this much and still count as following it
P2C_LAG    = 1.5e-9


@dataclass(frozen=True)
class State:
    name: str
    enable: int          # c2p_en
    start: int           # c2p and the pad before any toggle
    toggles: bool        # c2p changes 1 ns after the strike
    holder: str = ""     # n or p: the 2 mA finger holding the pad with OE low

    @property
    def driving(self):
        return bool(self.enable) and not self.toggles

    @property
    def end(self):
        """Pad level at the end of the run, without a strike."""
        return 1 - self.start if self.toggles else self.start

    def criteria(self):
        if self.toggles:
            return ("edge", "p2c")
        if self.driving:
            return ("mid", "level", "p2c")
        return ("level", "p2c")


STATES = (
    State("drive_high",  1, 1, False),
    State("drive_low",   1, 0, False),
    State("hold_high",   0, 1, False, "p"),
    State("hold_low",    0, 0, False, "n"),
    State("toggle_rise", 1, 0, True),
    State("toggle_fall", 1, 1, True),
)
CRITERIA = ("mid", "level", "edge", "p2c")


# ---------------------------------------------------------------------------
# crossings with short pulses removed
# ---------------------------------------------------------------------------

def transitions(time, values, threshold, least):
    """Crossings of threshold as (time, +1 or -1), pulses shorter than least removed.

    A pulse is a span between two crossings; one at the end of the table
    counts whatever its length, since it has not ended.
    """
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("a waveform needs as many values as times, at least two")
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < threshold) != (after < threshold):
            share = (threshold - before) / (after - before)
            point = time[index - 1] + share * (time[index] - time[index - 1])
            found.append((point, 1 if after >= threshold else -1))
    while True:
        short = next((index for index in range(len(found) - 1)
                      if found[index + 1][0] - found[index][0] < least), None)
        if short is None:
            return found
        del found[short:short + 2]


def level_threshold(side):
    return LEVEL_HIGH if side else LEVEL_LOW


# ---------------------------------------------------------------------------
# one run against its state
# ---------------------------------------------------------------------------

def reach_time(time, pad, rising):
    """When the pad last enters the new level of an edge and stays; None if it ends outside."""
    moves = transitions(time, pad, level_threshold(rising), LEVEL_TIME)
    inside = pad[-1] >= LEVEL_HIGH if rising else pad[-1] <= LEVEL_LOW
    if not inside:
        return None
    entering = [point for point, sense in moves if sense == (1 if rising else -1)]
    if not entering:
        raise MeasureError("the pad ends at the new level without entering it")
    return entering[-1]


def p2c_follows(time, pad, p2c, vdd, vddio):
    """True when p2c makes every pad edge and no other, each within P2C_LAG."""
    pad_moves = transitions(time, pad, vddio / 2, P2C_TIME)
    p2c_moves = transitions(time, p2c, vdd / 2, P2C_TIME)
    if [sense for _, sense in pad_moves] != [sense for _, sense in p2c_moves]:
        return False
    return all(abs(b - a) <= P2C_LAG for (a, _), (b, _) in zip(pad_moves, p2c_moves))


def upsets(state, table, vdd, vddio, reference_reach=None):
    """Criterion -> upset for one run; the reach time of a toggled edge too."""
    time, pad, p2c = table["time"], table["v(pad)"], table["v(p2c)"]
    found = {}
    if state.toggles:
        reach = reach_time(time, pad, rising=bool(state.end))
        if reference_reach is None:
            late = reach is None
        else:
            late = reach is None or reach - reference_reach > EDGE_LATE
        found["edge"] = late
        found["p2c"] = not p2c_follows(time, pad, p2c, vdd, vddio)
        return found, reach
    if state.driving:
        found["mid"] = bool(transitions(time, pad, vddio / 2, MID_TIME))
    found["level"] = bool(transitions(time, pad, level_threshold(state.start), LEVEL_TIME))
    found["p2c"] = bool(transitions(time, p2c, vdd / 2, P2C_TIME))
    return found, None


# ---------------------------------------------------------------------------
# disturbance against the unstruck run
# ---------------------------------------------------------------------------

def resample(time, values, points):
    """values at each of points (sorted), linear, by one merge walk."""
    out = []
    index = 1
    for point in points:
        if point < time[0] or point > time[-1]:
            raise MeasureError(f"{point:.4g} lies outside {time[0]:.4g} to {time[-1]:.4g}")
        while index < len(time) - 1 and time[index] < point:
            index += 1
        start, stop = time[index - 1], time[index]
        share = 0.0 if stop == start else (point - start) / (stop - start)
        out.append(values[index - 1] + share * (values[index] - values[index - 1]))
    return out


def deviation(table, reference, column):
    """The signed extreme of a waveform less its unstruck run's, at the run's points."""
    time = table["time"]
    if time[-1] > reference["time"][-1]:
        raise MeasureError("the run outlasts its unstruck reference")
    base = resample(reference["time"], reference[column], time)
    differences = [value - other for value, other in zip(table[column], base)]
    high, low = max(differences), min(differences)
    return high if high >= -low else low
