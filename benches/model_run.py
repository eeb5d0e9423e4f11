#!/usr/bin/env python3
# ==============================================================================
# model_run.py  modulator loop model on sine and DC inputs
# ==============================================================================

import json
import math
import numbers
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import spectrum
from waveform import BenchError, publish

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
MODEL_FILES = ("quantizer.sv", "integrator.sv", "rs_node.sv", "series_switch.sv", "input_noise.sv",
               "current_dac.sv", "dac_driver.sv", "modulator_loop.sv", "modulator_tb.sv")
TOP = "modulator_tb"
IMAGE = "modulator.vvp"
UNITS = 7
WORKERS = 1                    # simulations at once, one core a run as every bench
SETTLE_CYCLES = 256            # run ahead of the analysed record
RECORD_CYCLES = 8192
SIGNAL_BIN = 23                # 112 kHz at 8192 cycles, third harmonic in band
AMPLITUDES_DBFS = (-60.0, -6.0, -3.0, -1.0, 1.0)
SILENT_DBFS = -300.0           # amplitude of an absent sine or burst


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# Every key of the parameter file, with the values it may take. Lists hold one
# value for each DAC unit or comparator.

POSITIVE, NOT_NEGATIVE, ANY = "positive", "not negative", "any"

SCALARS = {
    "period_s": POSITIVE,
    "full_scale_v": POSITIVE,
    "rin_ohm": POSITIVE,
    "c1_f": POSITIVE,
    "r2_ohm": POSITIVE,
    "c2_f": POSITIVE,
    "rs_ohm": POSITIVE,
    "cq_f": POSITIVE,
    "decision_delay_s": NOT_NEGATIVE,
    "input_delay_s": NOT_NEGATIVE,
    "dac_delay_s": POSITIVE,
    "noise_v_rthz": NOT_NEGATIVE,
}
LISTS = {
    "dac1_unit_a": NOT_NEGATIVE,
    "dac2_unit_a": NOT_NEGATIVE,
    "eld_unit_a": NOT_NEGATIVE,
    "offset_v": ANY,
}
AMPLIFIERS = ("ota1", "ota2")
AMPLIFIER_KEYS = {"dc_gain": POSITIVE, "ugbw_hz": POSITIVE, "swing_v": POSITIVE}
TRIM_CODES = 16


def number(value, where, rule):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise BenchError(f"{where} is not a number: {value!r}")
    if rule == POSITIVE and value <= 0:
        raise BenchError(f"{where} must be positive, not {value}")
    if rule == NOT_NEGATIVE and value < 0:
        raise BenchError(f"{where} must not be negative, not {value}")
    return float(value)


def whole(value, where, low, high):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not low <= value < high:
        raise BenchError(f"{where} must be a whole number from {low} to {high - 1}, not {value!r}")
    return value


def check_params(params):
    """The parameter set, every key present with a value it may take."""
    if not isinstance(params, dict):
        raise BenchError("parameters are not a JSON object")
    expected = set(SCALARS) | set(LISTS) | set(AMPLIFIERS) | {"corner", "seed", "trim_codes"}
    missing = sorted(expected - set(params))
    unknown = sorted(set(params) - expected)
    if missing:
        raise BenchError(f"parameters lack {', '.join(missing)}")
    if unknown:
        raise BenchError(f"unknown parameters {', '.join(unknown)}")

    if not isinstance(params["corner"], str) or not params["corner"]:
        raise BenchError("corner must be a name")
    whole(params["seed"], "seed", 0, 2 ** 31)
    for name, rule in SCALARS.items():
        number(params[name], name, rule)
    for name, rule in list(LISTS.items()) + [("trim_codes", None)]:
        values = params[name]
        if not isinstance(values, (list, tuple)) or len(values) != UNITS:
            raise BenchError(f"{name} must be a list of {UNITS} values")
        for index, value in enumerate(values):
            if rule is None:
                whole(value, f"{name}[{index}]", 0, TRIM_CODES)
            else:
                number(value, f"{name}[{index}]", rule)
    for amplifier in AMPLIFIERS:
        block = params[amplifier]
        if not isinstance(block, dict) or set(block) != set(AMPLIFIER_KEYS):
            raise BenchError(f"{amplifier} must hold exactly {', '.join(AMPLIFIER_KEYS)}")
        for name, rule in AMPLIFIER_KEYS.items():
            number(block[name], f"{amplifier}.{name}", rule)
    return params


