# ==============================================================================
# test_loopgain.py  known answers for the shared loop-gain measurement
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import loopgain  # noqa: E402

GRID = np.logspace(4, 10, 241)


def three_pole(freq, unity, margin):
    """Integrator with a double pole placed for the margin, scaled to cross one at unity."""
    pole = unity / np.tan(np.radians((90 - margin) / 2))
    shape = 1 / (1j * freq / unity) / (1 + 1j * freq / pole) ** 2
    return shape * abs(1 + 1j * unity / pole) ** 2


def piecewise(points, freq=GRID):
    """Loop gain linear in dB and in degrees between (frequency, dB, degrees) points."""
    knots, gains, phases = (np.array(column, dtype=float) for column in zip(*points))
    gain_db = np.interp(np.log10(freq), np.log10(knots), gains)
    phase = np.interp(np.log10(freq), np.log10(knots), phases)
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


# ------------------------------------------------------------------------------
# Crossing and margin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("margin", [45.0, 0.0, -20.0])
def test_known_margin(margin):
    unity, pm = loopgain.crossover(GRID, three_pole(GRID, 100e6, margin))
    assert pm == pytest.approx(margin, abs=0.3)
    assert unity == pytest.approx(100e6, rel=0.01)


def test_frequency_in_hertz():
    # 30 MHz read back within 1%, so a factor of 2 or of 2 pi shows.
    unity, _ = loopgain.crossover(GRID, three_pole(GRID, 30e6, 60.0))
    assert unity == pytest.approx(30e6, rel=0.01)


def test_margin_across_the_wrap():
    freq = np.array([1e6, 2e6, 5e6, 10e6, 20e6, 50e6, 100e6])
    gain = np.array([10, 5, 2.5, 1.5, 1.25, 0.8, 0.5])
    phase = np.array([-90, -120, -150, -170, -178.5, 177.5, 170])
    unity, pm = loopgain.crossover(freq, gain * np.exp(1j * np.radians(phase)))
    assert pm == pytest.approx(-0.5, abs=0.01)
    assert unity == pytest.approx(20e6 * 2.5 ** 0.5, rel=1e-6)


def test_margin_from_leading_loop():
    # Integrator feedback puts the low-frequency phase near +90 degrees.
    loop = piecewise([(1e4, 20, 80), (1e6, 40, 0), (1e8, 0, -120), (1e10, -40, -180)])
    unity, pm = loopgain.crossover(GRID, loop)
    assert pm == pytest.approx(60.0, abs=0.01)
    assert unity == pytest.approx(1e8, rel=1e-3)


def test_no_crossing_below_unity():
    unity, pm = loopgain.crossover(GRID, piecewise([(1e4, -3, 0), (1e10, -40, -90)]))
    assert (unity, pm) == (loopgain.NO_CROSSING, loopgain.NO_MARGIN)


def test_no_crossing_inside_sweep():
    unity, pm = loopgain.crossover(GRID, piecewise([(1e4, 80, -90), (1e10, 3, -120)]))
    assert (unity, pm) == (loopgain.NO_CROSSING, loopgain.NO_MARGIN)


def test_top_of_sweep_above_unity():
    # A fall through one followed by a rise that leaves the sweep above one.
    loop = piecewise([(1e4, 40, -90), (1e7, -10, -120), (1e9, 10, -150), (1e10, 10, -170)])
    assert loopgain.crossover(GRID, loop) == (loopgain.NO_CROSSING, loopgain.NO_MARGIN)


def test_phase_turned_the_wrong_way():
    # Rising through +180 degrees would read as a 240 degree margin.
    loop = piecewise([(1e4, 40, 0), (1e6, 30, 170), (1e7, 20, 190), (1e8, 0, 60), (1e10, -40, 0)])
    unity, pm = loopgain.crossover(GRID, loop)
    assert pm == loopgain.NO_MARGIN
    assert unity == pytest.approx(1e8, rel=1e-3)


@pytest.mark.parametrize("first, second", [(30.0, 60.0), (60.0, 30.0)])
def test_last_crossing_is_taken(first, second):
    loop = piecewise([(1e4, 40, -90), (1e7, 0, -180 + first), (1e8, -10, -180 + first),
                      (3e8, 10, -180 + second), (1e9, 0, -180 + second), (1e10, -20, -180)])
    unity, pm = loopgain.crossover(GRID, loop)
    assert pm == pytest.approx(second, abs=0.01)
    assert unity == pytest.approx(1e9, rel=1e-3)


# ------------------------------------------------------------------------------
# Return ratios
# ------------------------------------------------------------------------------

