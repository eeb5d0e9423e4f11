#!/usr/bin/env python3
# ==============================================================================
# isolation_post.py  worst tied-pair voltage of the isolation testbench
# ==============================================================================

import os
import sys

import numpy as np

from waveform import BenchError, column, load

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
    try:
        results = figures(load(os.environ.get("SIGNOFF_DIR", "."), DATA_FILE))
    except BenchError as error:
        print(f"isolation_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
