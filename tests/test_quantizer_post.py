# ==============================================================================
# test_quantizer_post.py  known answers for the isolation and qswitch figures
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import isolation_post  # noqa: E402
import qswitch_post  # noqa: E402
import waveform  # noqa: E402

VDD = 1.8
PERIOD = 25e-9
CLOCKED = 5e-9
STEP_AFTER = 150e-9


# ------------------------------------------------------------------------------
# Isolation
# ------------------------------------------------------------------------------

def tied_table(errors_mv, early_spike_mv=5.0):
    time = np.linspace(0, 130e-9, 2601)
    table = {"time": time}
    for (p, n), error in zip(isolation_post.PAIRS, errors_mv):
        table[p] = np.full_like(time, 0.9 + error * 1e-3)
        table[n] = np.full_like(time, 0.9)
    early = time < 20e-9
    table["v(xq.sip)"] = np.where(early, 0.9 + early_spike_mv * 1e-3, table["v(xq.sip)"])
    return table


def test_tie_error_is_worst_pair_after_settling():
    errors = [0.2, 0.1, 0.8, 0.3, 0.0, 0.5, 0.1, 0.4]
    assert isolation_post.figures(tied_table(errors))["tie_error_mv"] == pytest.approx(0.8, abs=1e-9)
    assert isolation_post.figures(tied_table(errors[::-1]))["tie_error_mv"] == pytest.approx(0.8, abs=1e-9)


def test_tie_error_sign_does_not_hide_a_pair():
    errors = [0.2, -0.9, 0.3, 0.0, 0.0, 0.0, 0.0, 0.0]
    assert isolation_post.figures(tied_table(errors))["tie_error_mv"] == pytest.approx(0.9, abs=1e-9)


def test_tie_error_needs_every_pair():
    table = tied_table([0.1] * 8)
    del table["v(xq.rn6)"]
    with pytest.raises(waveform.BenchError):
        isolation_post.figures(table)


def test_tie_error_needs_a_settled_window():
    table = tied_table([0.1] * 8)
    short = table["time"] < 25e-9
    with pytest.raises(waveform.BenchError):
        isolation_post.figures({name: values[short] for name, values in table.items()})


# ------------------------------------------------------------------------------
# Switch on-resistance
# ------------------------------------------------------------------------------

def ramp_table(peak_p, peak_n, low=0.45, high=1.35, current=10e-6):
    level = np.linspace(low, high, 401)
    shape = 1 - ((level - 0.9) / 0.9) ** 2
    return {
        "time": np.linspace(0.5e-6, 8.5e-6, 401),
        "v(inp)": level,
        "v(inn)": level,
        "v(xq.sip)": level + current * peak_p * shape,
        "v(xq.sin)": level + current * peak_n * shape,
    }


def test_on_resistance_is_worst_switch_in_range():
    assert qswitch_post.on_resistance(ramp_table(300, 400), 10e-6) == pytest.approx(400, rel=1e-3)
    assert qswitch_post.on_resistance(ramp_table(400, 300), 10e-6) == pytest.approx(400, rel=1e-3)


def test_on_resistance_needs_the_whole_signal_range():
    with pytest.raises(waveform.BenchError):
        qswitch_post.on_resistance(ramp_table(300, 300, low=0.6), 10e-6)


# ------------------------------------------------------------------------------
# Clocked run
# ------------------------------------------------------------------------------

def clocked_table(decision_s=0.7e-9, switch_s=60e-12, missing_cycle=None, stop=170e-9):
    time = np.arange(0, stop, 5e-12)
    phase = (time - CLOCKED) % PERIOD
    clock = np.where((time >= CLOCKED) & (phase < PERIOD / 2), VDD, 0.0)
    edges = CLOCKED + PERIOD * np.arange(int((stop - CLOCKED) / PERIOD) + 1)
    state = np.zeros_like(time)
    level = 0.0
    for k, edge in enumerate(edges):
        if k == missing_cycle:
            continue
        level = VDD - level
        state[time >= edge + decision_s] = level
    step = CLOCKED + STEP_AFTER
    outer = 0.9 + 0.1 * np.clip((time - step) / 1e-9, 0, 1)
    inner = 0.9 + 0.1 * np.clip((time - step - switch_s) / 1e-9, 0, 1)
    return {"time": time, "v(vdd)": np.full_like(time, VDD), "v(clk)": clock,
            "v(inp)": outer, "v(xq.sip)": inner, "v(cmp3)": state}


def params():
    return {"t_clocked": CLOCKED, "step_after": STEP_AFTER, "tcycle": PERIOD, "test_current": 10e-6}


def test_decision_time_known():
    figures = qswitch_post.figures(ramp_table(300, 300), clocked_table(decision_s=0.7e-9), params())
    assert figures["decision_ns"] == pytest.approx(0.7, abs=0.01)


def test_missing_decision_reads_failing_number():
    figures = qswitch_post.figures(ramp_table(300, 300), clocked_table(missing_cycle=3), params())
    assert figures["decision_ns"] == qswitch_post.MISSING


def test_switch_delay_known_and_signed():
    figures = qswitch_post.figures(ramp_table(300, 300), clocked_table(switch_s=60e-12), params())
    assert figures["switch_delay_ps"] == pytest.approx(60, abs=1)
    figures = qswitch_post.figures(ramp_table(300, 300), clocked_table(switch_s=-60e-12), params())
    assert figures["switch_delay_ps"] == pytest.approx(-60, abs=1)


def test_switch_that_never_follows_reads_failing_number():
    table = clocked_table()
    table["v(xq.sip)"] = np.full_like(table["time"], 0.9)
    assert qswitch_post.switch_delay_ps(table, CLOCKED + STEP_AFTER) == qswitch_post.MISSING * 1e3


def test_clock_must_start_where_the_deck_says():
    wrong = dict(params(), t_clocked=10e-9)
    with pytest.raises(waveform.BenchError):
        qswitch_post.figures(ramp_table(300, 300), clocked_table(), wrong)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_garbled_table_fails():
    with pytest.raises(waveform.BenchError):
        waveform.read_table((ROOT / "tests/cases/dc_garbled.dat").read_text())


@pytest.mark.parametrize("script", ["isolation_post.py", "qswitch_post.py"])
def test_missing_files_fail(tmp_path, script):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_clock_that_stops_reads_failing_number():
    table = clocked_table()
    stopped = table["time"] > CLOCKED + 2.5 * PERIOD
    table["v(clk)"] = np.where(stopped, 0.0, table["v(clk)"])
    assert qswitch_post.figures(ramp_table(300, 300), table, params())["decision_ns"] == qswitch_post.MISSING
