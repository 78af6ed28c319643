"""Waveform measurements for the benches."""

import math
from pathlib import Path

import numpy as np


class WrdataNotFound(FileNotFoundError, ValueError):
    """Missing wrdata file, caught as either FileNotFoundError or ValueError."""


def read_wrdata(path, columns, single_scale=False):
    """Read an ngspice wrdata file into {"time": ..., name: ...} arrays.

    `columns` names the saved vectors in the order of the wrdata command. The
    default layout holds a (time, value) pair per vector, and `single_scale`
    reads the layout written after `set wr_singlescale` (one time column). The
    file must be written without `set wr_vecnames`.
    """
    if isinstance(columns, str):
        columns = [columns]
    names = list(columns)
    if not names:
        raise ValueError("columns is empty")
    if len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"columns must be distinct and not 'time', got {names}")
    width = 1 + len(names) if single_scale else 2 * len(names)

    path = Path(path)
    if not path.is_file():
        raise WrdataNotFound(2, "wrdata file not found", str(path))

    # Parse every line
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise ValueError(
                    f"{path}:{number}: {len(fields)} columns, expected {width} "
                    f"for {len(names)} vectors ({'single' if single_scale else 'paired'} scale)"
                )
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric line {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: non-finite value in {line.strip()!r}")
            rows.append(values)
    if not rows:
        raise ValueError(f"{path}: empty wrdata file")
    table = np.array(rows)

    # Split the scale from the values
    if single_scale:
        data = {"time": table[:, 0]}
        for index, name in enumerate(names):
            data[name] = table[:, 1 + index]
        return data

    time = table[:, 0]
    data = {"time": time}
    for index, name in enumerate(names):
        if not np.array_equal(table[:, 2 * index], time):
            raise ValueError(f"{path}: time column of {name!r} differs from the first, not a paired layout")
        data[name] = table[:, 2 * index + 1]
    return data


def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise ValueError(f"time and values must be 1-D of equal length, got {time.shape} and {values.shape}")
    if time.size < 2:
        raise ValueError(f"a waveform needs at least 2 samples, got {time.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("time and values must be finite")
    if np.any(np.diff(time) < 0.0):
        raise ValueError("time must not decrease")
    return time, values


def _crossings(time, v, threshold, rising):
    time, v = _waveform(time, v)
    high = v >= threshold
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    # Interpolate between the samples on each side
    v0, v1 = v[index], v[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, v, threshold):
    """Times at which v rises through threshold, linearly interpolated."""
    return _crossings(time, v, threshold, rising=True)


def falling_edges(time, v, threshold):
    """Times at which v falls through threshold, linearly interpolated."""
    return _crossings(time, v, threshold, rising=False)


def frequency(time, v, threshold, skip=0):
    """Mean frequency over the whole pairs of periods left after dropping the first `skip` edges.

    The comparator's loads swap every period, so its offset lengthens one period and
    shortens the next, and only a pair of periods holds the mean.
    """
    if skip < 0:
        raise ValueError(f"skip must not be negative, got {skip}")
    edges = rising_edges(time, v, threshold)[skip:]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising edges through {threshold} after skipping {skip}, need at least 3")
    edges = edges[:1 + 2 * ((edges.size - 1) // 2)]
    return (edges.size - 1) / (edges[-1] - edges[0])


def pulse_widths(time, v, threshold):
    """High time of every pulse, from a rising crossing to the next falling one."""
    rises = rising_edges(time, v, threshold)
    falls = falling_edges(time, v, threshold)

    # Pair each rise with the first fall after it
    index = np.searchsorted(falls, rises, side="right")
    complete = index < falls.size
    return falls[index[complete]] - rises[complete]


def settle_time(time, value, final, tolerance=0.05, start=None):
    """Time from `start` after which |value - final| <= tolerance |final| to the end."""
    time, value = _waveform(time, value)
    final = float(final)
    if math.isnan(final) or final == 0.0:
        raise ValueError(f"final must be a non-zero number, got {final!r}")
    if not tolerance > 0.0:
        raise ValueError(f"tolerance must be positive, got {tolerance!r}")
    if start is None:
        start = time[0]
    keep = time >= start
    if not np.any(keep):
        raise ValueError(f"start = {start!r} s lies after the end of the record")
    time, value = time[keep], value[keep]

    # Locate the last sample outside the band
    excess = np.abs(value - final) - tolerance * abs(final)
    outside = np.flatnonzero(excess > 0.0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise ValueError(f"the record never settles within {tolerance:.1%} of {final!r}")

    # Interpolate the entry into the band
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def _values(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("values is empty")
    if np.any(np.isnan(values)):
        raise ValueError("values contains NaN")
    return values


def worst_magnitude(values):
    """Signed value of largest magnitude (the first one on a tie)."""
    values = _values(values)
    return float(values[np.argmax(np.abs(values))])


def worst_abs(values):
    """Largest magnitude, the figure printed for an error."""
    return abs(worst_magnitude(values))


def period_spread(edges):
    """Spread of the whole pairs of periods between edges, (max - min) / median.

    The comparator's loads swap every period, so a single period alternates by
    their offset, several percent in a sample, and only a pair holds the mean.
    A trailing period without its pair is left out. A double pulse or a missed
    reset still shows as a pair far from the others.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 5:
        raise ValueError(f"need at least 5 edges for two pairs of periods, got {edges.size}")
    periods = np.diff(edges)
    if np.any(periods <= 0) or not np.all(np.isfinite(periods)):
        raise ValueError("edges must be finite and increasing")
    pairs = periods[:2 * (periods.size // 2)].reshape(-1, 2).sum(axis=1)
    return float((pairs.max() - pairs.min()) / np.median(pairs))


def whole_periods(edges, settle, count):
    """The count + 1 edges that bound `count` whole periods after `settle` periods.

    count must be even, so that the window holds whole pairs of periods.
    """
    edges = np.asarray(edges, dtype=float)
    if settle < 0 or count < 2 or count % 2:
        raise ValueError(f"settle must be at least 0 and count even and at least 2, got {settle} and {count}")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a finite 1-D array")
    if np.any(np.diff(edges) <= 0.0):
        raise ValueError("edges must be increasing")
    needed = settle + count + 1
    if edges.size < needed:
        raise ValueError(f"{edges.size} edges, need {needed} for {count} periods after {settle}")
    return edges[settle:needed]


def window_frequency(window):
    """Mean frequency over the whole periods between the first and last edge."""
    window = np.asarray(window, dtype=float)
    if window.size < 2:
        raise ValueError(f"a window needs at least 2 edges, got {window.size}")
    span = window[-1] - window[0]
    if not span > 0.0:
        raise ValueError("the window's edges must be increasing")
    return (window.size - 1) / span


def window_drift(window):
    """Mean pair of periods in the window's second half over that in its first half, less 1.

    A middle pair is left out of an odd number of pairs.
    """
    periods = np.diff(np.asarray(window, dtype=float))
    if periods.size < 4 or periods.size % 2:
        raise ValueError(f"a drift needs an even number of at least 4 periods, got {periods.size}")
    if np.any(periods <= 0.0) or not np.all(np.isfinite(periods)):
        raise ValueError("a drift needs finite, increasing edges")
    pairs = periods.reshape(-1, 2).sum(axis=1)
    half = pairs.size // 2
    return float(pairs[-half:].mean() / pairs[:half].mean() - 1.0)


def period_parts(time, osc, ramp, reference, threshold, window):
    """Mean reset pulse, charge time and delay of the periods in `window`.

    Each period runs from one rising osc edge to the next. The reset pulse
    ends at the falling osc edge, the charge time runs from there to the
    ramp's rising crossing of the reference, and the delay from that
    crossing to the next rising osc edge, so the three add up to the period.
    """
    time, osc = _waveform(time, osc)
    _, ramp = _waveform(time, ramp)
    _, reference = _waveform(time, reference)
    window = np.asarray(window, dtype=float)
    if window.size < 2:
        raise ValueError(f"a window needs at least 2 edges, got {window.size}")
    falls = falling_edges(time, osc, threshold)
    crossings = rising_edges(time, ramp - reference, 0.0)

    # Split each period at its fall and its last crossing
    parts = []
    for start, end in zip(window[:-1], window[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling osc edges in the period from {start:.6e} s")
        fall = inside[0]
        crossed = crossings[(crossings > fall) & (crossings < end)]
        if crossed.size == 0:
            raise ValueError(f"the ramp does not cross the reference in the period from {start:.6e} s")
        cross = crossed[-1]
        parts.append((fall - start, cross - fall, end - cross))
    pulse, charge, delay = np.mean(parts, axis=0)
    return {"pulse": float(pulse), "charge": float(charge), "delay": float(delay)}


def charge_capacitance(current, charge_time, voltage):
    """Capacitance that a current fills to `voltage` in `charge_time`, Q / V."""
    values = [current, charge_time, voltage]
    if not all(isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0.0
               for value in values):
        raise ValueError(f"current, charge time and voltage must be positive numbers, got {values}")
    return current * charge_time / voltage


def cycle_parts(time, osc, ramp, reference, threshold, cycles=1):
    """Mean charge time, delay and reset pulse of the last `cycles` whole cycles of a record.

    A cycle ends on a falling osc edge. Its pulse runs from the rising edge
    before that, its delay from the ramp's last rising crossing of the
    reference before the rise, and its charge time from the falling edge
    before that crossing, which ended the previous reset.
    """
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, got {cycles}")
    time, osc = _waveform(time, osc)
    _, ramp = _waveform(time, ramp)
    _, reference = _waveform(time, reference)
    rises = rising_edges(time, osc, threshold)
    falls = falling_edges(time, osc, threshold)
    crossings = rising_edges(time, ramp - reference, 0.0)
    if falls.size < cycles + 1:
        raise ValueError(f"{falls.size} falling osc edges, {cycles} whole cycles need {cycles + 1}")

    # Walk back from each of the last falls
    parts = []
    for end in falls[-cycles:]:
        rise = rises[rises < end]
        if rise.size == 0:
            raise ValueError(f"no rising osc edge before the fall at {end:.6e} s")
        rise = rise[-1]
        start = falls[falls < rise]
        if start.size == 0:
            raise ValueError(f"no falling osc edge before the reset pulse at {rise:.6e} s")
        start = start[-1]
        crossed = crossings[(crossings > start) & (crossings < rise)]
        if crossed.size != 1:
            raise ValueError(f"{crossed.size} crossings of the reference between the reset at {start:.6e} s "
                             "and the next rising osc edge, expected 1")
        parts.append((crossed[0] - start, rise - crossed[0], end - rise))
    charge, delay, pulse = np.mean(parts, axis=0)
    return {"charge": float(charge), "delay": float(delay), "pulse": float(pulse)}
