# ==============================================================================
# test_trim.py  trim bench searches and figures
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trim  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP_MV = 5.3


def comparator(offsets_mv):
    """Decisions of ideal comparators whose switching points sit off threshold."""
    points = trim.thresholds() + np.asarray(offsets_mv) * 1e-3
    return lambda inputs: (np.asarray(inputs) > points).astype(int)


def trimmed(offsets_mv):
    """Tied inputs, HALF high: decision 1 once the trim passes the offset."""
    offsets_mv = np.asarray(offsets_mv)
    return lambda codes: ((np.asarray(codes) - 7) * STEP_MV > offsets_mv).astype(int)


# ------------------------------------------------------------------------------
# Switching points
# ------------------------------------------------------------------------------

def test_switching_points_found_within_resolution():
    offsets = [3.3, -7.1, 0.0, 11.9, -0.4, 25.0, -18.2]
    points = trim.switching_points(comparator(offsets), trim.thresholds(), 0.0512)
    assert np.allclose((points - trim.thresholds()) * 1e3, offsets, atol=0.2)


def test_switching_point_outside_window_fails_limit():
    points = trim.switching_points(comparator([30, -30, 0, 0, 0, 0, 0]), trim.thresholds(), 0.0128)
    error = trim.worst_error_mv(points, trim.thresholds())
    assert error > 12


def test_thresholds_follow_comparator_index():
    assert np.allclose(trim.thresholds(), [-0.375, -0.25, -0.125, 0, 0.125, 0.25, 0.375])


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------

def test_code_search_keeps_nearest_code():
    offsets = np.array([-37.0, -12.0, -2.0, 0.5, 3.0, 20.0, 36.0])
    found = trim.code_search(trimmed(offsets))
    expected = [next(code for code in range(16) if (code - 7) * STEP_MV > offset) for offset in offsets]
    assert list(found) == expected
    residue = offsets - (found - 7.5) * STEP_MV
    assert np.all(np.abs(residue) <= STEP_MV / 2 + 1e-9)
    assert not np.any(trim.flagged(found))


def test_code_search_flags_both_ends():
    found = trim.code_search(trimmed([-60.0, 60.0, 0, 0, 0, 0, 0]))
    assert found[0] == 0 and found[1] == 16
    assert list(trim.flagged(found)[:3]) == [True, True, False]
    assert list(trim.held_codes(found)[:2]) == [0, 15]


# ------------------------------------------------------------------------------
# Figures and inputs
# ------------------------------------------------------------------------------

def test_worst_error_picks_largest_magnitude_in_either_order():
    centres = np.zeros(3)
    assert trim.worst_error_mv(np.array([0.002, -0.009, 0.004]), centres) == pytest.approx(9.0)
    assert trim.worst_error_mv(np.array([0.004, 0.009, -0.002]), centres) == pytest.approx(9.0)


def test_worst_error_rejects_garbled_points():
    with pytest.raises(ValueError):
        trim.worst_error_mv(np.array([np.nan, 0.0]), np.zeros(2))
    with pytest.raises(ValueError):
        trim.worst_error_mv(np.zeros(3), np.zeros(2))


def test_decisions_read_logic_levels():
    assert list(trim.decisions([1.79, 0.01, 1.6], 1.8)) == [1, 0, 1]
    with pytest.raises(ValueError):
        trim.decisions([1.79, 0.9], 1.8)
    with pytest.raises(ValueError):
        trim.decisions([np.nan], 1.8)


def test_searches_reject_wrong_decisions():
    with pytest.raises(ValueError):
        trim.switching_points(lambda inputs: np.ones(3, dtype=int), trim.thresholds(), 0.01)
    with pytest.raises(ValueError):
        trim.code_search(lambda codes: np.full(7, 2))


def test_environment_missing_or_incomplete(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError):
        trim.environment()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "trim_netlist_without_ladder.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(RuntimeError, match="quantizer_ladder"):
        trim.environment()


def test_deck_wires_seven_comparators_to_real_taps():
    text = trim.deck("header.spice", "cells.spice")
    assert text.count("comparator\n") == 7
    assert "rsrp0 t5 refp0" in text and "rsrn0 t11 refn0" in text
    assert "rsrp6 t11 refp6" in text and "rsrn6 t5 refn6" in text
    assert "set num_threads=1" in text
