# ==============================================================================
# test_trim.py  trim bench searches and figures
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trim  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP_MV = 5.3
RESOLUTION_MV = trim.TRIMMED_RESOLUTION_V * 1e3


def comparator(offset_mv, index=3):
    """Decision of one ideal comparator whose switching point sits off threshold."""
    point = trim.thresholds()[index] + offset_mv * 1e-3
    return lambda volts: int(volts > point)


def trimmed(offsets_mv):
    """Tied inputs, HALF high: decision 1 once the trim passes the offset."""
    offsets_mv = np.asarray(offsets_mv)
    return lambda codes: ((np.asarray(codes) - 7) * STEP_MV > offsets_mv).astype(int)


class SharedInput:
    """Seven ideal comparators behind one input, as the quantizer has them."""

    def __init__(self, offsets_mv):
        self.points = trim.thresholds() + np.asarray(offsets_mv) * 1e-3
        self.volts = 0.0
        self.cycles = 0

    def input(self, volts):
        self.volts = volts

    def decide(self):
        self.cycles += 1
        return (self.volts > self.points).astype(int)


# ------------------------------------------------------------------------------
# Switching points
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_mv", [30.0, -30.0, 0.3, -61.0])
def test_switching_point_reads_residue_with_sign(offset_mv):
    centre = trim.thresholds()[3]
    point = trim.switching_point(comparator(offset_mv), centre)
    assert (point - centre) * 1e3 == pytest.approx(offset_mv, abs=RESOLUTION_MV)


def test_switching_point_of_dead_comparator_reads_failed():
    centre = trim.thresholds()[5]
    for stuck in (0, 1):
        point = trim.switching_point(lambda volts, stuck=stuck: stuck, centre)
        assert math.isnan(point)
        assert trim.worst_error_mv([point], [centre]) == trim.FAILED_MV


def test_switching_point_outside_window_reads_failed():
    centre = trim.thresholds()[1]
    for offset_mv in (70.0, -70.0):
        point = trim.switching_point(comparator(offset_mv, index=1), centre)
        assert trim.offsets_mv([point], [centre])[0] == trim.FAILED_MV


def test_switching_point_inside_window_end():
    centre = trim.thresholds()[6]
    point = trim.switching_point(comparator(62.3, index=6), centre)
    assert (point - centre) * 1e3 == pytest.approx(62.3, abs=RESOLUTION_MV)


def test_switching_point_found_outside_first_span():
    centre = trim.thresholds()[2]
    for offset_mv in (30.0, -30.0, 8.3, -8.3):
        point = trim.switching_point(comparator(offset_mv, index=2), centre, guess=centre,
                                     span=trim.TRIMMED_SPAN_V)
        assert (point - centre) * 1e3 == pytest.approx(offset_mv, abs=RESOLUTION_MV)
    for stuck in (0, 1):
        point = trim.switching_point(lambda volts, stuck=stuck: stuck, centre, guess=centre,
                                     span=trim.TRIMMED_SPAN_V)
        assert math.isnan(point)


def test_measure_bisects_each_comparator_on_shared_input():
    offsets = [3.3, -7.1, 0.0, 11.9, -30.0, 25.0, -18.2]
    quantizer = SharedInput(offsets)
    centres = trim.thresholds()
    points = trim.measure(quantizer, centres, trim.TRIMMED_RESOLUTION_V, centres, trim.TRIMMED_SPAN_V)
    assert np.allclose((points - centres) * 1e3, offsets, atol=RESOLUTION_MV)
    quantizer = SharedInput(offsets)
    points = trim.measure(quantizer, centres, trim.TRIMMED_RESOLUTION_V, order=range(6, -1, -1))
    assert np.allclose((points - centres) * 1e3, offsets, atol=RESOLUTION_MV)
    # seven halvings take the 125 mV window to 1 mV, after one settling cycle
    assert quantizer.cycles == trim.COMPARATORS * (7 + 1)


