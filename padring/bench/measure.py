# ---------------------------------------------------------------------------
# measure.py: waveform tables, crossings, levels and searches
# ---------------------------------------------------------------------------

import math
from pathlib import Path


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# wrdata tables
# ---------------------------------------------------------------------------

def read_table(path, columns):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise MeasureError(f"{path} names {', '.join(doubled)} twice; wr_singlescale unset?")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    data = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number}: {len(words)} values for {len(names)} columns")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path} line {number}: {word!r} is no number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: {word} is not finite")
            data[name].append(value)
    if len(data[names[0]]) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    scale = data[names[0]]
    if any(b < a for a, b in zip(scale, scale[1:])) and any(b > a for a, b in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: {names[0]} is not monotonic")
    return {name: data[name] for name in [names[0]] + list(columns)}


# ---------------------------------------------------------------------------
# crossings and values
# ---------------------------------------------------------------------------

def crossings(scale, values, level, direction):
    """Scale points where values pass level, rising (+1) or falling (-1), interpolated."""
    if direction not in (1, -1):
        raise MeasureError(f"direction {direction} is neither 1 nor -1")
    if len(scale) != len(values):
        raise MeasureError("scale and values differ in length")
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if direction == 1 and before < level <= after or direction == -1 and before > level >= after:
            share = (level - before) / (after - before)
            found.append(scale[index - 1] + share * (scale[index] - scale[index - 1]))
    return found


def first_crossing(scale, values, level, direction, after=None):
    """The first crossing past after; none found fails."""
    start = -math.inf if after is None else after
    for point in crossings(scale, values, level, direction):
        if point >= start:
            return point
    sense = "rising" if direction == 1 else "falling"
    raise MeasureError(f"no {sense} crossing of {level:.4g} after {start:.4g}")


def value_at(scale, values, point):
    """Values interpolated at one scale point inside the table."""
    if not scale[0] <= point <= scale[-1]:
        raise MeasureError(f"{point:.4g} lies outside {scale[0]:.4g} to {scale[-1]:.4g}")
    for index in range(1, len(scale)):
        if scale[index] >= point:
            span = scale[index] - scale[index - 1]
            share = 0.0 if span == 0 else (point - scale[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def window(scale, values, start, stop):
    """The values whose scale points lie from start to stop."""
    inside = [value for point, value in zip(scale, values) if start <= point <= stop]
    if not inside:
        raise MeasureError(f"no point from {start:.4g} to {stop:.4g}")
    return inside


def integral(scale, values, start, stop):
    """Trapezoidal integral of values from start to stop."""
    if stop <= start:
        raise MeasureError("integral over an empty span")
    points = [start] + [p for p in scale if start < p < stop] + [stop]
    samples = [value_at(scale, values, p) for p in points]
    return sum((b - a) * (u + v) / 2 for a, b, u, v in zip(points, points[1:], samples, samples[1:]))


# ---------------------------------------------------------------------------
# logic levels and truth rows
# ---------------------------------------------------------------------------

def level(voltage, supply, margin=0.1):
    """1 or 0 within margin of supply or ground, None between."""
    if not supply > 0 or not math.isfinite(supply):
        raise MeasureError(f"supply {supply} is not a positive number")
    if voltage >= supply * (1 - margin):
        return 1
    if voltage <= supply * margin:
        return 0
    return None


def wrong_rows(rows):
    """Rows where any probe differs from its expected value.

    Each row maps a probe to (expected, measured); expected is 0, 1 or "Z"
    and measured is 0, 1, None (between levels) or "Z".
    """
    count = 0
    for row in rows:
        if not row:
            raise MeasureError("a truth row with no probe")
        if any(expected not in (0, 1, "Z") for expected, _ in row.values()):
            raise MeasureError(f"expected value out of 0, 1, Z in {row}")
        if any(expected != measured for expected, measured in row.values()):
            count += 1
    return count


# ---------------------------------------------------------------------------
# searches
# ---------------------------------------------------------------------------

def highest_passing(passes, low, high, steps):
    """Highest value from low to high at which passes() holds, by log bisection.

    passes must hold at low and fail at high, else the search cannot decide.
    Returns the last passing point, so the figure never overstates.
    """
    if not 0 < low < high:
        raise MeasureError(f"search span {low} to {high} is empty or not positive")
    if steps < 1:
        raise MeasureError("a search needs at least one step")
    if not passes(low):
        raise MeasureError(f"fails already at the low end {low:.4g}")
    if passes(high):
        raise MeasureError(f"passes still at the high end {high:.4g}")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low
