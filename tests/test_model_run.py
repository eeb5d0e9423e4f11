# ==============================================================================
# test_model_run.py  parameter checks and short runs of the loop model
# ==============================================================================

import copy
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.integrate import solve_ivp

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import model_run  # noqa: E402
import spectrum  # noqa: E402
from waveform import BenchError  # noqa: E402

NOMINAL = os.path.join(os.path.dirname(__file__), "cases", "model_params_nominal.json")


@pytest.fixture(scope="module")
def nominal():
    return model_run.load_params(NOMINAL)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return str(tmp_path_factory.mktemp("model"))


def quiet(params):
    changed = copy.deepcopy(params)
    changed["noise_v_rthz"] = 0.0
    return changed


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_nominal_parameters_pass(nominal):
    assert model_run.check_params(nominal) is nominal
    assert nominal["dac1_unit_a"][0] * 7 * 2 * nominal["rin_ohm"] == pytest.approx(1.0, rel=1e-5)


def broken(change):
    with open(NOMINAL) as handle:
        params = json.load(handle)
    change(params)
    return params


@pytest.mark.parametrize("change, message", [
    (lambda p: p.pop("c1_f"), "lack c1_f"),
    (lambda p: p.update(spare=1.0), "unknown"),
    (lambda p: p.update(rin_ohm="20k"), "not a number"),
    (lambda p: p.update(rin_ohm=True), "not a number"),
    (lambda p: p.update(rin_ohm=float("nan")), "not a number"),
    (lambda p: p.update(rs_ohm=-4000.0), "positive"),
    (lambda p: p.update(input_delay_s=-1e-12), "not be negative"),
    (lambda p: p["eld_unit_a"].pop(), "list of 7"),
    (lambda p: p["dac2_unit_a"].__setitem__(3, -1e-6), "not be negative"),
    (lambda p: p["offset_v"].__setitem__(0, None), "not a number"),
    (lambda p: p["trim_codes"].__setitem__(6, 16), "whole number"),
    (lambda p: p.update(seed=1.5), "whole number"),
    (lambda p: p["ota2"].pop("swing_v"), "ota2"),
    (lambda p: p["ota1"].update(ugbw_hz=0.0), "positive"),
    (lambda p: p.update(corner=""), "corner"),
])
def test_bad_parameters_fail(change, message):
    with pytest.raises(BenchError, match=message):
        model_run.check_params(broken(change))


def test_negative_offset_passes():
    model_run.check_params(broken(lambda p: p["offset_v"].__setitem__(2, -0.004)))


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt", "seed": 1,')
    with pytest.raises(BenchError, match="not JSON"):
        model_run.load_params(str(path))


