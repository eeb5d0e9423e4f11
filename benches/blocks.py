#!/usr/bin/env python3
# ==============================================================================
# blocks.py  block simulations that set the model's parameters
# ==============================================================================

import json
import math
import os
import re
import subprocess
import sys

import numpy as np

import trim
import waveform

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CELLS = os.path.join(ROOT, "cells")
UNITS = 7
PERIOD_S = 25e-9
INPUT_STEP_V = 0.05            # per side, for Rin
SWING_DRIVE_V = 0.02           # per side at the virtual grounds, rails both OTAs
DC_FEEDBACK_OHM = 1e6          # across C1 in the amplifier deck, 2% of Rin's noise power
DC_FEEDBACK2_OHM = 50e3        # across C2, holds the second output off its rail
GAIN_HZ = 10.0                 # DC gain read here
SLOPE_HZ = 1e6                 # gain-bandwidth read here, on the one-pole slope
NOISE_LOW_HZ = 1e3
BAND_HZ = 625e3
QUANTIZER_HZ = 100e6           # Rs pole and switch delay read here
OFFSET_RESOLUTION_V = 0.004    # two decisions a comparator, against 125 mV between thresholds
FATAL_TEXT = ("timestep too small", "singular matrix", "no convergence", "error")
CAPACITOR_HZ = 1e6             # C1 and C2 read here
PATH_TOLERANCE = 1e-4          # DAC unit currents of the two solution paths, relative
# Source stepping at once, where the deck has no open-loop amplifier. The DAC
# and amplifier decks solve their first operating point by ngspice's default
# gmin stepping: with mismatch, source stepping alone put DAC2 units 2 to 3%
# off (tt, seeds 1 and 2).
OPERATING_POINT = ".option gminsteps=0"
LEAF_CELLS = ("integrator1", "ota2", "dac2_unit", "eld_unit", "bias", "clock_buffer", "retime_flop",
              "comparator", "trim_dac", "quantizer_ladder", "quantizer_bias")


class BlockError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice in batch
# ------------------------------------------------------------------------------

def run_ngspice(folder, name, text):
    deck = os.path.join(folder, f"{name}.cir")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BlockError(f"cannot run ngspice: {error.strerror}")
    output = done.stdout + done.stderr
    with open(log, "w") as handle:
        handle.write(output)
    if done.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with status {done.returncode}")
    for line in output.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FATAL_TEXT) and "warning" not in lowered:
            raise BlockError(f"{name}: {line.strip()}")
    return output


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ------------------------------------------------------------------------------
# Operating points as starting points
# ------------------------------------------------------------------------------
# signoff's decks run in HSPICE compatibility mode, in which ngspice solves
# each point of a DC sweep, and the operating point under each AC or noise
# analysis, from scratch. In the DAC and amplifier testbenches each of those
# goes through failed dynamic gmin stepping and then true gmin stepping, a few
# seconds a point. So the circuit is solved once that way, and every later
# analysis starts from that solution through .nodeset lines, from which
# Newton's method converges in a few iterations to the same solution.

def node_voltages(text):
    """Node voltages printed by 'print all' after an operating point, as {node: volts}.

    Branch currents and device-internal nodes, whose names hold '#', are left out.
    """
    voltages = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match or "#" in match.group(1):
            continue
        if not re.fullmatch(NUMBER, match.group(2)):
            raise BlockError(f"node {match.group(1)} reads {match.group(2)!r}, not a number")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise BlockError(f"node {match.group(1)} is not a number")
        voltages[match.group(1).lower()] = value
    if not voltages:
        raise BlockError("no node voltage printed")
    return voltages


def nodeset_lines(voltages):
    return [f".nodeset v({node})={volts:.12g}" for node, volts in sorted(voltages.items())]


def solve_points(folder, name, circuit, points):
    """Solves the circuit from scratch at each point and writes NAME_POINT.nodesets.

    points maps a point's name to the control lines that set it. Returns the
    paths of the files, in the order of points.
    """
    control = [".control", "set num_threads=1", "option numdgt=12"]
    for point, lines in points.items():
        printed = os.path.join(folder, f"{name}_{point}.txt")
        if os.path.exists(printed):
            os.remove(printed)
        control += [*lines, "op", f"print all > {name}_{point}.txt"]
    run_ngspice(folder, name, "\n".join(circuit + control + [".endc", ".end"]) + "\n")
    paths = []
    for point in points:
        try:
            with open(os.path.join(folder, f"{name}_{point}.txt")) as handle:
                voltages = node_voltages(handle.read())
        except OSError as error:
            raise BlockError(f"{name}: no operating point for {point}: {error.strerror}")
        path = os.path.join(folder, f"{name}_{point}.nodesets")
        with open(path, "w") as handle:
            handle.write("\n".join(nodeset_lines(voltages)) + "\n")
        paths.append(path)
    return paths


