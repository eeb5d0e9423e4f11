# ==============================================================================
# test_offsets_summary.py  offsets over the runs of a sweep
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import offsets_summary  # noqa: E402
import trim  # noqa: E402


def report(untrimmed, trimmed, flagged=(0,) * 7):
    row = lambda values, form: " ".join(form.format(value) for value in values)
    return "\n".join([
        f"codes found     {row([7] * 7, '{:7d}')}",
        f"flagged         {row(flagged, '{:7d}')}",
        f"trimmed mV      {row(trimmed, '{:7.2f}')}",
        f"untrimmed mV    {row(untrimmed, '{:7.2f}')}",
        "offset_mv       1.00",
    ]) + "\n"


def write_runs(folder, texts):
    for number, text in enumerate(texts):
        run = folder / f"tt_sample_{number + 1}"
        run.mkdir()
        (run / "trim.txt").write_text(text)


def test_sigma_and_worst_of_known_offsets():
    first = offsets_summary.read_report(report([10, -10, 10, -10, 10, -10, 10], [1, 0, 0, 0, 0, 0, -3]))
    second = offsets_summary.read_report(report([-10, 10, -10, 10, -10, 10, -10], [0, 2, 0, 0, 0, 0, 0]))
    figures = offsets_summary.summary([first, second])
    assert figures["comparators"] == 14
    assert figures["untrimmed_sigma_mv"] == pytest.approx(10 * np.sqrt(14 / 13))
    assert figures["trimmed_worst_mv"] == pytest.approx(3.0)
    assert figures["untrimmed_worst_mv"] == pytest.approx(10.0)


def test_worst_in_either_order_and_sign():
    small = offsets_summary.read_report(report([1, 2, 3, 4, 5, 6, 7], [0.5] * 7))
    large = offsets_summary.read_report(report([1, 2, 3, -19.5, 5, 6, 7], [0.5, 0.5, 0.5, 0.5, 0.5, 0.5, -6.75]))
    for order in ([small, large], [large, small]):
        figures = offsets_summary.summary(order)
        assert figures["untrimmed_worst_mv"] == pytest.approx(19.5)
        assert figures["trimmed_worst_mv"] == pytest.approx(6.75)


def test_flagged_and_unmeasured_comparators():
    text = report([1, 2, 3, 4, 5, 6, 7], [0.5, float("nan"), 0, 0, 0, 0, 0], flagged=(0, 1, 0, 0, 0, 0, 0))
    figures = offsets_summary.summary([offsets_summary.read_report(text)] * 2)
    assert figures["flagged"] == 2
    assert figures["trimmed_worst_mv"] == 1000.0
    without_untrimmed = report([float("nan")] * 7, [0.5] * 7)
    with pytest.raises(offsets_summary.SummaryError):
        offsets_summary.summary([offsets_summary.read_report(without_untrimmed)] * 2)
    dead = report([1, 2, float("nan"), 4, 5, 6, 7], [0.5] * 7)
    figures = offsets_summary.summary([offsets_summary.read_report(dead)] * 2)
    assert figures["untrimmed_worst_mv"] == offsets_summary.FAILED_MV
    assert figures["never_flipped"] == 2
    assert figures["untrimmed_sigma_mv"] == pytest.approx(np.std([1, 2, 4, 5, 6, 7] * 2, ddof=1))
    without_mismatch = report([3.0] * 7, [0.5] * 7)
    with pytest.raises(offsets_summary.SummaryError):
        offsets_summary.summary([offsets_summary.read_report(without_mismatch)] * 2)


def test_garbled_or_missing_reports_fail(tmp_path):
    with pytest.raises(offsets_summary.SummaryError):
        offsets_summary.read_report(report([1] * 7, [0] * 7).replace("untrimmed mV", "untrimmed"))
    with pytest.raises(offsets_summary.SummaryError):
        offsets_summary.read_report(report([1] * 7, [0] * 7).replace("  1.00   ", "  x   ", 1))
    with pytest.raises(offsets_summary.SummaryError):
        offsets_summary.read_report("trimmed mV 1 2 3\n")
    with pytest.raises(offsets_summary.SummaryError):
        offsets_summary.main(str(tmp_path))
    write_runs(tmp_path, [report([1] * 7, [0] * 7)])
    with pytest.raises(offsets_summary.SummaryError):
        offsets_summary.main(str(tmp_path))


def test_main_prints_every_comparator(tmp_path, capsys):
    write_runs(tmp_path, [report([2] * 7, [1] * 7), report([-2] * 7, [-1] * 7)])
    assert offsets_summary.main(str(tmp_path)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["runs", "2"]
    assert len([line for line in lines if line.split() and line.split()[0].isdigit()]) == 7


def test_reads_what_the_trim_bench_writes():
    centres = trim.thresholds()
    trimmed = centres + np.array([1.0, -2.0, 0.5, np.nan, 0.0, 3.0, -4.0]) * 1e-3
    untrimmed = centres + np.array([10.0, -20.0, 5.0, 45.0, 0.0, 30.0, -40.0]) * 1e-3
    text = trim.report([8, 5, 7, 16, 7, 12, 0], trimmed, untrimmed, centres, 12.0)
    rows = offsets_summary.read_report(text)
    assert rows["untrimmed mV"] == pytest.approx([10, -20, 5, 45, 0, 30, -40])
    assert rows["flagged"].tolist() == [0, 0, 0, 1, 0, 0, 1]
    assert np.isnan(rows["trimmed mV"][3]) and rows["trimmed mV"][6] == pytest.approx(-4.0)
