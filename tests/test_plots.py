# ==============================================================================
# test_plots.py  inputs of the datasheet plots
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc", "datasheet"))
import plots  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SWEEPS = os.path.join(CASES, "plots_sweeps")
MODEL = os.path.join(SWEEPS, "model")
SIGNOFF = os.path.join(CASES, "plots_signoff")
BROKEN = os.path.join(CASES, "plots_signoff_no_mean")
NOMINAL = os.path.join(CASES, "model_params_nominal.json")


# ------------------------------------------------------------------------------
# Model tables
# ------------------------------------------------------------------------------

def test_amplitude_sweep_is_read_in_order():
    rows = plots.read_amplitude(os.path.join(MODEL, "amplitude.txt"))
    assert rows[:, 0].tolist() == [-60, -20, -2, -1, 1]
    assert rows[:, 1].tolist() == pytest.approx([15.2, 53.1, 70.4, 68.9, 41.0])


def test_spectrum_names_its_amplitude_and_drops_dc():
    amplitude, rows = plots.read_spectrum(os.path.join(MODEL, "spectrum_peak.txt"))
    assert amplitude == -2.0
    assert rows[0].tolist() == pytest.approx([4882.8, -120.5])
    assert rows[-1].tolist() == pytest.approx([625000.0, -95.1])
    assert len(rows) == 4


def test_rc_sweep_keeps_its_columns():
    rows = plots.read_rc(os.path.join(MODEL, "rc.txt"))
    assert rows[:, 0].tolist() == pytest.approx([0.7, 0.8, 1.0, 1.4])
    assert rows[:, 1].tolist() == [-3, -2, -2, -1]
    assert rows[:, 2].tolist() == pytest.approx([66.5, 71.0, 70.2, 62.75])


def test_missing_or_garbled_tables_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_amplitude(os.path.join(CASES, "plots_amplitude_garbled.txt"))
    with pytest.raises(plots.PlotError):
        plots.read_amplitude(str(tmp_path / "amplitude.txt"))
    with pytest.raises(plots.PlotError):
        plots.read_spectrum(os.path.join(CASES, "plots_spectrum_no_amplitude.txt"))
    with pytest.raises(plots.PlotError):
        plots.read_rc(os.path.join(MODEL, "amplitude.txt"))
    short = tmp_path / "rc.txt"
    short.write_text("rc_scale peak_dbfs sndr_db\n1.00 -2 70.2\n1.10 -2\n0.90 -2 70.0\n")
    with pytest.raises(plots.PlotError):
        plots.read_rc(str(short))
    twice = tmp_path / "twice.txt"
    twice.write_text("amplitude_dbfs sndr_db\n-2 70\n-1 69\n-2 68\n")
    with pytest.raises(plots.PlotError):
        plots.read_amplitude(str(twice))


# ------------------------------------------------------------------------------
# Sign-off runs
# ------------------------------------------------------------------------------

def test_dc_runs_give_corner_input_and_mean():
    points = plots.dc_runs(SIGNOFF)
    assert points == [("ss_cold", -0.25, -0.2435), ("tt", 0.25, 0.253)]


def test_agreement_runs_pair_each_side_with_its_input():
    points = plots.agree_runs(SIGNOFF)
    assert points == [("tt", -0.5, -0.491, -0.499), ("tt", 0.5, 0.508, 0.501)]


def test_error_is_mean_minus_input():
    assert plots.error_pct([-0.25, 0.25], [-0.2435, 0.253]).tolist() == pytest.approx([0.65, 0.3])
    assert plots.error_pct([0.5], [0.49]).tolist() == pytest.approx([-1.0])


def test_runs_without_their_line_fail():
    with pytest.raises(plots.PlotError, match="mean_code"):
        plots.dc_runs(BROKEN)
    with pytest.raises(plots.PlotError, match="model_mean_high"):
        plots.agree_runs(BROKEN)


def test_missing_run_folders_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="agree"):
        plots.agree_runs(str(tmp_path))
    (tmp_path / "spec" / "dc").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="no dc runs"):
        plots.dc_runs(str(tmp_path))
    run = tmp_path / "spec" / "dc" / "tt_dc_input_0.5"
    run.mkdir()
    (run / "post.log").write_text("mean_code = 0.5\n")
    with pytest.raises(plots.PlotError, match="deck"):
        plots.dc_runs(str(tmp_path))


def test_figure_lines_that_are_not_one_number_fail():
    assert plots.read_figure("a = 1\nmean_code = -0.125\n", "mean_code", "run") == -0.125
    for text in ("mean_code = x\n", "mean_code = nan\n", "mean_code = 0.1\nmean_code = 0.2\n",
                 "mean_codes = 0.1\n"):
        with pytest.raises(plots.PlotError):
            plots.read_figure(text, "mean_code", "run")


def test_corner_filter_needs_every_corner():
    points = plots.dc_runs(SIGNOFF)
    assert plots.only_corners(points, ["tt"], "dc") == [("tt", 0.25, 0.253)]
    assert plots.only_corners(points, None, "dc") == points
    with pytest.raises(plots.PlotError, match="ff_hot"):
        plots.only_corners(points, ["tt", "ff_hot"], "dc")