def printed_steps(output, expected):
    """Values printed after each 'step NAME' line, as {step: {vector: value}}.

    Every step in expected must appear once with every vector it names.
    """
    steps = {}
    current = None
    for line in output.splitlines():
        line = line.strip()
        marker = re.fullmatch(r"step (\w+)", line)
        if marker:
            current = marker.group(1)
            if current in steps:
                raise BlockError(f"step {current} printed twice")
            steps[current] = {}
            continue
        value = re.fullmatch(rf"(\S+) = ({NUMBER})", line)
        if value and current is not None:
            steps[current][value.group(1).lower()] = float(value.group(2))
    for step, names in expected.items():
        if step not in steps:
            raise BlockError(f"no values printed for step {step}")
        missing = [name for name in names if name.lower() not in steps[step]]
        if missing:
            raise BlockError(f"step {step} lacks {', '.join(missing)}")
        for name in names:
            if not math.isfinite(steps[step][name.lower()]):
                raise BlockError(f"step {step}: {name} is not a number")
    return steps


def head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}",
            f".include {os.path.join(CELLS, 'integrator2.spice')}",
            f".include {os.path.join(CELLS, 'quantizer.spice')}", ""]


REFERENCES = [
    "vdd    vdd    0 {vdd}",
    "vrefp  vrefp  0 {vrefp}",
    "vrefn  vrefn  0 {vrefn}",
    "xbias  vrefp vrefn ib1 ib2 ibq vbp vbpc vbn vbnc vbpe vbpce vbne vbnce vdd 0 bias",
    "",
]

# Without the quantizer's ladder, the DAC testbench holds VCM with a source,
# which also holds the virtual grounds there.
SUPPLIES = REFERENCES[:-1] + ["vcm    vcm    0 {(vrefp + vrefn) / 2}", ""]
QUANTIZER_BIAS = "xqbias ibq qvbp qvbpc vcm vdd 0 quantizer_bias"


# ------------------------------------------------------------------------------
# Sources of a whole-modulator testbench
# ------------------------------------------------------------------------------
# As in the dc testbench: the references through 10 Ohm and 100 pF, the input
# through 100 Ohm a side, the clock through 50 Ohm with 200 ps edges, and the
# static pins through 1 kOhm.

COMMON_MODE_V = 0.9


def modulator_sources(positive, negative, first_edge_s, supplies=()):
    """Source lines for the modulator's pins; positive and negative are the input sources' values.

    supplies are more lines that go with the supply, such as ammeters.
    """
    return [
        "* supply and references",
        "vdd       vdd     0 {vdd}",
        "vrefp_src vrefp_s 0 {vrefp}",
        "rrefp     vrefp_s vrefp 10",
        "crefp     vrefp   0 100p",
        "vrefn_src vrefn_s 0 {vrefn}",
        "rrefn     vrefn_s vrefn 10",
        "crefn     vrefn   0 100p",
        *supplies,
        "",
        "* input, 100 Ohm a side",
        f"vinp inp_s 0 {positive}",
        "rinp inp_s inp 100",
        f"vinn inn_s 0 {negative}",
        "rinn inn_s inn 100",
        "",
        "* clock, 40 MHz with 200 ps edges, and static pins",
        f"vclk  clk_s 0 pulse(0 {{vdd}} {first_edge_s:.6g} 0.2n 0.2n 12.3n {PERIOD_S:.6g})",
        "rclk  clk_s clk 50",
        "vone  one_s 0 {vdd}",
        "rone  one_s one 1k",
        "vzero zero  0 0",
        "rtest zero  test 1k",
        "rhalf zero  half 1k",
        "",
    ]


# ------------------------------------------------------------------------------
# DAC unit currents, Rin and output swing
# ------------------------------------------------------------------------------
# Both virtual grounds of each integrator and the ELD outputs are held at VCM
# by sources, so each source carries the DAC currents. A unit that turns from
# D = 0 to D = 1 moves its source current from one side to the other and its
# sink current the other way, so each side changes by source plus sink.

DAC_STEPS = ["base"] + [f"unit{k}" for k in range(UNITS)] + ["input", "swing_up", "swing_down"]
DAC_VECTORS = ["i(vg1p)", "i(vg1n)", "i(vg2p)", "i(vg2n)", "i(vep)", "i(ven)",
               "v(out1p)", "v(out1n)", "v(out2p)", "v(out2n)", "v(vcm)"]
DAC_PATH_STEPS = DAC_STEPS[:UNITS + 1]


