#!/usr/bin/env python3
# ==============================================================================
# longsine_summary.py  long sine on transistors against the model
# ==============================================================================

import os
import sys

import numpy as np

import model_run
import spectrum
from waveform import BenchError

CORNERS = ("tt", "ss_cold")
SINE_DBFS = -3.0
CYCLES = 2048
SIGNAL_HZ = 7 / (CYCLES * 25e-9)
SNDR_AGREEMENT_DB = 1.5
HARMONIC_AGREEMENT_DB = 6.0
HEADER = "corner view sndr_db hd2_dbc hd3_dbc"


# ------------------------------------------------------------------------------
# Figures of one record
# ------------------------------------------------------------------------------

def record_figures(values, sample_rate_hz, signal_hz):
    values = np.asarray(values, dtype=float)
    if len(values) != CYCLES:
        raise BenchError(f"record of {len(values)} cycles, not {CYCLES}")
    return spectrum.sine_figures(values, sample_rate_hz, signal_hz, min_samples=CYCLES)


def gaps(transistors, model):
    """Model less transistors for each figure, and whether the pair agrees."""
    difference = {name: model[name] - transistors[name] for name in ("sndr_db", "hd2_dbc", "hd3_dbc")}
    agrees = (abs(difference["sndr_db"]) <= SNDR_AGREEMENT_DB
              and abs(difference["hd2_dbc"]) <= HARMONIC_AGREEMENT_DB
              and abs(difference["hd3_dbc"]) <= HARMONIC_AGREEMENT_DB)
    return difference, agrees


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def transistor_values(sweep, corner):
    table = spectrum.load_codes(os.path.join(sweep, "spec", "sine", corner, "codes.txt"))
    return spectrum.code_values(table["ones"])


def model_values(params_sweep, corner, folder):
    params = model_run.load_params(os.path.join(params_sweep, "spec", "model", corner, "params.json"))
    return model_run.sine_codes(params, folder, SINE_DBFS, SIGNAL_HZ, CYCLES, noise=False,
                                name=f"sine_{corner}")


def write_spectrum(path, values, sample_rate_hz):
    frequency, level = spectrum.spectrum_table(values, sample_rate_hz)
    with open(path, "w") as handle:
        handle.write("frequency_hz level_dbfs\n")
        handle.writelines(f"{f:.1f} {p:.2f}\n" for f, p in zip(frequency, level))


def main(argv):
    if len(argv) != 4:
        print("usage: longsine_summary.py SINE_SWEEP PARAMS_SWEEP FOLDER", file=sys.stderr)
        return 2
    sweep, params_sweep, folder = argv[1:]
    os.makedirs(folder, exist_ok=True)
    rate = 1 / 25e-9
    rows, status = [HEADER], 0
    try:
        for corner in CORNERS:
            views = {"transistors": transistor_values(sweep, corner),
                     "model": model_values(params_sweep, corner, folder)}
            found = {}
            for view, values in views.items():
                found[view] = record_figures(values, rate, SIGNAL_HZ)
                write_spectrum(os.path.join(folder, f"spectrum_{corner}_{view}.txt"), values, rate)
                rows.append(f"{corner} {view} " + " ".join(f"{found[view][name]:.1f}" for name in HEADER.split()[2:]))
            difference, agrees = gaps(found["transistors"], found["model"])
            rows.append(f"{corner} model_less_transistors "
                        + " ".join(f"{difference[name]:+.1f}" for name in HEADER.split()[2:])
                        + ("" if agrees else "  outside 1.5 dB SNDR or 6 dB harmonics"))
            status |= 0 if agrees else 1
    except BenchError as error:
        print(f"longsine_summary: {error}", file=sys.stderr)
        return 2
    with open(os.path.join(folder, "summary.txt"), "w") as handle:
        handle.write("\n".join(rows) + "\n")
    print("\n".join(rows))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
