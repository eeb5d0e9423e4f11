#!/usr/bin/env python3
# ==============================================================================
# endtoend_post.py  frame, trim codes and DC error of the end-to-end run
# ==============================================================================

import os
import sys

import numpy as np

import dc_post
from waveform import BenchError, column, crossings, deck_params, load

COMPARATORS = 7
CODE_BITS = 4
STEPS = 2 ** CODE_BITS
FIELD_BITS = CODE_BITS + 1
FRAME_BITS = COMPARATORS * FIELD_BITS
TRIM_PINS = COMPARATORS * CODE_BITS
NEVER = STEPS                  # first flip of a comparator that never flips
READ_BEFORE_EDGE_S = 0.5e-9    # a held output is read just before the edge that registers it
DATA_FILE = "endtoend.dat"
DECK_FILE = "endtoend.cir"
DECK_PARAMS = ("t_sample", "tcycle", "ncodes", "dc_input")

# The controller registers the CMP outputs of search step s at edge
# a + FIRST_READ_EDGE + STEP_EDGES * s, where a is the first clock edge after
# TEST rises. Two synchroniser edges and the idle edge come first, then 32
# settle edges, and each step's outputs are registered at its third edge.
FIRST_READ_EDGE = 3 + 32 + 2
STEP_EDGES = 4

# Figures printed when their event is never seen
FAILED = {
    "frame_errors": FRAME_BITS,
    "code_errors": COMPARATORS,
    "flags": COMPARATORS,
    "handback_errors": TRIM_PINS,
    "error_pct": 100.0,
}


# ------------------------------------------------------------------------------
# Levels and events
# ------------------------------------------------------------------------------

def levels(table, name, times, vdd):
    """Logic levels of a saved node at the given times, against mid-rail."""
    return (np.interp(times, column(table, "time"), column(table, name)) > vdd / 2).astype(int)


def first_rise(table, name, vdd, after=0.0):
    """Time of the first mid-rail rising crossing after a time, or None."""
    time = column(table, "time")
    rises = crossings(time, column(table, name), vdd / 2, +1)
    rises = rises[rises > after]
    return float(rises[0]) if len(rises) else None


def clock_edges(table, vdd):
    edges = crossings(column(table, "time"), column(table, "v(clk)"), vdd / 2, +1)
    if len(edges) < 2:
        raise BenchError("the clock has no rising edges")
    return edges


def test_rise(table, vdd):
    rise = first_rise(table, "v(test)", vdd)
    if rise is None:
        raise BenchError("TEST never rises")
    return rise


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def search_reads(table, vdd):
    """CMP levels read at each search step, shape (STEPS, COMPARATORS), or None
    when the record ends before the last read."""
    edges = clock_edges(table, vdd)
    first = int(np.searchsorted(edges, test_rise(table, vdd)))
    index = first + FIRST_READ_EDGE + STEP_EDGES * np.arange(STEPS)
    if index[-1] >= len(edges):
        return None
    times = edges[index] - READ_BEFORE_EDGE_S
    return np.array([levels(table, f"v(cmp{k})", times, vdd) for k in range(COMPARATORS)]).T


def first_flips(reads):
    """Index of the first step whose read is 1, for every comparator; NEVER where none is."""
    reads = np.asarray(reads)
    if reads.shape != (STEPS, COMPARATORS) or not np.all((reads == 0) | (reads == 1)):
        raise BenchError(f"search reads must be {STEPS} x {COMPARATORS} levels, got shape {reads.shape}")
    return np.array([int(np.argmax(reads[:, k])) if reads[:, k].any() else NEVER
                     for k in range(COMPARATORS)])


def expected_results(flips):
    """Codes and flags that the first flips imply. A comparator already high
    at code 0, or never high, is flagged and keeps its last code."""
    flips = np.asarray(flips)
    codes = np.minimum(flips, STEPS - 1)
    flags = ((flips == 0) | (flips == NEVER)).astype(int)
    return codes, flags