def dac_circuit(header, netlist):
    """The DAC testbench's circuit: a step selector sets the switch lines, input and virtual grounds.

    Point 0 has every unit at D = 0, point k + 1 turns unit k alone to D = 1,
    the next steps the input for Rin, and the last two rail both OTAs each way.
    DAC2 has ammeters of its own, so the current that OTA1's open-loop output
    drives through R2 is not in its reading.
    """
    lines = head("DAC unit currents, Rin and OTA swing", header, netlist) + SUPPLIES + [QUANTIZER_BIAS]
    lines.append("vsel   sel   0 0")

    def at(point):
        return f"(abs(v(sel) - {point}) < 0.5)"

    for k in range(UNITS):
        lines.append(f"bd{k}  d{k}  0 v = {at(k + 1)} ? {{vdd}} : 0")
        lines.append(f"bdb{k} db{k} 0 v = {at(k + 1)} ? 0 : {{vdd}}")
    step = DAC_STEPS.index("input")
    up, down = DAC_STEPS.index("swing_up"), DAC_STEPS.index("swing_down")
    drive = f"({at(up)} ? {SWING_DRIVE_V} : 0) - ({at(down)} ? {SWING_DRIVE_V} : 0)"
    d = " ".join(f"d{k}" for k in range(UNITS))
    db = " ".join(f"db{k}" for k in range(UNITS))
    lines += [
        "",
        f"binp   inp   vcm v = {at(step)} ? {INPUT_STEP_V} : 0",
        f"binn   inn   vcm v = {at(step)} ? {-INPUT_STEP_V} : 0",
        f"xint1  inp inn vg1p vg1n out1p out1n vcm ib1 {d} {db} {d} {db} vbp vbpc vbn vbnc vdd 0 integrator1",
        "vg1p   vg1p  g1p 0",
        "vg1n   vg1n  g1n 0",
        f"bg1p   g1p   vcm v = {drive}",
        f"bg1n   g1n   vcm v = -({drive})",
        "xint2  out1p out1n r2p r2n out2p out2n vcm ib2 vdd 0 integrator2",
        "vr2p   r2p   g2p 0",
        "vr2n   r2n   g2n 0",
        "vg2p   vg2p  g2p 0",
        "vg2n   vg2n  g2n 0",
        f"bg2p   g2p   vcm v = {drive}",
        f"bg2n   g2n   vcm v = -({drive})",
        "xrsp   out2p qp 0 sky130_fd_pr__res_high_po w=1 l=11.2",
        "xrsn   out2n qn 0 sky130_fd_pr__res_high_po w=1 l=11.2",
        "vep    ep    vcm 0",
        "ven    en    vcm 0",
    ]
    lines += [f"xd2u{k} d{k} db{k} d{k} db{k} vg2p vg2n vbp vbpc vbn vbnc vdd 0 dac2_unit" for k in range(UNITS)]
    lines += [f"xeld{k} d{k} db{k} d{k} db{k} ep en vbpe vbpce vbne vbnce vdd 0 eld_unit" for k in range(UNITS)]
    return lines + [""]


# Each sweep starts every point from one operating point solved beforehand:
# the points of the DAC table from the base point found by gmin stepping, and
# the base and unit points a second time from the base point found by source
# stepping, as a second solution path.
DAC_START_POINTS = {"base": [], "stepped": ["option gminsteps=0"]}


def dac_deck(circuit, nodesets, table, steps):
    return "\n".join(circuit + [
        f".include {nodesets}", "", ".control", "set num_threads=1", "option numdgt=12",
        "set wr_singlescale", "set wr_vecnames",
        f"dc vsel 0 {len(steps) - 1} 1",
        f"wrdata {table} {' '.join(DAC_VECTORS)}",
        ".endc", ".end"]) + "\n"


def dac_steps(table, names=DAC_STEPS):
    """The sweep's rows as {step: {vector: value}}, checking that every point is there, in either order."""
    sweep = np.asarray(waveform.column(table, "v-sweep"))
    points = np.arange(len(names))
    if len(sweep) != len(names) or not (np.allclose(sweep, points) or np.allclose(sweep, points[::-1])):
        raise BlockError(f"the DAC sweep has points {sweep}, not 0 to {len(names) - 1}")
    rows = np.rint(sweep).astype(int)
    return {names[row]: {vector: float(waveform.column(table, vector)[index]) for vector in DAC_VECTORS}
            for index, row in enumerate(rows)}


def read_dac_table(folder, name):
    """A DAC sweep table, read with its sweep column in whichever order it ran."""
    path = os.path.join(folder, name)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}")
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise BlockError(f"{name} is empty")
    flipped = "\n".join(lines[:1] + lines[:0:-1])
    try:
        first = float(lines[1].split()[0])
        last = float(lines[-1].split()[0])
        return waveform.read_table(flipped if first > last else text, scale="v-sweep")
    except (IndexError, ValueError, waveform.BenchError) as error:
        raise BlockError(f"{name}: {error}")


def check_paths(first, second, tolerance=PATH_TOLERANCE):
    """Fails when a DAC unit current differs between the two solution paths by more than tolerance.

    Returns the largest relative difference found.
    """
    worst = 0.0
    for name in ("dac1_unit_a", "dac2_unit_a", "eld_unit_a"):
        for k, (one, other) in enumerate(zip(first[name], second[name])):
            if one <= 0 or other <= 0:
                raise BlockError(f"{name}[{k}] is {one:.4g} A on one path and {other:.4g} A on the other")
            difference = abs(one - other) / max(one, other)
            if difference > tolerance:
                raise BlockError(f"{name}[{k}] is {one:.6e} A on one solution path and {other:.6e} A on the "
                                 f"other, {100 * difference:.4f}% apart against {100 * tolerance:.4f}%")
            worst = max(worst, difference)
    return worst


