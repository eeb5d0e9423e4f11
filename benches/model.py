#!/usr/bin/env python3
# ==============================================================================
# model.py  block simulations, then the real-number model
# ==============================================================================

import os
import sys
import time

import blocks
import model_run
import waveform


def main():
    start = time.process_time()
    run = blocks.environment()
    params = blocks.parameters(run)
    blocks.write_parameters(params, os.path.join(run["folder"], "params.json"))
    blocks_cpu = time.process_time() + children_cpu() - start
    figures = model_run.figures(params, os.path.join(run["folder"], "model"))
    print(f"block simulations {blocks_cpu:.1f} s of CPU", file=sys.stderr)
    print(f"whole run {time.process_time() + children_cpu() - start:.1f} s of CPU", file=sys.stderr)
    for name in ("sndr_peak_db", "dr_db", "peak_dbfs", "swing1_v", "swing2_v"):
        print(f"{name} = {figures[name]:.3f}")
    return 0


def children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, waveform.BenchError, RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
