#!/usr/bin/env python3
# ==============================================================================
# code_sequence.py  model against transistor codes at one DC input
# ==============================================================================

import copy
import math
import os
import sys

import numpy as np

import dc_post
import model_run
from waveform import BenchError, deck_params, load

UNITS = 7
DECK_PARAMS = ("vdd", "dc_input", "t_clock", "t_sample", "tcycle", "ncodes")


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def ones(codes):
    """Number of DAC units on for each code (2 n - 7) / 7."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size == 0 or not np.all(np.isfinite(codes)):
        raise BenchError("no record of codes to count")
    count = (codes * UNITS + UNITS) / 2
    whole = np.rint(count)
    if np.any(np.abs(count - whole) > 1e-6) or np.any(whole < 0) or np.any(whole > UNITS):
        raise BenchError("a code is not one of the eight levels")
    return whole.astype(int)


def summary(codes):
    """Histogram over the eight levels, mean, standard deviation and levels used."""
    counts = np.bincount(ones(codes), minlength=UNITS + 1)
    codes = np.asarray(codes, dtype=float)
    return {"histogram": [int(value) for value in counts], "mean": float(np.mean(codes)),
            "spread": float(np.std(codes)), "levels": int(np.count_nonzero(counts))}


# ------------------------------------------------------------------------------
# Both sides
# ------------------------------------------------------------------------------

def window(params):
    """First cycle of the dc testbench's window, counted from the first clock edge, and its length."""
    first = (params["t_sample"] - params["t_clock"]) / params["tcycle"]
    if abs(first - round(first)) > 0.05 or round(first) < 1:
        raise BenchError(f"the window opens {first:.3f} cycles after the first edge, not just before one")
    count = int(round(params["ncodes"]))
    if count < 1:
        raise BenchError("the window holds no codes")
    return int(round(first)), count


def transistor_codes(folder):
    """Codes of the dc testbench's window and the deck's parameters."""
    params = deck_params(folder, DECK_PARAMS)
    window(params)
    return dc_post.codes(load(folder, dc_post.DATA_FILE), dc_post.sample_times(params), params["vdd"]), params


def model_codes(params, folder, dc_input, first, count):
    """The model's codes over the same cycles, with its noise off, since transistors are silent in transient."""
    quiet = copy.deepcopy(params)
    quiet["noise_v_rthz"] = 0.0
    codes = model_run.run_dc(quiet, folder, dc_input, first + count)
    return np.asarray(codes)[first:first + count]


def report(transistor, model, dc_input, corner):
    lines = [f"DC input {dc_input:+.4f} of full scale, corner {corner}, {sum(transistor['histogram'])} cycles", "",
             f"{'ones':>6}  {'code':>8}  {'transistors':>12}  {'model':>6}"]
    for level in range(UNITS + 1):
        lines.append(f"{level:>6}  {(2 * level - UNITS) / UNITS:>8.4f}  {transistor['histogram'][level]:>12}  "
                     f"{model['histogram'][level]:>6}")
    lines += ["",
              f"{'mean':>16}  {transistor['mean']:>+12.5f}  {model['mean']:>+10.5f}",
              f"{'spread':>16}  {transistor['spread']:>12.5f}  {model['spread']:>10.5f}",
              f"{'levels used':>16}  {transistor['levels']:>12}  {model['levels']:>10}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: code_sequence.py DC_RUN_FOLDER PARAMS.json FOLDER", file=sys.stderr)
        return 2
    try:
        codes, deck = transistor_codes(argv[1])
        params = model_run.load_params(argv[2])
        first, count = window(deck)
        if len(codes) != count:
            raise BenchError(f"{len(codes)} transistor codes, not {count}")
        transistor = summary(codes)
        model = summary(model_codes(params, argv[3], deck["dc_input"], first, count))
    except BenchError as error:
        print(f"code_sequence: {error}", file=sys.stderr)
        return 1
    text = report(transistor, model, deck["dc_input"], params["corner"])
    os.makedirs(argv[3], exist_ok=True)
    with open(os.path.join(argv[3], "codes.txt"), "w") as handle:
        handle.write(text)
    print(text, end="")
    for side, figures in (("transistor", transistor), ("model", model)):
        print(f"{side}_mean = {figures['mean']:.6f}")
        print(f"{side}_spread = {figures['spread']:.6f}")
        print(f"{side}_levels = {figures['levels']}")
    print(f"mean_difference_pct = {100 * abs(transistor['mean'] - model['mean']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
