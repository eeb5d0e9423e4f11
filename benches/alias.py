#!/usr/bin/env python3
# ==============================================================================
# alias.py  rejection of tones near the clock, on the loop model
# ==============================================================================

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import model_run
import spectrum
from waveform import BenchError

RECORD_CYCLES = 32768
AMPLITUDE_DBFS = -6.0
TONE_BINS = (92, 512)          # 112.3 kHz and the 625 kHz band edge at 32768 cycles of 40 MHz
INPUTS = (("f", 0, 1), ("fs - f", 1, -1), ("fs + f", 1, 1), ("2 fs - f", 2, -1))
FLOOR_BINS = 40                # either side of the tone for its floor
FLOOR_MARGIN_DB = 10.0         # a tone closer than this to its floor is not measured
LONGER = 4                     # an image too close to its floor is run again this many times longer
WORKERS = 2                    # model runs at once
HEADER = ("corner", "tone_hz", "input", "input_hz", "cycles", "level_dbfs", "floor_dbfs", "rejection_db")


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def input_hz(sample_rate_hz, tone_hz, multiple, sign):
    """The input that lands on tone_hz after sampling: a multiple of the clock plus or minus the tone."""
    frequency = multiple * sample_rate_hz + sign * tone_hz
    if frequency <= 0:
        raise BenchError(f"input at {frequency:g} Hz for a tone at {tone_hz:g} Hz")
    return frequency


def floor_dbfs(values, sample_rate_hz, tone_hz, span=FLOOR_BINS):
    """Mean noise power a bin either side of a tone, outside its window skirt, scaled to the tone's three bins.

    The mean is taken as the median over ln 2, which a few idle tones among
    the bins do not move. A tone in that bin much under this level cannot be
    told from the noise around it.
    """
    values = spectrum.record(values, spectrum.MIN_TONE_SAMPLES)
    count = len(values)
    index = spectrum.tone_bin(count, sample_rate_hz, tone_hz)
    power = spectrum.power_spectrum(values)
    bins = np.arange(max(1, index - span), min(count // 2, index + span + 1))
    bins = bins[np.abs(bins - index) > 2 * spectrum.TONE_HALF_WIDTH]
    if len(bins) < span:
        raise BenchError(f"too few bins around bin {index} for a floor")
    level = (2 * spectrum.TONE_HALF_WIDTH + 1) * np.median(power[bins]) / math.log(2)
    if level <= 0:
        raise BenchError(f"no power at all around {tone_hz:g} Hz")
    return 10 * math.log10(level / (spectrum.HANN_TONE_POWER * count ** 2))


def rejection(direct_dbfs, level_dbfs, floor, margin=FLOOR_MARGIN_DB):
    """(rejection in dB, True) when the image stands clear of its floor, or (a lower bound, False)."""
    if level_dbfs >= floor + margin:
        return direct_dbfs - level_dbfs, True
    return direct_dbfs - (floor + margin), False


def measure(params, folder, tone_bin, cycles=RECORD_CYCLES, amplitude_dbfs=AMPLITUDE_DBFS, workers=WORKERS,
            longer=LONGER):
    """Rows of one tone: the tone itself, then each image, with the model's noise off.

    An image that lies within FLOOR_MARGIN_DB of its floor is run once more
    on a record longer times as long, which lowers the floor by 10 log10(longer)
    dB or more, and is given as a bound only if it is still too close.
    """
    params = model_run.check_params(params)
    rate = model_run.sample_rate_hz(params)
    tone_hz = tone_bin * rate / cycles
    model_run.compile_model(folder)

    def one(name, multiple, sign, length):
        frequency = input_hz(rate, tone_hz, multiple, sign)
        label = f"{params['corner']}_{tone_bin}_{multiple}_{'minus' if sign < 0 else 'plus'}_{length}"
        codes = model_run.sine_codes(params, folder, amplitude_dbfs, frequency, length, noise=False, name=label)
        return {"input": name, "input_hz": frequency, "cycles": length,
                "level_dbfs": spectrum.tone_db(codes, rate, tone_hz), "floor_dbfs": floor_dbfs(codes, rate, tone_hz)}

    def run_all(entries):
        with ThreadPoolExecutor(max_workers=workers) as pool:
            return list(pool.map(lambda entry: one(*entry), entries))

    runs = run_all([(name, multiple, sign, cycles) for name, multiple, sign in INPUTS])
    direct = runs[0]["level_dbfs"]
    if abs(direct - amplitude_dbfs) > 1.0:
        raise BenchError(f"the tone itself reads {direct:.2f} dBFS, not about {amplitude_dbfs:g}")
    close = [index for index, run in enumerate(runs[1:], start=1)
             if not rejection(direct, run["level_dbfs"], run["floor_dbfs"])[1]]
    if longer > 1 and close:
        again = run_all([(*INPUTS[index], cycles * longer) for index in close])
        for index, run in zip(close, again):
            runs[index] = run

    rows = []
    for run in runs:
        if run["input"] == "f":
            figure, measured = None, True
        else:
            figure, measured = rejection(direct, run["level_dbfs"], run["floor_dbfs"])
        rows.append(dict(run, corner=params["corner"], tone_hz=tone_hz, rejection_db=figure, measured=measured))
    return rows


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def format_rows(rows):
    lines = ["  ".join(f"{name:>12}" for name in HEADER)]
    for row in rows:
        if row["rejection_db"] is None:
            figure = "-"
        else:
            figure = f"{row['rejection_db']:.1f}" if row["measured"] else f">{row['rejection_db']:.1f}"
        cells = [row["corner"], f"{row['tone_hz']:.1f}", row["input"], f"{row['input_hz']:.1f}",
                 str(row["cycles"]), f"{row['level_dbfs']:.1f}", f"{row['floor_dbfs']:.1f}", figure]
        lines.append("  ".join(f"{cell:>12}" for cell in cells))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 3:
        print("usage: alias.py FOLDER PARAMS.json [PARAMS.json ...]", file=sys.stderr)
        return 2
    folder = argv[1]
    os.makedirs(folder, exist_ok=True)
    rows = []
    try:
        for path in argv[2:]:
            params = model_run.load_params(path)
            for tone_bin in TONE_BINS:
                rows += measure(params, os.path.join(folder, "runs"), tone_bin)
    except BenchError as error:
        print(f"alias: {error}", file=sys.stderr)
        return 1
    text = format_rows(rows)
    with open(os.path.join(folder, "alias.txt"), "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
