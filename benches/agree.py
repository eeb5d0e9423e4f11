#!/usr/bin/env python3
# ==============================================================================
# agree.py  model against transistors on the DC transfer
# ==============================================================================

import os
import sys
import time

import numpy as np

import blocks
import dc_post
import model_run
import waveform

INPUTS = (-0.5, 0.5)             # differential, in units of full scale
CODES = 128
PERIOD_S = blocks.PERIOD_S
FIRST_EDGE_S = 0.1e-6
SETTLE_CYCLES = 24               # from the operating point, integrators may start railed
STEP_CYCLES = 8                  # after the input step, before the second window
STEP_RAMP_S = 10e-9
SAMPLE_BEFORE_EDGE_S = 0.5e-9    # the retimed code is read just before a rising edge
TRIM_CODE = 8                    # mid-scale, as the dc testbench; this run has no mismatch
DATA_FILE = "agree.dat"
CELLS = os.path.join(blocks.ROOT, "cells")


# ------------------------------------------------------------------------------
# Windows and means
# ------------------------------------------------------------------------------

def windows():
    """First cycle of each 128-code window and the cycle at which the input steps."""
    first = SETTLE_CYCLES
    step = first + CODES
    second = step + STEP_CYCLES
    return first, step, second


def sample_times(first_cycle, count=CODES):
    return FIRST_EDGE_S + (first_cycle + np.arange(count)) * PERIOD_S - SAMPLE_BEFORE_EDGE_S


def triangular_mean(codes):
    """Mean of the codes under a triangular weight, which removes most of the
    integrator-state residue that a plain mean keeps."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 4:
        raise ValueError(f"need a record of codes, got {codes.shape}")
    if not np.all(np.isfinite(codes)):
        raise ValueError("a code is not a number")
    index = np.arange(len(codes))
    weight = np.minimum(index + 1, len(codes) - index).astype(float)
    return float(np.sum(weight * codes) / np.sum(weight))


def error_pct(transistor_means, model_means):
    """Worst |transistor - model| over the inputs, in percent of full scale."""
    transistor_means = np.asarray(transistor_means, dtype=float)
    model_means = np.asarray(model_means, dtype=float)
    if transistor_means.shape != model_means.shape or transistor_means.size == 0:
        raise ValueError("transistor and model means do not pair up")
    return float(100 * np.max(np.abs(transistor_means - model_means)))


# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------

def deck(header, netlist):
    first, step, second = windows()
    step_time = FIRST_EDGE_S + step * PERIOD_S
    stop = FIRST_EDGE_S + (second + CODES) * PERIOD_S
    # each input level as the voltages of the positive and negative input pins
    levels = [(blocks.COMMON_MODE_V + level / 2, blocks.COMMON_MODE_V - level / 2) for level in INPUTS]
    trim = " ".join(["zero", "zero", "zero", "one"] * 7)
    dout = " ".join(f"dout{k}" for k in range(7))
    cmp = " ".join(f"cmp{k}" for k in range(7))
    saved = " ".join(f"v(dout{k})" for k in range(7)) + " v(vdd) v(xmod.clki) " + " ".join(f"v(cmp{k})" for k in range(7))
    lines = [
        "whole modulator at two DC inputs for the model agreement",
        f".include {header}",
        f".include {netlist}",
        *(f".include {os.path.join(CELLS, name)}.spice"
          for name in ("integrator2", "quantizer", "dac_driver", "modulator")),
        "",
        *blocks.modulator_sources(
            f"pwl(0 {levels[0][0]:.6g} {step_time:.6g} {levels[0][0]:.6g} {step_time + STEP_RAMP_S:.6g} {levels[1][0]:.6g})",
            f"pwl(0 {levels[0][1]:.6g} {step_time:.6g} {levels[0][1]:.6g} {step_time + STEP_RAMP_S:.6g} {levels[1][1]:.6g})",
            FIRST_EDGE_S),
        f"xmod vdd 0 vrefp vrefn inp inn clk test half {trim} {dout} {cmp} vcm modulator",
        "",
        "* KLU halves the matrix time of this netlist, as in the dc testbench",
        ".option klu",
        "",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran 0.1n {stop + 2e-9:.6g} 0 2n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {DATA_FILE} {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transistor_means(table, vdd):
    first, _, second = windows()
    return [triangular_mean(dc_post.codes(table, sample_times(start), vdd)) for start in (first, second)]


def decision_delay(table, vdd):
    """From the buffered clock, on which the comparators sample."""
    outputs = [waveform.column(table, f"v(cmp{k})") for k in range(7)]
    return blocks.decision_delay_s(waveform.column(table, "time"), waveform.column(table, "v(xmod.clki)"),
                                   outputs, vdd)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    start = time.process_time()
    run = blocks.environment()
    folder = run["folder"]
    blocks.run_ngspice(folder, "agree", deck(run["header"], run["netlist"]))
    table = waveform.load(folder, DATA_FILE)
    measured = transistor_means(table, run["vdd"])

    # Without mismatch every comparator holds code 8, half a step above zero trim.
    params = blocks.parameters(run, with_trim=False)
    params["trim_codes"] = [TRIM_CODE] * 7
    params["offset_v"] = [-(TRIM_CODE - 7.5) * 0.0053] * 7
    params["decision_delay_s"] = decision_delay(table, run["vdd"])
    blocks.write_parameters(params, os.path.join(folder, "params.json"))

    first, _, _ = windows()
    modelled = []
    for level in INPUTS:
        codes = model_run.run_dc(params, os.path.join(folder, "model"), level, first + CODES)
        modelled.append(triangular_mean(np.asarray(codes)[first:first + CODES]))

    for level, ours, theirs in zip(INPUTS, measured, modelled):
        print(f"input {level:+.2f}: transistors {ours:+.5f}, model {theirs:+.5f}", file=sys.stderr)
    usage = os.times()
    print(f"whole run {time.process_time() - start + usage.children_user + usage.children_system:.1f} s"
          " of CPU", file=sys.stderr)
    for side, ours, theirs in zip(("low", "high"), measured, modelled):
        print(f"transistor_mean_{side} = {ours:.6f}")
        print(f"model_mean_{side} = {theirs:.6f}")
    print(f"dc_error_pct = {error_pct(measured, modelled):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, waveform.BenchError, RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"agree: {error}", file=sys.stderr)
        sys.exit(1)
