#!/usr/bin/env python3
# ==============================================================================
# startup_post.py  settling and levels of the startup testbench
# ==============================================================================
"""Reads the waveform table that benches/startup.sp writes and prints its figures.

The table has one time column and one column a vector, with the vector names in
its first line (ngspice wrdata with wr_singlescale and wr_vecnames).
"""

import os
import sys

import numpy as np

from waveform import BenchError, column, load, publish

DATA_FILE = "startup.dat"
CYCLE = 25e-9
STEP = 1e-9
BAND = 0.01
HOLD = 1e-6
LONGEST = 4e-6
NEVER = 1000.0

# unit, its ammeters and its nominal current
UNITS = (
    ("dac1", "i(vsrc1)", "i(vsnk1)", 3.57e-6),
    ("dac2", "i(vsrc2)", "i(vsnk2)", 2.57e-6),
    ("eld",  "i(vsrce)", "i(vsnke)", 5.86e-6),
)


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def supply_time(time, supply):
    """Time at which the supply last rises through 90% of its final value."""
    final = supply[-1]
    if final <= 0:
        raise BenchError("supply ends at or below 0 V")
    below = np.nonzero(supply < 0.9 * final)[0]
    if len(below) == 0:
        return time[0]
    last = below[-1]
    if last + 1 >= len(time):
        raise BenchError("supply never reaches 90% of its final value")
    low, high = supply[last], supply[last + 1]
    fraction = (0.9 * final - low) / (high - low)
    return time[last] + fraction * (time[last + 1] - time[last])


def cycle_average(time, current):
    """Current averaged over the clock cycle that ends at each point of a fine grid.

    The other units kick the measured pins for about a nanosecond at each edge,
    so the average comes from the charge, which is exact on the simulator's
    own time points.
    """
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    ends = np.arange(time[-1], time[0] + CYCLE, -STEP)[::-1]
    average = (np.interp(ends, time, charge) - np.interp(ends - CYCLE, time, charge)) / CYCLE
    return ends, average


def settle_time(time, current, nominal, start):
    """Time from start until the cycle average stays within BAND of its final value."""
    ends, average = cycle_average(time, current)
    final = average[-1]
    if abs(final) < nominal / 4:
        return NEVER, final
    outside = np.nonzero(np.abs(average - final) > BAND * abs(final))[0]
    if len(outside) == 0:
        raise BenchError("current is settled from the first cycle, so its start is not seen")
    last = ends[outside[-1]]
    if last > time[-1] - HOLD:
        return NEVER, final
    return last - start, final


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(grid, time, values), grid) / (stop - start)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(table):
    time = column(table, "time")
    start = supply_time(time, column(table, "v(vdd)"))
    if time[-1] - HOLD - start < LONGEST:
        raise BenchError(f"run is too short to see a settling time of {LONGEST * 1e6:g} us")

    results = {}
    worst = -np.inf
    for unit, source, sink, nominal in UNITS:
        for side, name in (("source", source), ("sink", sink)):
            settle, final = settle_time(time, column(table, name), nominal, start)
            results[f"{unit}_{side}_settle_us"] = settle if settle == NEVER else settle * 1e6
            results[f"{unit}_{side}_ua"] = abs(final) * 1e6
            worst = max(worst, results[f"{unit}_{side}_settle_us"])
    results["bias_settle_us"] = worst

    stop = time[-1]
    begin = stop - CYCLE
    refp = column(table, "v(vrefp)")
    across = window_mean(time, refp - column(table, "v(xbias.bottom)"), begin, stop)
    reference = window_mean(time, refp - column(table, "v(vrefn)"), begin, stop)
    if reference <= 0:
        raise BenchError("reference is not positive at the end of the run")
    results["bias_ratio"] = across / reference

    common = column(table, "v(vcm)")
    for stage, positive, negative in (("ota1", "v(out1p)", "v(out1n)"), ("ota2", "v(out2p)", "v(out2n)")):
        error = (column(table, positive) + column(table, negative)) / 2 - common
        results[f"{stage}_cm_error_mv"] = abs(window_mean(time, error, begin, stop)) * 1e3
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return publish("startup_post", lambda: figures(load(folder, DATA_FILE)))


if __name__ == "__main__":
    sys.exit(main())
