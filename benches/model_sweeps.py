#!/usr/bin/env python3
# ==============================================================================
# model_sweeps.py  recorded runs of the modulator loop model
# ==============================================================================

import copy
import os
import sys

import numpy as np

import model_run
import spectrum
from waveform import BenchError

RC_SCALES = (0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4)
SWEEP_DBFS = (-80, -70, -60, -50, -40, -30, -20, -15, -10, -8, -6, -5, -4, -3, -2.5, -2, -1.5,
              -1, -0.5, 0, 0.5, 1, 2)

# ------------------------------------------------------------------------------
# Recovery
# ------------------------------------------------------------------------------
# The loop has recovered at the first cycle after which both integrator outputs
# stay, to the end of the run, within RECOVERY_MARGIN times the largest
# magnitude each reaches in a run of the same stimulus without the event (its
# first SETTLE_CYCLES left out). A run still outside at its last cycle never
# recovered, and the count printed is then every cycle observed after the
# event, which is more than the limit.

RECOVERY_MARGIN = 1.25
SETTLE_CYCLES = 256
AFTER_CYCLES = 2048            # observed after each event
TEST_CYCLES = 200              # TEST high, long enough for both integrators to rail
TEST_LIMIT_CYCLES = 128
BURST_START = 1024
BURST_CYCLES = 512
BURST_DBFS = 1.0
RECOVERY_DBFS = -6.0


def envelope(table):
    """Largest magnitude of each integrator output after settling."""
    if len(table["out1_v"]) <= SETTLE_CYCLES:
        raise BenchError("reference run is no longer than its settling time")
    return (float(np.max(np.abs(table["out1_v"][SETTLE_CYCLES:]))),
            float(np.max(np.abs(table["out2_v"][SETTLE_CYCLES:]))))


def recovery_cycles(out1, out2, event_end, limits):
    """Cycles from event_end until both outputs stay within limits, or None."""
    out1, out2 = np.asarray(out1), np.asarray(out2)
    if not 0 <= event_end < len(out1) or len(out2) != len(out1):
        raise BenchError("event lies outside the run")
    outside = (np.abs(out1[event_end:]) > limits[0]) | (np.abs(out2[event_end:]) > limits[1])
    if outside[-1]:
        return None
    late = np.nonzero(outside)[0]
    return int(late[-1] + 1) if len(late) else 0


def recovery(params, folder, name, event_end, stimulus, reference):
    """Recovery count after one event, printed and judged by the caller."""
    total = event_end + AFTER_CYCLES
    quiet = model_run.simulate(params, folder, f"{name}_reference", reference(total), total)
    limits = tuple(RECOVERY_MARGIN * value for value in envelope(quiet))
    disturbed = model_run.simulate(params, folder, name, stimulus(total), total)
    count = recovery_cycles(disturbed["out1_v"], disturbed["out2_v"], event_end, limits)
    with open(os.path.join(folder, f"{name}.txt"), "w") as handle:
        handle.write("cycle ones out1_v out2_v\n")
        for cycle in range(total):
            handle.write(f"{cycle} {disturbed['ones'][cycle]} {disturbed['out1_v'][cycle]:.6e} "
                         f"{disturbed['out2_v'][cycle]:.6e}\n")
    return count


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def rc_sweep(params, folder):
    """Peak SNDR with C1 and C2 scaled together."""
    figures, rows = {}, []
    for scale in RC_SCALES:
        scaled = copy.deepcopy(params)
        scaled["c1_f"] *= scale
        scaled["c2_f"] *= scale
        points = model_run.run_sine(scaled, folder, model_run.AMPLITUDES_DBFS)
        best = spectrum.peak(points)
        rows.append(f"{scale:.2f} {best[0]:g} {best[1]:.2f}")
        figures[f"sndr_rc_{scale:.2f}_db".replace(".", "p")] = best[1]
    write_table(folder, "rc.txt", "rc_scale peak_dbfs sndr_db", rows)
    return figures, []


