# ==============================================================================
# test_code_sequence.py  code histograms of the model against the transistors
# ==============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import code_sequence  # noqa: E402
from waveform import BenchError  # noqa: E402

NOMINAL = os.path.join(os.path.dirname(__file__), "cases", "model_params_nominal.json")
VDD = 1.8
PERIOD = 25e-9
T_CLOCK = 100e-9
FIRST = 40                     # cycles from the first edge to the window


def values(ones):
    return (2.0 * np.asarray(ones) - 7) / 7


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def test_histogram_mean_and_spread():
    figures = code_sequence.summary(values([1, 2, 2, 3, 3, 3, 2, 2]))
    assert figures["histogram"] == [0, 1, 4, 3, 0, 0, 0, 0]
    assert figures["levels"] == 3
    assert figures["mean"] == pytest.approx((2 * 18 / 8 - 7) / 7)
    assert figures["spread"] == pytest.approx(np.std([1, 2, 2, 3, 3, 3, 2, 2]) * 2 / 7)


def test_histogram_in_either_order():
    one = code_sequence.summary(values([0, 7, 7, 1]))
    other = code_sequence.summary(values([7, 1, 0, 7]))
    assert one == other
    assert one["histogram"] == [1, 1, 0, 0, 0, 0, 0, 2]


@pytest.mark.parametrize("codes", [[0.1, 0.2], [1.2], [], [float("nan")], [-9 / 7]])
def test_codes_off_the_levels_fail(codes):
    with pytest.raises(BenchError):
        code_sequence.summary(codes)


# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

def deck(count=8, sample=T_CLOCK + FIRST * PERIOD - 0.5e-9):
    return {"vdd": VDD, "dc_input": -0.25, "t_clock": T_CLOCK, "t_sample": sample, "tcycle": PERIOD,
            "ncodes": count}


def test_window_opens_at_the_testbench_cycle():
    assert code_sequence.window(deck()) == (FIRST, 8)


def test_window_between_edges_fails():
    with pytest.raises(BenchError):
        code_sequence.window(deck(sample=T_CLOCK + (FIRST + 0.5) * PERIOD))
    with pytest.raises(BenchError):
        code_sequence.window(deck(count=0))


def write_run(folder, ones_per_cycle):
    """A dc testbench folder: its deck's parameters and thermometer outputs over the window."""
    params = deck(len(ones_per_cycle))
    (folder / "run.sp").write_text("".join(f".param {name}={value!r}\n" for name, value in params.items()))
    time = np.arange(0, params["t_sample"] + PERIOD * (len(ones_per_cycle) + 2), 0.5e-9)
    cycle = np.clip(np.floor((time - params["t_sample"] + PERIOD / 2) / PERIOD).astype(int), 0,
                    len(ones_per_cycle) - 1)
    ones = np.asarray(ones_per_cycle)[cycle]
    columns = {"time": time}
    for bit in range(7):
        columns[f"v(dout{bit})"] = np.where(ones > bit, VDD, 0.0)
    rows = np.column_stack(list(columns.values()))
    text = " ".join(columns) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n"
    (folder / "dc.dat").write_text(text)


def test_transistor_codes_from_the_testbench_folder(tmp_path):
    write_run(tmp_path, [2, 3, 2, 1, 3, 2, 2, 3])
    codes, params = code_sequence.transistor_codes(str(tmp_path))
    assert list(codes) == pytest.approx(list(values([2, 3, 2, 1, 3, 2, 2, 3])))
    assert params["dc_input"] == -0.25


def test_missing_transistor_record_fails(tmp_path):
    write_run(tmp_path, [2, 3, 2, 1])
    os.remove(tmp_path / "dc.dat")
    with pytest.raises(BenchError):
        code_sequence.transistor_codes(str(tmp_path))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_compares_both_sides(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    write_run(run, [2, 3, 2, 3] * 32)
    result = subprocess.run([sys.executable, os.path.join(BENCHES, "code_sequence.py"), str(run), NOMINAL,
                             str(tmp_path / "out")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["transistor_mean"]) == pytest.approx(-2 / 7)
    assert float(figures["model_mean"]) == pytest.approx(-0.25, abs=0.01)
    assert (tmp_path / "out" / "codes.txt").exists()


def test_command_without_a_transistor_run_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(BENCHES, "code_sequence.py"), str(tmp_path), NOMINAL,
                             str(tmp_path / "out")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "model_mean" not in result.stdout