def test_a_missing_agreement_folder_stops_the_run_before_drawing(tmp_path):
    with pytest.raises(plots.PlotError, match="agree"):
        plots.main([SIGNOFF, "--agree-build", str(tmp_path), "--sweeps", SWEEPS, "--out", str(tmp_path)])
    assert not list(tmp_path.glob("*.png"))


def test_unknown_plot_names_fail():
    with pytest.raises(plots.PlotError, match="spectra"):
        plots.main(["--only", "spectrum,spectra"])


# ------------------------------------------------------------------------------
# Offsets and limits
# ------------------------------------------------------------------------------

def test_offsets_of_every_run_in_comparator_order():
    untrimmed, trimmed = plots.read_offsets(os.path.join(SWEEPS, "offsets", "spec", "offsets"))
    assert untrimmed.shape == trimmed.shape == (2, 7)
    assert untrimmed[0].tolist() == pytest.approx([-19.46, 2, 3, 4, 5, 6, 7])
    assert trimmed[1].tolist() == pytest.approx([2.5, 1.5, -1.5, 2.5, 1.5, -2.5, 0.5])
    assert np.max(np.abs(trimmed)) == pytest.approx(5.5)


def test_missing_or_unmeasured_offsets_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="no trim.txt"):
        plots.read_offsets(str(tmp_path))
    with pytest.raises(plots.PlotError, match="no measured offset"):
        plots.read_offsets(os.path.join(CASES, "plots_trim_unmeasured"))
    run = tmp_path / "tt_sample_1"
    run.mkdir()
    (run / "trim.txt").write_text("trimmed mV 1 2 3 4 5 6 7\n")
    with pytest.raises(plots.PlotError, match="untrimmed"):
        plots.read_offsets(str(tmp_path))


def test_offset_axis_holds_every_point_on_either_side():
    small = np.array([[-19.46, 2.0], [3.0, 4.0]])
    assert plots.offset_axis_mv(small, small / 4, 12) == plots.OFFSET_AXIS_MV
    far = np.array([[70.0, 2.0], [3.0, -4.0]])
    assert plots.offset_axis_mv(far, small, 12) == pytest.approx(77.0)
    assert plots.offset_axis_mv(-far, small, 12) == pytest.approx(77.0)
    assert plots.offset_axis_mv(small, -far, 12) == pytest.approx(77.0)
    assert plots.offset_axis_mv(small, small, 60) == pytest.approx(66.0)


def test_limits_come_from_their_specs(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "model_sndr"\nmin = 64\n\n[[spec]]\nname = "comparator_offset"\nmax = 12\n')
    assert plots.read_limit(str(limits), "model_sndr", "min") == 64
    assert plots.read_limit(str(limits), "comparator_offset", "max") == 12
    with pytest.raises(plots.PlotError):
        plots.read_limit(str(limits), "model_sndr", "max")
    with pytest.raises(plots.PlotError):
        plots.read_limit(str(tmp_path / "none.toml"), "model_sndr", "min")


# ------------------------------------------------------------------------------
# Model DC transfer
# ------------------------------------------------------------------------------

def test_model_transfer_follows_the_input(tmp_path):
    levels = [-0.5, 0.25]
    means = plots.model_transfer(NOMINAL, levels, str(tmp_path))
    assert means == pytest.approx(levels, abs=0.002)


# ------------------------------------------------------------------------------
# Long-sine spectra
# ------------------------------------------------------------------------------

def write_longsine(folder, skip=None, garble=None):
    for corner in plots.LONGSINE_CORNERS:
        for view in plots.LONGSINE_VIEWS:
            if (corner, view) == skip:
                continue
            offset = -10.0 if view == "model" else 0.0
            lines = ["frequency_hz level_dbfs", "0.0 -150.0"]
            lines += [f"{19531.25 * k:.1f} {-100.0 + offset - k:.2f}" for k in range(1, 33)]
            if (corner, view) == garble:
                lines[5] = "39062.5 not-a-level"
            (folder / f"spectrum_{corner}_{view}.txt").write_text("\n".join(lines) + "\n")


def test_longsine_spectra_keep_corner_and_view_apart(tmp_path):
    write_longsine(tmp_path)
    spectra = plots.read_longsine(str(tmp_path))
    assert set(spectra) == {(c, v) for c in plots.LONGSINE_CORNERS for v in plots.LONGSINE_VIEWS}
    assert spectra["ss_cold", "transistors"][0, 0] == pytest.approx(19531.25, abs=0.1)
    assert spectra["ss_cold", "transistors"][0, 1] == pytest.approx(-101.0)
    assert spectra["ss_cold", "model"][0, 1] == pytest.approx(-111.0)


def test_longsine_missing_or_garbled_spectrum_fails(tmp_path):
    write_longsine(tmp_path, skip=("tt", "model"))
    with pytest.raises(plots.PlotError):
        plots.read_longsine(str(tmp_path))
    write_longsine(tmp_path, garble=("ss_cold", "transistors"))
    with pytest.raises(plots.PlotError):
        plots.read_longsine(str(tmp_path))
