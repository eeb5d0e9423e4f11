#!/usr/bin/env python3
# ==============================================================================
# qswitch_post.py  switch resistance, delay and decision time
# ==============================================================================

import os
import sys

import numpy as np

from waveform import BenchError, column, crossings, deck_params, load, publish

RAMP_FILE = "qswitch_ramp.dat"
CLOCK_FILE = "qswitch_clock.dat"
SIGNAL_LOW = 0.5
SIGNAL_HIGH = 1.3
STEP_V = 0.1
MISSING = 1000.0
SKIPPED_EDGES = 2
JUDGED_EDGES = 3


# ------------------------------------------------------------------------------
# On-resistance over the signal range
# ------------------------------------------------------------------------------

def on_resistance(table, current):
    worst = 0.0
    for node, inner in (("v(inp)", "v(xq.sip)"), ("v(inn)", "v(xq.sin)")):
        level = column(table, node)
        if level.min() > SIGNAL_LOW or level.max() < SIGNAL_HIGH:
            raise BenchError(f"{node} ramp {level.min():.3f} to {level.max():.3f} V misses the signal range")
        inside = (level >= SIGNAL_LOW) & (level <= SIGNAL_HIGH)
        drop = column(table, inner)[inside] - level[inside]
        worst = max(worst, float(np.max(np.abs(drop))) / current)
    return worst


# ------------------------------------------------------------------------------
# Clocked run
# ------------------------------------------------------------------------------

def clock_edges(table, start):
    time = column(table, "time")
    half = column(table, "v(vdd)")[0] / 2
    edges = crossings(time, column(table, "v(clk)"), half, +1)
    if len(edges) == 0 or abs(edges[0] - start) > 1e-9:
        raise BenchError(f"first clock edge is not at {start * 1e9:g} ns")
    return edges


def decision_ns(table, edges, period):
    """Worst time from a rising clock edge to the output change that it causes.

    The input toggles every cycle, so every decision after the first few must
    move the output within the cycle; a cycle without a change reads MISSING.
    """
    time = column(table, "time")
    half = column(table, "v(vdd)")[0] / 2
    changes = crossings(time, column(table, "v(cmp3)"), half, 0)
    worst = 0.0
    judged = 0
    for edge in edges[SKIPPED_EDGES:]:
        if edge + period > time[-1]:
            break
        inside = changes[(changes > edge) & (changes < edge + period)]
        if len(inside) == 0:
            return MISSING
        worst = max(worst, (inside[0] - edge) * 1e9)
        judged += 1
    if judged < JUDGED_EDGES:
        return MISSING
    return worst


def switch_delay_ps(table, step_time):
    time = column(table, "time")
    outer = column(table, "v(inp)")
    inner = column(table, "v(xq.sip)")
    before = float(np.interp(step_time - 0.1e-9, time, outer))
    level = before + STEP_V / 2
    after = time >= step_time - 0.1e-9
    rise_outer = crossings(time[after], outer[after], level, +1)
    rise_inner = crossings(time[after], inner[after], level, +1)
    if len(rise_outer) == 0 or len(rise_inner) == 0:
        return MISSING * 1e3
    return (rise_inner[0] - rise_outer[0]) * 1e12


def figures(ramp, clocked, params):
    edges = clock_edges(clocked, params["t_clocked"])
    return {
        "ron_ohm": on_resistance(ramp, params["test_current"]),
        "switch_delay_ps": switch_delay_ps(clocked, params["t_clocked"] + params["step_after"]),
        "decision_ns": decision_ns(clocked, edges[edges < params["t_clocked"] + params["step_after"]],
                                   params["tcycle"]),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")

    def compute():
        params = deck_params(folder, ("t_clocked", "step_after", "tcycle", "test_current"))
        return figures(load(folder, RAMP_FILE), load(folder, CLOCK_FILE), params)

    return publish("qswitch_post", compute)


if __name__ == "__main__":
    sys.exit(main())
