#!/usr/bin/env python3
# ==============================================================================
# trim.py  comparator trim search and offset after trim
# ==============================================================================

import ctypes
import math
import os
import sys
import time

import numpy as np

COMPARATORS = 7
CODE_BITS = 4
LSB_V = 0.125                  # ladder step between neighbouring thresholds
TRIMMED_WINDOW_V = 0.0128      # switching point search, either side of the threshold
UNTRIMMED_WINDOW_V = 0.0512
RESOLUTION_V = 0.0002
SEARCH_VDD = 1.8
SEARCH_TEMP = 27
ZERO_TRIM_CODE = 7             # with HALF high, the trim is exactly zero here
PERIOD_NS = 25.0
SAMPLE_NS = 12.0               # after the rising edge at 2 ns, before the falling one
STEP_NS = 0.5
MAX_CYCLES = 40
TIE_OHM = 1000.0               # tie and series switches of the quantizer
OPEN_OHM = 1e12
SOURCE_OHM = 4000.0            # Rs


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

def thresholds(count=COMPARATORS):
    """Ideal differential thresholds of the comparators, in volts."""
    return (np.arange(count) - (count - 1) / 2.0) * LSB_V


def code_search(decide, count=COMPARATORS, bits=CODE_BITS):
    """Smallest code whose decision is 1, for every comparator at once.

    decide(codes) returns the decisions (0 or 1) for an integer array of codes.
    The result is 2**bits where no code gives 1, and 0 where code 0 already
    does; the controller flags both, since it sees no change of output.
    """
    low = np.zeros(count, dtype=int)
    high = np.full(count, 2 ** bits, dtype=int)
    while np.any(low < high):
        middle = (low + high) // 2
        trial = np.minimum(middle, 2 ** bits - 1)
        outputs = _checked(decide(trial), count)
        active = low < high
        ones = active & (outputs == 1)
        zeros = active & (outputs == 0)
        high = np.where(ones, middle, high)
        low = np.where(zeros, middle + 1, low)
    return low


def flagged(codes, bits=CODE_BITS):
    codes = np.asarray(codes)
    return (codes <= 0) | (codes >= 2 ** bits)


def held_codes(found, bits=CODE_BITS):
    """Codes applied after the search; flagged comparators keep an end code."""
    return np.clip(np.asarray(found), 0, 2 ** bits - 1)


def switching_points(decide, centres, window, resolution=RESOLUTION_V):
    """Bisection on the differential input of every comparator at once.

    decide(inputs) returns 1 where the comparator sees its input above its
    switching point. A comparator that never flips ends at an edge of the
    window, so its error is about the window and fails any sensible limit.
    """
    centres = np.asarray(centres, dtype=float)
    low = centres - window
    high = centres + window
    steps = int(math.ceil(math.log2(2 * window / resolution)))
    for _ in range(steps):
        middle = (low + high) / 2
        outputs = _checked(decide(middle), len(centres))
        high = np.where(outputs == 1, middle, high)
        low = np.where(outputs == 0, middle, low)
    return (low + high) / 2