def unit_currents(steps):
    """Unit currents of the three DACs from the base point and each unit's point."""
    base = steps["base"]

    def units(positive, negative):
        values = []
        for k in range(UNITS):
            step = steps[f"unit{k}"]
            moved_p = abs(step[positive] - base[positive])
            moved_n = abs(step[negative] - base[negative])
            values.append((moved_p + moved_n) / 4)
        return values

    return {
        "dac1_unit_a": units("i(vg1p)", "i(vg1n)"),
        "dac2_unit_a": units("i(vg2p)", "i(vg2n)"),
        "eld_unit_a": units("i(vep)", "i(ven)"),
    }


def dac_figures(steps):
    """Unit currents of the three DACs, Rin, and each OTA's swing a side."""
    base = steps["base"]
    moved = (abs(steps["input"]["i(vg1p)"] - base["i(vg1p)"]) +
             abs(steps["input"]["i(vg1n)"] - base["i(vg1n)"])) / 2
    if moved <= 0:
        raise BlockError("the input step moved no current through Rin")

    def swing(first, second):
        levels = []
        for step in ("swing_up", "swing_down"):
            common = steps[step]["v(vcm)"]
            levels += [abs(steps[step][first] - common), abs(steps[step][second] - common)]
        return min(levels)

    return {
        **unit_currents(steps),
        "rin_ohm": INPUT_STEP_V / moved,
        "swing1_v": swing("v(out1p)", "v(out1n)"),
        "swing2_v": swing("v(out2p)", "v(out2n)"),
    }


# ------------------------------------------------------------------------------
# Passives at the corner
# ------------------------------------------------------------------------------

def device_line(path, name):
    """A device's line from a cell file, with its own nodes replaced later."""
    with open(path) as handle:
        for line in handle:
            fields = line.split("$")[0].split(";")[0].split()
            if fields and fields[0].upper() == name.upper():
                return fields
    raise BlockError(f"{os.path.basename(path)} has no device {name}")


def _instance(fields, name, nodes):
    terminals = 3 if "res" in " ".join(fields) else 2
    model = fields[1 + terminals:]
    return " ".join([name] + nodes[:terminals] + model)


