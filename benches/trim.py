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
WINDOW_V = LSB_V / 2           # switching point search, either side of the threshold
TRIMMED_RESOLUTION_V = 0.001
TRIMMED_SPAN_V = 0.008         # first search around the threshold, four decisions
UNTRIMMED_RESOLUTION_V = 0.001
UNTRIMMED_SPAN_V = 0.012       # first search around the offset that the code implies
UNTRIMMED_FLAG = "--untrimmed"  # also measure the untrimmed switching points
TRIM_STEP_V = 0.0053           # input-referred step of the first guess only; the real step moves with process
FAILED_MV = 1000.0             # offset of a comparator that never flips in its window
REPORT_ROWS = ("codes found", "flagged", "trimmed mV", "untrimmed mV")
SEARCH_VDD = 1.8
SEARCH_TEMP = 27
ZERO_TRIM_CODE = 7             # with HALF high, the trim is exactly zero here
PERIOD_NS = 25.0
SAMPLE_NS = 12.0               # after the rising edge at 2 ns, before the falling one
STEP_NS = 0.5
MAX_STEP_NS = 2.5
MAX_CYCLES = 220               # every search of a dead quantizer, 210
PIN_OHM = 1000.0
PIN_FARAD = 50e-15
QUANTIZER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "quantizer.spice")
LEAF_CELLS = ("comparator", "trim_dac", "quantizer_ladder", "quantizer_bias", "bias", "clock_buffer")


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


def switching_point(decide, centre, window=WINDOW_V, resolution=TRIMMED_RESOLUTION_V,
                    guess=None, span=None):
    """Bisection on the differential input of one comparator.

    decide(volts) returns 1 when the comparator sees its input above its
    switching point. The search starts within span of the guess, if one is
    given, and moves to the rest of the window when every decision agreed and
    the end of that part gives the same decision too. The result is NaN when
    the comparator never flips inside the window.
    """
    lower = centre - window
    upper = centre + window
    low, high = lower, upper
    if guess is not None:
        low, high = max(guess - span, lower), min(guess + span, upper)
    while True:
        seen = set()
        while not seen or high - low > resolution * (1 + 1e-9):
            middle = (low + high) / 2
            output = _decision(decide(middle))
            seen.add(output)
            if output:
                high = middle
            else:
                low = middle
        if len(seen) == 2:
            return (low + high) / 2
        if 1 in seen:
            if _decision(decide(low)) == 0:
                return (low + high) / 2
            if low <= lower:
                return math.nan
            low, high = lower, low
        else:
            if _decision(decide(high)) == 1:
                return (low + high) / 2
            if high >= upper:
                return math.nan
            low, high = high, upper


