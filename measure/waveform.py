import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    if not os.path.isdir(folder):
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def read_table(path, columns=None):
    # written by ngspice's wrdata with wr_singlescale and wr_vecnames set
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing: the simulation did not write it")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise MeasureError(f"{path} is empty")
    if any(_is_number(name) for name in header):
        raise MeasureError(f"{path} has no header of vector names (set wr_vecnames)")
    width = len(header)
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise MeasureError(f"{path} line {number} has {len(row)} fields, the header has {width}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a field that is not a number: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    table = {name: data[:, index] for index, name in enumerate(header)}
    for name in columns or []:
        if name not in table:
            raise MeasureError(f"{path} has no vector {name}; it has {', '.join(header)}")
    return table


def crossings(time, signal, level, rising=True):
    above = signal > level
    if rising:
        starts = np.flatnonzero(~above[:-1] & above[1:])
    else:
        starts = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[starts]) / (signal[starts + 1] - signal[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main_guard(function):
    try:
        function()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