def load_params(path):
    try:
        with open(path) as handle:
            params = json.load(handle)
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    except ValueError as error:
        raise BenchError(f"{path} is not JSON: {error}")
    return check_params(params)


def params_text(params):
    """The parameter set as the testbench reads it, one name and value a line."""
    params = check_params(params)
    rows = [(name, params[name]) for name in ("period_s", "full_scale_v", "rin_ohm", "c1_f",
                                              "r2_ohm", "c2_f", "rs_ohm", "cq_f")]
    for name in ("dac1_unit_a", "dac2_unit_a", "eld_unit_a"):
        rows += [(f"{name}_{index}", value) for index, value in enumerate(params[name])]
    for amplifier in AMPLIFIERS:
        rows += [(f"{amplifier}_{name}", params[amplifier][name]) for name in AMPLIFIER_KEYS]
    rows += [(f"offset_v_{index}", value) for index, value in enumerate(params["offset_v"])]
    rows += [(name, params[name]) for name in ("decision_delay_s", "input_delay_s", "dac_delay_s",
                                               "noise_v_rthz", "seed")]
    return "".join(f"{name} {float(value)!r}\n" for name, value in rows)


def stimulus_text(cycles, dc_v=0.0, sine_dbfs=SILENT_DBFS, frequency_hz=0.0, test_cycles=0,
                  burst_start=0, burst_cycles=0, burst_dbfs=SILENT_DBFS):
    rows = (("cycles", cycles), ("dc_v", dc_v), ("sine_dbfs", sine_dbfs), ("frequency_hz", frequency_hz),
            ("test_cycles", test_cycles), ("burst_start", burst_start), ("burst_cycles", burst_cycles),
            ("burst_dbfs", burst_dbfs))
    return "".join(f"{name} {float(value)!r}\n" for name, value in rows)


def sample_rate_hz(params):
    return 1.0 / params["period_s"]


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

_compiled = {}


def compile_model(folder):
    """The model compiled into folder, once for each folder."""
    folder = os.path.abspath(folder)
    if folder in _compiled:
        return _compiled[folder]
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, IMAGE)
    sources = [os.path.join(ROOT, "model", name) for name in MODEL_FILES]
    command = ["iverilog", "-g2012", "-s", TOP, "-o", image] + sources
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run iverilog: {error.strerror}")
    if done.returncode != 0:
        raise BenchError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    _compiled[folder] = image
    return image


def simulate(params, folder, name, stimulus, cycles):
    """Runs the model on one stimulus, and returns its checked code table."""
    image = compile_model(folder)
    paths = {kind: os.path.join(os.path.abspath(folder), f"{name}.{kind}") for kind in ("params", "stimulus", "codes")}
    with open(paths["params"], "w") as handle:
        handle.write(params_text(params))
    with open(paths["stimulus"], "w") as handle:
        handle.write(stimulus)
    if os.path.exists(paths["codes"]):
        os.remove(paths["codes"])
    command = ["vvp", "-n", image] + [f"+{kind}={path}" for kind, path in paths.items()]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run vvp: {error.strerror}")
    if done.returncode != 0:
        raise BenchError(f"model run {name} failed:\n{done.stdout}{done.stderr}")
    table = spectrum.load_codes(paths["codes"])
    if len(table["ones"]) != cycles:
        raise BenchError(f"model run {name} wrote {len(table['ones'])} cycles, not {cycles}")
    return table


