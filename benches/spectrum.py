# ==============================================================================
# spectrum.py  SNDR and dynamic range from modulator output codes
# ==============================================================================

import math

import numpy as np

from waveform import BenchError

BAND_HZ = 625e3
MIN_SAMPLES = 8192
DC_BINS = 3                    # DC and its Hann skirt, never counted
SIGNAL_HALF_WIDTH = 2          # bins either side of the input bin taken as signal
COHERENCE_TOLERANCE = 1e-6     # in bins
UNITS = 7                      # DAC units, so codes 0 to 7
OVERLOAD_DROP_DB = 3.0         # the largest amplitude must fall this far below the peak
LINEAR_MARGIN_DB = 20.0        # the lowest amplitude must lie this far below the peak's
CODE_HEADER = ("cycle", "ones", "out1_v", "out2_v")


# ------------------------------------------------------------------------------
# Code files
# ------------------------------------------------------------------------------
# One header line, then one line a cycle (index, number of ones in the DAC
# code, both integrator outputs), then "end N" with N the number of cycles.

def read_codes(text):
    lines = text.splitlines()
    if not lines or tuple(lines[0].split()) != CODE_HEADER:
        raise BenchError("code file does not start with its header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if fields and fields[0] == "end":
            if len(fields) != 2 or fields[1] != str(len(rows)):
                raise BenchError(f"line {number}: end marker does not match {len(rows)} cycles")
            if any(rest.strip() for rest in lines[number:]):
                raise BenchError(f"line {number}: text after the end marker")
            break
        if len(fields) != len(CODE_HEADER):
            raise BenchError(f"line {number}: {len(fields)} fields, not {len(CODE_HEADER)}")
        try:
            cycle, ones = int(fields[0]), int(fields[1])
            out1, out2 = float(fields[2]), float(fields[3])
        except ValueError:
            raise BenchError(f"line {number}: not a cycle, a code and two voltages: {line!r}")
        if cycle != len(rows):
            raise BenchError(f"line {number}: cycle {cycle} where {len(rows)} was due")
        if not 0 <= ones <= UNITS:
            raise BenchError(f"line {number}: code {ones} outside 0 to {UNITS}")
        if not (math.isfinite(out1) and math.isfinite(out2)):
            raise BenchError(f"line {number}: integrator output is not a number")
        rows.append((ones, out1, out2))
    else:
        raise BenchError("code file has no end marker, so the run stopped early")
    if not rows:
        raise BenchError("code file holds no cycles")
    table = np.array(rows)
    return {"ones": table[:, 0].astype(int), "out1_v": table[:, 1], "out2_v": table[:, 2]}


def load_codes(path):
    try:
        with open(path) as handle:
            return read_codes(handle.read())
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")


def code_values(ones):
    """Output of each cycle, (2 n - 7) / 7 for n ones."""
    return (2.0 * np.asarray(ones) - UNITS) / UNITS


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

def signal_bin(count, sample_rate_hz, signal_hz, band_hz=BAND_HZ):
    """FFT bin of a coherent input, which must have its signal bins in band."""
    exact = signal_hz * count / sample_rate_hz
    index = int(round(exact))
    if abs(exact - index) > COHERENCE_TOLERANCE:
        raise BenchError(f"input at {signal_hz} Hz is not coherent with {count} samples ({exact:.6f} bins)")
    if index - SIGNAL_HALF_WIDTH < DC_BINS or index + SIGNAL_HALF_WIDTH > band_bin(count, sample_rate_hz, band_hz):
        raise BenchError(f"input bin {index} does not fit between the DC bins and the band edge")
    return index


def band_bin(count, sample_rate_hz, band_hz=BAND_HZ):
    return int(math.floor(band_hz * count / sample_rate_hz))


def power_spectrum(values):
    """Hann-windowed power in each bin from DC to half the sample rate."""
    count = len(values)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    return np.abs(np.fft.rfft(np.asarray(values) * window)) ** 2


def sndr_db(values, sample_rate_hz, signal_hz, band_hz=BAND_HZ):
    """Signal against noise and distortion in band, DC bins left out.

    The signal is the power in the input bin and SIGNAL_HALF_WIDTH bins either
    side, and the noise and distortion the rest from bin DC_BINS to the band
    edge. Both go through the same window, so no window correction is needed.
    """
    values = np.asarray(values, dtype=float)
    count = len(values)
    if count < MIN_SAMPLES:
        raise BenchError(f"{count} samples, fewer than {MIN_SAMPLES}")
    if not np.all(np.isfinite(values)):
        raise BenchError("record holds a value that is not a number")
    index = signal_bin(count, sample_rate_hz, signal_hz, band_hz)
    power = power_spectrum(values)
    signal = power[index - SIGNAL_HALF_WIDTH:index + SIGNAL_HALF_WIDTH + 1].sum()
    noise = power[DC_BINS:band_bin(count, sample_rate_hz, band_hz) + 1].sum() - signal
    if signal <= 0 or noise <= 0:
        raise BenchError("no signal or no noise in band, so no SNDR")
    return 10 * math.log10(signal / noise)


def spectrum_table(values, sample_rate_hz, band_hz=BAND_HZ):
    """Frequency and power of each bin to the band edge, in dB against the peak bin of a full-scale sine."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    power = power_spectrum(values)
    full_scale = (count / 4) ** 2           # Hann: a full-scale sine peaks at N/4
    top = band_bin(count, sample_rate_hz, band_hz)
    frequency = np.arange(top + 1) * sample_rate_hz / count
    return frequency, 10 * np.log10(np.maximum(power[:top + 1], 1e-300) / full_scale)


# ------------------------------------------------------------------------------
# Sweeps over amplitude
# ------------------------------------------------------------------------------
# points are (amplitude in dBFS, SNDR in dB) pairs.

def checked(points):
    points = sorted((float(amplitude), float(sndr)) for amplitude, sndr in points)
    if len(points) < 3:
        raise BenchError("an amplitude sweep needs three points or more")
    amplitudes = [amplitude for amplitude, _ in points]
    if len(set(amplitudes)) != len(amplitudes):
        raise BenchError("an amplitude appears twice in the sweep")
    if not all(math.isfinite(value) for point in points for value in point):
        raise BenchError("a sweep point is not a number")
    return points


def peak(points):
    """The point of highest SNDR."""
    return max(checked(points), key=lambda point: point[1])


def check_overload(points):
    """The largest amplitude must be past the peak, so the peak is not the sweep edge."""
    points = checked(points)
    best = peak(points)
    largest = points[-1]
    if largest == best or largest[1] > best[1] - OVERLOAD_DROP_DB:
        raise BenchError(
            f"SNDR {largest[1]:.1f} dB at the largest amplitude {largest[0]:g} dBFS is not "
            f"{OVERLOAD_DROP_DB:g} dB below the peak {best[1]:.1f} dB, so the peak may lie beyond the sweep")
    return best


def dynamic_range_db(points):
    """Input level below full scale where SNDR reaches 0 dB.

    It is extrapolated from the lowest amplitude along a slope of 1 dB/dB, so
    it is that point's SNDR less its amplitude in dBFS.
    """
    points = checked(points)
    lowest = points[0]
    best = peak(points)
    if lowest[0] > best[0] - LINEAR_MARGIN_DB:
        raise BenchError(f"lowest amplitude {lowest[0]:g} dBFS is within {LINEAR_MARGIN_DB:g} dB of the peak")
    if lowest[1] <= 0:
        raise BenchError(f"SNDR {lowest[1]:.1f} dB at the lowest amplitude gives no slope to extrapolate")
    return lowest[1] - lowest[0]
