#!/usr/bin/env python3
# ==============================================================================
# plots.py  datasheet plots from recorded and sign-off runs
# ==============================================================================

import argparse
import glob
import math
import os
import re
import sys
import tempfile
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import agree  # noqa: E402
import model_run  # noqa: E402
import offsets_summary  # noqa: E402
import waveform  # noqa: E402

LIMITS_FILE   = os.path.join(ROOT, "signoff", "modulator.limits.toml")
SNDR_SPEC     = "model_sndr"
OFFSET_SPEC   = "comparator_offset"
OFFSET_AXIS_MV = 50.0                # offset plot, either side of zero, unless a point lies further out
BAND_HZ       = 625e3
CORNER_RC     = (0.73, 1.35)         # RC scale over the process and temperature corners
DC_INPUTS     = np.round(np.arange(-0.9, 0.9 + 1e-9, 0.05), 2)
DC_CYCLES     = 152
DC_CODES      = 128                  # last cycles averaged
WIDTH_IN      = 6.4
HEIGHT_IN     = 4.0
DPI           = 100
MARKERS       = ("o", "s", "^", "v", "D", "P", "X", "*", "<", ">")
FIGURE_LINE   = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Recorded model runs
# ------------------------------------------------------------------------------

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")


def read_table(path, names):
    """Header line, then rows of len(names) finite numbers; the header's first
    words must be names, and the rest of it is returned."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path} is empty")
    header = lines[0].split()
    if tuple(header[:len(names)]) != tuple(names):
        raise PlotError(f"{path}: header is not {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path} line {number} is not numbers: {line.strip()}")
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path} line {number} does not hold {len(names)} numbers: {line.strip()}")
        rows.append(values)
    if not rows:
        raise PlotError(f"{path} has no rows")
    return np.array(rows), header[len(names):]


def read_sweep(path, names, minimum=3):
    """Rows sorted by the first column, each first value once."""
    rows, _ = read_table(path, names)
    if len(rows) < minimum:
        raise PlotError(f"{path} has {len(rows)} rows, fewer than {minimum}")
    if len(set(rows[:, 0])) != len(rows):
        raise PlotError(f"{path} holds a {names[0]} twice")
    return rows[np.argsort(rows[:, 0])]


def read_amplitude(path):
    return read_sweep(path, ("amplitude_dbfs", "sndr_db"))


def read_rc(path):
    return read_sweep(path, ("rc_scale", "peak_dbfs", "sndr_db"))


def read_spectrum(path):
    """Input amplitude named by the header, and the rows from the first bin above DC."""
    rows, rest = read_table(path, ("frequency_hz", "level_db"))
    if len(rest) != 3 or rest[0] != "at" or rest[2] != "dBFS":
        raise PlotError(f"{path}: header names no amplitude as 'at N dBFS'")
    try:
        amplitude = float(rest[1])
    except ValueError:
        raise PlotError(f"{path}: amplitude {rest[1]} is not a number")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise PlotError(f"{path}: frequencies do not rise")
    # The DC bin has no place on a log axis.
    rows = rows[rows[:, 0] > 0]
    if len(rows) < 2:
        raise PlotError(f"{path} has no bins above DC")
    return amplitude, rows


LONGSINE_CORNERS = ("tt", "ss_cold")
LONGSINE_VIEWS   = ("transistors", "model")


def read_longsine(folder):
    """Spectrum of each corner and view of the long-sine comparison, from the first bin above DC."""
    spectra = {}
    for corner in LONGSINE_CORNERS:
        for view in LONGSINE_VIEWS:
            path = os.path.join(folder, f"spectrum_{corner}_{view}.txt")
            rows, _ = read_table(path, ("frequency_hz", "level_dbfs"))
            if np.any(np.diff(rows[:, 0]) <= 0):
                raise PlotError(f"{path}: frequencies do not rise")
            rows = rows[rows[:, 0] > 0]
            if len(rows) < 2:
                raise PlotError(f"{path} has no bins above DC")
            spectra[corner, view] = rows
    return spectra


# ------------------------------------------------------------------------------
# Sign-off runs
# ------------------------------------------------------------------------------

def read_figure(text, name, where):
    """The value of the one line 'name = number' in a run's output."""
    values = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise PlotError(f"{where}: {name} is not a number: {match.group(2)}")
    if not values:
        raise PlotError(f"{where} has no line {name} = ...")
    if len(values) > 1:
        raise PlotError(f"{where} has {len(values)} lines {name} = ...")
    if not math.isfinite(values[0]):
        raise PlotError(f"{where}: {name} is {values[0]}")
    return values[0]