def test_trimmed_search_costs_five_cycles_a_comparator():
    """Residues inside the first span take one settling cycle and four decisions."""
    offsets = [6.6, -6.9, 0.2, 3.1, -4.4, 5.5, -0.7]
    quantizer = SharedInput(offsets)
    centres = trim.thresholds()
    points = trim.measure(quantizer, centres, trim.TRIMMED_RESOLUTION_V, centres, trim.TRIMMED_SPAN_V)
    assert np.allclose((points - centres) * 1e3, offsets, atol=RESOLUTION_MV / 2)
    assert quantizer.cycles == trim.COMPARATORS * 5


def test_untrimmed_guesses_follow_codes():
    centres = trim.thresholds()
    guesses = trim.untrimmed_guesses([0, 4, 7, 8, 11, 15, 16], centres)
    assert np.isnan(guesses[0]) and np.isnan(guesses[6])
    assert (guesses[1:6] - centres[1:6]) * 1e3 == pytest.approx([-18.55, -2.65, 2.65, 18.55, 39.75])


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
    assert trim.worst_error_mv(np.array([np.nan, 0.009, 0.0]), centres) == trim.FAILED_MV
    assert trim.worst_error_mv(np.array([0.0, -0.009, np.nan]), centres) == trim.FAILED_MV


def test_offsets_reject_garbled_points():
    with pytest.raises(ValueError):
        trim.offsets_mv(np.array([np.inf, 0.0]), np.zeros(2))
    with pytest.raises(ValueError):
        trim.offsets_mv(np.zeros(3), np.zeros(2))
    with pytest.raises(ValueError):
        trim.offsets_mv(np.zeros(0), np.zeros(0))
    with pytest.raises(ValueError):
        trim.offsets_mv(["a", "b"], np.zeros(2))


def test_decisions_read_logic_levels():
    assert list(trim.decisions([1.79, 0.01, 1.6], 1.8)) == [1, 0, 1]
    with pytest.raises(ValueError):
        trim.decisions([1.79, 0.9], 1.8)
    with pytest.raises(ValueError):
        trim.decisions([np.nan], 1.8)


def test_searches_reject_wrong_decisions():
    for garbled in (2, 0.5, np.nan, None, np.ones(2, dtype=int)):
        with pytest.raises(ValueError):
            trim.switching_point(lambda volts, garbled=garbled: garbled, 0.0)
    with pytest.raises(ValueError):
        trim.code_search(lambda codes: np.full(7, 2))


def test_environment_missing_or_incomplete(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError):
        trim.environment()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "trim_netlist_without_ladder.spice"))
    with pytest.raises(RuntimeError, match="quantizer_ladder"):
        trim.environment()
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "trim_netlist_without_clock_buffer.spice"))
    with pytest.raises(RuntimeError, match="clock_buffer"):
        trim.environment()


def test_deck_drives_real_quantizer():
    text = trim.deck("header.spice", "cells.spice", "quantizer.spice")
    pins = " ".join(f"trim{n}" for n in range(28))
    assert f"xq inp inn vrefp vrefn vcm clki clkib test half {pins}" in text
    assert ".include quantizer.spice" in text
    assert "xclock clk clki clkib vdd 0 clock_buffer" in text
    assert "xrsp   sp      inp 0 sky130_fd_pr__res_high_po w=1 l=11.2" in text
    assert "rtrim27 trim27_s trim27 1000" in text and "rtest test_s test 1000" in text
    assert "xbiasblock vrefp vrefn ib1 ib2 ibias" in text
    assert "set num_threads=1" in text


def test_trim_pins_follow_quantizer_order():
    assert trim.trim_pin(0, 0) == 0 and trim.trim_pin(0, 3) == 3
    assert trim.trim_pin(6, 0) == 24 and trim.trim_pin(6, 3) == 27


