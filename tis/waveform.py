"""Waveforms written by ngspice's wrdata (wr_singlescale, wr_vecnames) and the samples taken from them."""
import numpy as np

from .estimators import EstimatorError


def read(path, names):
    """Columns of a wrdata file by name; the first column must be time and must not decrease."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise EstimatorError(f"{path}: {error.strerror}") from None
    if not lines:
        raise EstimatorError(f"{path}: empty")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise EstimatorError(f"{path}: the first line does not name a time column")
    missing = [name for name in names if name not in header]
    if missing:
        raise EstimatorError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise EstimatorError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise EstimatorError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
    table = np.array(rows)
    if len(table) < 2 or not np.all(np.isfinite(table)):
        raise EstimatorError(f"{path}: too few rows or a value that is not a number")
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise EstimatorError(f"{path}: time does not increase")

    # ngspice can write a breakpoint's time twice; the later row is the accepted solution
    table = table[np.append(steps > 0, True)]
    if len(table) < 2:
        raise EstimatorError(f"{path}: too few rows or a value that is not a number")
    columns = {name: table[:, header.index(name)] for name in names}
    columns["time"] = table[:, 0]
    return columns


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def at(time, signal, instants):
    return np.interp(instants, time, signal)