def offsets_mv(points, centres):
    """|switching point - threshold| of each comparator, FAILED_MV where none."""
    points = np.asarray(points, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if points.shape != centres.shape or points.ndim != 1 or points.size == 0:
        raise ValueError("switching points and thresholds differ in shape")
    if np.any(np.isinf(points)) or not np.all(np.isfinite(centres)):
        raise ValueError("switching point or threshold is not a number")
    errors = np.abs(points - centres) * 1e3
    return np.where(np.isnan(points), FAILED_MV, errors)


def worst_error_mv(points, centres):
    return float(np.max(offsets_mv(points, centres)))


def _decision(output):
    if isinstance(output, (bool, np.bool_)):
        return int(output)
    if isinstance(output, (int, np.integer)) and output in (0, 1):
        return int(output)
    raise ValueError(f"decision must be 0 or 1, got {output!r}")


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

def trim_pin(comparator, bit):
    """Quantizer pin that carries bit 'bit' of a comparator's code."""
    return CODE_BITS * comparator + bit


def deck(header, netlist, quantizer=QUANTIZER, extra_saves=()):
    pins = " ".join(f"trim{n}" for n in range(CODE_BITS * COMPARATORS))
    outputs = " ".join(f"cmp{k}" for k in range(COMPARATORS))
    lines = [
        "trim search and offset of the quantizer comparators",
        f".include {header}",
        "",
        "* The codes are searched here, then the run moves to its own supply and",
        "* temperature. At the default reltol one switching point moved by 3.5 mV",
        "* (tt, 1.62 V, 125 C), so the tighter reltol stays. Spice3 gmin stepping",
        "* finds the operating point in about 200 iterations where the default",
        "* took 2000. The search in TEST runs on the sparse solver, because KLU",
        "* failed to converge at every step longer than about 100 ps with the",
        "* TEST ties closed. The run switches to KLU when it moves.",
        f".param vdd={SEARCH_VDD}",
        f".temp {SEARCH_TEMP}",
        ".option noinit reltol=3e-4 gminsteps=5",
        f".include {netlist}",
        f".include {quantizer}",
        f".save {' '.join([*extra_saves, *(f'v({name})' for name in outputs.split())])}",
        "",
        "* supplies and reference, 1 Ohm of wiring each",
        "vdd    vdd_s   0 {vdd}",
        "rvdd   vdd_s   vdd 1",
        "vrefp  vrefp_s 0 {vrefp}",
        "rrefp  vrefp_s vrefp 1",
        "vrefn  vrefn_s 0 {vrefn}",
        "rrefn  vrefn_s vrefn 1",
        "",
        "* bias block, IB_QUANT into the quantizer",
        "xbiasblock vrefp vrefn ib1 ib2 ibias vbp vbpc vbn vbnc vbpe vbpce vbne vbnce vdd 0 bias",
        "",
        "* clock, 40 MHz through the clock buffer",
        "vclk   clk_s   0 pulse(0 {vdd} 2n 0.1n 0.1n 12.4n 25n)",
        "rclk   clk_s   clk 100",
        "xclock clk clki clkib vdd 0 clock_buffer",
        "cclki  clki    0 50f",
        "cclkib clkib   0 50f",
        "",
        "* OTA2 output and Rs",
        "* The ELD units are left out, since their current only shifts the Rs",
        "* nodes. Their drain capacitance and the wire load those nodes.",
        "vincm  incm    0 {(vrefp + vrefn) / 2}",
        "vinp   sp      incm 0",
        "vinn   incm    sn 0",
        "xrsp   sp      inp 0 sky130_fd_pr__res_high_po w=1 l=11.2",
        "xrsn   sn      inn 0 sky130_fd_pr__res_high_po w=1 l=11.2",
        "cinp   inp     0 40f",
        "cinn   inn     0 40f",
        "",
        f"* TEST, HALF and trim pins, {PIN_OHM:g} Ohm and {PIN_FARAD * 1e15:g} fF of wire each",
    ]
    for name in ["test", "half"] + pins.split():
        lines += [
            f"v{name} {name}_s 0 0",
            f"r{name} {name}_s {name} {PIN_OHM:g}",
            f"c{name} {name} 0 {PIN_FARAD:g}",
        ]
    lines += [
        "",
        "* quantizer, loaded by the retiming flip-flops",
        f"xq inp inn vrefp vrefn vcm clki clkib test half {pins}",
        f"+ ibias {outputs} vdd 0 quantizer",
    ]
    lines += [f"cl{k} cmp{k} 0 5f" for k in range(COMPARATORS)]
    lines += [
        "",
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

# A shared-library session reads no .spiceinit, so it gets signoff's settings
# here. Without HSPICE compatibility the kit's mismatch draws differ from a
# plain deck's for the same seed.
SESSION_SETTINGS = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")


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
        for setting in SESSION_SETTINGS:
            self.command(setting)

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

    def vector(self, name):
        """The whole of a vector of the current plot."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 2 or not info.contents.real:
            raise RuntimeError(f"ngspice: no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def last_values(self, names):
        values = []
        for name in names:
            info = self.library.ngGet_Vec_Info(name.encode())
            if not info or info.contents.length < 1 or not info.contents.real:
                raise RuntimeError(f"ngspice: no vector {name}")
            values.append(info.contents.real[info.contents.length - 1])
        return np.array(values)


class Bench:
    """The quantizer of the deck, one decision of every comparator a clock cycle.

    The transient pauses after each decision while the pin sources for the
    next cycle are altered, so the operating point is solved once per supply
    and temperature and every decision follows real previous cycles.
    """

    def __init__(self, spice):
        self.spice = spice
        self.vdd = SEARCH_VDD
        self.cycle = None
        self.levels = {}

    def move(self, vdd, temp):
        self.spice.command(f"alterparam vdd={vdd}")
        self.spice.command("reset")
        self.spice.command(f"option temp={temp}")
        self.spice.command("option klu")
        self.vdd = vdd
        self.cycle = None
        self.levels = {}

    def _drive(self, source, volts):
        if self.levels.get(source) != volts:
            self.spice.command(f"alter {source} dc = {volts:.7g}")
            self.levels[source] = volts

    def test(self, high):
        self._drive("vtest", self.vdd if high else 0.0)

    def half(self, high):
        self._drive("vhalf", self.vdd if high else 0.0)

    def codes(self, codes):
        for k, code in enumerate(codes):
            for bit in range(CODE_BITS):
                high = (int(code) >> bit) & 1
                self._drive(f"vtrim{trim_pin(k, bit)}", self.vdd if high else 0.0)

    def input(self, differential):
        self._drive("vinp", differential / 2)
        self._drive("vinn", differential / 2)

    def decide(self):
        """Runs to the sample point of the next cycle and reads the outputs."""
        self.cycle = 0 if self.cycle is None else self.cycle + 1
        if self.cycle >= MAX_CYCLES:
            raise RuntimeError("more decisions than the transient holds")
        sample = self.cycle * PERIOD_NS + SAMPLE_NS
        self.spice.command("delete all")
        self.spice.command(f"stop when time > {sample:g}n")
        if self.cycle == 0:
            self.spice.command(f"tran {STEP_NS:g}n {MAX_CYCLES * PERIOD_NS:g}n 0 {MAX_STEP_NS:g}n")
        else:
            self.spice.command("resume")
        now = self.spice.last_values(["time"])[0] * 1e9
        if not sample <= now < sample + PERIOD_NS / 4:
            raise RuntimeError(f"transient paused at {now:.3f} ns, not after {sample:.3f} ns")
        final = self.spice.last_values([f"v(cmp{k})" for k in range(COMPARATORS)])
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
    for cell in LEAF_CELLS:
        if f".subckt {cell} " not in netlist:
            raise RuntimeError(f"netlist has no subcircuit {cell}")
    if ".subckt quantizer " not in open(QUANTIZER).read().lower():
        raise RuntimeError(f"{QUANTIZER} has no subcircuit quantizer")
    return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))


def measure(bench, centres, resolution, guesses=None, span=None, order=None):
    """Switching point of each comparator in turn, on the shared input.

    Each search starts with one cycle at its first input, whose decision is
    not used, because the first decision after a step of 125 mV can be off by
    about 3 mV.
    """
    points = np.full(len(centres), np.nan)
    for k in range(len(centres)) if order is None else order:
        def decide(volts, k=k):
            bench.input(volts)
            return int(bench.decide()[k])
        guess = None if guesses is None or np.isnan(guesses[k]) else guesses[k]
        bench.input(centres[k] if guess is None else guess)
        bench.decide()
        points[k] = switching_point(decide, centres[k], WINDOW_V, resolution, guess, span)
    return points


def trimmed_points(bench, vdd, temp, resolution=TRIMMED_RESOLUTION_V):
    """Codes found as the controller finds them, in TEST at 27 C and 1.8 V,
    then each switching point with those codes held at vdd and temp.

    Returns the codes found, the codes held and the switching points.
    """
    bench.test(True)
    bench.half(True)
    bench.input(0.0)

    def decide_code(codes):
        bench.codes(codes)
        return bench.decide()

    found = code_search(decide_code)
    codes = held_codes(found)

    bench.move(vdd, temp)
    bench.test(False)
    bench.half(False)
    bench.codes(codes)
    centres = thresholds()
    return found, codes, measure(bench, centres, resolution, centres, TRIMMED_SPAN_V)


def untrimmed_guesses(found, centres, bits=CODE_BITS):
    """Untrimmed switching points that the codes found at 27 C imply."""
    found = np.asarray(found)
    offsets = (found - ZERO_TRIM_CODE - 0.5) * TRIM_STEP_V
    return np.where(flagged(found, bits), np.nan, centres + offsets)


def untrimmed_wanted(arguments):
    """True when the run also measures the untrimmed switching points."""
    if not arguments:
        return False
    if list(arguments) == [UNTRIMMED_FLAG]:
        return True
    raise ValueError(f"unknown arguments {' '.join(arguments)}; the only one is {UNTRIMMED_FLAG}")


def report(found, trimmed, untrimmed, centres, seconds):
    def row(values, form):
        return " ".join(form.format(value) for value in values)

    signed = lambda points: np.where(np.isnan(points), np.nan, (points - centres) * 1e3)
    codes, flags, after, before = REPORT_ROWS
    return "\n".join([
        f"{codes:16s}{row(found, '{:7d}')}",
        f"{flags:16s}{row(flagged(found).astype(int), '{:7d}')}",
        f"{after:16s}{row(signed(trimmed), '{:7.2f}')}",
        f"{before:16s}{row(signed(untrimmed), '{:7.2f}')}",
        f"offset_mv       {worst_error_mv(trimmed, centres):.2f}",
        f"cpu s           {seconds:.1f}",
    ]) + "\n"


def main(arguments):
    start = time.process_time()
    untrimmed_run = untrimmed_wanted(arguments)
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

    # code search at 27 C and 1.8 V, switching points at the run's own supply and temperature
    found, _, trimmed = trimmed_points(bench, vdd, temp)

    # untrimmed switching points, from the last threshold down
    # They cost as much as the trimmed ones and no row judges them, so only the
    # recorded offsets run (make offsets) measures them.
    untrimmed = np.full(COMPARATORS, np.nan)
    if untrimmed_run:
        bench.half(True)
        bench.codes(np.full(COMPARATORS, ZERO_TRIM_CODE))
        untrimmed = measure(bench, centres, UNTRIMMED_RESOLUTION_V, untrimmed_guesses(found, centres),
                            UNTRIMMED_SPAN_V, order=range(COMPARATORS - 1, -1, -1))

    text = report(found, trimmed, untrimmed, centres, time.process_time() - start)
    with open(os.path.join(folder, "trim.txt"), "w") as handle:
        handle.write(text)
    print(text, file=sys.stderr, end="")

    print(f"offset_mv = {worst_error_mv(trimmed, centres):.3f}")
    if untrimmed_run:
        print(f"offset_untrimmed_mv = {worst_error_mv(untrimmed, centres):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RuntimeError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
