#!/usr/bin/env python3
# ==============================================================================
# endtoend.py  trim search and conversion with the controller in the loop
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
import time

import blocks
import endtoend_post
import waveform

DECK = os.path.join(blocks.ROOT, "benches", "endtoend.sp")
SOURCES = ("logic/endtoend_tb.sv", "logic/modulator_digital.sv")
LOGIC_IMAGE = "endtoend.vvp"


def compile_logic(folder):
    if shutil.which("iverilog") is None:
        raise blocks.BlockError("iverilog not found")
    image = os.path.join(folder, LOGIC_IMAGE)
    paths = [os.path.join(blocks.ROOT, source) for source in SOURCES]
    done = subprocess.run(["iverilog", "-g2012", "-o", image, *paths], capture_output=True, text=True)
    with open(os.path.join(folder, "endtoend_compile.log"), "w") as log:
        log.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise blocks.BlockError(f"iverilog failed:\n{done.stderr}")
    return image


def run_header(environment, folder):
    """The header to include: signoff's own, or a copy with the row's fixed mismatch seed.

    signoff draws mismatch only for samples of two or more. A row with a
    single seed sets mismatch_seed instead, and the copy turns mismatch on
    with that seed. Both lines are replaced, because ngspice keeps the first
    of two seed options.
    """
    header = environment["SIGNOFF_HEADER"]
    seed = environment.get("SIGNOFF_MISMATCH_SEED", "")
    if environment.get("SIGNOFF_SEED") or not seed:
        return header
    try:
        number = float(seed)
    except ValueError:
        number = 0.5
    if not number.is_integer() or number < 1:
        raise blocks.BlockError(f"mismatch_seed must be a whole number from 1, got {seed!r}")
    with open(header) as handle:
        text = handle.read()
    for pattern, line in ((r"^\.param MC_MM_SWITCH=\S+[ \t]*$", ".param MC_MM_SWITCH=1"),
                          (r"^\.option seed=\S+[ \t]*$", f".option seed={int(number)}")):
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise blocks.BlockError(f"the header has {count} lines for {line.split('=')[0]}, not one")
    path = os.path.join(folder, "header_mismatch.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def deck(header, netlist, image):
    with open(DECK) as handle:
        text = handle.read()
    for mark, value in (("@HEADER@", header), ("@NETLIST@", netlist),
                        ("@CELLS@", blocks.CELLS), ("@LOGIC@", image)):
        if mark not in text:
            raise blocks.BlockError(f"the deck has no {mark}")
        text = text.replace(mark, value)
    return text


def main():
    start = time.process_time()
    run = blocks.environment()
    folder = run["folder"]
    image = compile_logic(folder)
    blocks.run_ngspice(folder, "endtoend", deck(run_header(os.environ, folder), run["netlist"], image))

    params = waveform.deck_params(folder, endtoend_post.DECK_PARAMS, deck=endtoend_post.DECK_FILE)
    params["vdd"] = run["vdd"]
    results = endtoend_post.figures(waveform.load(folder, endtoend_post.DATA_FILE), params)

    usage = os.times()
    print(f"whole run {time.process_time() - start + usage.children_user + usage.children_system:.1f} s"
          " of CPU", file=sys.stderr)
    print("\n".join(endtoend_post.report(results)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, waveform.BenchError, OSError, KeyError, ValueError) as error:
        print(f"endtoend: {error}", file=sys.stderr)
        sys.exit(1)
