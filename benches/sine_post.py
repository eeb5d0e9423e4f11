#!/usr/bin/env python3
# ==============================================================================
# sine_post.py  codes and spectrum of the sine testbench
# ==============================================================================

import os
import sys

import numpy as np

import spectrum
from dc_post import codes, peak_swing, sample_times
from waveform import column, deck_params, load, publish

DATA_FILE = "sine.dat"
CODE_FILE = "codes.txt"
MIN_CODES = 2048               # 19.5 kHz bins, 32 of them in the band


def code_text(ones, out1, out2):
    lines = [" ".join(spectrum.CODE_HEADER)]
    lines += [f"{k} {n} {a:.6f} {b:.6f}" for k, (n, a, b) in enumerate(zip(ones, out1, out2))]
    lines.append(f"end {len(ones)}")
    return "\n".join(lines) + "\n"


def records(table, params):
    times = sample_times(params)
    values = codes(table, times, params["vdd"])
    ones = np.rint((values * spectrum.UNITS + spectrum.UNITS) / 2).astype(int)
    time = column(table, "time")
    out1 = np.interp(times, time, column(table, "out1p") - column(table, "out1n"))
    out2 = np.interp(times, time, column(table, "out2p") - column(table, "out2n"))
    return values, ones, out1, out2


def figures(table, params, folder):
    values, ones, out1, out2 = records(table, params)
    with open(os.path.join(folder, CODE_FILE), "w") as handle:
        handle.write(code_text(ones, out1, out2))
    rate = 1.0 / params["tcycle"]
    frequency = params["sine_hz"]
    start, stop = sample_times(params)[0], sample_times(params)[-1] + params["tcycle"]
    found = spectrum.sine_figures(values, rate, frequency, min_samples=MIN_CODES)
    return {
        **found,
        "swing1_v": peak_swing(table, start, stop, "out1p", "out1n"),
        "swing2_v": peak_swing(table, start, stop, "out2p", "out2n"),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")

    def compute():
        params = deck_params(folder, ("vdd", "t_sample", "tcycle", "ncodes", "sine_hz"))
        return figures(load(folder, DATA_FILE), params, folder)

    return publish("sine_post", compute)


if __name__ == "__main__":
    sys.exit(main())
