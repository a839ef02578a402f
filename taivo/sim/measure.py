# ------------------------------------------------------------------
# measure.py   pulse figures from sampled waveforms
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np


# ------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------
def numeric_rows(path, lines, width, what="values"):
    """The rows after a header line as an array; each row must hold width finite numbers.

    Raises ValueError for a row of the wrong length, a word that is not a number,
    NaN or infinity. Row numbers in the messages count the header as line 1.
    """
    rows = []
    for number, line in enumerate(lines, start=2):
        words = line.split()
        if len(words) != width:
            raise ValueError(f"{path}:{number}: {len(words)} columns, the header has {width}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite {what}")
    return data


def read_waveform(path):
    """Columns of an ngspice wrdata file (wr_vecnames, wr_singlescale) by vector name.

    Raises ValueError for a file without samples, a row of the wrong length, a word
    that is not a number, NaN or infinity, or a time column that runs backwards.
    """
    path  = Path(path)
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no waveform, {len(lines)} lines")

    names = [name.lower() for name in lines[0].split()]
    if names[0] != "time" or len(set(names)) != len(names):
        raise ValueError(f"{path}: header is not 'time' and distinct vector names")

    data = numeric_rows(path, lines[1:], len(names), "samples")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------
# Windows and levels
# ------------------------------------------------------------------
def clip(t, y, start, stop):
    """The samples of y within [start, stop], with both ends interpolated."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.size < 2 or t.shape != y.shape:
        raise ValueError("a waveform needs two or more samples of time and value")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is not inside {t[0]:.4g} to {t[-1]:.4g} s")

    inside = (t > start) & (t < stop)
    times  = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return times, values


def window_mean(t, y, start, stop):
    """Time average of y over [start, stop], trapezoidal."""
    times, values = clip(t, y, start, stop)
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (stop - start))


def window_min(t, y, start, stop):
    return float(np.min(clip(t, y, start, stop)[1]))


def window_max(t, y, start, stop):
    return float(np.max(clip(t, y, start, stop)[1]))


def crossings(t, y, level, rising=True):
    """Times at which y passes level upward (or downward), interpolated linearly.

    A sample exactly at the level counts as above it, so an upward pass reaches the
    level on that sample and a downward pass needs a sample below the level. A
    waveform that touches the level from below thus gives a rise and a fall at the
    same time, and one that touches it from above gives neither.
    """
    t, y  = np.asarray(t, float), np.asarray(y, float)
    below = y < level
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    t0, t1, y0, y1 = t[index], t[index + 1], y[index], y[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


# ------------------------------------------------------------------
# Pulse figures
# ------------------------------------------------------------------
def rise_time(t, i, t_edge, t_end, low_level, high_level, low=0.1, high=0.9, end="last"):
    """10-90% rise of i between low_level and high_level, within [t_edge, t_end].

    With end="last" the rise ends at the last upward crossing of the high
    threshold, so a current that passes 90%, dips below it and comes back is timed
    to its return, and a current below 90% at t_end raises ValueError. With
    end="first" it ends at the first upward crossing. Either way the rise starts at
    the last upward crossing of the low threshold before the first crossing of the
    high one, so a glitch through 10% that falls back does not start it. Raises
    ValueError when the current never reaches the high threshold, and when it is at
    or above the low threshold at t_edge and does not pass it upward before the high
    one.
    """
    if end not in ("first", "last"):
        raise ValueError(f"end is 'first' or 'last', not {end!r}")
    if not high_level > low_level:
        raise ValueError(f"no rising step from {low_level:.4g} to {high_level:.4g}")
    times, values = clip(t, i, t_edge, t_end)
    step       = high_level - low_level
    level_low  = low_level + low * step
    level_high = low_level + high * step

    ends = crossings(times, values, level_high)
    if ends.size == 0:
        raise ValueError(f"the current never rises through {level_high:.4g}")
    if end == "last" and values[-1] < level_high:
        raise ValueError(f"the current is below {level_high:.4g} again at the end of the window")

    starts = crossings(times, values, level_low)
    starts = starts[starts <= ends[0]]
    if starts.size == 0:
        raise ValueError(f"the current starts above {level_low:.4g} at the edge")
    stop = ends[-1] if end == "last" else ends[0]
    return float(stop - starts[-1])


def overshoot_pct(t, i, start, stop, low_level, high_level):
    """Peak of i within [start, stop] above high_level, in percent of the step."""
    if not high_level > low_level:
        raise ValueError(f"no rising step from {low_level:.4g} to {high_level:.4g}")
    return 100 * (window_max(t, i, start, stop) - high_level) / (high_level - low_level)


def enable_edges(t, en, level=0.5):
    """First rising crossing of the enable and the first falling one after it (None if absent)."""
    rises = crossings(t, en, level)
    if rises.size == 0:
        raise ValueError("the enable never rises")
    falls = crossings(t, en, level, rising=False)
    falls = falls[falls > rises[0]]
    return float(rises[0]), (float(falls[0]) if falls.size else None)
