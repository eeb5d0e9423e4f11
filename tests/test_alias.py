# ==============================================================================
# test_alias.py  image frequencies, floors and rejection of the alias run
# ==============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import alias  # noqa: E402
import model_run  # noqa: E402
import spectrum  # noqa: E402
from waveform import BenchError  # noqa: E402

NOMINAL = os.path.join(os.path.dirname(__file__), "cases", "model_params_nominal.json")
RATE = 40e6
COUNT = 16384


def tone(bin_index, amplitude, count=COUNT, phase=0.4):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(count) / count + phase)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_inputs_land_on_the_tone():
    tone_hz = 46 * RATE / COUNT
    assert alias.input_hz(RATE, tone_hz, 0, 1) == pytest.approx(tone_hz)
    assert alias.input_hz(RATE, tone_hz, 1, -1) == pytest.approx(RATE - tone_hz)
    assert alias.input_hz(RATE, tone_hz, 1, 1) == pytest.approx(RATE + tone_hz)
    assert alias.input_hz(RATE, tone_hz, 2, -1) == pytest.approx(2 * RATE - tone_hz)
    for multiple, sign in ((1, -1), (1, 1), (2, -1)):
        assert spectrum.folded_hz(alias.input_hz(RATE, tone_hz, multiple, sign), RATE) == pytest.approx(tone_hz)


def test_an_input_below_zero_fails():
    with pytest.raises(BenchError):
        alias.input_hz(RATE, 1e3, 0, -1)


# ------------------------------------------------------------------------------
# Floor and rejection
# ------------------------------------------------------------------------------

def test_floor_of_white_noise_and_a_tone_above_it():
    sigma = 1e-5
    noise = np.random.default_rng(7).normal(0.0, sigma, COUNT)
    values = noise + tone(46, 1e-4)
    # white noise puts sigma^2 N 3/8 into a Hann-windowed bin, and the floor counts three
    expected = 10 * np.log10(3 * sigma ** 2 * COUNT * 3 / 8 / (spectrum.HANN_TONE_POWER * COUNT ** 2))
    floor = alias.floor_dbfs(values, RATE, 46 * RATE / COUNT)
    assert floor == pytest.approx(expected, abs=1.0)
    assert spectrum.tone_db(values, RATE, 46 * RATE / COUNT) == pytest.approx(-80.0, abs=0.3)


def test_floor_leaves_the_tone_out():
    values = tone(46, 0.5) + np.random.default_rng(7).normal(0.0, 1e-6, COUNT)
    assert alias.floor_dbfs(values, RATE, 46 * RATE / COUNT) < -120


def test_rejection_clear_of_the_floor_is_measured():
    assert alias.rejection(-6.0, -110.0, -140.0) == (pytest.approx(104.0), True)


def test_rejection_at_the_floor_is_a_lower_bound():
    assert alias.rejection(-6.0, -131.0, -135.0) == (pytest.approx(119.0), False)
    assert alias.rejection(-6.0, -150.0, -135.0) == (pytest.approx(119.0), False)


def test_floor_of_a_garbled_record_fails():
    values = tone(46, 0.5)
    values[5] = np.nan
    with pytest.raises(BenchError):
        alias.floor_dbfs(values, RATE, 46 * RATE / COUNT)
    with pytest.raises(BenchError):
        alias.floor_dbfs(tone(46, 0.5), RATE, 46.5 * RATE / COUNT)


def test_table_marks_a_bound():
    rows = [{"corner": "tt", "tone_hz": 112304.7, "input": "f", "input_hz": 112304.7, "cycles": 32768,
             "level_dbfs": -6.0, "floor_dbfs": -140.0, "rejection_db": None, "measured": True},
            {"corner": "tt", "tone_hz": 112304.7, "input": "2 fs - f", "input_hz": 79887695.3, "cycles": 131072,
             "level_dbfs": -138.0, "floor_dbfs": -140.0, "rejection_db": 124.0, "measured": False}]
    lines = alias.format_rows(rows).splitlines()
    assert lines[0].split()[-1] == "rejection_db"
    assert lines[1].split()[-1] == "-"
    assert lines[2].split()[-1] == ">124.0"


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def test_images_near_the_clock_are_rejected_on_the_model(tmp_path):
    params = model_run.load_params(NOMINAL)
    rows = alias.measure(params, str(tmp_path), 6, cycles=2048, longer=1)
    assert [row["input"] for row in rows] == ["f", "fs - f", "fs + f", "2 fs - f"]
    assert [row["cycles"] for row in rows] == [2048] * 4
    assert rows[0]["level_dbfs"] == pytest.approx(-6.0, abs=0.1)
    for row in rows[1:]:
        assert row["rejection_db"] > 75
        assert row["level_dbfs"] < -100


def test_an_image_at_its_floor_is_run_again_longer(tmp_path):
    # at 2048 cycles every image of bin 6 lies within 10 dB of its floor
    params = model_run.load_params(NOMINAL)
    rows = alias.measure(params, str(tmp_path), 6, cycles=2048, longer=2)
    assert rows[0]["cycles"] == 2048
    assert all(row["cycles"] == 4096 for row in rows[1:])
    assert all(row["level_dbfs"] < -100 for row in rows[1:])


def test_command_without_parameters_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(BENCHES, "alias.py"), str(tmp_path),
                             str(tmp_path / "none.json")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "rejection_db" not in result.stdout
