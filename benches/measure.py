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
    """Mean frequency over the rising edges left after dropping the first `skip`."""
    if skip < 0:
        raise ValueError(f"skip must not be negative, got {skip}")
    edges = rising_edges(time, v, threshold)[skip:]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising edges through {threshold} after skipping {skip}, need at least 3")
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
    """Spread of the periods between edges, (max - min) / median."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise ValueError(f"need at least 3 edges, got {edges.size}")
    periods = np.diff(edges)
    if np.any(periods <= 0) or not np.all(np.isfinite(periods)):
        raise ValueError("edges must be finite and increasing")
    return float((periods.max() - periods.min()) / np.median(periods))
