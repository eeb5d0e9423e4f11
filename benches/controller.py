#!/usr/bin/env python3
# ==============================================================================
# controller.py  trim controller testbench in Icarus
# ==============================================================================

import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SOURCES = ("logic/controller_tb.sv", "logic/modulator_digital.sv", "model/quantizer.sv")
FIGURES = ("failures", "checks")
END_MARKER = "controller_tb finished"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def figures(text, names, end_marker):
    """Counts printed once each as 'name = N' ahead of the end marker."""
    lines = [line.strip() for line in text.splitlines()]
    if end_marker not in lines:
        raise BenchError("the simulation did not reach its end")
    end = lines.index(end_marker)
    values = {}
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0] not in names:
            continue
        if len(words) != 3 or words[1] != "=" or not words[2].isdigit():
            raise BenchError(f"garbled line: {line}")
        if words[0] in values:
            raise BenchError(f"{words[0]} printed twice")
        if number > end:
            raise BenchError(f"{words[0]} printed after the end marker")
        values[words[0]] = int(words[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return values


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def simulate(name, sources, folder):
    """Compiles and runs one testbench, returns what it printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    paths = [os.path.normpath(os.path.join(ROOT, source)) for source in sources]
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"no file {path}")

    image = os.path.join(folder, f"{name}.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", image] + paths,
                              capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}_compile.log"), "w") as log:
        log.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed with exit code {run.returncode}:\n{run.stderr}")
    return run.stdout


def bench(name, sources, names, end_marker):
    """Runs in $SIGNOFF_DIR, or a temporary folder, and prints the figures."""
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            values = figures(simulate(name, sources, folder), names, end_marker)
        else:
            with tempfile.TemporaryDirectory(prefix=f"{name}_") as scratch:
                values = figures(simulate(name, sources, scratch), names, end_marker)
    except (BenchError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure in names:
        print(f"{figure} = {values[figure]}")
    return 0


if __name__ == "__main__":
    sys.exit(bench("controller", SOURCES, FIGURES, END_MARKER))