def passives_deck(header):
    integrator2 = os.path.join(CELLS, "integrator2.spice")
    modulator = os.path.join(CELLS, "modulator.spice")
    r2 = [device_line(integrator2, "XRP1"), device_line(integrator2, "XRP2")]
    rs = device_line(modulator, "XRSP")
    lines = ["resistors at the corner", f".include {header}", "",
             "vcm   cm 0 {(vrefp + vrefn) / 2}",
             f"vr2   r2a cm {INPUT_STEP_V}",
             _instance(r2[0], "xr2a", ["r2a", "r2m", "0"]),
             _instance(r2[1], "xr2b", ["r2m", "cm", "0"]),
             f"vrs   rsa cm {INPUT_STEP_V}",
             _instance(rs, "xrs", ["rsa", "cm", "0"]),
             ".control", "set num_threads=1", "set numdgt=12",
             "op", "echo step resistors", "print i(vr2) i(vrs)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def passive_figures(steps):
    resistors = steps["resistors"]
    return {
        "r2_ohm": INPUT_STEP_V / abs(resistors["i(vr2)"]),
        "rs_ohm": INPUT_STEP_V / abs(resistors["i(vrs)"]),
    }


# ------------------------------------------------------------------------------
# Integrating capacitance
# ------------------------------------------------------------------------------
# Each integrator as the netlist holds it, the drawn first one with its
# extracted plate-to-plate and wire capacitance. Its virtual grounds are held
# at VCM and its outputs driven by a differential AC volt about VCM, so the
# current into the virtual grounds is that of every capacitance from the
# outputs, the MIMs with what lies beside them.

CAPACITOR_VECTORS = ["imag(i(vg1p))", "imag(i(vg1n))", "imag(i(vg2p))", "imag(i(vg2n))"]


def capacitors_deck(header, netlist, integrator2=os.path.join(CELLS, "integrator2.spice")):
    zero = " ".join(["zero"] * UNITS)
    one = " ".join(["one"] * UNITS)
    lines = ["integrating capacitance of both integrators", f".include {header}", f".include {netlist}",
             f".include {integrator2}", ""] + SUPPLIES + [
        "vone   one   0 {vdd}",
        "vzero  zero  0 0",
        f"xint1  vcm vcm vg1p vg1n out1p out1n vcm ib1 {zero} {one} {zero} {one} vbp vbpc vbn vbnc vdd 0 integrator1",
        "xint2  vcm vcm vg2p vg2n out2p out2n vcm ib2 vdd 0 integrator2",
    ]
    for stage in (1, 2):
        lines += [f"vg{stage}p   vg{stage}p  vcm 0",
                  f"vg{stage}n   vg{stage}n  vcm 0",
                  f"vo{stage}p   out{stage}p vcm dc 0 ac 0.5",
                  f"vo{stage}n   out{stage}n vcm dc 0 ac 0.5 180"]
    lines += ["", OPERATING_POINT, "", ".control", "set num_threads=1", "set numdgt=12",
              f"ac lin 1 {CAPACITOR_HZ:g} {CAPACITOR_HZ:g}", "echo step capacitors",
              f"print {' '.join(CAPACITOR_VECTORS)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitor_figures(steps):
    """C1 and C2 from the current into the virtual grounds for one volt of differential output.

    A capacitance from an output to the virtual ground of its own side
    subtracts, so the figure is the differential integrating capacitance.
    """
    step = steps["capacitors"]
    omega = 2 * math.pi * CAPACITOR_HZ
    values = {}
    for stage in (1, 2):
        farad = (step[f"imag(i(vg{stage}n))"] - step[f"imag(i(vg{stage}p))"]) / omega
        if farad <= 0:
            raise BlockError(f"integrator {stage} reads {farad:.4g} F of integrating capacitance")
        values[f"c{stage}_f"] = farad
    return values


# ------------------------------------------------------------------------------
# Amplifier gain, bandwidth and input noise, Rs node and series switch
# ------------------------------------------------------------------------------
# The loop filter as in the modulator: the first integrator drives the
# second, which drives Rs into the real quantizer with seven ELD units on its
# input. The clock is held low, so the comparators rest in precharge as
# between decisions. Each integrator gets a resistor across its capacitor for
# a DC operating point. DAC1 units 0 to 3 are on and 4 to 6 off, and the
# input carries the voltage that balances their net current through Rin, as
# measured in the DAC testbench of the same run. With the nominal +1/7 of full
# scale, one DAC1 unit 5% short (a planted fault) left 170 nA for the 1 MOhm
# and railed the second integrator. Both inputs are driven from VCM, and the AC and noise input is
# the positive one alone, which is the whole differential input. A floating
# input source held by 1 GOhm lost its common mode to junction leakage at
# 125 C. VCM comes from the quantizer's ladder, as in the modulator, and the
# input common mode from its own source, as in the dc testbench.

# One AC sweep of a point a decade gives every frequency read, so the
# operating point of this large circuit is solved three times, not five.
AC_POINTS = {"gain": (0, GAIN_HZ), "slope": (5, SLOPE_HZ), "quantizer": (7, QUANTIZER_HZ)}
AC_SWEEP = f"ac dec 1 {GAIN_HZ:g} {QUANTIZER_HZ:g}"
AC_VECTORS = {
    "gain": ["mag(v(out1p,out1n))", "mag(v(vg1p,vg1n))", "mag(v(out2p,out2n))", "mag(v(vg2p,vg2n))"],
    "slope": ["mag(v(out1p,out1n))", "mag(v(vg1p,vg1n))", "mag(v(out2p,out2n))", "mag(v(vg2p,vg2n))"],
    "quantizer": ["real(v(out2p,out2n))", "imag(v(out2p,out2n))", "real(v(qp,qn))", "imag(v(qp,qn))",
                  "real(v(xq.sip,xq.sin))", "imag(v(xq.sip,xq.sin))"],
}
AMPLIFIER_STEPS = {
    "levels": ["v(out1p)", "v(out1n)", "v(out2p)", "v(out2n)", "v(vcm)"],
    "ac": [f"{vector}[{index}]" for name, (index, _) in AC_POINTS.items() for vector in AC_VECTORS[name]]
          + [f"real(frequency)[{index}]" for index, _ in AC_POINTS.values()],
    "noise": ["inoise_total"],
}


def ac_points(steps):
    """The AC sweep's values at each frequency read, as steps of their own.

    Fails when a point of the sweep is not at the frequency it is read for.
    """
    sweep = steps["ac"]
    points = {}
    for name, (index, hertz) in AC_POINTS.items():
        found = sweep[f"real(frequency)[{index}]"]
        if abs(found - hertz) > 1e-6 * hertz:
            raise BlockError(f"AC point {index} is at {found:g} Hz, not {hertz:g} Hz")
        points[name] = {vector.lower(): sweep[f"{vector}[{index}]".lower()] for vector in AC_VECTORS[name]}
    return {**steps, **points}


def balance_v(dac1_unit_a, rin_ohm):
    """Differential input that carries the net current of DAC1 units 0 to 3 on and 4 to 6 off."""
    units = list(dac1_unit_a)
    if len(units) != UNITS or rin_ohm <= 0:
        raise BlockError("the balance needs seven DAC1 unit currents and Rin")
    return 2 * rin_ohm * (sum(units[:4]) - sum(units[4:]))


def amplifier_circuit(header, netlist, balance):
    lines = head("loop filter gain, bandwidth, input noise and Rs node", header, netlist) + REFERENCES
    on = " ".join(["one"] * 4 + ["zero"] * 3)
    off = " ".join(["zero"] * 4 + ["one"] * 3)
    pins = " ".join(["zero", "zero", "zero", "one"] * trim.COMPARATORS)
    outputs = " ".join(f"cmp{k}" for k in range(trim.COMPARATORS))
    lines += [
        "vone   one   0 {vdd}",
        "vzero  zero  0 0",
        "vclk   clk   0 0",
        "xclock clk clki clkib vdd 0 clock_buffer",
        "vincm  incm  0 {(vrefp + vrefn) / 2}",
        f"vinp   inp   incm dc {balance / 2:.9g} ac 1",
        f"vinn   inn   incm dc {-balance / 2:.9g}",
        f"xint1  inp inn vg1p vg1n out1p out1n vcm ib1 {on} {off} {on} {off} vbp vbpc vbn vbnc vdd 0 integrator1",
        f"rf1p   vg1p  out1n {DC_FEEDBACK_OHM:g}",
        f"rf1n   vg1n  out1p {DC_FEEDBACK_OHM:g}",
        "cwo1p  out1p 0 30f",
        "cwo1n  out1n 0 30f",
        "xint2  out1p out1n vg2p vg2n out2p out2n vcm ib2 vdd 0 integrator2",
        f"rf2p   vg2p  out2n {DC_FEEDBACK2_OHM:g}",
        f"rf2n   vg2n  out2p {DC_FEEDBACK2_OHM:g}",
        "xrsp   out2p qp 0 sky130_fd_pr__res_high_po w=1 l=11.2",
        "xrsn   out2n qn 0 sky130_fd_pr__res_high_po w=1 l=11.2",
        "cwqp   qp    0 20f",
        "cwqn   qn    0 20f",
        f"xq     qp qn vrefp vrefn vcm clki clkib zero zero {pins} ibq {outputs} vdd 0 quantizer",
        "cwvcm  vcm   0 50f",
    ]
    lines += [f"xeld{k} {a} {b} {a} {b} qp qn vbpe vbpce vbne vbnce vdd 0 eld_unit"
              for k, (a, b) in enumerate(zip(on.split(), off.split()))]
    return lines + [""]


def amplifier_deck(circuit, nodesets):
    lines = circuit + [
        f".include {nodesets}",
        "",
        ".control", "set num_threads=1", "set numdgt=12",
        "op", "echo step levels", f"print {' '.join(AMPLIFIER_STEPS['levels'])}",
        AC_SWEEP, "echo step ac", f"print {' '.join(AMPLIFIER_STEPS['ac'])}",
        f"noise v(out1p,out1n) vinp dec 20 {NOISE_LOW_HZ:g} {BAND_HZ:g}",
        "echo step noise", "print inoise_total",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def amplifier_figures(steps):
    def gain(step, out, vg):
        if steps[step][vg] <= 0:
            raise BlockError(f"{step}: no signal at the virtual ground")
        return steps[step][out] / steps[step][vg]

    values = {}
    for index, (out, vg) in enumerate((("mag(v(out1p,out1n))", "mag(v(vg1p,vg1n))"),
                                       ("mag(v(out2p,out2n))", "mag(v(vg2p,vg2n))")), start=1):
        values[f"ota{index}"] = {
            "dc_gain": gain("gain", out, vg),
            "ugbw_hz": gain("slope", out, vg) * SLOPE_HZ,
        }
    values["noise_v_rthz"] = steps["noise"]["inoise_total"] / math.sqrt(BAND_HZ - NOISE_LOW_HZ)
    levels = steps["levels"]
    for name in ("v(out1p)", "v(out1n)", "v(out2p)", "v(out2n)"):
        if abs(levels[name] - levels["v(vcm)"]) > 0.4:
            raise BlockError(f"amplifier deck: {name} rests at {levels[name]:.3f} V, near a rail")
    return values


def quantizer_figures(steps, rs_ohm):
    """Capacitance at the Rs node and the delay through the series switch.

    OTA2 drives Rs, so the node's response is taken against OTA2's output.
    """
    step = steps["quantizer"]
    drive = complex(step["real(v(out2p,out2n))"], step["imag(v(out2p,out2n))"])
    node = complex(step["real(v(qp,qn))"], step["imag(v(qp,qn))"])
    inner = complex(step["real(v(xq.sip,xq.sin))"], step["imag(v(xq.sip,xq.sin))"])
    if abs(drive) == 0 or abs(node) == 0 or abs(inner) == 0:
        raise BlockError("no signal at OTA2's output, the Rs node or behind the switch")
    omega = 2 * math.pi * QUANTIZER_HZ
    capacitance = (drive / node).imag / (omega * rs_ohm)
    delay = -np.angle(inner / node) / omega
    if capacitance <= 0 or delay < 0:
        raise BlockError(f"Rs node reads {capacitance:.3g} F and {delay:.3g} s, not a lag")
    return {"cq_f": capacitance, "input_delay_s": float(delay)}


# ------------------------------------------------------------------------------
# DAC driver delay
# ------------------------------------------------------------------------------
# Each switch line carries 25 fF of wire and, as an estimate, 75 fF of the
# gates of its three units (one each of DAC1, DAC2 and the ELD DAC). Runs of
# the driver with the real units put this load about three times too high. CMP0 rises at 5 ns and 55 ns and falls at 30 ns and
# 80 ns, well before the falling edges that retime it. Two cycles of input
# are needed because the retiming flop may start with its output high, and
# then only the second cycle moves every line both ways. The delay is taken
# from the rising edge of the buffered clock, where the comparators sample, so
# it holds the buffer's duty-cycle error as well as the driver. CLKI carries
# an estimate of the comparators' clock gates and wire, about 22 fF a
# comparator and 25 fF of wire.

CLOCK_LOAD_F = 180e-15


def driver_deck(header, netlist):
    cmp = " ".join(["cmpt"] + ["zero"] * (UNITS - 1))
    lines = head("DAC driver delay from the falling clock edge", header, netlist)
    lines += [
        f".include {os.path.join(CELLS, 'dac_driver.spice')}",
        "vdd    vdd   0 {vdd}",
        "vzero  zero  0 0",
        "vclk   clks  0 pulse(0 {vdd} 2n 0.2n 0.2n 12.3n 25n)",
        "rclk   clks  clk 50",
        "xclock clk clki clkib vdd 0 clock_buffer",
        f"cclki  clki  0 {CLOCK_LOAD_F:g}",
        "vcmp   cmps  0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)",
        "rcmp   cmps  cmpt 1k",
        f"xdrv   {cmp} clki clkib zero",
        "+ " + " ".join(f"d{k}" for k in range(UNITS)),
        "+ " + " ".join(f"db{k}" for k in range(UNITS)),
        "+ " + " ".join(f"dp{k}" for k in range(UNITS)),
        "+ " + " ".join(f"dpb{k}" for k in range(UNITS)) + " vdd 0 dac_driver",
    ]
    for prefix in ("d", "db", "dp", "dpb"):
        lines += [f"c{prefix}{k} {prefix}{k} 0 100f" for k in range(UNITS)]
    lines += ["", OPERATING_POINT, "", ".control", "set num_threads=1",
              "save v(clki) v(d0) v(db0) v(dp0) v(dpb0)",
              "tran 0.05n 110n 0 0.1n", "set wr_singlescale", "set wr_vecnames",
              "wrdata driver.dat v(clki) v(d0) v(db0) v(dp0) v(dpb0)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def driver_delay_s(table, vdd, period_s=PERIOD_S):
    """Worst time from half a period after a rising edge of the buffered clock to a switch line crossing mid-rail.

    The model samples on that rising edge and switches its DACs half a period
    and this delay later.
    """
    time = np.asarray(waveform.column(table, "time"), dtype=float)
    clock = np.asarray(waveform.column(table, "v(clki)"), dtype=float)
    names = ("v(d0)", "v(db0)", "v(dp0)", "v(dpb0)")
    lines = [np.asarray(waveform.column(table, name), dtype=float) for name in names]
    edges = waveform.crossings(time, clock, vdd / 2, +1)
    for name, line in zip(names, lines):
        for direction, sense in ((+1, "rises"), (-1, "falls")):
            moves = waveform.crossings(time, line, vdd / 2, direction)
            if len(edges) == 0 or not np.any(moves > edges[0]):
                raise BlockError(f"{name} never {sense} after a clock edge, so one of its edges is not timed")
    delay = decision_delay_s(time, clock, lines, vdd) - period_s / 2
    if not 0 < delay < period_s / 2:
        raise BlockError(f"the DAC switches {delay * 1e9:.3f} ns after the falling edge, outside the half cycle")
    return delay


# ------------------------------------------------------------------------------
# Comparator offsets after trim, and decision time
# ------------------------------------------------------------------------------

def decision_delay_s(time, clock, outputs, vdd):
    """Worst time from a rising clock edge to an output change after it."""
    time = np.asarray(time, dtype=float)
    edges = waveform.crossings(time, np.asarray(clock, dtype=float), vdd / 2, +1)
    if len(edges) == 0:
        raise BlockError("the clock never rises")
    worst = None
    for output in outputs:
        for change in waveform.crossings(time, np.asarray(output, dtype=float), vdd / 2, 0):
            before = edges[edges < change]
            if len(before) == 0:
                continue
            delay = change - before[-1]
            worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise BlockError("no comparator output changed after a clock edge")
    return float(worst)


def trimmed_offsets(folder, header, netlist, vdd, temp):
    """Codes found as the controller finds them, then offsets at the run's supply and temperature."""
    path = os.path.join(folder, "trim.cir")
    with open(path, "w") as handle:
        handle.write(trim.deck(header, netlist, extra_saves=("v(clki)",)))
    here = os.getcwd()
    os.chdir(folder)
    try:
        spice = trim.Ngspice(os.path.join(folder, "trim.log"))
        spice.command(f"source {path}")
        found, codes, points = trim.trimmed_points(trim.Bench(spice), vdd, temp, OFFSET_RESOLUTION_V)
        outputs = [spice.vector(f"v(cmp{k})") for k in range(trim.COMPARATORS)]
        delay = decision_delay_s(spice.vector("time"), spice.vector("v(clki)"), outputs, vdd)
    finally:
        os.chdir(here)
    return {
        "offset_v": [float(value) for value in points - trim.thresholds()],
        "trim_codes": [int(code) for code in codes],
        "flagged": [int(flag) for flag in trim.flagged(found)],
        "decision_delay_s": delay,
    }


# ------------------------------------------------------------------------------
# Parameters of one run
# ------------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"missing {', '.join(missing)}")
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read().lower()
    for cell in LEAF_CELLS:
        if f".subckt {cell} " not in netlist:
            raise BlockError(f"netlist has no subcircuit {cell}")
    try:
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            references = waveform.read_params(handle.read())
    except (OSError, waveform.BenchError) as error:
        raise BlockError(f"cannot read the header's parameters: {error}")
    if "vrefp" not in references or "vrefn" not in references:
        raise BlockError("the header sets no vrefp or vrefn, so no full scale")
    return {
        "full_scale_v": references["vrefp"] - references["vrefn"],
        "folder": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "seed": int(os.environ.get("SIGNOFF_SEED") or 0),
    }


def parameters(run, with_trim=True):
    """The model's parameters from this run's block simulations."""
    folder, header, netlist = run["folder"], run["header"], run["netlist"]
    circuit = dac_circuit(header, netlist)
    base, stepped = solve_points(folder, "dacs_op", circuit, DAC_START_POINTS)
    run_ngspice(folder, "dacs", dac_deck(circuit, base, "dacs.dat", DAC_STEPS))
    run_ngspice(folder, "dacs_stepped", dac_deck(circuit, stepped, "dacs_stepped.dat", DAC_PATH_STEPS))
    try:
        dacs = dac_figures(dac_steps(read_dac_table(folder, "dacs.dat")))
        second = unit_currents(dac_steps(read_dac_table(folder, "dacs_stepped.dat"), DAC_PATH_STEPS))
    except waveform.BenchError as error:
        raise BlockError(f"dacs: {error}")
    path_difference = check_paths(dacs, second)
    print(f"DAC unit currents of the two solution paths within {100 * path_difference:.5f}%", file=sys.stderr)
    passives = passive_figures(printed_steps(run_ngspice(folder, "passives", passives_deck(header)),
                                             {"resistors": ["i(vr2)", "i(vrs)"]}))
    capacitors = capacitor_figures(printed_steps(run_ngspice(folder, "capacitors", capacitors_deck(header, netlist)),
                                                 {"capacitors": CAPACITOR_VECTORS}))
    balance = balance_v(dacs["dac1_unit_a"], dacs["rin_ohm"])
    amplifier = amplifier_circuit(header, netlist, balance)
    rest, = solve_points(folder, "amplifiers_op", amplifier, {"rest": []})
    steps = ac_points(printed_steps(run_ngspice(folder, "amplifiers", amplifier_deck(amplifier, rest)),
                                    AMPLIFIER_STEPS))
    amplifiers = amplifier_figures(steps)
    node = quantizer_figures(steps, passives["rs_ohm"])
    run_ngspice(folder, "driver", driver_deck(header, netlist))
    try:
        driver = driver_delay_s(waveform.load(folder, "driver.dat"), run["vdd"])
    except waveform.BenchError as error:
        raise BlockError(f"driver: {error}")
    params = {
        "corner": run["corner"],
        "seed": run["seed"],
        "period_s": PERIOD_S,
        "full_scale_v": run["full_scale_v"],
        "rin_ohm": dacs["rin_ohm"],
        "c1_f": capacitors["c1_f"],
        "r2_ohm": passives["r2_ohm"],
        "c2_f": capacitors["c2_f"],
        "rs_ohm": passives["rs_ohm"],
        "cq_f": node["cq_f"],
        "dac1_unit_a": dacs["dac1_unit_a"],
        "dac2_unit_a": dacs["dac2_unit_a"],
        "eld_unit_a": dacs["eld_unit_a"],
        "ota1": dict(amplifiers["ota1"], swing_v=dacs["swing1_v"]),
        "ota2": dict(amplifiers["ota2"], swing_v=dacs["swing2_v"]),
        "input_delay_s": node["input_delay_s"],
        "dac_delay_s": driver,
        "noise_v_rthz": amplifiers["noise_v_rthz"],
    }
    if with_trim:
        trimmed = trimmed_offsets(folder, header, netlist, run["vdd"], run["temp"])
        flagged = trimmed.pop("flagged")
        if any(flagged):
            print(f"comparators flagged by the code search: {flagged}", file=sys.stderr)
        params.update(trimmed)
    return params


def write_parameters(params, path):
    with open(path, "w") as handle:
        json.dump(params, handle, indent=2)
        handle.write("\n")