def in_parallel(jobs):
    """Results of the given callables, run WORKERS at a time, in order."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def signal_hz(params, cycles):
    """Input frequency coherent with a record of cycles codes."""
    return SIGNAL_BIN * sample_rate_hz(params) / cycles


def sine_records(params, folder, amplitudes_dbfs, cycles=RECORD_CYCLES, swings=None):
    """Output codes of the last cycles cycles for a coherent sine at each amplitude.

    When swings is a dict, it receives each amplitude's largest excursion of
    one side of each integrator from VCM, read at the clock edges.
    """
    params = check_params(params)
    compile_model(folder)
    total = SETTLE_CYCLES + cycles

    def one(index, amplitude):
        def job():
            stimulus = stimulus_text(total, sine_dbfs=amplitude, frequency_hz=signal_hz(params, cycles))
            table = simulate(params, folder, f"sine_{index}", stimulus, total)
            if swings is not None:
                swings[float(amplitude)] = tuple(swing_a_side(table[name][-cycles:])
                                                 for name in ("out1_v", "out2_v"))
            return float(amplitude), spectrum.code_values(table["ones"][-cycles:])
        return job

    return in_parallel([one(index, amplitude) for index, amplitude in enumerate(amplitudes_dbfs)])


def sine_codes(params, folder, amplitude_dbfs, frequency_hz, cycles, noise=True, settle_cycles=SETTLE_CYCLES,
               name="sine"):
    """Output codes, (2 n - 7) / 7, of the cycles that follow settle_cycles on one sine.

    params is a parameter set or the path of its params.json. With noise
    False the input noise density is set to zero for this run.
    """
    params = load_params(params) if isinstance(params, (str, os.PathLike)) else check_params(params)
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise BenchError(f"cycles must be a positive whole number, not {cycles!r}")
    if isinstance(settle_cycles, bool) or not isinstance(settle_cycles, int) or settle_cycles < 0:
        raise BenchError(f"settle_cycles must be a whole number, not {settle_cycles!r}")
    for value, where in ((amplitude_dbfs, "amplitude_dbfs"), (frequency_hz, "frequency_hz")):
        number(value, where, ANY)
    if frequency_hz < 0:
        raise BenchError(f"frequency_hz must not be negative, not {frequency_hz}")
    if not noise:
        params = dict(params, noise_v_rthz=0.0)
    total = settle_cycles + cycles
    stimulus = stimulus_text(total, sine_dbfs=amplitude_dbfs, frequency_hz=frequency_hz)
    table = simulate(params, folder, name, stimulus, total)
    return spectrum.code_values(table["ones"][settle_cycles:])


def run_sine(params, folder, amplitudes_dbfs, cycles=RECORD_CYCLES):
    """(amplitude in dBFS, SNDR in dB) for each amplitude."""
    records = sine_records(params, folder, amplitudes_dbfs, cycles)
    rate, frequency = sample_rate_hz(params), signal_hz(params, cycles)
    return [(amplitude, spectrum.sndr_db(codes, rate, frequency)) for amplitude, codes in records]


def run_dc(params, folder, dc_input, cycles):
    """Output code of every cycle from the first clock edge, (2 n - 7) / 7.

    The loop starts at rest with the DACs holding the TEST code, and the code
    of cycle k is the one the DACs apply at its sampling edge.
    """
    params = check_params(params)
    stimulus = stimulus_text(cycles, dc_v=dc_input)
    table = simulate(params, folder, "dc", stimulus, cycles)
    return spectrum.code_values(table["ones"])


def swing_a_side(differential):
    """Largest excursion of one side from VCM, half the largest differential magnitude."""
    values = np.asarray(differential, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no integrator output to read a swing from")
    return float(np.max(np.abs(values)) / 2)


def figures(params, folder):
    swings = {}
    records = sine_records(params, folder, AMPLITUDES_DBFS, swings=swings)
    rate, frequency = sample_rate_hz(params), signal_hz(params, RECORD_CYCLES)
    points = [(amplitude, spectrum.sndr_db(codes, rate, frequency)) for amplitude, codes in records]
    best = spectrum.check_overload(points)
    first, second = swings[best[0]]
    return {"sndr_peak_db": best[1], "dr_db": spectrum.dynamic_range_db(points),
            "peak_dbfs": best[0], "swing1_v": first, "swing2_v": second}


def main(argv):
    if len(argv) != 3:
        print("usage: model_run.py PARAMS.json FOLDER", file=sys.stderr)
        return 2
    return publish("model_run", lambda: figures(load_params(argv[1]), argv[2]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
