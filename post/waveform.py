# ============================================================================
# waveform.py  --  read ngspice wrdata tables
# ============================================================================

import math
import warnings
from pathlib import Path

import numpy as np


class BadData(ValueError):
    pass


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise BadData(f"{path}: no such file")
    with open(path) as table:
        header = table.readline().lower().split()
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                data = np.loadtxt(table, ndmin=2)
        except ValueError as error:
            raise BadData(f"{path}: a row is not numbers, or not as many as the header's {len(header)} ({error})") from None
    if data.shape[0] < 2:
        raise BadData(f"{path}: fewer than two rows of data")
    if data.shape[1] != len(header):
        raise BadData(f"{path}: rows do not match the header's {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise BadData(f"{path}: a value is not finite")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise BadData(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name.lower())]
    return columns


def rising_scale(time, what="time"):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.diff(time) > 0):
        raise BadData(f"{what} does not rise strictly")
    return time


def window(time, start, stop):
    """Index mask of start <= t <= stop, which the data must cover."""
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise BadData(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise BadData(f"window {start:.4g} to {stop:.4g} s lies outside the data ({time[0]:.4g} to {time[-1]:.4g} s)")
    return (time >= start) & (time <= stop)


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    above = value >= level
    edge = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    share = (level - value[edge]) / (value[edge + 1] - value[edge])
    return time[edge] + share * (time[edge + 1] - time[edge])