def run_folders(build, bench):
    folder = os.path.join(build, "spec", bench)
    if not os.path.isdir(folder):
        raise PlotError(f"no {bench} runs: {folder} is missing")
    runs = sorted(path for path in glob.glob(os.path.join(folder, "*")) if os.path.isdir(path))
    if not runs:
        raise PlotError(f"no {bench} runs in {folder}")
    return runs


def dc_runs(build):
    """(corner, DC input, mean code) of each dc testbench run, in full scale."""
    points = []
    for run in run_folders(build, "dc"):
        corner = os.path.basename(run).split("_dc_input_")[0]
        try:
            level = waveform.deck_params(run, ["dc_input"])["dc_input"]
        except waveform.BenchError as error:
            raise PlotError(f"{run}: {error}")
        mean = read_figure(read_text(os.path.join(run, "post.log")), "mean_code", run)
        points.append((corner, level, mean))
    return points


def agree_runs(build):
    """(corner, DC input, transistor mean, model mean) at each input of each agreement run."""
    points = []
    for run in run_folders(build, "agree"):
        text = read_text(os.path.join(run, "command.log"))
        for side, level in zip(("low", "high"), agree.INPUTS):
            points.append((os.path.basename(run), level,
                           read_figure(text, f"transistor_mean_{side}", run),
                           read_figure(text, f"model_mean_{side}", run)))
    return points


def only_corners(points, corners, what):
    if corners is None:
        return points
    missing = sorted(set(corners) - {point[0] for point in points})
    if missing:
        raise PlotError(f"no {what} runs at {', '.join(missing)}")
    return [point for point in points if point[0] in corners]


# ------------------------------------------------------------------------------
# Offsets and limits
# ------------------------------------------------------------------------------

def read_offsets(folder):
    """Untrimmed and trimmed offsets in mV, a row a run and a column a comparator."""
    paths = sorted(glob.glob(os.path.join(folder, "*", "trim.txt")))
    if not paths:
        raise PlotError(f"no trim.txt under {folder}")
    untrimmed, trimmed = [], []
    for path in paths:
        try:
            rows = offsets_summary.read_report(read_text(path))
        except offsets_summary.SummaryError as error:
            raise PlotError(f"{path}: {error}")
        if not (np.all(np.isfinite(rows["untrimmed mV"])) and np.all(np.isfinite(rows["trimmed mV"]))):
            raise PlotError(f"{path}: a comparator has no measured offset")
        untrimmed.append(rows["untrimmed mV"])
        trimmed.append(rows["trimmed mV"])
    return np.array(untrimmed), np.array(trimmed)


def read_limit(path, name, key):
    try:
        specs = tomllib.loads(read_text(path)).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}")
    found = [spec[key] for spec in specs if spec.get("name") == name and key in spec]
    if len(found) != 1:
        raise PlotError(f"{path} has no single {key} for {name}")
    return float(found[0])


# ------------------------------------------------------------------------------
# DC transfer
# ------------------------------------------------------------------------------

def error_pct(levels, means):
    """Mean code minus input, in percent of full scale."""
    return 100 * (np.asarray(means, dtype=float) - np.asarray(levels, dtype=float))


