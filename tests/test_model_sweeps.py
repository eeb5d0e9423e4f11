# ==============================================================================
# test_model_sweeps.py  recovery counts of the recorded model runs
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_sweeps  # noqa: E402
from waveform import BenchError  # noqa: E402

LIMITS = (0.3, 0.5)


def outputs(length=200, first=(), second=()):
    """Both integrators inside their limits, except at the cycles given."""
    out1, out2 = np.full(length, 0.1), np.full(length, -0.2)
    out1[list(first)] = -0.9
    out2[list(second)] = 0.9
    return out1, out2


def test_recovery_counts_from_the_event():
    out1, out2 = outputs(first=range(50, 62), second=range(50, 58))
    assert model_sweeps.recovery_cycles(out1, out2, 50, LIMITS) == 12


def test_recovery_waits_for_the_later_output_in_both_orders():
    out1, out2 = outputs(first=range(50, 62), second=range(50, 70))
    assert model_sweeps.recovery_cycles(out1, out2, 50, LIMITS) == 20
    out1, out2 = outputs(first=range(50, 70), second=range(50, 62))
    assert model_sweeps.recovery_cycles(out1, out2, 50, LIMITS) == 20


def test_an_excursion_after_return_restarts_the_count():
    out1, out2 = outputs(first=list(range(50, 55)) + [90])
    assert model_sweeps.recovery_cycles(out1, out2, 50, LIMITS) == 41


def test_limits_apply_to_each_output_and_both_signs():
    out1, out2 = outputs()
    out1[60], out2[70] = 0.31, -0.49
    assert model_sweeps.recovery_cycles(out1, out2, 50, LIMITS) == 11
    out2[80] = -0.51
    assert model_sweeps.recovery_cycles(out1, out2, 50, LIMITS) == 31


def test_no_excursion_counts_zero():
    out1, out2 = outputs(first=range(10, 20))
    assert model_sweeps.recovery_cycles(out1, out2, 50, LIMITS) == 0


def test_still_outside_at_the_end_never_recovers():
    out1, out2 = outputs(second=[199])
    assert model_sweeps.recovery_cycles(out1, out2, 50, LIMITS) is None


def test_event_outside_the_run_fails():
    out1, out2 = outputs()
    with pytest.raises(BenchError):
        model_sweeps.recovery_cycles(out1, out2, 200, LIMITS)


def test_never_recovered_prints_every_cycle_observed_and_fails():
    figures, failures = model_sweeps.judged("test_recovery_cycles", None, 128)
    assert figures == {"test_recovery_cycles": model_sweeps.AFTER_CYCLES}
    assert model_sweeps.AFTER_CYCLES > 128
    assert "never recovered" in failures[0]


def test_recovery_over_its_limit_fails():
    assert model_sweeps.judged("test_recovery_cycles", 129, 128)[1]
    assert model_sweeps.judged("test_recovery_cycles", 128, 128) == ({"test_recovery_cycles": 128}, [])


def test_envelope_leaves_out_the_settling_cycles():
    settle = model_sweeps.SETTLE_CYCLES
    out1 = np.concatenate([np.full(settle, 0.9), [0.1, -0.3, 0.2]])
    out2 = np.concatenate([np.full(settle, 0.9), [0.4, -0.1, 0.0]])
    assert model_sweeps.envelope({"out1_v": out1, "out2_v": out2}) == (0.3, 0.4)
    with pytest.raises(BenchError):
        model_sweeps.envelope({"out1_v": out1[:settle], "out2_v": out2[:settle]})
