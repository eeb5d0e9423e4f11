#!/usr/bin/env python3
# ==============================================================================
# reset.py  controller reset testbench in Icarus
# ==============================================================================

import sys

from controller import bench

SOURCES = ("logic/reset_tb.sv", "logic/modulator_digital.sv")
FIGURES = ("unknown_outputs", "outputs_checked")
END_MARKER = "reset_tb finished"

if __name__ == "__main__":
    sys.exit(bench("reset", SOURCES, FIGURES, END_MARKER))
