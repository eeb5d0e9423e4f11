# ==============================================================================
# test_spectrum.py  known answers for SNDR, peak and dynamic range
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spectrum  # noqa: E402
from waveform import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
RATE = 40e6
COUNT = 16384
BAND_BIN = 256                 # 625 kHz at 16384 samples of 40 MHz
BIN = 47
AMPLITUDE = 0.5


def tone(bin_index, amplitude, count=COUNT, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(count) / count + phase)


def counted_bins():
    """Bins that hold noise in the SNDR: DC skirt and signal bins left out."""
    return (BAND_BIN - spectrum.DC_BINS + 1) - (2 * spectrum.SIGNAL_HALF_WIDTH + 1)


def expected_sndr_db(amplitude, sigma):
    """A sine against white noise, of which the counted bins hold count / (N / 2)."""
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * counted_bins() / (COUNT / 2)))


def frequency(bin_index, count=COUNT):
    return bin_index * RATE / count


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

def test_sine_in_white_noise():
    sigma = 1e-3
    noise = np.random.default_rng(5).normal(0.0, sigma, COUNT)
    measured = spectrum.sndr_db(tone(BIN, AMPLITUDE) + noise, RATE, frequency(BIN))
    assert measured == pytest.approx(expected_sndr_db(AMPLITUDE, sigma), abs=0.5)


def test_halved_noise_power_reads_3_db_more():
    noise = np.random.default_rng(5).normal(0.0, 1e-3, COUNT)
    loud = spectrum.sndr_db(tone(BIN, AMPLITUDE) + noise, RATE, frequency(BIN))
    quiet = spectrum.sndr_db(tone(BIN, AMPLITUDE) + noise / math.sqrt(2), RATE, frequency(BIN))
    assert quiet - loud == pytest.approx(3.01, abs=0.05)


def test_in_band_harmonic_is_counted():
    values = tone(BIN, AMPLITUDE) + tone(3 * BIN, AMPLITUDE * 1e-3, phase=1.1)
    values += np.random.default_rng(1).normal(0.0, 1e-9, COUNT)
    assert spectrum.sndr_db(values, RATE, frequency(BIN)) == pytest.approx(60.0, abs=0.05)


def test_harmonic_beyond_the_band_is_not_counted():
    plain = tone(BIN, AMPLITUDE) + np.random.default_rng(1).normal(0.0, 1e-6, COUNT)
    loaded = plain + tone(7 * BIN, AMPLITUDE * 1e-3)
    assert spectrum.sndr_db(plain, RATE, frequency(BIN)) > 120
    assert spectrum.sndr_db(loaded, RATE, frequency(BIN)) == pytest.approx(
        spectrum.sndr_db(plain, RATE, frequency(BIN)), abs=0.05)


def test_noise_beyond_the_band_and_dc_are_not_counted():
    rng = np.random.default_rng(2)
    in_band = rng.normal(0.0, 1e-3, COUNT)
    spectrum_of_loud = np.fft.rfft(rng.normal(0.0, 0.1, COUNT))
    spectrum_of_loud[:BAND_BIN + 4] = 0.0
    out_of_band = np.fft.irfft(spectrum_of_loud, COUNT)
    plain = spectrum.sndr_db(tone(BIN, AMPLITUDE) + in_band, RATE, frequency(BIN))
    loaded = spectrum.sndr_db(tone(BIN, AMPLITUDE) + in_band + out_of_band + 0.2, RATE, frequency(BIN))
    assert loaded == pytest.approx(plain, abs=0.05)


def test_wrong_input_bin_reads_low():
    noise = np.random.default_rng(5).normal(0.0, 1e-3, COUNT)
    assert spectrum.sndr_db(tone(BIN, AMPLITUDE) + noise, RATE, frequency(BIN + 4)) < 0


def test_incoherent_input_fails():
    with pytest.raises(BenchError, match="coherent"):
        spectrum.sndr_db(tone(BIN, AMPLITUDE), RATE, frequency(BIN + 0.5))


def test_short_record_fails():
    count = spectrum.MIN_SAMPLES - 8
    with pytest.raises(BenchError, match="fewer"):
        spectrum.sndr_db(tone(BIN, AMPLITUDE, count), RATE, frequency(BIN, count))


def test_input_beyond_the_band_fails():
    with pytest.raises(BenchError, match="band edge"):
        spectrum.sndr_db(tone(300, AMPLITUDE), RATE, frequency(300))


def test_record_with_nan_fails():
    values = tone(BIN, AMPLITUDE)
    values[10] = np.nan
    with pytest.raises(BenchError):
        spectrum.sndr_db(values, RATE, frequency(BIN))


def test_spectrum_table_reads_dbfs_at_the_input_bin():
    hz, level = spectrum.spectrum_table(tone(BIN, AMPLITUDE, phase=0.0), RATE)
    assert len(hz) == BAND_BIN + 1
    assert hz[BIN] == pytest.approx(frequency(BIN))
    assert level[BIN] == pytest.approx(20 * math.log10(AMPLITUDE), abs=0.01)


