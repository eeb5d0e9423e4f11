# ==============================================================================
# spectrum.py  SNDR, tones and harmonics from modulator output codes
# ==============================================================================

import math

import numpy as np

from waveform import BenchError

BAND_HZ = 625e3
MIN_SAMPLES = 8192
DC_BINS = 3                    # DC and its Hann skirt, never counted
SIGNAL_HALF_WIDTH = 2          # bins either side of the input bin taken as signal
COHERENCE_TOLERANCE = 1e-6     # in bins
TONE_HALF_WIDTH = 1            # a coherent tone under the Hann window fills its bin and one either side
HANN_TONE_POWER = 3 / 32       # those three bins of a unit sine, over the record length squared
MIN_TONE_SAMPLES = 64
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


def record(values, min_samples):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < min_samples:
        raise BenchError(f"{values.size} samples, fewer than {min_samples}")
    if not np.all(np.isfinite(values)):
        raise BenchError("record holds a value that is not a number")
    return values


def sndr_db(values, sample_rate_hz, signal_hz, band_hz=BAND_HZ, min_samples=MIN_SAMPLES):
    """Signal against noise and distortion in band, DC bins left out.

    The signal is the power in the input bin and SIGNAL_HALF_WIDTH bins either
    side, and the noise and distortion the rest from bin DC_BINS to the band
    edge. Both go through the same window, so no window correction is needed.
    """
    values = record(values, min_samples)
    count = len(values)
    index = signal_bin(count, sample_rate_hz, signal_hz, band_hz)
    power = power_spectrum(values)
    signal = power[index - SIGNAL_HALF_WIDTH:index + SIGNAL_HALF_WIDTH + 1].sum()
    noise = power[DC_BINS:band_bin(count, sample_rate_hz, band_hz) + 1].sum() - signal
    if signal <= 0 or noise <= 0:
        raise BenchError("no signal or no noise in band, so no SNDR")
    return 10 * math.log10(signal / noise)


# ------------------------------------------------------------------------------
# Single tones and harmonics
# ------------------------------------------------------------------------------

def tone_bin(count, sample_rate_hz, tone_hz):
    """Bin of a coherent tone, with room for its Hann skirt between DC and half the sample rate."""
    exact = tone_hz * count / sample_rate_hz
    index = int(round(exact))
    if abs(exact - index) > COHERENCE_TOLERANCE:
        raise BenchError(f"tone at {tone_hz} Hz is not coherent with {count} samples ({exact:.6f} bins)")
    if index - TONE_HALF_WIDTH < 1 or index + TONE_HALF_WIDTH > count // 2 - 1:
        raise BenchError(f"tone bin {index} leaves no room for its window skirt within 0 to {count // 2}")
    return index


def tone_power(power, index):
    return power[index - TONE_HALF_WIDTH:index + TONE_HALF_WIDTH + 1].sum()


def tone_db(values, sample_rate_hz, tone_hz):
    """Power of one coherent tone in dB against a full-scale sine (0 dBFS for a sine of amplitude 1)."""
    values = record(values, MIN_TONE_SAMPLES)
    count = len(values)
    index = tone_bin(count, sample_rate_hz, tone_hz)
    power = tone_power(power_spectrum(values), index)
    if power <= 0:
        raise BenchError(f"no power at all at {tone_hz} Hz")
    return 10 * math.log10(power / (HANN_TONE_POWER * count ** 2))


def folded_hz(frequency_hz, sample_rate_hz):
    """Where a frequency lands after sampling, from 0 to half the sample rate."""
    rest = math.fmod(frequency_hz, sample_rate_hz)
    return sample_rate_hz - rest if rest > sample_rate_hz / 2 else rest


def harmonics_dbc(values, sample_rate_hz, signal_hz, orders=(2, 3), band_hz=BAND_HZ):
    """Each harmonic against the signal, folded by the sampling.

    Returns {order: (folded frequency in Hz, dBc)}, with None in place of the
    dBc of a harmonic that folds outside the band, which is not measured.
    """
    values = record(values, MIN_TONE_SAMPLES)
    count = len(values)
    signal = signal_bin(count, sample_rate_hz, signal_hz, band_hz)
    power = power_spectrum(values)
    reference = tone_power(power, signal)
    if reference <= 0:
        raise BenchError(f"no signal at {signal_hz} Hz")
    results = {}
    for order in orders:
        if isinstance(order, bool) or not isinstance(order, int) or order < 2:
            raise BenchError(f"harmonic order {order!r} is not a whole number of 2 or more")
        frequency = folded_hz(order * signal * sample_rate_hz / count, sample_rate_hz)
        if frequency > band_hz:
            results[order] = (frequency, None)
            continue
        index = int(round(frequency * count / sample_rate_hz))
        if index - TONE_HALF_WIDTH < DC_BINS or abs(index - signal) <= 2 * TONE_HALF_WIDTH:
            raise BenchError(f"harmonic {order} folds onto DC or the signal at {frequency:g} Hz")
        harmonic = tone_power(power, index)
        if harmonic <= 0:
            raise BenchError(f"no power at all at harmonic {order}")
        results[order] = (frequency, 10 * math.log10(harmonic / reference))
    return results


def spectrum_table(values, sample_rate_hz, band_hz=BAND_HZ):
    """Frequency and power of each bin to the band edge, in dB against the peak bin of a full-scale sine."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    power = power_spectrum(values)
    full_scale = (count / 4) ** 2           # Hann: a full-scale sine peaks at N/4
    top = band_bin(count, sample_rate_hz, band_hz)
    frequency = np.arange(top + 1) * sample_rate_hz / count
    return frequency, 10 * np.log10(np.maximum(power[:top + 1], 1e-300) / full_scale)


def sine_figures(values, sample_rate_hz, signal_hz, min_samples=MIN_SAMPLES):
    """SNDR and the second and third harmonics of one sine record, both harmonics in band."""
    harmonics = harmonics_dbc(values, sample_rate_hz, signal_hz)
    for order, (where, level) in harmonics.items():
        if level is None:
            raise BenchError(f"harmonic {order} folds to {where:g} Hz, outside the band")
    return {
        "sndr_db": sndr_db(values, sample_rate_hz, signal_hz, min_samples=min_samples),
        "hd2_dbc": harmonics[2][1],
        "hd3_dbc": harmonics[3][1],
    }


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
