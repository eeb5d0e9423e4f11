#!/usr/bin/env python3
# ==============================================================================
# loopgain.py  unity crossing and phase margin of feedback loops
# ==============================================================================

import argparse
import os
import sys

import numpy as np

from waveform import BenchError, publish

NO_MARGIN = -999.0
NO_CROSSING = 0.0


# ------------------------------------------------------------------------------
# AC tables
# ------------------------------------------------------------------------------

def read_table(text, vectors):
    """Complex vectors of an ngspice wrdata table, with wr_singlescale and wr_vecnames."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError("AC table is empty")
    names = lines[0].split()
    if names[0].lower() != "frequency" or len(names) != 1 + 2 * vectors:
        raise BenchError(f"AC table header does not hold frequency and {vectors} complex vectors")
    if names[1::2] != names[2::2]:
        raise BenchError("AC table header does not pair real and imaginary parts")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"AC table line {number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise BenchError(f"AC table line {number} is not numbers")
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise BenchError("AC table holds a value that is not finite")
    freq = rows[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise BenchError("AC table frequency is not positive and rising")
    return freq, [rows[:, 1 + 2 * k] + 1j * rows[:, 2 + 2 * k] for k in range(vectors)]


def read_file(folder, name, vectors):
    try:
        with open(os.path.join(folder, name)) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {name}: {error.strerror}")
    return read_table(text, vectors)


# ------------------------------------------------------------------------------
# Loop gains
# ------------------------------------------------------------------------------

def follower_loop(sense, reference):
    """Return ratio of a loop whose sensed node follows a reference as T/(1 + T)."""
    return sense / (reference - sense)


def shunt_loop(vo_out, vg_out, vo_ground, vg_ground):
    """Return ratio of a differential amplifier from current injections at its two ports.

    The first pair of responses is taken with the injection at the output, the
    second with it at the virtual ground. They give the amplifier gain, the
    feedback factor, both node impedances and the coupling between the nodes,
    so the loop is never opened and the bias point never moves.
    """
    b = vg_out / vo_out
    a = vo_ground / vg_ground
    z_out = vo_out / 2
    z_ground = vg_ground / 2
    c = 1 / (z_ground * (a - 1 / b))
    w = 1 / (z_out * (1 - a * b))
    return -b * (a * w + c) / (w + c * b), a


# ------------------------------------------------------------------------------
# Crossing
# ------------------------------------------------------------------------------

def crossover(freq, loop):
    """Unity-gain frequency and phase margin at the last fall of |T| through one.

    The phase is unwrapped from the lowest frequency, so a margin near zero
    reads as such however the raw phase wraps. A loop whose gain never falls
    through one inside the sweep, or is still above one at its top, has no
    crossing and gives the failing pair. A margin above 180 degrees means the
    phase has turned a whole circle the wrong way, so the figure is no loop
    margin and the margin fails.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(freq) < 2 or len(freq) != len(loop):
        raise BenchError("loop gain needs matching frequency and gain vectors of two points or more")
    if np.any(loop == 0) or not np.all(np.isfinite(loop)):
        raise BenchError("loop gain holds a zero or a value that is not finite")

    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0 or magnitude[-1] >= 1:
        return NO_CROSSING, NO_MARGIN

    k = falls[-1]
    above = 20 * np.log10(magnitude[k])
    below = 20 * np.log10(magnitude[k + 1])
    fraction = above / (above - below)
    unity = freq[k] * (freq[k + 1] / freq[k]) ** fraction
    crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
    margin = 180 + crossing_phase
    if margin > 180:
        return float(unity), NO_MARGIN
    return float(unity), float(margin)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def amplifier_figures(folder, output_file, ground_file, common_file):
    freq, (outp, outn, vgp, vgn) = read_file(folder, output_file, 4)
    freq_ground, (outp_g, outn_g, vgp_g, vgn_g) = read_file(folder, ground_file, 4)
    freq_common, (sense, reference) = read_file(folder, common_file, 2)
    if not (np.array_equal(freq, freq_ground) and np.array_equal(freq, freq_common)):
        raise BenchError("the three AC runs have different frequencies")

    loop, gain = shunt_loop(outp - outn, vgp - vgn, outp_g - outn_g, vgp_g - vgn_g)
    unity, margin = crossover(freq, loop)
    cm_unity, cm_margin = crossover(freq, follower_loop(sense, reference))
    return {
        "ugbw_mhz":    unity / 1e6,
        "pm_deg":      margin,
        "cm_ugbw_mhz": cm_unity / 1e6,
        "cm_pm_deg":   cm_margin,
        "dc_gain_db":  20 * np.log10(abs(gain[0])),
    }


def reference_figures(folder, loop_file):
    freq, (sense, reference) = read_file(folder, loop_file, 2)
    loop = follower_loop(sense, reference)
    unity, margin = crossover(freq, loop)
    return {
        "pm_deg":     margin,
        "ugf_mhz":    unity / 1e6,
        "dc_gain_db": 20 * np.log10(abs(loop[0])),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loopgain.py")
    kinds = parser.add_subparsers(dest="kind", required=True)
    amplifier = kinds.add_parser("amplifier")
    amplifier.add_argument("output_file")
    amplifier.add_argument("ground_file")
    amplifier.add_argument("common_file")
    reference = kinds.add_parser("reference")
    reference.add_argument("loop_file")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    if args.kind == "amplifier":
        return publish("loopgain", lambda: amplifier_figures(folder, args.output_file, args.ground_file,
                                                             args.common_file))
    return publish("loopgain", lambda: reference_figures(folder, args.loop_file))


if __name__ == "__main__":
    sys.exit(main())