def worst_error_mv(points, centres):
    points = np.asarray(points, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if points.shape != centres.shape or points.size == 0:
        raise ValueError("switching points and thresholds differ in shape")
    if not np.all(np.isfinite(points)):
        raise ValueError("switching point is not a number")
    return float(np.max(np.abs(points - centres)) * 1e3)


def _checked(outputs, count):
    outputs = np.asarray(outputs)
    if outputs.shape != (count,) or not np.all((outputs == 0) | (outputs == 1)):
        raise ValueError(f"decisions must be {count} values of 0 or 1, got {outputs!r}")
    return outputs.astype(int)


def decisions(final_volts, vdd):
    """Logic levels of the held outputs; a level near mid-rail is an error."""
    final_volts = np.asarray(final_volts, dtype=float)
    if not np.all(np.isfinite(final_volts)):
        raise ValueError("output level is not a number")
    if np.any(np.abs(final_volts - vdd / 2) < 0.2 * vdd):
        raise ValueError(f"output not at a logic level: {final_volts}")
    return (final_volts > vdd / 2).astype(int)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, netlist):
    refp_taps = ["t5", "t6", "t7", "vcm", "t9", "t10", "t11"]
    lines = [
        "trim search and offset of the seven comparators",
        f".include {header}",
        "",
        "* The codes are searched here, then the run moves to its own supply and",
        "* temperature. The tighter reltol keeps numerical noise in the latch",
        "* decision well below the 0.2 mV resolution.",
        f".param vdd={SEARCH_VDD}",
        f".temp {SEARCH_TEMP}",
        ".option noinit klu reltol=1e-4",
        f".include {netlist}",
        "",
        "* supplies and reference, 1 Ohm of wiring each",
        "vdd    vdd_s  0 {vdd}",
        "rvdd   vdd_s  vdd 1",
        "vrefp  vrefp_s 0 {vrefp}",
        "rrefp  vrefp_s vrefp 1",
        "vrefn  vrefn_s 0 {vrefn}",
        "rrefn  vrefn_s vrefn 1",
        "",
        "* bias block, IB_QUANT into the quantizer's diode",
        "xbiasblock vrefp vrefn ib1 ib2 ibias vbpd vbpcd vbnd vbncd vbpe vbpce vbne vbnce vdd 0 bias",
        "",
        "* clock, 40 MHz through the clock buffer's output resistance",
        "vclk   clk_s 0 pulse(0 {vdd} 2n 0.1n 0.1n 12.4n 25n)",
        "rclk   clk_s clk 100",
        "vhalf  half 0 0",
        "",
        "xbias  ibias vbp vbpc vcm vdd 0 quantizer_bias",
        "xlad   vrefp vrefn t5 t6 t7 vcm t9 t10 t11 0 quantizer_ladder",
        "",
    ]
    for k in range(COMPARATORS):
        refp = refp_taps[k]
        refn = refp_taps[COMPARATORS - 1 - k]
        lines += [
            f"* comparator {k}",
            f"vinp{k} sp{k} vcm 0",
            f"vinn{k} vcm sn{k} 0",
            f"rinp{k} sp{k} inp{k} {SOURCE_OHM:g}",
            f"rinn{k} sn{k} inn{k} {SOURCE_OHM:g}",
            f"rsrp{k} {refp} refp{k} {TIE_OHM:g}",
            f"rsrn{k} {refn} refn{k} {TIE_OHM:g}",
            f"rtrp{k} refp{k} vcm {OPEN_OHM:g}",
            f"rtrn{k} refn{k} vcm {OPEN_OHM:g}",
        ]
        for bit in range(CODE_BITS):
            lines.append(f"vb{bit}c{k} b{bit}c{k} 0 0")
        lines += [
            f"xtrim{k} b3c{k} b2c{k} b1c{k} b0c{k} half vtp{k} vtn{k} vrefp vrefn vdd 0 trim_dac",
            f"xcmp{k} inp{k} inn{k} refp{k} refn{k} clk vtp{k} vtn{k} ibias vbp vbpc out{k} outb{k} vdd 0 comparator",
            f"cout{k} out{k} 0 5f",
            "",
        ]
    lines += [
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                        ctypes.c_int, ctypes.c_void_p)

FATAL_TEXT = ("timestep too small", "error", "singular matrix", "no convergence")


