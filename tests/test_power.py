# ==============================================================================
# test_power.py  supply split and power of each block
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import blocks  # noqa: E402
import power  # noqa: E402
import waveform  # noqa: E402

TOP = """\
.subckt modulator VDD VSS INP
+ TRIM0 DOUT0
* bias
XBIAS  a b VDD VSS bias
XINT1  INP c
+ d VDD VSS integrator1
XD2U0 e f VDD VSS dac2_unit
XELD6 e f VDD VSS eld_unit
CW    c VSS 25f
.ends modulator
"""


def test_each_block_gets_its_own_supply():
    body, used = power.split_supplies(TOP)
    assert used == ["bias", "dac2", "eld_dac", "integrator1"]
    assert "XBIAS  a b vdd_bias 0 bias" in body
    assert "+ d vdd_integrator1 0 integrator1" in body
    assert "XELD6 e f vdd_eld_dac 0 eld_unit" in body
    assert "CW    c 0 25f" in body
    assert "VDD" not in body
    assert "TRIM0" not in body


def test_an_unknown_block_on_the_supply_fails():
    with pytest.raises(blocks.BlockError):
        power.split_supplies(TOP.replace("XD2U0", "XSPARE"))
    with pytest.raises(blocks.BlockError):
        power.split_supplies("no subcircuit here")


def test_block_power_from_ammeters_and_reference_pins():
    time = np.linspace(0, 1e-6, 101)
    table = {"time": time, "v(vdd)": np.full(101, 1.8),
             "i(vam_bias)": np.full(101, 1e-4), "i(vam_integrator1)": np.where(time < 0.5e-6, 1e-3, 3e-3),
             "v(vrefp)": np.full(101, 1.4), "i(vrefp_src)": np.full(101, -2e-4),
             "v(vrefn)": np.full(101, 0.4), "i(vrefn_src)": np.full(101, 2e-4)}
    result = power.block_power_mw(table, ["bias", "integrator1"], 0.0, 1e-6)
    assert result["bias"] == pytest.approx(0.18)
    assert result["integrator1"] == pytest.approx(3.6, rel=0.02)
    assert result["reference"] == pytest.approx(0.28 - 0.08)


def test_block_power_fails_outside_the_run_or_without_a_column():
    time = np.linspace(0, 1e-6, 11)
    table = {"time": time, "v(vdd)": np.full(11, 1.8), "i(vam_bias)": np.full(11, 1e-4)}
    with pytest.raises(waveform.BenchError):
        power.block_power_mw(table, ["bias"], 0.0, 2e-6)
    with pytest.raises(waveform.BenchError):
        power.block_power_mw(table, ["bias"], 0.0, 1e-6)