def model_transfer(params_path, levels, folder):
    """Triangular-weighted mean code of the model at each DC input."""
    params = model_run.load_params(params_path)
    means = []
    for level in levels:
        codes = np.asarray(model_run.run_dc(params, folder, float(level), DC_CYCLES))
        means.append(agree.triangular_mean(codes[-DC_CODES:]))
    return np.array(means)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def pyplot():
    # matplotlib is imported only to draw, so that the readers' tests run without it.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 10, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def new_axes(plt):
    figure = plt.figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    return figure, figure.add_subplot()


def save(plt, figure, folder, name):
    path = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def draw_amplitude(plt, rows, limit_db, folder):
    figure, axes = new_axes(plt)
    axes.plot(rows[:, 0], rows[:, 1], "o-", color="C0", markersize=4, label="model, tt")
    axes.axhline(limit_db, color="C3", linestyle="--", label=f"limit {limit_db:g} dB")
    axes.set_xlabel("Input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 625 kHz (dB)")
    axes.legend(loc="upper left")
    return save(plt, figure, folder, "sndr_amplitude.png")


def draw_spectrum(plt, amplitude, rows, folder):
    from matplotlib.ticker import EngFormatter
    figure, axes = new_axes(plt)
    axes.semilogx(rows[:, 0], rows[:, 1], color="C0", linewidth=0.8, label=f"model, tt, {amplitude:g} dBFS input")
    axes.axvline(BAND_HZ, color="C3", linestyle="--", label="band edge 625 kHz")
    axes.set_xlim(rows[0, 0], BAND_HZ * 1.1)
    axes.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
    axes.set_xlabel("Frequency")
    axes.set_ylabel("Level per bin (dBFS, Hann window)")
    axes.legend(loc="upper left")
    return save(plt, figure, folder, "spectrum.png")


def draw_longsine(plt, spectra, folder):
    figure = plt.figure(figsize=(WIDTH_IN, HEIGHT_IN * 1.4), dpi=DPI)
    for index, corner in enumerate(LONGSINE_CORNERS):
        axes = figure.add_subplot(len(LONGSINE_CORNERS), 1, index + 1)
        for view, colour in zip(LONGSINE_VIEWS, ("C0", "C1")):
            rows = spectra[corner, view]
            axes.plot(rows[:, 0] / 1e3, rows[:, 1], "o-", color=colour, linewidth=0.8, markersize=2.5,
                      label=f"{view}, {corner}")
        axes.set_xlim(0, BAND_HZ / 1e3)
        axes.set_ylabel("dBFS per bin")
        axes.legend(loc="upper right")
    axes.set_xlabel("Frequency (kHz); -3 dBFS input at 136.7 kHz, 2048 cycles, Hann window")
    return save(plt, figure, folder, "longsine.png")


def draw_rc(plt, rows, limit_db, folder):
    figure, axes = new_axes(plt)
    axes.axvspan(*CORNER_RC, color="C2", alpha=0.15, label=f"corner RC {CORNER_RC[0]:g} to {CORNER_RC[1]:g}")
    axes.plot(rows[:, 0], rows[:, 2], "o-", color="C0", markersize=4, label="model, tt, peak SNDR")
    axes.axhline(limit_db, color="C3", linestyle="--", label=f"limit {limit_db:g} dB")
    axes.set_xlabel("RC scale (C1 and C2 against nominal)")
    axes.set_ylabel("Peak SNDR in 625 kHz (dB)")
    axes.set_ylim(min(np.min(rows[:, 2]), limit_db) - 8, max(np.max(rows[:, 2]), limit_db) + 2)
    axes.legend(loc="lower right")
    return save(plt, figure, folder, "sndr_rc.png")


