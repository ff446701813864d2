# =============================================================================
# measure.py  figures from ngspice waveforms of the loop
# =============================================================================
"""Measurements on the waveforms of the closed-loop transistor run.

Times are in seconds and frequencies in hertz. A detector error is
t_div - t_ref, so a late divider edge is positive. A reference cycle that has
no divider edge within half a period gets an error of +inf, which is never
inside a lock window.
"""
import math
import re
from pathlib import Path

import numpy as np

MISSING_EDGE = math.inf
EVENT = re.compile(r"^\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s+([01UX])[srzu]\s*$")


# -----------------------------------------------------------------------------
# Waveform files
# -----------------------------------------------------------------------------

def _parse_line(tokens, number, path):
    try:
        row = [float(token) for token in tokens]
    except ValueError:
        raise ValueError(f"{path}:{number}: not a number in {' '.join(tokens)!r}") from None
    if not all(math.isfinite(item) for item in row):
        raise ValueError(f"{path}:{number}: NaN or infinite value")
    return row


def _is_header(tokens):
    for token in tokens:
        try:
            float(token)
            return False
        except ValueError:
            pass
    return True


def read_wrdata(path, names, singlescale=None):
    """Read an ngspice wrdata file into (time, {name: values}).

    Columns are time/value pairs, one pair a vector, or with wr_singlescale
    one time column and then the values. singlescale=None picks the layout
    from the column count, and for pairs every time column must match the
    first. A header line written under wr_vecnames is skipped.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    count = len(names)
    widths = {"pairs": 2 * count, "single": count + 1}
    if singlescale is True:
        allowed = {widths["single"]}
    elif singlescale is False:
        allowed = {widths["pairs"]}
    else:
        allowed = set(widths.values())

    # rows
    rows = []
    width = None
    with path.open() as stream:
        for number, line in enumerate(stream, start=1):
            tokens = line.split()
            if not tokens:
                continue
            if width is None:
                if len(tokens) not in allowed:
                    raise ValueError(f"{path}:{number}: {len(tokens)} columns for {count} vectors")
                width = len(tokens)
                if not rows and _is_header(tokens):
                    continue
            if len(tokens) != width:
                raise ValueError(f"{path}:{number}: {len(tokens)} columns, expected {width}")
            rows.append(_parse_line(tokens, number, path))
    if not rows:
        raise ValueError(f"{path}: no data")

    # layout
    table = np.array(rows)
    if width == widths["pairs"] and width != widths["single"]:
        scales = table[:, 0::2]
        values = table[:, 1::2]
        spread = np.abs(scales - scales[:, :1]).max()
        if spread > 1e-12 * max(np.abs(scales).max(), 1e-30):
            raise ValueError(f"{path}: time columns differ by up to {spread:g} s")
    else:
        values = table[:, 1:]
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        first = int(np.argmax(np.diff(time) <= 0)) + 1
        raise ValueError(f"{path}: time not increasing at data row {first + 1}")

    return time, {name: values[:, column].copy() for column, name in enumerate(names)}


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def crossings(time, value, level, edge="rise", hysteresis=0.0):
    """Times where value crosses level, interpolated linearly between samples.

    A rising edge is counted once the signal, after being below
    level - hysteresis, gets above level + hysteresis. Its time is the first
    crossing of level after it was last below the band.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be 1-D arrays of one length")
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    if edge == "fall":
        value = -value
        level = -level
    elif edge != "rise":
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if time.size < 2:
        return np.empty(0)

    # schmitt state, carried through the band
    low = value < level - hysteresis
    high = value > level + hysteresis
    marked = np.flatnonzero(low | high)
    if marked.size == 0:
        return np.empty(0)
    states = high[marked]
    starts = np.flatnonzero(states[1:] & ~states[:-1]) + 1
    last_low = marked[starts - 1]

    # first level crossing after the last low sample
    upward = np.flatnonzero((value[:-1] < level) & (value[1:] >= level))
    index = upward[np.searchsorted(upward, last_low)]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def toggles(time, value, level, start, stop, hysteresis=0.0):
    """Number of transitions of a logic signal with start <= t < stop."""
    count = 0
    for edge in ("rise", "fall"):
        times = crossings(time, value, level, edge, hysteresis)
        count += int(np.count_nonzero((times >= start) & (times < stop)))
    return count


# -----------------------------------------------------------------------------
# Detector error and lock
# -----------------------------------------------------------------------------

def detector_errors(ref_edges, div_edges, period):
    """Error t_div - t_ref for every reference edge, seconds.

    Each reference edge is paired with the nearest divider rising edge. A
    reference cycle with no divider edge within half a period gets +inf.
    """
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if period <= 0:
        raise ValueError("period must be positive")
    errors = np.full(ref.size, MISSING_EDGE)
    if ref.size == 0 or div.size == 0:
        return errors
    if np.any(np.diff(div) <= 0):
        raise ValueError("divider edges must be increasing")

    after = np.clip(np.searchsorted(div, ref), 0, div.size - 1)
    before = np.clip(after - 1, 0, div.size - 1)
    late = div[after] - ref
    early = div[before] - ref
    nearest = np.where(np.abs(early) < np.abs(late), early, late)
    found = np.abs(nearest) <= period / 2
    errors[found] = nearest[found]
    return errors