# ------------------------------------------------------------------------------
# Peak, overload and dynamic range
# ------------------------------------------------------------------------------

def test_peak_in_both_orders():
    assert spectrum.peak([(-6, 60.0), (-3, 65.0), (0, 50.0)]) == (-3, 65.0)
    assert spectrum.peak([(-6, 65.0), (-3, 60.0), (0, 50.0)]) == (-6, 65.0)
    assert spectrum.peak([(0, 50.0), (-3, 60.0), (-6, 65.0)]) == (-6, 65.0)


def test_overload_past_the_peak_passes():
    assert spectrum.check_overload([(-60, 17.0), (-3, 70.0), (1, 40.0)]) == (-3, 70.0)


def test_peak_at_the_largest_amplitude_fails():
    with pytest.raises(BenchError, match="beyond the sweep"):
        spectrum.check_overload([(-60, 17.0), (-3, 70.0), (1, 72.0)])


def test_largest_amplitude_barely_below_the_peak_fails():
    with pytest.raises(BenchError, match="beyond the sweep"):
        spectrum.check_overload([(-60, 17.0), (-3, 70.0), (1, 68.0)])


def test_dynamic_range_from_the_lowest_amplitude():
    points = [(-3, 70.0), (-60, 17.5), (1, 40.0), (-40, 37.0)]
    assert spectrum.dynamic_range_db(points) == pytest.approx(77.5)


def test_dynamic_range_needs_a_low_point_with_positive_sndr():
    with pytest.raises(BenchError, match="within"):
        spectrum.dynamic_range_db([(-10, 60.0), (-3, 70.0), (1, 40.0)])
    with pytest.raises(BenchError, match="slope"):
        spectrum.dynamic_range_db([(-90, -2.0), (-3, 70.0), (1, 40.0)])


def test_sweep_with_a_repeated_or_missing_point_fails():
    with pytest.raises(BenchError):
        spectrum.peak([(-3, 70.0), (-3, 60.0), (1, 40.0)])
    with pytest.raises(BenchError):
        spectrum.peak([(-3, 70.0), (1, 40.0)])


# ------------------------------------------------------------------------------
# Code files
# ------------------------------------------------------------------------------

def code_text(rows, end=None):
    lines = ["cycle ones out1_v out2_v"] + [f"{k} {n} {a:.6e} {b:.6e}" for k, (n, a, b) in enumerate(rows)]
    lines.append(f"end {len(rows) if end is None else end}")
    return "\n".join(lines) + "\n"


def test_code_file_reads_codes_and_outputs():
    table = spectrum.read_codes(code_text([(0, 0.1, -0.2), (7, 0.3, 0.4), (3, 0.0, 0.0)]))
    assert list(table["ones"]) == [0, 7, 3]
    assert list(table["out2_v"]) == [-0.2, 0.4, 0.0]
    assert list(spectrum.code_values(table["ones"])) == pytest.approx([-1.0, 1.0, -1 / 7])


def test_truncated_code_file_fails():
    with pytest.raises(BenchError, match="end marker"):
        spectrum.load_codes(os.path.join(CASES, "model_codes_truncated.txt"))


def test_garbled_code_file_fails():
    with pytest.raises(BenchError, match="fields"):
        spectrum.load_codes(os.path.join(CASES, "model_codes_garbled.txt"))


@pytest.mark.parametrize("text", [
    code_text([(0, 0.1, 0.2), (8, 0.1, 0.2)]),
    code_text([(0, 0.1, 0.2), (1, 0.1, 0.2)], end=3),
    code_text([(0, 0.1, 0.2)]).replace("\n0 ", "\n1 "),
    code_text([(0, 0.1, 0.2)]).replace("1.000000e-01", "nan"),
    code_text([(0, 0.1, 0.2)]).replace("cycle ones", "cycle code"),
    code_text([(0, 0.1, 0.2)]) + "0 1 0.0 0.0\n",
    code_text([]),
    "",
])
def test_bad_code_file_fails(text):
    with pytest.raises(BenchError):
        spectrum.read_codes(text)


def test_missing_code_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        spectrum.load_codes(str(tmp_path / "none.txt"))


# ------------------------------------------------------------------------------
# Record length
# ------------------------------------------------------------------------------

def test_a_2048_sample_record_passes_with_its_own_minimum():
    count = 2048
    noise = np.random.default_rng(5).normal(0.0, 1e-3, count)
    values = tone(7, AMPLITUDE, count) + noise
    measured = spectrum.sndr_db(values, RATE, frequency(7, count), min_samples=count)
    counted = (math.floor(625e3 * count / RATE) - spectrum.DC_BINS + 1) - (2 * spectrum.SIGNAL_HALF_WIDTH + 1)
    expected = 10 * math.log10((AMPLITUDE ** 2 / 2) / (1e-6 * counted / (count / 2)))
    assert measured == pytest.approx(expected, abs=1.5)
    with pytest.raises(BenchError, match="fewer"):
        spectrum.sndr_db(values, RATE, frequency(7, count))