def draw_transfer(plt, levels, model_means, dc_points, agree_points, folder):
    figure, axes = new_axes(plt)
    axes.plot(levels, error_pct(levels, model_means), "-", color="0.3", label="model, tt parameters")
    corners = sorted({point[0] for point in dc_points} | {point[0] for point in agree_points})
    for index, corner in enumerate(corners):
        marker = MARKERS[index % len(MARKERS)]
        points = [(level, mean) for name, level, mean in dc_points if name == corner]
        points += [(level, mean) for name, level, mean, _ in agree_points if name == corner]
        inputs = [level for level, _ in points]
        axes.plot(inputs, error_pct(inputs, [mean for _, mean in points]), marker, color=f"C{index % 10}",
                  markersize=7, linestyle="none", label=f"transistors, {corner}")
        modelled = [(level, mean) for name, level, _, mean in agree_points if name == corner]
        if modelled:
            inputs = [level for level, _ in modelled]
            axes.plot(inputs, error_pct(inputs, [mean for _, mean in modelled]), marker, color=f"C{index % 10}",
                      markersize=10, markerfacecolor="none", linestyle="none",
                      label=f"model in the agreement run, {corner}")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("DC input (full scale)")
    axes.set_ylabel("Mean code − input (% of full scale)")
    axes.set_xlim(-1.0, 1.9)
    axes.legend(loc="center right", fontsize=7)
    return save(plt, figure, folder, "dc_transfer.png")


def offset_axis_mv(untrimmed, trimmed, limit_mv):
    """Half height of the offset plot: OFFSET_AXIS_MV, or more so that no
    offset and neither limit line falls outside it."""
    furthest = max(np.max(np.abs(untrimmed)), np.max(np.abs(trimmed)), abs(limit_mv))
    return max(OFFSET_AXIS_MV, 1.1 * float(furthest))


def draw_offsets(plt, untrimmed, trimmed, limit_mv, folder):
    figure, axes = new_axes(plt)
    comparators = np.arange(untrimmed.shape[1])
    for values, shift, marker, color, name in ((untrimmed, -0.2, "o", "C0", "before trim"),
                                               (trimmed, 0.2, "s", "C1", "after trim")):
        # Runs are spread across the column so that equal offsets stay countable.
        spread = np.linspace(-0.1, 0.1, len(values))[:, np.newaxis]
        x = comparators[np.newaxis, :] + shift + spread
        axes.plot(x.ravel(), values.ravel(), marker, color=color, markersize=4, alpha=0.7,
                  linestyle="none", label=f"{name}, {len(values)} runs")
    axes.axhline(limit_mv, color="C3", linestyle="--", label=f"limit ±{limit_mv:g} mV")
    axes.axhline(-limit_mv, color="C3", linestyle="--")
    axes.set_xticks(comparators)
    axes.set_xlabel("Comparator")
    axes.set_ylabel("Offset (mV)")
    half_height = offset_axis_mv(untrimmed, trimmed, limit_mv)
    axes.set_ylim(-half_height, half_height)
    axes.legend(loc="upper left", ncol=2, fontsize=9)
    return save(plt, figure, folder, "offsets.png")


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

PLOTS = ("sndr_amplitude", "spectrum", "sndr_rc", "dc_transfer", "offsets", "longsine")


def arguments(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description="Draws the datasheet plots.")
    parser.add_argument("build", nargs="?", default=os.path.join(ROOT, "build", "signoff", "modulator"),
                        help="sign-off build folder (default build/signoff/modulator)")
    parser.add_argument("--dc-build", help="sign-off build folder of the dc runs (default BUILD)")
    parser.add_argument("--agree-build", help="sign-off build folder of the agreement runs (default BUILD)")
    parser.add_argument("--corner", help="comma-separated corners of the transistor points (default every one)")
    parser.add_argument("--sweeps", default=os.path.join(ROOT, "build", "sweeps"),
                        help="recorded runs (default build/sweeps)")
    parser.add_argument("--only", help=f"comma-separated plots to draw (default every one: {','.join(PLOTS)})")
    parser.add_argument("--out", default=HERE, help="folder of the PNGs (default doc/datasheet)")
    options = parser.parse_args(argv)
    options.plots = options.only.split(",") if options.only else list(PLOTS)
    unknown = sorted(set(options.plots) - set(PLOTS))
    if unknown:
        raise PlotError(f"no plot named {', '.join(unknown)}")
    options.corners = options.corner.split(",") if options.corner else None
    return options


