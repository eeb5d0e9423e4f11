#!/usr/bin/env python3
# ==============================================================================
# offsets_summary.py  comparator offsets over the runs of a sweep
# ==============================================================================

import glob
import os
import sys

import numpy as np

from trim import COMPARATORS, FAILED_MV, REPORT_ROWS as ROWS


class SummaryError(Exception):
    pass


def read_report(text):
    """Rows of one trim.txt, each as seven numbers."""
    rows = {}
    for line in text.splitlines():
        for name in ROWS:
            if line.startswith(name + " ") and line[len(name):len(name) + 1].isspace():
                values = line[len(name):].split()
                if len(values) != COMPARATORS:
                    raise SummaryError(f"{name}: {len(values)} values, not {COMPARATORS}")
                try:
                    rows[name] = np.array([float(value) for value in values])
                except ValueError:
                    raise SummaryError(f"{name}: not a number in {' '.join(values)}")
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise SummaryError(f"no row {', '.join(missing)}")
    return rows


def summary(reports):
    """Untrimmed sigma and worst, trimmed worst, over every comparator of every run.

    A comparator that never flipped in its search window reads FAILED_MV in
    the worst figures and is counted, and the sigma is taken over the others.
    """
    if not reports:
        raise SummaryError("no runs")
    if any(np.all(np.isnan(report["untrimmed mV"])) for report in reports):
        raise SummaryError("a run has no untrimmed offsets")
    untrimmed = np.concatenate([report["untrimmed mV"] for report in reports])
    trimmed = np.concatenate([report["trimmed mV"] for report in reports])
    flagged = int(sum(report["flagged"].sum() for report in reports))
    found = untrimmed[np.isfinite(untrimmed)]
    if found.size < 2:
        raise SummaryError("a sigma needs two untrimmed offsets or more")
    sigma = float(np.std(found, ddof=1))
    if sigma == 0:
        raise SummaryError("every untrimmed offset is the same, so the runs carry no mismatch")
    worst = lambda values: float(np.max(np.abs(np.nan_to_num(values, nan=FAILED_MV))))
    return {
        "comparators": untrimmed.size,
        "never_flipped": int(np.sum(np.isnan(untrimmed)) + np.sum(np.isnan(trimmed))),
        "untrimmed_sigma_mv": sigma,
        "untrimmed_worst_mv": worst(untrimmed),
        "trimmed_worst_mv": worst(trimmed),
        "flagged": flagged,
    }


def per_comparator(reports):
    """Mean and sigma of each comparator's untrimmed offset, and its worst after trim."""
    untrimmed = np.array([report["untrimmed mV"] for report in reports])
    trimmed = np.array([report["trimmed mV"] for report in reports])
    return [(k, float(np.nanmean(untrimmed[:, k])), float(np.nanstd(untrimmed[:, k], ddof=1)),
             float(np.max(np.abs(np.nan_to_num(trimmed[:, k], nan=FAILED_MV)))))
            for k in range(COMPARATORS)]


def main(folder):
    paths = sorted(glob.glob(os.path.join(folder, "*", "trim.txt")))
    if not paths:
        raise SummaryError(f"no trim.txt under {folder}")
    reports = []
    for path in paths:
        with open(path) as handle:
            try:
                reports.append(read_report(handle.read()))
            except SummaryError as error:
                raise SummaryError(f"{path}: {error}")
    if len(reports) < 2:
        raise SummaryError("a sigma needs two runs or more")
    figures = summary(reports)
    print(f"runs                 {len(reports)}")
    for name, value in figures.items():
        print(f"{name:20s} {value:.2f}" if isinstance(value, float) else f"{name:20s} {value}")
    print("comparator  untrimmed mean mV  untrimmed sigma mV  trimmed worst mV")
    for k, mean, sigma, worst in per_comparator(reports):
        print(f"{k:10d}  {mean:17.2f}  {sigma:18.2f}  {worst:16.2f}")
    return 0


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2:
            raise SummaryError("usage: offsets_summary.py RUN_FOLDER")
        sys.exit(main(sys.argv[1]))
    except (SummaryError, OSError) as error:
        print(f"offsets_summary: {error}", file=sys.stderr)
        sys.exit(1)