# ------------------------------------------------------------------------------
# Single tones
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude, expected", [(1.0, 0.0), (0.5, -6.0206), (1e-5, -100.0)])
def test_tone_reads_against_a_full_scale_sine(amplitude, expected):
    assert spectrum.tone_db(tone(BIN, amplitude), RATE, frequency(BIN)) == pytest.approx(expected, abs=1e-3)


def test_tone_is_read_at_its_own_bin_only():
    values = tone(BIN, 1e-4) + tone(BIN + 5, 0.5)
    assert spectrum.tone_db(values, RATE, frequency(BIN)) == pytest.approx(-80.0, abs=0.01)


def test_tone_off_a_bin_or_at_an_edge_fails():
    with pytest.raises(BenchError, match="coherent"):
        spectrum.tone_db(tone(BIN, AMPLITUDE), RATE, frequency(BIN + 0.5))
    with pytest.raises(BenchError, match="room"):
        spectrum.tone_db(tone(BIN, AMPLITUDE), RATE, 0.0)
    with pytest.raises(BenchError, match="room"):
        spectrum.tone_db(tone(BIN, AMPLITUDE), RATE, RATE / 2)


def test_tone_of_a_garbled_record_fails():
    values = tone(BIN, AMPLITUDE)
    values[3] = np.inf
    with pytest.raises(BenchError):
        spectrum.tone_db(values, RATE, frequency(BIN))
    with pytest.raises(BenchError):
        spectrum.tone_db(values[:10], RATE, frequency(BIN, 10))
    with pytest.raises(BenchError):
        spectrum.tone_db(np.zeros(COUNT), RATE, frequency(BIN))


# ------------------------------------------------------------------------------
# Harmonics
# ------------------------------------------------------------------------------

def test_harmonics_against_the_signal():
    values = tone(BIN, AMPLITUDE) + tone(2 * BIN, AMPLITUDE * 1e-4, phase=0.9) + tone(3 * BIN, AMPLITUDE * 1e-3)
    values += np.random.default_rng(3).normal(0.0, 1e-9, COUNT)
    found = spectrum.harmonics_dbc(values, RATE, frequency(BIN))
    assert found[2][0] == pytest.approx(frequency(2 * BIN))
    assert found[2][1] == pytest.approx(-80.0, abs=0.01)
    assert found[3][1] == pytest.approx(-60.0, abs=0.01)


def test_harmonics_in_either_order_of_size():
    values = tone(BIN, AMPLITUDE) + tone(2 * BIN, AMPLITUDE * 1e-3) + tone(3 * BIN, AMPLITUDE * 1e-4)
    found = spectrum.harmonics_dbc(values, RATE, frequency(BIN), orders=(3, 2))
    assert found[2][1] == pytest.approx(-60.0, abs=0.01)
    assert found[3][1] == pytest.approx(-80.0, abs=0.01)


def test_harmonic_out_of_band_reports_no_figure():
    values = tone(100, AMPLITUDE) + tone(300, AMPLITUDE * 1e-3)
    found = spectrum.harmonics_dbc(values, RATE, frequency(100), orders=(2, 3))
    assert found[2][1] is not None
    assert found[3] == (pytest.approx(frequency(300)), None)


def test_harmonic_folds_about_half_the_sample_rate():
    assert spectrum.folded_hz(0.6 * RATE, RATE) == pytest.approx(0.4 * RATE)
    assert spectrum.folded_hz(1.1 * RATE, RATE) == pytest.approx(0.1 * RATE)
    assert spectrum.folded_hz(2 * RATE - 100e3, RATE) == pytest.approx(100e3)


def test_harmonic_folded_into_the_band_is_measured():
    # the 171st harmonic of bin 96 lands at 16416 bins, 32 bins above the sample rate
    values = tone(96, AMPLITUDE) + tone(32, AMPLITUDE * 1e-3)
    found = spectrum.harmonics_dbc(values, RATE, frequency(96), orders=(171,))
    assert found[171][0] == pytest.approx(frequency(32))
    assert found[171][1] == pytest.approx(-60.0, abs=0.01)


def test_harmonics_of_a_bad_request_fail():
    values = tone(BIN, AMPLITUDE)
    with pytest.raises(BenchError):
        spectrum.harmonics_dbc(values, RATE, frequency(BIN), orders=(1,))
    with pytest.raises(BenchError):
        spectrum.harmonics_dbc(values, RATE, frequency(BIN + 0.5))
    with pytest.raises(BenchError):
        spectrum.harmonics_dbc(np.zeros(COUNT), RATE, frequency(BIN))


def test_sine_figures_read_each_harmonic_in_its_place():
    values = tone(BIN, 0.5) + tone(2 * BIN, 0.005) + tone(3 * BIN, 0.0005)
    found = spectrum.sine_figures(values, RATE, frequency(BIN))
    assert found["hd2_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert found["hd3_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert found["sndr_db"] == pytest.approx(40.0, abs=0.1)


def test_sine_figures_fail_when_a_harmonic_leaves_the_band():
    high = int(300e3 * COUNT / RATE)
    with pytest.raises(BenchError):
        spectrum.sine_figures(tone(high, 0.5), RATE, frequency(high))