def two_node(freq, injection):
    """Half circuit of an active-RC integrator with a current injected at one node."""
    s = 2j * np.pi * freq
    gm = 1e-3 / (1 + s / (2 * np.pi * 300e6)) ** 2
    y_out = 1 / 20e3 + s * 1e-12
    y_ground = 1 / 20e3 + s * 0.3e-12
    y_feedback = s * 4.2e-12
    det = (y_out + y_feedback) * (y_ground + y_feedback) - y_feedback * (y_feedback - gm)
    if injection == "out":
        vo, vg = (y_ground + y_feedback) / det, y_feedback / det
    else:
        vo, vg = (y_feedback - gm) / det, (y_out + y_feedback) / det
    true_loop = gm * y_feedback / ((y_out + y_feedback) * (y_ground + y_feedback) - y_feedback ** 2)
    return vo, vg, true_loop


def test_shunt_loop_matches_two_node_model():
    vo_out, vg_out, true_loop = two_node(GRID, "out")
    vo_ground, vg_ground, _ = two_node(GRID, "ground")
    loop, gain = loopgain.shunt_loop(2 * vo_out, 2 * vg_out, 2 * vo_ground, 2 * vg_ground)
    np.testing.assert_allclose(loop, true_loop, rtol=1e-9)
    assert abs(gain[0]) == pytest.approx(1e-3 * 20e3, rel=0.01)


def test_follower_loop_sign():
    loop = three_pole(GRID, 20e6, 50.0)
    np.testing.assert_allclose(loopgain.follower_loop(0.9 * loop / (1 + loop), 0.9), loop, rtol=1e-9)


# ------------------------------------------------------------------------------
# Files and command line
# ------------------------------------------------------------------------------

def as_text(freq, names, vectors):
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    rows = [" ".join(f"{x:.12e}" for x in [f] + [part for v in values for part in (v.real, v.imag)])
            for f, *values in zip(freq, *vectors)]
    return "\n".join([header] + rows) + "\n"


def write_amplifier(folder, freq=GRID):
    vo_out, vg_out, _ = two_node(freq, "out")
    vo_ground, vg_ground, _ = two_node(freq, "ground")
    nodes = ["v(op)", "v(on)", "v(gp)", "v(gn)"]
    (folder / "out.dat").write_text(as_text(freq, nodes, [vo_out, -vo_out, vg_out, -vg_out]))
    (folder / "vg.dat").write_text(as_text(freq, nodes, [vo_ground, -vo_ground, vg_ground, -vg_ground]))
    common = three_pole(freq, 20e6, 50.0)
    (folder / "cm.dat").write_text(as_text(freq, ["v(cms)", "v(vcm)"], [common / (1 + common), np.ones_like(common)]))


def run_main(folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "benches/loopgain.py"), *args], env=env,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_amplifier_figures(tmp_path):
    write_amplifier(tmp_path)
    _, _, true_loop = two_node(GRID, "out")
    unity, pm = loopgain.crossover(GRID, true_loop)
    code, figures = run_main(tmp_path, "amplifier", "out.dat", "vg.dat", "cm.dat")
    assert code == 0
    assert figures["ugbw_mhz"] == pytest.approx(unity / 1e6, rel=1e-4)
    assert figures["pm_deg"] == pytest.approx(pm, abs=1e-3)
    assert 30 < pm < 90
    assert figures["cm_ugbw_mhz"] == pytest.approx(20, rel=0.01)
    assert figures["cm_pm_deg"] == pytest.approx(50, abs=0.3)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(20), abs=0.1)


def test_reference_case_across_the_wrap():
    code, figures = run_main(CASES, "reference", "loopgain_wrap.dat")
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(-0.5, abs=0.01)
    assert figures["ugf_mhz"] == pytest.approx(31.6228, rel=1e-4)
    assert figures["dc_gain_db"] == pytest.approx(20.0, abs=1e-6)


def test_garbled_case_fails():
    code, figures = run_main(CASES, "reference", "loopgain_garbled.dat")
    assert code != 0
    assert figures == {}


def test_missing_file_fails(tmp_path):
    write_amplifier(tmp_path)
    (tmp_path / "vg.dat").unlink()
    code, figures = run_main(tmp_path, "amplifier", "out.dat", "vg.dat", "cm.dat")
    assert code != 0
    assert figures == {}


def test_runs_on_different_sweeps_fail(tmp_path):
    shifted = tmp_path / "shifted"
    shifted.mkdir()
    write_amplifier(tmp_path)
    write_amplifier(shifted, freq=GRID * 1.01)
    (tmp_path / "cm.dat").write_text((shifted / "cm.dat").read_text())
    code, figures = run_main(tmp_path, "amplifier", "out.dat", "vg.dat", "cm.dat")
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("text", [
    "",
    " frequency v(a) v(a)\n 1e3 1 0\n 2e3 1 nan\n 3e3 1 0\n",
    " frequency v(a) v(b)\n 1e3 1 0\n 2e3 1 0\n 3e3 1 0\n",
    " frequency v(a) v(a)\n 1e3 1 0\n 1e3 1 0\n 3e3 1 0\n",
    " frequency v(a) v(a)\n 1e3 1 0\n 2e3 1 x\n 3e3 1 0\n",
])
def test_bad_tables_fail(text):
    with pytest.raises(loopgain.BenchError):
        loopgain.read_table(text, 1)
