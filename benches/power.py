#!/usr/bin/env python3
# ==============================================================================
# power.py  supply power of each block of the modulator
# ==============================================================================

import os
import re
import sys

import blocks
import dc_post
import waveform

MODULATOR = os.path.join(blocks.CELLS, "modulator.spice")
BLOCKS = (                      # instance name prefix, block
    ("XBIAS", "bias"),
    ("XCLK", "clock_buffer"),
    ("XINT1", "integrator1"),
    ("XINT2", "integrator2"),
    ("XQ", "quantizer"),
    ("XDRV", "dac_driver"),
    ("XD2U", "dac2"),
    ("XELD", "eld_dac"),
)
PERIOD_S = blocks.PERIOD_S
FIRST_EDGE_S = 0.1e-6
WINDOW_CYCLES = (20, 40)        # power window, after the loop has left any rail
DC_INPUT = 0.25
DATA_FILE = "power.dat"


# ------------------------------------------------------------------------------
# Top level with a supply a block
# ------------------------------------------------------------------------------

def block_of(instance):
    for prefix, block in BLOCKS:
        if instance.upper() == prefix or (prefix in ("XD2U", "XELD") and instance.upper().startswith(prefix)):
            return block
    return None


def split_supplies(text):
    """The modulator's body with each block's VDD renamed vdd_BLOCK and VSS as ground.

    Fails when an instance that has a VDD pin belongs to no known block.
    """
    match = re.search(r"^\.subckt modulator .*?$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise blocks.BlockError("no subcircuit modulator")
    body = match.group(1).splitlines()
    while body and (body[0].startswith("+") or not body[0].strip()):
        body.pop(0)
    lines, owner, used = [], None, set()
    for line in body:
        stripped = line.split("$")[0]
        if re.match(r"^[xX]\w+", stripped):
            owner = block_of(stripped.split()[0])
        elif not stripped.startswith("+"):
            owner = None
        if stripped.startswith("*") or not stripped.strip():
            lines.append(line)
            continue
        if re.search(r"\bVDD\b", stripped):
            if owner is None:
                raise blocks.BlockError(f"supply of no known block: {stripped.strip()}")
            used.add(owner)
            stripped = re.sub(r"\bVDD\b", f"vdd_{owner}", stripped)
        lines.append(re.sub(r"\bVSS\b", "0", stripped))
    return "\n".join(lines), sorted(used)


def deck(header, netlist, text):
    body, used = split_supplies(text)
    trim = " ".join(["zero", "zero", "zero", "one"] * 7)
    pins = {"TRIM%d" % k: pin for k, pin in enumerate(trim.split())}
    for name, pin in pins.items():
        body = re.sub(rf"\b{name}\b", pin, body)
    ammeters = [f"vam_{block} vdd vdd_{block} 0" for block in used]
    saved = " ".join(["v(vdd)", "v(vrefp)", "v(vrefn)", "i(vrefp_src)", "i(vrefn_src)"] +
                     [f"i(vam_{block})" for block in used])
    stop = FIRST_EDGE_S + WINDOW_CYCLES[1] * PERIOD_S
    lines = [
        "supply power of each block of the modulator",
        f".include {header}",
        f".include {netlist}",
        *(f".include {os.path.join(blocks.CELLS, name)}.spice"
          for name in ("integrator2", "quantizer", "dac_driver")),
        "",
        *blocks.modulator_sources(f"{blocks.COMMON_MODE_V + DC_INPUT / 2:.6g}",
                                  f"{blocks.COMMON_MODE_V - DC_INPUT / 2:.6g}", FIRST_EDGE_S, ammeters),
        body,
        "",
        ".option klu",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran 0.1n {stop + 1e-9:.6g} 0 2n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {DATA_FILE} {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", used


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def block_power_mw(table, used, start, stop):
    """Mean power of each block from its supply ammeter, and of the reference pins."""
    time = waveform.column(table, "time")
    if start < time[0] or stop > time[-1]:
        raise waveform.BenchError("power window lies outside the simulated time")

    def mean(values):
        return float(dc_post.window_mean(time, values, start, stop))

    supply = waveform.column(table, "v(vdd)")
    power = {block: 1e3 * mean(supply * waveform.column(table, f"i(vam_{block})")) for block in used}
    power["reference"] = 1e3 * sum(
        mean(-waveform.column(table, f"v({pin})") * waveform.column(table, f"i({pin}_src)"))
        for pin in ("vrefp", "vrefn"))
    return power


def main():
    run = blocks.environment()
    with open(MODULATOR) as handle:
        text, used = deck(run["header"], run["netlist"], handle.read())
    blocks.run_ngspice(run["folder"], "power", text)
    table = waveform.load(run["folder"], DATA_FILE)
    start, stop = (FIRST_EDGE_S + cycles * PERIOD_S for cycles in WINDOW_CYCLES)
    power = block_power_mw(table, used, start, stop)
    for block, value in power.items():
        print(f"power_{block}_mw = {value:.4f}")
    print(f"power_total_mw = {sum(power.values()):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, waveform.BenchError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