def test_command_without_parameters_fails_without_figures(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(BENCHES, "model_run.py"),
                             str(tmp_path / "none.json"), str(tmp_path / "run")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


# ------------------------------------------------------------------------------
# Loop against an independent integration
# ------------------------------------------------------------------------------
# The same equations, solved by LSODA between the DAC switching instants: each
# integrator as C d(out + vg)/dt = (vin - vg)/R + i and d out/dt = w vg - w out/A,
# then the Rs node and the switch lag, with the DAC code decided at each rising
# edge and switched half a cycle and the driver delay later.

def reference(params, dc_input, cycles, amplitude=0.0, frequency=0.0):
    r1, c1, r2, c2 = params["rin_ohm"], params["c1_f"], params["r2_ohm"], params["c2_f"]
    rs, cq, lag = params["rs_ohm"], params["cq_f"], params["input_delay_s"]
    a1, w1 = params["ota1"]["dc_gain"], 2 * math.pi * params["ota1"]["ugbw_hz"]
    a2, w2 = params["ota2"]["dc_gain"], 2 * math.pi * params["ota2"]["ugbw_hz"]
    period = params["period_s"]
    switch = period / 2 + params["dac_delay_s"]
    thresholds = (np.arange(7) - 3) * params["full_scale_v"] / 8 + np.array(params["offset_v"])

    def currents(code):
        sign = np.where(code, -2.0, 2.0)
        return [float(np.dot(sign, params[name])) for name in ("dac1_unit_a", "dac2_unit_a", "eld_unit_a")]

    def slope(time, y, i1, i2, ie):
        cap1, out1, cap2, out2, node, latch = y
        vg1, vg2 = cap1 - out1, cap2 - out2
        source = dc_input + amplitude * math.sin(2 * math.pi * frequency * time)
        return [((source - vg1) / r1 + i1) / c1, w1 * vg1 - w1 * out1 / a1,
                ((out1 - vg2) / r2 + i2) / c2, w2 * vg2 - w2 * out2 / a2,
                ((out2 - node) / rs + ie) / cq, (node - latch) / lag]

    y, code, codes, outputs = np.zeros(6), np.array([1, 1, 1, 1, 0, 0, 0]), [], []
    for cycle in range(cycles):
        codes.append(int(code.sum()))
        outputs.append(y[[1, 3]])
        decided = (y[5] > thresholds).astype(int)
        start = cycle * period
        for stop, applied in ((start + switch, code), (start + period, decided)):
            y = solve_ivp(slope, (start, stop), y, args=currents(applied), method="LSODA",
                          rtol=1e-10, atol=1e-13).y[:, -1]
            start = stop
        code = decided
    return np.array(codes), np.array(outputs)


@pytest.mark.parametrize("dc_input", [0.25, -0.6])
def test_loop_follows_the_equations(nominal, folder, dc_input):
    cycles = 60
    codes, outputs = reference(quiet(nominal), dc_input, cycles)
    table = model_run.simulate(quiet(nominal), folder, "reference", model_run.stimulus_text(cycles, dc_v=dc_input),
                               cycles)
    assert list(table["ones"]) == list(codes)
    assert np.max(np.abs(table["out1_v"] - outputs[:, 0])) < 1e-5
    assert np.max(np.abs(table["out2_v"] - outputs[:, 1])) < 1e-4
    assert np.max(np.abs(outputs[:, 1])) > 0.05


# A tone near twice the clock, integrated exactly over steps of unequal length.
# Holding it at mid-step missed out1 by 4e-5 V and out2 by 7e-4 V here.
def test_loop_follows_the_equations_on_a_tone(nominal, folder):
    cycles = 40
    frequency = 2 / nominal["period_s"] - 112e3
    amplitude = 0.5
    codes, outputs = reference(quiet(nominal), 0.1, cycles, amplitude, frequency)
    stimulus = model_run.stimulus_text(cycles, dc_v=0.1, sine_dbfs=20 * math.log10(amplitude), frequency_hz=frequency)
    table = model_run.simulate(quiet(nominal), folder, "tone", stimulus, cycles)
    assert list(table["ones"]) == list(codes)
    assert np.max(np.abs(table["out1_v"] - outputs[:, 0])) < 1e-6
    assert np.max(np.abs(table["out2_v"] - outputs[:, 1])) < 5e-5


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

LONG_SINE_HZ = 7 * 40e6 / 2048         # bin 7 of 2048 cycles


def test_sine_codes_hold_the_tone_at_its_level(nominal, folder):
    codes = model_run.sine_codes(nominal, folder, -3.0, LONG_SINE_HZ, 2048, noise=False, settle_cycles=64)
    assert len(codes) == 2048
    assert set(np.round(codes * 7).astype(int)) <= set(range(-7, 8, 2))
    assert spectrum.tone_db(codes, 40e6, LONG_SINE_HZ) == pytest.approx(-3.0, abs=0.1)


def test_sine_codes_read_a_parameter_file(nominal, folder):
    from_file = model_run.sine_codes(NOMINAL, folder, -6.0, LONG_SINE_HZ, 128, noise=False, settle_cycles=16)
    from_set = model_run.sine_codes(nominal, folder, -6.0, LONG_SINE_HZ, 128, noise=False, settle_cycles=16)
    assert list(from_file) == list(from_set)
    with pytest.raises(BenchError):
        model_run.sine_codes(NOMINAL + ".missing", folder, -6.0, LONG_SINE_HZ, 128)


def test_sine_codes_without_noise_repeat_and_with_noise_differ(nominal, folder):
    loud = copy.deepcopy(nominal)
    loud["noise_v_rthz"] = 1e-5
    first = model_run.sine_codes(loud, folder, -6.0, LONG_SINE_HZ, 256, noise=False, settle_cycles=16)
    second = model_run.sine_codes(nominal, folder, -6.0, LONG_SINE_HZ, 256, noise=False, settle_cycles=16)
    noisy = model_run.sine_codes(loud, folder, -6.0, LONG_SINE_HZ, 256, noise=True, settle_cycles=16)
    assert list(first) == list(second)
    assert list(noisy) != list(first)


@pytest.mark.parametrize("arguments", [
    dict(amplitude_dbfs=-3.0, frequency_hz=LONG_SINE_HZ, cycles=0),
    dict(amplitude_dbfs=-3.0, frequency_hz=LONG_SINE_HZ, cycles=2048.0),
    dict(amplitude_dbfs=float("nan"), frequency_hz=LONG_SINE_HZ, cycles=64),
    dict(amplitude_dbfs=-3.0, frequency_hz=-1.0, cycles=64),
    dict(amplitude_dbfs=-3.0, frequency_hz=LONG_SINE_HZ, cycles=64, settle_cycles=-1),
])
def test_sine_codes_refuse_a_garbled_request(nominal, folder, arguments):
    with pytest.raises(BenchError):
        model_run.sine_codes(nominal, folder, **arguments)


@pytest.mark.parametrize("dc_input", [0.25, -0.5])
def test_dc_input_sets_the_mean_code(nominal, folder, dc_input):
    codes = model_run.run_dc(nominal, folder, dc_input, 1000)
    assert len(codes) == 1000
    assert codes[0] == pytest.approx(1 / 7)
    assert np.mean(codes[100:]) == pytest.approx(dc_input, abs=0.01)


def test_noise_density_reaches_the_output(nominal, folder):
    # A density far above the quantization noise, white across the band. One
    # record of 4096 codes reads within about 25 % of it, so the bounds still
    # catch a factor of 2 in power.
    density = 1e-5
    noisy = copy.deepcopy(nominal)
    noisy["noise_v_rthz"] = density
    cycles = 4096
    table = model_run.simulate(noisy, folder, "noise", model_run.stimulus_text(cycles + 64), cycles + 64)
    values = spectrum.code_values(table["ones"][64:])
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(cycles) / cycles)
    rate = 1 / nominal["period_s"]
    top = spectrum.band_bin(cycles, rate)
    power = spectrum.power_spectrum(values)[spectrum.DC_BINS:top + 1].sum() * 2 / (cycles * np.sum(window ** 2))
    expected = density ** 2 * (top - spectrum.DC_BINS + 1) * rate / cycles
    assert 0.65 < power / expected < 1.5