def locked_cycles(errors, window=50e-12):
    """Trailing reference cycles whose error stays within +-window."""
    errors = np.asarray(errors, dtype=float)
    inside = np.abs(errors) <= window
    if inside.all():
        return int(errors.size)
    return int(errors.size - 1 - np.flatnonzero(~inside)[-1])


def cycle_errors(ref_edges, div_edges, period, stop):
    """Detector error of every whole cycle, seconds, and the edges it pairs.

    Reference edges whose pairing window of half a period runs past stop are
    left out, because the run ended before their divider edge could arrive.
    A reference edge inside the run with no divider edge gets +inf.
    """
    ref = np.asarray(ref_edges, dtype=float)
    ref = ref[ref + period / 2 <= stop]
    return ref, detector_errors(ref, div_edges, period)


def locked_about(errors, trip, window=50e-12):
    """Trailing cycles whose error stays within +-window of the trip point."""
    return locked_cycles(np.asarray(errors, dtype=float) - trip, window)


def sample(time, value, at):
    """Value linearly interpolated at the times at."""
    time = np.asarray(time, dtype=float)
    at = np.asarray(at, dtype=float)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise ValueError("sample time outside the waveform")
    return np.interp(at, time, value)


# -----------------------------------------------------------------------------
# Event files
# -----------------------------------------------------------------------------

def read_events(path):
    """Read an ngspice eprint file of one digital node into (times, levels).

    Levels are 0 and 1. An unknown state, a time that goes back or a file
    with no events fails.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    times, levels = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        found = EVENT.match(line)
        if not found:
            continue
        if found[2] not in "01":
            raise ValueError(f"{path}:{number}: unknown state in {line.strip()!r}")
        times.append(float(found[1]))
        levels.append(int(found[2]))
    if not times:
        raise ValueError(f"{path}: no events")
    times = np.array(times)
    if np.any(np.diff(times) < 0):
        raise ValueError(f"{path}: event times not increasing")
    return times, np.array(levels)


def rising_events(times, levels):
    """Times at which a digital node goes from 0 to 1."""
    levels = np.asarray(levels)
    rises = np.flatnonzero((levels[1:] == 1) & (levels[:-1] == 0)) + 1
    return np.asarray(times, dtype=float)[rises]


def period_counts(clock_rises, output_rises):
    """Clock rising edges in each interval (previous output, this output]."""
    clock = np.asarray(clock_rises, dtype=float)
    output = np.asarray(output_rises, dtype=float)
    return np.diff(np.searchsorted(clock, output, side="right"))


# -----------------------------------------------------------------------------
# Jitter and spurs
# -----------------------------------------------------------------------------

def _edge_array(edges, least):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise ValueError(f"need at least {least} edges")
    if not np.all(np.isfinite(edges)):
        raise ValueError("edge times must be finite")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be increasing")
    return edges


def tie(edges, nominal_period=None):
    """Time-interval error of edges against a fitted line t_k = a + k T.

    With nominal_period the slope is held at that period and only the
    offset is fitted, so a frequency error shows up as a ramp.
    """
    edges = _edge_array(edges, 1 if nominal_period else 2)
    index = np.arange(edges.size, dtype=float)
    if nominal_period:
        ideal = index * nominal_period
        return edges - ideal - np.mean(edges - ideal)
    origin = edges[0]
    slope, offset = np.polyfit(index, edges - origin, 1)
    return edges - origin - (offset + slope * index)


def tie_pp(edges, nominal_period=None):
    residuals = tie(edges, nominal_period)
    return float(residuals.max() - residuals.min())


def ref_spur_dbc(edges, f_ref):
    """Reference spur of a clock in dBc, from its edge times.

    The edges over whole reference cycles are fitted with a line plus a
    sinusoid at f_ref of amplitude A. The phase deviation is 2 pi f0 A and
    each narrow-band FM sideband is half of it.
    """
    edges = _edge_array(edges, 2)
    cycles = math.floor((edges[-1] - edges[0]) * f_ref * (1 + 1e-12))
    if cycles < 2:
        raise ValueError(f"window holds {cycles} reference cycles, at least 2 needed")
    edges = edges[edges <= edges[0] + cycles / f_ref * (1 + 1e-12)]

    # line and sinusoid in one fit
    index = np.arange(edges.size, dtype=float)
    relative = edges - edges[0]
    angle = 2 * math.pi * f_ref * relative
    basis = np.column_stack([np.ones_like(index), index, np.sin(angle), np.cos(angle)])
    scale = np.abs(basis).max(axis=0)
    solution = np.linalg.lstsq(basis / scale, relative, rcond=None)[0] / scale
    period = solution[1]
    amplitude = math.hypot(solution[2], solution[3])
    if amplitude == 0:
        return -math.inf
    beta = 2 * math.pi * amplitude / period
    return 20 * math.log10(beta / 2)
