# ==============================================================================
# waveform.py  tables and parameters written by the testbenches
# ==============================================================================

import os
import re
import sys

import numpy as np


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck parameters
# ------------------------------------------------------------------------------

def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_params(deck_text):
    params = {}
    for line in deck_text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+[a-zA-Z]*)", line[6:]):
            params[name.lower()] = spice_number(value)
    return params


def deck_params(folder, names, deck="run.sp"):
    """The deck's .param values, which must hold every one of names."""
    try:
        with open(os.path.join(folder, deck)) as handle:
            params = read_params(handle.read())
    except OSError as error:
        raise BenchError(f"cannot read the deck: {error.strerror}")
    missing = [name for name in names if name not in params]
    if missing:
        raise BenchError(f"deck sets no .param {', '.join(missing)}")
    return params


# ------------------------------------------------------------------------------
# Waveform tables
# ------------------------------------------------------------------------------
# ngspice wrdata with wr_singlescale and wr_vecnames: one time or frequency
# column, then one column a vector, with the names in the first line.

def read_table(text, scale="time"):
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError("waveform table is empty")
    names = [name.lower() for name in lines[0].split()]
    try:
        rows = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"waveform table has a line that is not numbers: {error}")
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise BenchError("waveform table rows do not match its header")
    if not np.all(np.isfinite(rows)):
        raise BenchError("waveform table holds a value that is not a number")
    table = dict(zip(names, rows.T))
    if scale not in table:
        raise BenchError(f"waveform table has no {scale} column")
    if np.any(np.diff(table[scale]) < 0):
        raise BenchError(f"waveform table {scale} is not monotonic")
    return table


def load(folder, name, scale="time"):
    path = os.path.join(folder, name)
    try:
        with open(path) as handle:
            return read_table(handle.read(), scale)
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")


def column(table, name):
    if name not in table:
        raise BenchError(f"waveform table has no column {name}")
    return table[name]


# ------------------------------------------------------------------------------
# Events
# ------------------------------------------------------------------------------

def crossings(time, values, level, direction):
    """Interpolated times where values cross level; direction +1 rising, -1 falling, 0 either."""
    above = np.asarray(values) > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def publish(script, compute):
    """Prints the figures that compute() returns as name = value, or fails."""
    try:
        results = compute()
    except BenchError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0
