#!/usr/bin/env python3
# ==============================================================================
# isolation_post.py  worst tied-pair voltage of the isolation testbench
# ==============================================================================

import os
import sys

import numpy as np

from waveform import BenchError, column, load, publish

DATA_FILE = "isolation.dat"
SETTLED_S = 30e-9
PAIRS = [("v(xq.sip)", "v(xq.sin)")] + [(f"v(xq.rp{k})", f"v(xq.rn{k})") for k in range(7)]


def figures(table):
    time = column(table, "time")
    window = time >= SETTLED_S
    if np.count_nonzero(window) < 2:
        raise BenchError("the run ends before the tied inputs settle")
    errors = [np.max(np.abs(column(table, p)[window] - column(table, n)[window])) for p, n in PAIRS]
    return {"tie_error_mv": 1e3 * max(errors)}


def main():
    return publish("isolation_post", lambda: figures(load(os.environ.get("SIGNOFF_DIR", "."), DATA_FILE)))


if __name__ == "__main__":
    sys.exit(main())