def main(argv):
    options = arguments(argv)
    model = os.path.join(options.sweeps, "model")
    out = options.out
    drawings, figures = [], {}

    # Every input is read before anything is drawn.
    if "sndr_amplitude" in options.plots or "sndr_rc" in options.plots:
        sndr_limit = read_limit(LIMITS_FILE, SNDR_SPEC, "min")

    if "sndr_amplitude" in options.plots:
        amplitude = read_amplitude(os.path.join(model, "amplitude.txt"))
        best = amplitude[np.argmax(amplitude[:, 1])]
        figures.update(sndr_peak_db=best[1], sndr_peak_dbfs=best[0])
        drawings.append(lambda plt: draw_amplitude(plt, amplitude, sndr_limit, out))

    if "spectrum" in options.plots:
        spectrum_dbfs, spectrum = read_spectrum(os.path.join(model, "spectrum_peak.txt"))
        figures.update(spectrum_dbfs=spectrum_dbfs)
        drawings.append(lambda plt: draw_spectrum(plt, spectrum_dbfs, spectrum, out))

    if "sndr_rc" in options.plots:
        rc = read_rc(os.path.join(model, "rc.txt"))
        figures.update(rc_sndr_low_db=np.min(rc[:, 2]), rc_sndr_low_scale=rc[np.argmin(rc[:, 2]), 0])
        drawings.append(lambda plt: draw_rc(plt, rc, sndr_limit, out))

    if "dc_transfer" in options.plots:
        dc_points = only_corners(dc_runs(options.dc_build or options.build), options.corners, "dc")
        agree_points = only_corners(agree_runs(options.agree_build or options.build), options.corners,
                                    "agreement")
        params = os.path.join(options.sweeps, "model_params", "spec", "model", "tt", "params.json")
        with tempfile.TemporaryDirectory() as folder:
            try:
                model_means = model_transfer(params, DC_INPUTS, folder)
            except (waveform.BenchError, ValueError) as error:
                raise PlotError(f"model DC transfer: {error}")
        transistor = [(level, mean) for _, level, mean in dc_points] + \
                     [(level, mean) for _, level, mean, _ in agree_points]
        figures.update(model_dc_error_worst_pct=np.max(np.abs(error_pct(DC_INPUTS, model_means))),
                       transistor_dc_error_worst_pct=np.max(np.abs(error_pct(*zip(*transistor)))))
        drawings.append(lambda plt: draw_transfer(plt, DC_INPUTS, model_means, dc_points, agree_points, out))

    if "longsine" in options.plots:
        spectra = read_longsine(os.path.join(options.sweeps, "longsine", "summary"))
        drawings.append(lambda plt: draw_longsine(plt, spectra, out))

    if "offsets" in options.plots:
        untrimmed, trimmed = read_offsets(os.path.join(options.sweeps, "offsets", "spec", "offsets"))
        offset_limit = read_limit(LIMITS_FILE, OFFSET_SPEC, "max")
        figures.update(offset_runs=len(untrimmed), untrimmed_worst_mv=np.max(np.abs(untrimmed)),
                       trimmed_worst_mv=np.max(np.abs(trimmed)))
        drawings.append(lambda plt: draw_offsets(plt, untrimmed, trimmed, offset_limit, out))

    plt = pyplot()
    os.makedirs(out, exist_ok=True)
    for draw in drawings:
        print(f"plots: wrote {draw(plt)}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
