#!/usr/bin/env python3
# ==============================================================================
# flow.py  test controller through the OpenROAD flow on sky130hd
# ==============================================================================

import os
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import flow_report

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "corner_timing.tcl"
RTL = ROOT / "logic" / "modulator_digital.sv"
TOOLS = ("make", "yosys", "openroad", "klayout")
SETTINGS = ("CORNERS", "SDC_FILE", "RESULTS_DIR", "LOG_DIR")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

def environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not on PATH: {', '.join(missing)}")
    for path in (Path(os.environ["FLOW_HOME"]) / "Makefile", CONFIG, TIMING_SCRIPT, RTL):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    # Yosys's ABC can hang under a long TMPDIR, and the run folder may be one.
    # A parent make's job server would let the flow take more than one core.
    env = dict(os.environ, TMPDIR="/tmp")
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)
    return env


def make_command(work):
    return ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]


def settings(work, env):
    """The flow's own values of SETTINGS and each corner's Liberty list."""
    def ask(names):
        command = make_command(work) + ["--no-print-directory", "-s"] + [f"print-{name}" for name in names]
        result = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True)
        if result.returncode != 0:
            raise FlowError(f"the flow cannot read {CONFIG}:\n{result.stderr[-2000:]}")
        values = {}
        for line in result.stdout.splitlines():
            name, colon, value = line.partition(": ")
            if colon and name in names:
                values[name] = value.split()
        for name in names:
            if not values.get(name):
                raise FlowError(f"the flow gives no value of {name}")
        return values

    values = ask(SETTINGS)
    libraries = ask([f"{corner.upper()}_LIB_FILES" for corner in values["CORNERS"]])
    corners = {}
    for corner in values["CORNERS"]:
        files = libraries[f"{corner.upper()}_LIB_FILES"]
        if len(files) != 1:
            raise FlowError(f"corner {corner} has {len(files)} Liberty files, one expected")
        corners[corner] = files[0]
    return values, corners


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_logged(command, log, cwd, env, extra_env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=dict(env, **(extra_env or {})),
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n" + "\n".join(tail))


def run_flow(folder, env):
    # An earlier run's results would let make skip steps and leave stale figures.
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    values, corners = settings(work, env)
    run_logged(make_command(work), folder / "flow.log", work, env)

    # Each corner is timed in a session of its own, with its Liberty alone.
    # sky130_fd_sc_hd has no 125 C view, so the slow corner is ss_100C_1v60
    # and the fast one ff_n40C_1v95 (config.mk).
    results = Path(values["RESULTS_DIR"][0])
    route_log = Path(values["LOG_DIR"][0]) / "5_2_route.log"
    reports = []
    for corner, liberty in corners.items():
        print(f"flow: {corner} corner timed with {Path(liberty).name}", file=sys.stderr)
        report = folder / f"timing_{corner}.rpt"
        run_logged(["openroad", "-no_init", "-exit", "-threads", "1", str(TIMING_SCRIPT)],
                   report, folder, env,
                   {"TIMING_ODB": str(results / "6_final.odb"),
                    "TIMING_SPEF": str(results / "6_final.spef"),
                    "TIMING_LIB": liberty,
                    "TIMING_SDC": values["SDC_FILE"][0]})
        reports.append(str(report))
    return [str(route_log)] + reports


def main():
    start = time.monotonic()
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow_")
    try:
        env = environment()
        files = run_flow(Path(folder).resolve(), env)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    status = flow_report.main(files)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {usage.ru_utime + usage.ru_stime:.0f} s CPU, {time.monotonic() - start:.0f} s wall, "
          f"run folder {folder}", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
