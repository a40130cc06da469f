"""Reading ngspice wrdata tables and finding threshold crossings."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_matrix(path, columns, min_rows, error=WaveError):
    """A plain wrdata file of numbers, checked for its shape, raising error on any fault."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as cause:
        raise error(f"cannot read {path}: {cause}") from cause
    except ValueError as cause:
        raise error(f"unparsed line in {path}: {cause}") from cause
    if data.shape[1] != columns or data.shape[0] < min_rows:
        raise error(f"{path}: expected at least {min_rows} rows of {columns} columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: non-finite value")
    return data


def read_table(path):
    """A wrdata table written with wr_singlescale and wr_vecnames, as a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise WaveError(f"{path}: first line is not a wrdata header")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: values that are not numbers")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(header)}


def crossings(time, signal, level, direction=0):
    """Times at which signal crosses level, rising (+1), falling (-1) or both (0), by linear interpolation."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if direction > 0:
        index = index[rising]
    elif direction < 0:
        index = index[~rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, at):
    return float(np.interp(at, time, signal))


def integral(time, signal, start, stop):
    """Trapezoidal integral of signal from start to stop, with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([value_at(time, signal, start)], signal[inside], [value_at(time, signal, stop)]))
    return float(np.trapezoid(y, t)) if hasattr(np, "trapezoid") else float(np.trapz(y, t))