def test_recovery(params, folder):
    stimulus = lambda total: model_run.stimulus_text(total, test_cycles=TEST_CYCLES)
    reference = lambda total: model_run.stimulus_text(total)
    count = recovery(params, folder, "test_recovery", TEST_CYCLES, stimulus, reference)
    return judged("test_recovery_cycles", count, TEST_LIMIT_CYCLES)


def overload_recovery(params, folder):
    frequency = model_run.signal_hz(params, model_run.RECORD_CYCLES)
    end = BURST_START + BURST_CYCLES
    stimulus = lambda total: model_run.stimulus_text(
        total, sine_dbfs=RECOVERY_DBFS, frequency_hz=frequency, burst_start=BURST_START,
        burst_cycles=BURST_CYCLES, burst_dbfs=BURST_DBFS)
    reference = lambda total: model_run.stimulus_text(total, sine_dbfs=RECOVERY_DBFS, frequency_hz=frequency)
    count = recovery(params, folder, "overload_recovery", end, stimulus, reference)
    return judged("overload_recovery_cycles", count, None)


def judged(name, count, limit):
    failures = []
    if count is None:
        failures.append(f"{name}: never recovered in the {AFTER_CYCLES} cycles observed")
        count = AFTER_CYCLES
    elif limit is not None and count > limit:
        failures.append(f"{name}: {count} cycles, over the limit of {limit}")
    return {name: count}, failures


def amplitude_sweep(params, folder):
    """SNDR against amplitude, and the spectrum at the peak."""
    rate = model_run.sample_rate_hz(params)
    frequency = model_run.signal_hz(params, model_run.RECORD_CYCLES)
    records = model_run.sine_records(params, folder, SWEEP_DBFS)
    points = [(amplitude, spectrum.sndr_db(codes, rate, frequency)) for amplitude, codes in records]
    write_table(folder, "amplitude.txt", "amplitude_dbfs sndr_db",
                [f"{amplitude:g} {sndr:.2f}" for amplitude, sndr in points])

    best = spectrum.check_overload(points)
    codes = dict(records)[best[0]]
    hz, level = spectrum.spectrum_table(codes, rate)
    write_table(folder, "spectrum_peak.txt", f"frequency_hz level_db at {best[0]:g} dBFS",
                [f"{f:.1f} {db:.2f}" for f, db in zip(hz, level)])
    # Idle tones can lift the noise at the lowest amplitudes, so the dynamic
    # range is taken from the same lowest amplitude as model_run's figure.
    floor = model_run.AMPLITUDES_DBFS[0]
    return {"sweep_sndr_peak_db": best[1], "sweep_peak_dbfs": best[0],
            "sweep_dr_db": spectrum.dynamic_range_db([point for point in points if point[0] >= floor])}, []


def write_table(folder, name, header, rows):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(header + "\n" + "".join(row + "\n" for row in rows))


SWEEPS = {"rc": rc_sweep, "test": test_recovery, "overload": overload_recovery, "amplitude": amplitude_sweep}
USAGE = "usage: model_sweeps.py PARAMS.json FOLDER [rc] [test] [overload] [amplitude]"


def main(argv):
    if len(argv) < 3 or any(name not in SWEEPS for name in argv[3:]):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        params = model_run.load_params(argv[1])
    except BenchError as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1
    folder = argv[2]
    os.makedirs(folder, exist_ok=True)

    # Every sweep runs even after one fails, and the exit status reports any failure.
    failed = False
    for name in argv[3:] or list(SWEEPS):
        try:
            figures, failures = SWEEPS[name](params, folder)
        except BenchError as error:
            print(f"model_sweeps {name}: {error}", file=sys.stderr)
            failed = True
            continue
        for figure, value in figures.items():
            print(f"{figure} = {value:.6g}", flush=True)
        for failure in failures:
            print(f"model_sweeps {name}: {failure}", file=sys.stderr)
        failed = failed or bool(failures)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