@pytest.mark.parametrize("change, message", [
    (lambda p: p.update(period_s=25.00001e-9), "whole fs steps"),
    (lambda p: p.update(dac_delay_s=13e-9), "after the falling edge"),
])
def test_model_refuses_timing_it_cannot_step(nominal, folder, change, message):
    params = copy.deepcopy(nominal)
    change(params)
    with pytest.raises(BenchError, match=message):
        model_run.simulate(params, folder, "refused", model_run.stimulus_text(4), 4)


def test_testbench_refuses_a_shuffled_parameter_file(nominal, folder):
    image = model_run.compile_model(folder)
    lines = model_run.params_text(nominal).splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    path = os.path.join(folder, "shuffled.params")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    stimulus = os.path.join(folder, "shuffled.stimulus")
    with open(stimulus, "w") as handle:
        handle.write(model_run.stimulus_text(4))
    result = subprocess.run(["vvp", "-n", image, f"+params={path}", f"+stimulus={stimulus}",
                             f"+codes={os.path.join(folder, 'shuffled.codes')}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "expected rin_ohm" in result.stdout + result.stderr


def test_swing_is_half_the_largest_differential_magnitude():
    assert model_run.swing_a_side([0.1, -0.7, 0.5]) == pytest.approx(0.35)
    assert model_run.swing_a_side([0.5, 0.7, -0.1]) == pytest.approx(0.35)


def test_swing_of_a_garbled_record_fails():
    with pytest.raises(BenchError):
        model_run.swing_a_side([])
    with pytest.raises(BenchError):
        model_run.swing_a_side([0.1, float("nan")])
