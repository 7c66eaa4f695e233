# ----------------------------------------------------------------------------
# waveform.py    Waveform tables and threshold crossings
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Table reading
# ----------------------------------------------------------------------------

def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first line is not a header starting with time")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header names {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two points")

    time = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: [row[names.index(name)] for row in rows] for name in columns}


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    time: float
    rising: bool


def segment_crossing(time, values, index, level):
    """Time at which the segment ending at index crosses level, linearly interpolated."""
    t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges(time, values, swing, start=0.0):
    """Logic edges of a signal that swings from 0 to swing, timed at mid-swing.

    A level counts once the signal passes 30 % or 70 % of swing, so ringing
    about mid-swing gives no edge. The signal's level at start is returned
    with the edges after it.
    """
    if swing <= 0:
        raise MeasureError(f"a swing of {swing} V")
    low, middle, high = 0.3 * swing, 0.5 * swing, 0.7 * swing
    first = next((index for index, moment in enumerate(time) if moment >= start), None)
    if first is None:
        raise MeasureError(f"the waveform ends at {time[-1]:.4g} s, before {start:.4g} s")

    initial = level = values[first] > middle
    found, last_middle = [], time[first]
    for index in range(first + 1, len(time)):
        value, previous = values[index], values[index - 1]
        if (previous - middle) * (value - middle) < 0 or value == middle:
            last_middle = segment_crossing(time, values, index, middle)
        if not level and value > high:
            found.append(Edge(last_middle, True))
            level = True
        elif level and value < low:
            found.append(Edge(last_middle, False))
            level = False
    return initial, found
