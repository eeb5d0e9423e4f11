# ==============================================================================
# test_dc_post.py  known answers for the dc testbench figures
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dc_post  # noqa: E402
import waveform  # noqa: E402

VDD = 1.8
PERIOD = 25e-9
FIRST = 100e-9
COUNT = 8


def params(dc_input=0.25):
    return {"vdd": VDD, "dc_input": dc_input, "t_sample": FIRST, "tcycle": PERIOD, "ncodes": COUNT}


def make_table(ones_per_cycle, step=0.5e-9):
    """Thermometer outputs that change half a cycle after each sampling instant."""
    time = np.arange(0, FIRST + PERIOD * (COUNT + 2), step)
    cycle = np.floor((time - FIRST + PERIOD / 2) / PERIOD).astype(int)
    cycle = np.clip(cycle, 0, len(ones_per_cycle) - 1)
    ones = np.asarray(ones_per_cycle)[cycle]
    table = {"time": time}
    for bit in range(7):
        table[f"v(dout{bit})"] = np.where(ones > bit, VDD, 0.0)
    table["v(vdd)"] = np.full_like(time, VDD)
    table["v(vrefp)"] = np.full_like(time, 1.4)
    table["v(vrefn)"] = np.full_like(time, 0.4)
    table["i(vdd)"] = np.full_like(time, -1e-3)
    table["i(vrefp_src)"] = np.full_like(time, -1e-4)
    table["i(vrefn_src)"] = np.full_like(time, 1e-4)
    table["v(vcm)"] = np.full_like(time, 0.9)
    for name in ("out1p", "out1n", "out2p", "out2n"):
        table[name] = np.full_like(time, 0.9)
    return table


def as_text(table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in rows]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_constant_code():
    result = dc_post.figures(make_table([5] * (COUNT + 2)), params(0.25))
    assert result["mean_code"] == pytest.approx(3 / 7)
    assert result["error_pct"] == pytest.approx(100 * (3 / 7 - 0.25))


def test_alternating_code_negative_input():
    result = dc_post.figures(make_table([2, 3] * 6), params(-0.25))
    assert result["mean_code"] == pytest.approx(-2 / 7)
    assert result["error_pct"] == pytest.approx(100 * (2 / 7 - 0.25))


def test_samples_between_transitions():
    # A code that moves half a cycle after each sample must be read once a cycle.
    ones = [0, 7, 0, 7, 0, 7, 0, 7, 0, 7]
    result = dc_post.figures(make_table(ones), params(0.0))
    assert result["mean_code"] == pytest.approx(0.0)
    shifted = dict(params(0.0), t_sample=FIRST + PERIOD / 2 - 1e-9)
    assert dc_post.figures(make_table(ones), shifted)["mean_code"] == pytest.approx(0.0)
    single = [7] + [0] * 9
    assert dc_post.figures(make_table(single), params(0.0))["mean_code"] == pytest.approx((1 + 7 * -1) / 8)


def test_power_signs():
    result = dc_post.figures(make_table([4] * 12), params())
    assert result["power_mw"] == pytest.approx(1.8 + 0.14 - 0.04)


def test_swing_picks_worst_in_both_orders():
    table = make_table([4] * 12)
    table["out1p"] = table["out1p"] + 0.30
    table["out1n"] = table["out1n"] - 0.10
    table["out2p"] = table["out2p"] + 0.05
    table["out2n"] = table["out2n"] - 0.20
    result = dc_post.figures(table, params())
    assert result["swing1_v"] == pytest.approx(0.30)
    assert result["swing2_v"] == pytest.approx(0.20)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_garbled_table_fails():
    with pytest.raises(waveform.BenchError):
        waveform.read_table((ROOT / "tests/cases/dc_garbled.dat").read_text())


def test_missing_column_fails():
    table = make_table([4] * 12)
    del table["v(dout3)"]
    with pytest.raises(waveform.BenchError):
        dc_post.figures(table, params())


def test_short_run_fails():
    table = make_table([4] * 12)
    for name in table:
        table[name] = table[name][:100]
    with pytest.raises(waveform.BenchError):
        dc_post.figures(table, params())


def test_deck_run_covers_window():
    text = (ROOT / "benches/dc.sp").read_text()
    deck = waveform.read_params(text)
    stop = [line.split()[2] for line in text.splitlines() if line.lower().startswith("tran ")]
    assert len(stop) == 1
    times = dc_post.sample_times(deck)
    window_end = times[0] + deck["tcycle"] * len(times)
    assert window_end == pytest.approx(4.2995e-6)
    assert window_end <= waveform.spice_number(stop[0]) < window_end + deck["tcycle"]


def test_window_ending_with_run_is_inside():
    table = make_table([4] * (COUNT + 2))
    end = FIRST + PERIOD * COUNT
    keep = table["time"] <= end + 1e-12
    for name in table:
        table[name] = table[name][keep]
    assert table["time"][-1] == pytest.approx(end)
    assert dc_post.figures(table, params())["mean_code"] == pytest.approx(1 / 7)


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches/dc_post.py")], env=env,
                          capture_output=True, text=True)


def test_main_prints_figures(tmp_path):
    (tmp_path / "run.sp").write_text(
        "* deck\n.param vdd=1.8\n.param dc_input=0.25\n.param t_sample=100n tcycle=25n ncodes=8\n")
    (tmp_path / "dc.dat").write_text(as_text(make_table([5] * 12)))
    result = run_main(tmp_path)
    assert result.returncode == 0
    assert "error_pct = 17.8571" in result.stdout


def test_main_without_table_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.param vdd=1.8 dc_input=0.25 t_sample=100n tcycle=25n ncodes=8\n")
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout


def test_main_without_param_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.param vdd=1.8 t_sample=100n tcycle=25n ncodes=8\n")
    (tmp_path / "dc.dat").write_text(as_text(make_table([5] * 12)))
    assert run_main(tmp_path).returncode != 0