# ------------------------------------------------------------------------------
# Frame
# ------------------------------------------------------------------------------

def pack_frame(codes, flags):
    """Frame bits after the start bit: each comparator's code MSB first, then its flag."""
    bits = []
    for code, flag in zip(codes, flags):
        bits += [(int(code) >> bit) & 1 for bit in range(CODE_BITS - 1, -1, -1)] + [int(flag)]
    return np.array(bits, dtype=int)


def decode_frame(bits):
    bits = np.asarray(bits)
    if bits.shape != (FRAME_BITS,) or not np.all((bits == 0) | (bits == 1)):
        raise BenchError(f"a frame is {FRAME_BITS} bits of 0 or 1")
    fields = bits.reshape(COMPARATORS, FIELD_BITS)
    codes = fields[:, :CODE_BITS] @ (2 ** np.arange(CODE_BITS - 1, -1, -1))
    return codes.astype(int), fields[:, CODE_BITS].astype(int)


def read_frame(table, vdd, done_time):
    """Frame bits on SOUT after its start bit, one a clock, or None when the
    start bit is never seen or DONE rises before the last bit is read."""
    start = first_rise(table, "v(sout)", vdd, after=test_rise(table, vdd))
    if start is None:
        return None
    edges = clock_edges(table, vdd)
    launch = int(np.searchsorted(edges, start)) - 1
    index = launch + 2 + np.arange(FRAME_BITS)
    if launch < 0 or index[-1] >= len(edges):
        return None
    times = edges[index] - READ_BEFORE_EDGE_S
    if done_time is not None and done_time < times[-1]:
        return None
    return levels(table, "v(sout)", times, vdd)


def trim_codes(table, when, vdd):
    """Codes on the macro's TRIM pins at a time; pin 4k + b is bit b of comparator k."""
    pins = np.array([levels(table, f"v(trim{n})", [when], vdd)[0] for n in range(TRIM_PINS)])
    weights = 2 ** np.arange(CODE_BITS)
    return pins.reshape(COMPARATORS, CODE_BITS) @ weights


def bit_errors(first, second):
    """Differing bits of two code lists."""
    return sum(bin(int(a) ^ int(b)).count("1") for a, b in zip(first, second))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(table, params):
    vdd = params["vdd"]
    results = dict(FAILED)
    done_time = first_rise(table, "v(done)", vdd, after=test_rise(table, vdd))
    reads = search_reads(table, vdd)

    if done_time is not None:
        codes = trim_codes(table, done_time, vdd)
        if reads is not None:
            expected_codes, expected_flags = expected_results(first_flips(reads))
            results["code_errors"] = int(np.sum(codes != expected_codes))
            frame = read_frame(table, vdd, done_time)
            if frame is not None:
                expected = pack_frame(codes, expected_flags)
                results["frame_errors"] = int(np.sum(frame != expected))
                results["flags"] = int(np.sum(decode_frame(frame)[1]))
        if params["t_sample"] <= column(table, "time")[-1]:
            results["handback_errors"] = bit_errors(codes, trim_codes(table, params["t_sample"], vdd))

    last_sample = dc_post.sample_times(params)[-1]
    if last_sample <= column(table, "time")[-1]:
        mean = dc_post.mean_code(table, params)
        results["mean_code"] = mean
        results["error_pct"] = dc_post.error_pct(mean, params["dc_input"])
    return results


def report(results):
    """The figures as name = value lines, counts as integers."""
    lines = []
    for name, value in results.items():
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
        else:
            lines.append(f"{name} = {value:.6g}")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        params = deck_params(folder, DECK_PARAMS, deck=DECK_FILE)
        params["vdd"] = float(os.environ["SIGNOFF_VDD"])
        results = figures(load(folder, DATA_FILE), params)
    except (BenchError, KeyError, ValueError) as error:
        print(f"endtoend_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