def test_report_lists_codes_flags_and_offsets():
    centres = trim.thresholds()
    trimmed_points = centres + np.array([1.0, -2.0, 0.5, np.nan, 0.0, 3.0, -4.0]) * 1e-3
    untrimmed_points = centres + np.array([10.0, -20.0, 5.0, 45.0, 0.0, 30.0, -40.0]) * 1e-3
    text = trim.report([8, 5, 7, 16, 7, 12, 0], trimmed_points, untrimmed_points, centres, 12.0)
    lines = {line[:16].strip(): line[16:].split() for line in text.splitlines()}
    assert lines["codes found"] == ["8", "5", "7", "16", "7", "12", "0"]
    assert lines["flagged"] == ["0", "0", "0", "1", "0", "0", "1"]
    assert [float(value) for value in lines["untrimmed mV"]] == pytest.approx([10, -20, 5, 45, 0, 30, -40])
    assert lines["trimmed mV"][3] == "nan" and float(lines["trimmed mV"][1]) == pytest.approx(-2.0)
    assert float(lines["offset_mv"][0]) == trim.FAILED_MV


def test_dead_quantizer_fits_in_one_transient():
    centres = trim.thresholds()
    quantizer = SharedInput(np.full(7, 500.0))
    trimmed_points = trim.measure(quantizer, centres, trim.TRIMMED_RESOLUTION_V, centres, trim.TRIMMED_SPAN_V)
    guesses = trim.untrimmed_guesses(np.full(7, 15), centres)
    untrimmed_points = trim.measure(quantizer, centres, trim.UNTRIMMED_RESOLUTION_V, guesses,
                                    trim.UNTRIMMED_SPAN_V, order=range(6, -1, -1))
    assert np.all(np.isnan(trimmed_points)) and np.all(np.isnan(untrimmed_points))
    assert quantizer.cycles <= trim.MAX_CYCLES


def test_switching_point_in_narrow_rest_of_window():
    centre = trim.thresholds()[3]
    point = trim.switching_point(comparator(-62.4), centre, guess=centre - 0.0543, span=trim.TRIMMED_SPAN_V)
    assert (point - centre) * 1e3 == pytest.approx(-62.4, abs=RESOLUTION_MV)
    point = trim.switching_point(comparator(-70.0), centre, guess=centre - 0.0543, span=trim.TRIMMED_SPAN_V)
    assert math.isnan(point)


def test_untrimmed_offsets_only_when_asked():
    assert not trim.untrimmed_wanted([])
    assert trim.untrimmed_wanted(["--untrimmed"])
    for garbled in (["--untrimed"], ["--untrimmed", "--untrimmed"], ["1.62"]):
        with pytest.raises(ValueError):
            trim.untrimmed_wanted(garbled)


def test_report_marks_untrimmed_offsets_not_measured():
    centres = trim.thresholds()
    trimmed_points = centres + 0.001
    text = trim.report([8] * 7, trimmed_points, np.full(7, np.nan), centres, 1.0)
    assert "nan" in text.splitlines()[3]
    assert "1.00" in text.splitlines()[2]


# ------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------

def test_session_takes_the_compatibility_mode_of_plain_decks(tmp_path):
    path = tmp_path / "divider.cir"
    path.write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.end\n")
    spice = trim.Ngspice(str(tmp_path / "session.log"))
    spice.command(f"source {path}")
    spice.log.flush()
    log = (tmp_path / "session.log").read_text()
    assert "Compatibility modes selected: hs a" in log
    assert "No compatibility mode" not in log


class RecordingSpice:
    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)


def test_move_switches_to_klu_after_supply_and_temperature():
    spice = RecordingSpice()
    bench = trim.Bench(spice)
    bench.test(True)
    bench.half(True)
    bench.codes([8] * 7)
    assert not any("klu" in command for command in spice.commands)
    bench.move(1.62, 125)
    assert spice.commands[-4:] == ["alterparam vdd=1.62", "reset", "option temp=125", "option klu"]
