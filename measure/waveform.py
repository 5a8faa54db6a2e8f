"""Records written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

import os

import numpy as np


class RecordError(ValueError):
    pass


def read_table(path):
    """Header and samples of a record, every sample a finite number."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such record")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise RecordError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise RecordError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a sample is not a number")
    return header, data


def select_columns(path, header, data, names, scale="time"):
    columns = {}
    for name in [scale, *names]:
        matches = [index for index, label in enumerate(header) if label.lower() == name.lower()]
        if not matches:
            raise RecordError(f"{path}: no column {name}")
        columns[name] = data[:, matches[0]]
    if np.any(np.diff(columns[scale]) <= 0):
        raise RecordError(f"{path}: {scale} does not increase")
    return columns


def read_record(path, names, scale="time"):
    header, data = read_table(path)
    return select_columns(path, header, data, names, scale)


def crossings(time, signal, level, direction):
    """Times where signal passes level, rising (+1) or falling (-1), by linear interpolation."""
    above = signal > level
    if direction > 0:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def midpoint(signal):
    return 0.5 * (signal.min() + signal.max())


def value_at(time, signal, instant):
    if not time[0] <= instant <= time[-1]:
        raise RecordError(f"no sample at {instant:.4g} s")
    return float(np.interp(instant, time, signal))


def print_figures(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
