# ==============================================================================
# test_sine_post.py  known answers for the sine testbench figures
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sine_post  # noqa: E402
import spectrum  # noqa: E402

VDD = 1.8
PERIOD = 25e-9
FIRST = 1.0995e-6
COUNT = 2048
BIN = 7
SINE_HZ = BIN / (COUNT * PERIOD)


def second_order_codes(amplitude, count=COUNT, second=0.0):
    """Ones of an ideal second-order error-feedback modulator with seven units."""
    levels = (2 * np.arange(8) - 7) / 7
    error1 = error2 = 0.0
    ones = []
    for n in range(count + 40):
        phase = 2 * np.pi * SINE_HZ * (n - 40) * PERIOD
        value = amplitude * np.sin(phase) + second * np.sin(2 * phase)
        wanted = value - 2 * error1 + error2
        pick = int(np.argmin(np.abs(levels - wanted)))
        error1, error2 = levels[pick] - wanted, error1
        ones.append(pick)
    return np.array(ones[40:])


def write_run(folder, ones, out1_sign=1.0, ncodes=COUNT):
    """Outputs that change 14 ns after each sampling instant, as the falling edge retimes them."""
    with open(folder / "run.sp", "w") as handle:
        handle.write("sine testbench\n.param tcycle=25n\n.param t_clock=0.1u\n")
        handle.write(f".param t_sample=1.0995u\n.param ncodes={ncodes}\n.param sine_hz={SINE_HZ}\n")
        handle.write(f".param vdd={VDD}\n")
    edges = FIRST + PERIOD * np.arange(-1, len(ones)) + 14e-9
    time = np.sort(np.concatenate(([0.0], edges, edges + 0.1e-9, [edges[-1] + PERIOD])))
    cycle = np.clip(np.searchsorted(edges + 0.05e-9, time) - 1, 0, len(ones) - 1)
    level = np.asarray(ones)[cycle]
    names = ["time"] + [f"v(dout{bit})" for bit in range(7)] + ["v(vcm)", "out1p", "out1n", "out2p", "out2n"]
    columns = [time] + [np.where(level > bit, VDD, 0.0) for bit in range(7)]
    ramp = 0.1 * (level - 3.5) / 3.5
    columns += [np.full_like(time, 0.9), 0.9 + out1_sign * ramp / 2, 0.9 - out1_sign * ramp / 2,
                0.9 + 2 * ramp / 2, 0.9 - 2 * ramp / 2]
    with open(folder / "sine.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array(columns).T:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = sine_post.main()
    return status, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_codes_and_figures_of_a_planted_modulator(tmp_path, monkeypatch, capsys):
    ones = second_order_codes(0.5)
    write_run(tmp_path, ones)
    status, printed = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    written = spectrum.load_codes(tmp_path / "codes.txt")
    assert np.array_equal(written["ones"], ones)
    values = spectrum.code_values(ones)
    expected = spectrum.sndr_db(values, 1 / PERIOD, SINE_HZ, min_samples=COUNT)
    assert expected > 60
    assert float(printed["sndr_db"]) == pytest.approx(expected, abs=0.01)
    assert float(printed["hd2_dbc"]) < -60
    assert float(printed["swing1_v"]) == pytest.approx(0.05, rel=0.01)
    assert float(printed["swing2_v"]) == pytest.approx(0.1, rel=0.01)


def test_integrator_outputs_keep_their_sign(tmp_path):
    ones = second_order_codes(0.5)
    write_run(tmp_path, ones, out1_sign=-1.0)
    table = sine_post.load(tmp_path, "sine.dat")
    params = sine_post.deck_params(tmp_path, ("vdd", "t_sample", "tcycle", "ncodes", "sine_hz"))
    values, _, out1, out2 = sine_post.records(table, params)
    assert np.corrcoef(values, out2)[0, 1] > 0.99
    assert np.corrcoef(values, out1)[0, 1] < -0.99


def test_planted_second_harmonic_is_read(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, second_order_codes(0.5, second=0.005))
    status, printed = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(printed["hd2_dbc"]) == pytest.approx(-40.0, abs=1.0)
    assert float(printed["hd3_dbc"]) < -60


def test_short_record_fails(tmp_path, monkeypatch, capsys):
    ones = second_order_codes(0.5, count=1024)
    write_run(tmp_path, ones, ncodes=1024)
    status, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_missing_and_garbled_tables_fail(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, second_order_codes(0.5))
    os.remove(tmp_path / "sine.dat")
    assert run_post(tmp_path, monkeypatch, capsys)[0] == 1
    write_run(tmp_path, second_order_codes(0.5))
    with open(tmp_path / "sine.dat", "a") as handle:
        handle.write("1e-5 not a number\n")
    assert run_post(tmp_path, monkeypatch, capsys)[0] == 1
