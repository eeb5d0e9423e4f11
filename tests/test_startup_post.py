# ==============================================================================
# test_startup_post.py  known answers for the startup testbench figures
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import startup_post  # noqa: E402
import waveform  # noqa: E402

VDD = 1.8
STEP = 0.5e-9
STOP = 6e-6
RAMP = 1e-6
SUPPLY_90 = 0.9e-6
CYCLE = 25e-9
AMMETERS = ("i(vsrc1)", "i(vsnk1)", "i(vsrc2)", "i(vsnk2)", "i(vsrce)", "i(vsnke)")
NOMINAL = (3.57e-6, 3.57e-6, 2.57e-6, 2.57e-6, 5.86e-6, 5.86e-6)


def settling(time, final, settle_at, excess=0.05):
    """A unit current that is 5% high until settle_at and exact after it."""
    current = np.where(time < settle_at, final * (1 + excess), final)
    return np.where(time < RAMP, final * time / RAMP, current)


def make_table(settle_at=None, stop=STOP):
    time = np.arange(0, stop + STEP / 2, STEP)
    ramp = np.clip(time / RAMP, 0, 1)
    table = {"time": time, "v(vdd)": VDD * ramp, "v(vrefp)": 1.4 * ramp, "v(vrefn)": 0.4 * ramp}
    table["v(xbias.bottom)"] = table["v(vrefn)"].copy()
    table["v(vcm)"] = 0.9 * ramp
    for name in ("v(out1p)", "v(out1n)", "v(out2p)", "v(out2n)"):
        table[name] = table["v(vcm)"].copy()
    settle_at = settle_at or {}
    for ammeter, nominal in zip(AMMETERS, NOMINAL):
        table[ammeter] = settling(time, nominal, settle_at.get(ammeter, 1.5e-6))
    return table


def switching_kicks(time, size):
    """Spikes at each clock edge that carry no charge over a cycle."""
    phase = np.mod(time, CYCLE)
    return np.where(phase < 1e-9, size, 0.0) - np.where((phase >= 12.5e-9) & (phase < 13.5e-9), size, 0.0)


def as_text(table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.12e}" for x in row) for row in rows]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_settle_time_from_supply_90():
    result = startup_post.figures(make_table({"i(vsnk1)": 4.0e-6}))
    assert result["dac1_sink_settle_us"] == pytest.approx(3.1, abs=0.03)
    assert result["bias_settle_us"] == pytest.approx(3.1, abs=0.03)
    assert result["dac1_source_settle_us"] == pytest.approx(0.6, abs=0.03)


def test_unit_currents_and_signs():
    table = make_table()
    table["i(vsnk2)"] = -table["i(vsnk2)"]
    result = startup_post.figures(table)
    assert result["dac1_source_ua"] == pytest.approx(3.57)
    assert result["dac2_sink_ua"] == pytest.approx(2.57)
    assert result["eld_source_ua"] == pytest.approx(5.86)


def test_edge_kicks_average_out():
    table = make_table({"i(vsrce)": 2.0e-6})
    table["i(vsrce)"] = table["i(vsrce)"] + switching_kicks(table["time"], 2e-6)
    result = startup_post.figures(table)
    assert result["eld_source_settle_us"] == pytest.approx(1.1, abs=0.03)
    assert result["eld_source_ua"] == pytest.approx(5.86, rel=1e-3)


def test_four_microseconds_is_seen():
    result = startup_post.figures(make_table({"i(vsrc2)": 4.9e-6}))
    assert result["bias_settle_us"] == pytest.approx(4.0, abs=0.03)


def test_never_settles():
    table = make_table()
    table["i(vsrc1)"] = table["i(vsrc1)"] * (1 + 0.03 * np.sin(2 * np.pi * table["time"] / 1e-6))
    result = startup_post.figures(table)
    assert result["dac1_source_settle_us"] == 1000
    assert result["bias_settle_us"] == 1000


def test_late_settling_counts_as_never():
    result = startup_post.figures(make_table({"i(vsnke)": 5.5e-6}))
    assert result["eld_sink_settle_us"] == 1000


def test_never_starts():
    table = make_table()
    table["i(vsnk2)"] = np.full_like(table["time"], 0.5e-6)
    result = startup_post.figures(table)
    assert result["dac2_sink_settle_us"] == 1000
    assert result["bias_settle_us"] == 1000


def test_worst_in_both_orders():
    first = startup_post.figures(make_table({"i(vsrc1)": 2.5e-6, "i(vsnke)": 3.5e-6}))
    second = startup_post.figures(make_table({"i(vsrc1)": 3.5e-6, "i(vsnke)": 2.5e-6}))
    assert first["bias_settle_us"] == pytest.approx(2.6, abs=0.03)
    assert second["bias_settle_us"] == pytest.approx(2.6, abs=0.03)
    assert first["dac1_source_settle_us"] == pytest.approx(1.6, abs=0.03)
    assert second["eld_sink_settle_us"] == pytest.approx(1.6, abs=0.03)


def test_levels():
    table = make_table()
    table["v(xbias.bottom)"] = table["v(vrefp)"] - 0.99 * (table["v(vrefp)"] - table["v(vrefn)"])
    table["v(out1p)"] = table["v(vcm)"] + 0.012 + 0.1
    table["v(out1n)"] = table["v(vcm)"] + 0.012 - 0.1
    table["v(out2p)"] = table["v(vcm)"] - 0.005
    table["v(out2n)"] = table["v(vcm)"] - 0.005
    result = startup_post.figures(table)
    assert result["bias_ratio"] == pytest.approx(0.99)
    assert result["ota1_cm_error_mv"] == pytest.approx(12.0)
    assert result["ota2_cm_error_mv"] == pytest.approx(5.0)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_garbled_table_fails():
    with pytest.raises(waveform.BenchError):
        waveform.read_table((ROOT / "tests/cases/startup_garbled.dat").read_text())


def test_missing_column_fails():
    table = make_table()
    del table["i(vsnk2)"]
    with pytest.raises(waveform.BenchError):
        startup_post.figures(table)


def test_short_run_fails():
    with pytest.raises(waveform.BenchError):
        startup_post.figures(make_table(stop=5.8e-6))


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches/startup_post.py")], env=env,
                          capture_output=True, text=True)


def test_main_prints_figures(tmp_path):
    (tmp_path / "startup.dat").write_text(as_text(make_table({"i(vsnk1)": 4.0e-6})))
    result = run_main(tmp_path)
    assert result.returncode == 0
    assert "bias_settle_us = 3.1" in result.stdout
    assert "bias_ratio = 1" in result.stdout


def test_main_without_table_fails(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "bias_settle_us" not in result.stdout


def test_main_with_garbled_table_fails(tmp_path):
    (tmp_path / "startup.dat").write_text((ROOT / "tests/cases/startup_garbled.dat").read_text())
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "bias_settle_us" not in result.stdout