class Ngspice:
    """One ngspice session in this process, so models load only once."""

    def __init__(self, log_path):
        self.log = open(log_path, "w")
        self.faults = []
        self.library = ctypes.CDLL("libngspice.so")
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._callbacks = (SEND_CHAR(self._text), SEND_STAT(self._status), EXIT(self._exit))
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                                  None, None, None, None)

    def _text(self, text, _id, _user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        lowered = line.lower()
        if any(word in lowered for word in FATAL_TEXT) and "warning" not in lowered:
            self.faults.append(line)
        return 0

    def _status(self, _text, _id, _user):
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self.faults.append(f"ngspice exited with status {status}")
        return status

    def command(self, text):
        self.log.write(f"> {text}\n")
        failed = self.library.ngSpice_Command(text.encode())
        if failed or self.faults:
            raise RuntimeError(f"ngspice: {text}: {'; '.join(self.faults) or 'command failed'}")

    def last_values(self, names):
        values = []
        for name in names:
            info = self.library.ngGet_Vec_Info(name.encode())
            if not info or info.contents.length < 1 or not info.contents.real:
                raise RuntimeError(f"ngspice: no vector {name}")
            values.append(info.contents.real[info.contents.length - 1])
        return np.array(values)


class Bench:
    """The seven comparators of the deck, one decision a clock cycle.

    The transient pauses after each decision while the sources for the next
    cycle are altered, so the operating point is solved once per supply and
    temperature and every decision follows real previous cycles.
    """

    def __init__(self, spice):
        self.spice = spice
        self.vdd = SEARCH_VDD
        self.cycle = None

    def move(self, vdd, temp):
        self.spice.command(f"alterparam vdd={vdd}")
        self.spice.command("reset")
        self.spice.command(f"option temp={temp}")
        self.vdd = vdd
        self.cycle = None

    def tie(self, tied):
        series, tie = (OPEN_OHM, TIE_OHM) if tied else (TIE_OHM, OPEN_OHM)
        for k in range(COMPARATORS):
            for side in ("p", "n"):
                self.spice.command(f"alter rsr{side}{k} = {series:g}")
                self.spice.command(f"alter rtr{side}{k} = {tie:g}")

    def half(self, high):
        self.spice.command(f"alter vhalf dc = {self.vdd if high else 0:g}")

    def codes(self, codes):
        for k, code in enumerate(codes):
            for bit in range(CODE_BITS):
                level = self.vdd if (int(code) >> bit) & 1 else 0
                self.spice.command(f"alter vb{bit}c{k} dc = {level:g}")

    def inputs(self, differential):
        for k, volts in enumerate(differential):
            self.spice.command(f"alter vinp{k} dc = {volts / 2:.7g}")
            self.spice.command(f"alter vinn{k} dc = {volts / 2:.7g}")

    def decide(self):
        """Runs to the sample point of the next cycle and reads the outputs."""
        self.cycle = 0 if self.cycle is None else self.cycle + 1
        if self.cycle >= MAX_CYCLES:
            raise RuntimeError("more decisions than the transient holds")
        sample = self.cycle * PERIOD_NS + SAMPLE_NS
        self.spice.command("delete all")
        self.spice.command(f"stop when time > {sample:g}n")
        if self.cycle == 0:
            self.spice.command(f"tran {STEP_NS:g}n {MAX_CYCLES * PERIOD_NS:g}n 0 {STEP_NS:g}n")
        else:
            self.spice.command("resume")
        now = self.spice.last_values(["time"])[0] * 1e9
        if not sample <= now < sample + PERIOD_NS / 4:
            raise RuntimeError(f"transient paused at {now:.3f} ns, not after {sample:.3f} ns")
        final = self.spice.last_values([f"v(out{k})" for k in range(COMPARATORS)])
        return decisions(final, self.vdd)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"missing {', '.join(missing)}")
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read().lower()
    for cell in ("comparator", "trim_dac", "quantizer_ladder", "quantizer_bias", "bias"):
        if f".subckt {cell} " not in netlist:
            raise RuntimeError(f"netlist has no subcircuit {cell}")
    return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))


def main():
    start = time.process_time()
    folder, header, netlist, vdd, temp = environment()
    path = os.path.join(folder, "trim.cir")
    with open(path, "w") as handle:
        handle.write(deck(header, netlist))

    # ngspice leaves model check reports in its working folder
    os.chdir(folder)
    spice = Ngspice(os.path.join(folder, "trim.log"))
    spice.command(f"source {path}")
    bench = Bench(spice)
    centres = thresholds()

    # code search at 27 C and 1.8 V
    bench.tie(True)
    bench.half(True)
    bench.inputs(np.zeros(COMPARATORS))

    def decide_code(codes):
        bench.codes(codes)
        return bench.decide()

    found = code_search(decide_code)
    codes = held_codes(found)

    # trimmed switching points at the run's supply and temperature
    bench.move(vdd, temp)
    bench.tie(False)
    bench.half(False)
    bench.codes(codes)

    def decide_input(differential):
        bench.inputs(differential)
        return bench.decide()

    trimmed = switching_points(decide_input, centres, TRIMMED_WINDOW_V)

    # untrimmed switching points
    bench.half(True)
    bench.codes(np.full(COMPARATORS, ZERO_TRIM_CODE))
    untrimmed = switching_points(decide_input, centres, UNTRIMMED_WINDOW_V)

    report = [
        f"codes found     {' '.join(f'{c:3d}' for c in found)}",
        f"flagged         {' '.join(f'{int(f):3d}' for f in flagged(found))}",
        f"trimmed mV      {' '.join(f'{(p - c) * 1e3:6.2f}' for p, c in zip(trimmed, centres))}",
        f"untrimmed mV    {' '.join(f'{(p - c) * 1e3:6.2f}' for p, c in zip(untrimmed, centres))}",
        f"cpu s           {time.process_time() - start:.1f}",
    ]
    with open(os.path.join(folder, "trim.txt"), "w") as handle:
        handle.write("\n".join(report) + "\n")
    print("\n".join(report), file=sys.stderr)

    print(f"offset_mv = {worst_error_mv(trimmed, centres):.3f}")
    print(f"offset_untrimmed_mv = {worst_error_mv(untrimmed, centres):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
