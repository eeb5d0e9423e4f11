# ==============================================================================
# test_longsine_summary.py  known answers for the long-sine comparison
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import longsine_summary  # noqa: E402
import spectrum  # noqa: E402
from test_sine_post import PERIOD, SINE_HZ, second_order_codes  # noqa: E402
from waveform import BenchError  # noqa: E402

FIGURES = {"sndr_db": 66.0, "hd2_dbc": -80.0, "hd3_dbc": -90.0}


def test_planted_second_harmonic():
    values = spectrum.code_values(second_order_codes(0.5, second=0.005))
    found = longsine_summary.record_figures(values, 1 / PERIOD, SINE_HZ)
    assert found["hd2_dbc"] == pytest.approx(-40.0, abs=1.0)
    assert found["hd3_dbc"] < -60
    assert found["sndr_db"] < 42


def test_gap_is_model_less_transistors_in_both_orders():
    lower = dict(FIGURES, sndr_db=64.0, hd2_dbc=-76.0)
    difference, agrees = longsine_summary.gaps(lower, FIGURES)
    assert difference["sndr_db"] == pytest.approx(2.0)
    assert difference["hd2_dbc"] == pytest.approx(-4.0)
    assert not agrees
    difference, agrees = longsine_summary.gaps(FIGURES, lower)
    assert difference["sndr_db"] == pytest.approx(-2.0)
    assert not agrees


def test_agreement_bounds():
    assert longsine_summary.gaps(FIGURES, dict(FIGURES, sndr_db=67.4, hd3_dbc=-84.5))[1]
    assert not longsine_summary.gaps(FIGURES, dict(FIGURES, hd3_dbc=-83.0))[1]


def test_short_record_fails():
    values = spectrum.code_values(second_order_codes(0.5))[:1024]
    with pytest.raises(BenchError):
        longsine_summary.record_figures(values, 1 / PERIOD, SINE_HZ)


def test_missing_codes_fail(tmp_path):
    with pytest.raises(BenchError):
        longsine_summary.transistor_values(str(tmp_path), "tt")
