#!/usr/bin/env python3
# ==============================================================================
# dc_post.py  mean code, power and swings of the dc testbench
# ==============================================================================
"""Reads the waveform table that benches/dc.sp writes and prints its figures.

The table has one time column and one column a vector, with the vector names in
its first line (ngspice wrdata with wr_singlescale and wr_vecnames).
"""

import os
import sys

import numpy as np

from waveform import BenchError, column, deck_params, load, publish

BITS = 7
DATA_FILE = "dc.dat"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def sample_times(params):
    first = params["t_sample"]
    period = params["tcycle"]
    count = int(round(params["ncodes"]))
    return first + period * np.arange(count)


def codes(table, times, vdd):
    time = column(table, "time")
    if times[0] < time[0] or times[-1] > time[-1]:
        raise BenchError("sampling window lies outside the simulated time")
    ones = np.zeros(len(times), dtype=int)
    for bit in range(BITS):
        level = np.interp(times, time, column(table, f"v(dout{bit})"))
        ones += (level > vdd / 2).astype(int)
    return (2 * ones - BITS) / BITS


def mean_code(table, params):
    """Mean of the codes read at the window's sampling instants."""
    return float(np.mean(codes(table, sample_times(params), params["vdd"])))


def error_pct(mean, dc_input):
    return 100 * abs(mean - dc_input)


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    points = np.interp(grid, time, values)
    return np.trapezoid(points, grid) / (stop - start)


def power_mw(table, start, stop):
    """Power into the macro's supply and reference pins, from pin voltage and source current."""
    time = column(table, "time")
    total = 0.0
    for pin, source in (("vdd", "vdd"), ("vrefp", "vrefp_src"), ("vrefn", "vrefn_src")):
        current = -column(table, f"i({source})")
        total += window_mean(time, column(table, f"v({pin})") * current, start, stop)
    return 1e3 * total


def peak_swing(table, start, stop, positive, negative):
    time = column(table, "time")
    inside = (time >= start) & (time <= stop)
    common = column(table, "v(vcm)")[inside]
    return max(np.max(np.abs(column(table, positive)[inside] - common)),
               np.max(np.abs(column(table, negative)[inside] - common)))


def figures(table, params):
    times = sample_times(params)
    mean = mean_code(table, params)
    start, stop = times[0], times[0] + params["tcycle"] * len(times)
    if stop > column(table, "time")[-1]:
        raise BenchError("power window lies outside the simulated time")
    return {
        "mean_code": mean,
        "error_pct": error_pct(mean, params["dc_input"]),
        "power_mw": power_mw(table, start, stop),
        "swing1_v": peak_swing(table, start, stop, "out1p", "out1n"),
        "swing2_v": peak_swing(table, start, stop, "out2p", "out2n"),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")

    def compute():
        params = deck_params(folder, ("vdd", "dc_input", "t_sample", "tcycle", "ncodes"))
        return figures(load(folder, DATA_FILE), params)

    return publish("dc_post", compute)


if __name__ == "__main__":
    sys.exit(main())
