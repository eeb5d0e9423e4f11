# ==============================================================================
# test_blocks.py  model parameters from block simulations
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import blocks  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

def test_printed_steps_reads_values_in_order():
    text = "junk\nstep base\ni(vg1p) = -2.5e-05\ni(vg1n) = 1.0e-05\nstep unit0\ni(vg1p) = 3e-6\n"
    steps = blocks.printed_steps(text, {"base": ["i(vg1p)", "i(vg1n)"], "unit0": ["i(vg1p)"]})
    assert steps["base"]["i(vg1p)"] == -2.5e-05
    assert steps["base"]["i(vg1n)"] == 1.0e-05
    assert steps["unit0"]["i(vg1p)"] == 3e-6


def test_printed_steps_fails_on_a_missing_step_or_vector():
    text = "step base\ni(vg1p) = 1\n"
    with pytest.raises(blocks.BlockError):
        blocks.printed_steps(text, {"unit0": []})
    with pytest.raises(blocks.BlockError):
        blocks.printed_steps(text, {"base": ["i(vg1n)"]})


def test_printed_steps_fails_on_a_garbled_or_repeated_step():
    with pytest.raises(blocks.BlockError):
        blocks.printed_steps("step base\ni(vg1p) = nan\n", {"base": ["i(vg1p)"]})
    with pytest.raises(blocks.BlockError):
        blocks.printed_steps("step base\ni(vg1p) = 1x\n", {"base": ["i(vg1p)"]})
    with pytest.raises(blocks.BlockError):
        blocks.printed_steps("step base\nstep base\n", {"base": []})


# ------------------------------------------------------------------------------
# DAC currents
# ------------------------------------------------------------------------------

def dac_steps(sources, sinks, rin=20e3, swing=(0.8, 0.7, 0.75, 0.85)):
    """Source currents as the held virtual grounds carry them, for units turning on one by one."""
    def sides(codes):
        positive = sum(-sink if d else source for d, source, sink in zip(codes, sources, sinks))
        negative = sum(source if d else -sink for d, source, sink in zip(codes, sources, sinks))
        return positive, negative

    steps = {}

    def record(name, codes, extra=0.0):
        positive, negative = sides(codes)
        # a source delivering current into a node reads negative in ngspice
        values = {}
        for pair in (("i(vg1p)", "i(vg1n)"), ("i(vg2p)", "i(vg2n)"), ("i(vep)", "i(ven)")):
            values[pair[0]] = -positive + extra
            values[pair[1]] = -negative - extra
        steps[name] = values

    record("base", [0] * 7)
    for k in range(7):
        record(f"unit{k}", [1 if j == k else 0 for j in range(7)])
    record("input", [0] * 7, extra=blocks.INPUT_STEP_V / rin)
    up, down = swing[:2], swing[2:]
    steps["swing_up"] = {"v(vcm)": 0.9, "v(out1p)": 0.9 + up[0], "v(out1n)": 0.9 - up[1],
                         "v(out2p)": 0.9 + up[0], "v(out2n)": 0.9 - up[1]}
    steps["swing_down"] = {"v(vcm)": 0.9, "v(out1p)": 0.9 - down[0], "v(out1n)": 0.9 + down[1],
                           "v(out2p)": 0.9 - down[0], "v(out2n)": 0.9 + down[1]}
    return steps


def test_dac_units_are_the_mean_of_source_and_sink():
    sources = [3.50e-6, 3.52e-6, 3.40e-6, 3.60e-6, 3.51e-6, 3.49e-6, 3.55e-6]
    sinks = [3.54e-6, 3.48e-6, 3.50e-6, 3.56e-6, 3.51e-6, 3.53e-6, 3.47e-6]
    figures = blocks.dac_figures(dac_steps(sources, sinks))
    expected = [(a + b) / 2 for a, b in zip(sources, sinks)]
    assert np.allclose(figures["dac1_unit_a"], expected, rtol=1e-9, atol=0)
    assert np.allclose(figures["eld_unit_a"], expected, rtol=1e-9, atol=0)


def test_rin_from_the_input_step():
    figures = blocks.dac_figures(dac_steps([3.5e-6] * 7, [3.5e-6] * 7, rin=21e3))
    assert figures["rin_ohm"] == pytest.approx(21e3, rel=1e-9, abs=0)


def test_swing_is_the_smallest_excursion_in_either_order():
    first = blocks.dac_figures(dac_steps([3.5e-6] * 7, [3.5e-6] * 7, swing=(0.8, 0.6, 0.75, 0.85)))
    second = blocks.dac_figures(dac_steps([3.5e-6] * 7, [3.5e-6] * 7, swing=(0.85, 0.75, 0.6, 0.8)))
    assert first["swing1_v"] == pytest.approx(0.6)
    assert second["swing2_v"] == pytest.approx(0.6)


def test_rin_fails_when_the_input_moves_no_current():
    steps = dac_steps([3.5e-6] * 7, [3.5e-6] * 7)
    steps["input"] = dict(steps["base"])
    with pytest.raises(blocks.BlockError):
        blocks.dac_figures(steps)


# ------------------------------------------------------------------------------
# Passives, amplifiers and the Rs node
# ------------------------------------------------------------------------------

def test_passives_from_current():
    steps = {"resistors": {"i(vr2)": -blocks.INPUT_STEP_V / 20e3, "i(vrs)": -blocks.INPUT_STEP_V / 4e3}}
    figures = blocks.passive_figures(steps)
    assert figures["r2_ohm"] == pytest.approx(20e3)
    assert figures["rs_ohm"] == pytest.approx(4e3)


# ------------------------------------------------------------------------------
# Integrating capacitance
# ------------------------------------------------------------------------------

def capacitor_steps(cross, same=(0.0, 0.0), second=1.55e-12):
    """Currents into held virtual grounds for 0.5 V on OUTP and -0.5 V on OUTN.

    cross holds the capacitance from OUTN to VGP and from OUTP to VGN, same
    that from OUTP to VGP and from OUTN to VGN.
    """
    omega = 2 * math.pi * blocks.CAPACITOR_HZ
    return {"capacitors": {
        "imag(i(vg1p))": omega * (-0.5 * cross[0] + 0.5 * same[0]),
        "imag(i(vg1n))": omega * (0.5 * cross[1] - 0.5 * same[1]),
        "imag(i(vg2p))": -0.5 * omega * second,
        "imag(i(vg2n))": 0.5 * omega * second,
    }}


def test_capacitance_is_the_mean_of_both_sides():
    figures = blocks.capacitor_figures(capacitor_steps((4.284e-12, 4.278e-12)))
    assert figures["c1_f"] == pytest.approx(4.281e-12, rel=1e-9, abs=0)
    assert figures["c2_f"] == pytest.approx(1.55e-12, rel=1e-9, abs=0)


def test_capacitance_to_the_own_side_subtracts():
    figures = blocks.capacitor_figures(capacitor_steps((4.2e-12, 4.2e-12), same=(0.1e-12, 0.3e-12)))
    assert figures["c1_f"] == pytest.approx(4.0e-12, rel=1e-9, abs=0)


def test_capacitance_of_the_wrong_sign_fails():
    with pytest.raises(blocks.BlockError):
        blocks.capacitor_figures(capacitor_steps((-4.2e-12, -4.2e-12)))
    steps = capacitor_steps((4.2e-12, 4.2e-12))
    del steps["capacitors"]["imag(i(vg2n))"]
    with pytest.raises(KeyError):
        blocks.capacitor_figures(steps)


def test_capacitance_of_a_netlist_with_a_known_parasitic(tmp_path):
    # 4.104 pF a side, 180 fF and 174 fF beside it, 6.8 fF and 5.2 fF to the
    # own side: 4.104 + 0.177 - 0.006 = 4.275 pF
    deck = blocks.capacitors_deck(os.path.join(CASES, "capacitors_header.spice"),
                                  os.path.join(CASES, "capacitors_netlist.spice"),
                                  os.path.join(CASES, "capacitors_integrator2.spice"))
    output = blocks.run_ngspice(str(tmp_path), "capacitors", deck)
    figures = blocks.capacitor_figures(blocks.printed_steps(output, {"capacitors": blocks.CAPACITOR_VECTORS}))
    assert figures["c1_f"] == pytest.approx(4.275e-12, rel=1e-4, abs=0)
    assert figures["c2_f"] == pytest.approx(1.55e-12, rel=1e-4, abs=0)


def test_capacitance_deck_without_its_integrator_fails(tmp_path):
    deck = blocks.capacitors_deck(os.path.join(CASES, "capacitors_header.spice"),
                                  os.path.join(CASES, "capacitors_integrator2.spice"),
                                  os.path.join(CASES, "capacitors_integrator2.spice"))
    with pytest.raises(blocks.BlockError):
        blocks.run_ngspice(str(tmp_path), "capacitors", deck)


# ------------------------------------------------------------------------------
# Operating points as starting points
# ------------------------------------------------------------------------------

def test_node_voltages_skip_branches_and_internal_nodes():
    text = "vdd#branch = -1.0e-03\nxbias.vbo = 5.1e-01\nVBP = 4.2e-01\nm.x1.m1#dbody = 0.1\n"
    assert blocks.node_voltages(text) == {"xbias.vbo": 0.51, "vbp": 0.42}
    assert blocks.nodeset_lines({"vbp": 0.42, "a": -1.5}) == [".nodeset v(a)=-1.5", ".nodeset v(vbp)=0.42"]


@pytest.mark.parametrize("text", ["", "no values here\n", "vbp = nan\n", "vbp = 0.4x\n"])
def test_node_voltages_fail_on_a_missing_or_garbled_print(text):
    with pytest.raises(blocks.BlockError):
        blocks.node_voltages(text)


def test_solved_points_start_a_divider_at_each_of_its_settings(tmp_path):
    circuit = ["divider", "v1 a 0 1.0", "r1 a b 1k", "r2 b 0 3k", ""]
    low, high = blocks.solve_points(str(tmp_path), "divider", circuit,
                                    {"low": [], "high": ["alter v1 dc = 2.0"]})
    assert open(low).read().splitlines() == [".nodeset v(a)=1", ".nodeset v(b)=0.75"]
    assert open(high).read().splitlines() == [".nodeset v(a)=2", ".nodeset v(b)=1.5"]


def test_solved_points_never_read_an_earlier_print(tmp_path):
    (tmp_path / "divider_low.txt").write_text("a = 1.0\nb = 0.75\n")
    with pytest.raises(blocks.BlockError):
        blocks.solve_points(str(tmp_path), "divider", ["divider", "v1 a 0 1.0", "r1 a b 1k", "r2 b 0 3k", ""],
                            {"low": ["quit"]})


def test_solved_points_fail_when_a_point_is_not_solved(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.solve_points(str(tmp_path), "divider", ["divider", "v1 a 0 1.0", "r1 a b 1k", ""],
                            {"low": ["alter v2 dc = 1"]})


def amplifier_steps(gain1=2000.0, gbw1=1.2e8, noise=3e-8, out1p=0.95):
    slope = blocks.SLOPE_HZ
    return {
        "levels": {"v(out1p)": out1p, "v(out1n)": 0.85, "v(out2p)": 0.91, "v(out2n)": 0.89, "v(vcm)": 0.9},
        "gain": {"mag(v(out1p,out1n))": gain1 * 1e-3, "mag(v(vg1p,vg1n))": 1e-3,
                 "mag(v(out2p,out2n))": 500.0, "mag(v(vg2p,vg2n))": 1.0},
        "slope": {"mag(v(out1p,out1n))": gbw1 / slope * 1e-3, "mag(v(vg1p,vg1n))": 1e-3,
                  "mag(v(out2p,out2n))": 80.0, "mag(v(vg2p,vg2n))": 1.0},
        "noise": {"inoise_total": noise * math.sqrt(blocks.BAND_HZ - blocks.NOISE_LOW_HZ)},
    }


def test_amplifier_gain_bandwidth_and_noise():
    figures = blocks.amplifier_figures(amplifier_steps())
    assert figures["ota1"]["dc_gain"] == pytest.approx(2000.0)
    assert figures["ota1"]["ugbw_hz"] == pytest.approx(1.2e8)
    assert figures["ota2"]["dc_gain"] == pytest.approx(500.0)
    assert figures["ota2"]["ugbw_hz"] == pytest.approx(80.0 * blocks.SLOPE_HZ)
    assert figures["noise_v_rthz"] == pytest.approx(3e-8, rel=1e-6, abs=0)


def test_amplifier_deck_fails_near_a_rail():
    with pytest.raises(blocks.BlockError):
        blocks.amplifier_figures(amplifier_steps(out1p=1.5))


def node_steps(capacitance, delay, rs=4e3, drive=3.0 * np.exp(-0.7j)):
    """OTA2's output drive, the Rs node behind Rs and the switch output behind a delay."""
    omega = 2 * math.pi * blocks.QUANTIZER_HZ
    node = drive / (1 + 1j * omega * rs * capacitance)
    inner = node * np.exp(-1j * omega * delay)
    return {"quantizer": {"real(v(out2p,out2n))": drive.real, "imag(v(out2p,out2n))": drive.imag,
                          "real(v(qp,qn))": node.real, "imag(v(qp,qn))": node.imag,
                          "real(v(xq.sip,xq.sin))": inner.real, "imag(v(xq.sip,xq.sin))": inner.imag}}


def test_rs_node_capacitance_and_switch_delay():
    figures = blocks.quantizer_figures(node_steps(0.5e-12, 0.1e-9), 4e3)
    assert figures["cq_f"] == pytest.approx(0.5e-12, rel=1e-6, abs=0)
    assert figures["input_delay_s"] == pytest.approx(0.1e-9, rel=1e-6, abs=0)


def test_rs_node_is_read_against_the_ota_output():
    steps = node_steps(1.0e-12, 0.2e-9, drive=complex(1.0, 0.0))
    assert blocks.quantizer_figures(steps, 4e3)["cq_f"] == pytest.approx(1.0e-12, rel=1e-6, abs=0)
    steps["quantizer"]["real(v(out2p,out2n))"] = 2.0
    assert blocks.quantizer_figures(steps, 4e3)["cq_f"] != pytest.approx(1.0e-12, rel=0.1, abs=0)


def test_a_lead_behind_the_switch_fails():
    with pytest.raises(blocks.BlockError):
        blocks.quantizer_figures(node_steps(0.5e-12, -0.1e-9), 4e3)


# ------------------------------------------------------------------------------
# Decision and driver delay
# ------------------------------------------------------------------------------

def clocked(delays, period=25e-9, vdd=1.8, step=0.01e-9):
    """A clock rising at 2 ns and every period, and outputs that toggle after it by the given delays."""
    time = np.arange(0, period * (len(delays[0]) + 1), step)
    clock = np.where(((time - 2e-9) % period) < period / 2, vdd, 0.0)
    clock[time < 2e-9] = 0.0
    outputs = []
    for row in delays:
        level = np.zeros_like(time)
        state = 0.0
        for cycle, delay in enumerate(row):
            state = vdd - state
            level[time >= 2e-9 + cycle * period + delay] = state
        outputs.append(level)
    return time, clock, outputs


def test_decision_delay_is_the_worst_in_either_order():
    time, clock, outputs = clocked([[1.0e-9, 1.3e-9, 1.1e-9], [0.8e-9, 0.9e-9, 0.7e-9]])
    assert blocks.decision_delay_s(time, clock, outputs, 1.8) == pytest.approx(1.3e-9, abs=0.02e-9)
    time, clock, outputs = clocked([[0.8e-9, 0.9e-9, 0.7e-9], [1.0e-9, 1.3e-9, 1.1e-9]])
    assert blocks.decision_delay_s(time, clock, outputs, 1.8) == pytest.approx(1.3e-9, abs=0.02e-9)


def test_decision_delay_fails_without_a_change():
    time, clock, _ = clocked([[1e-9, 1e-9]])
    with pytest.raises(blocks.BlockError):
        blocks.decision_delay_s(time, clock, [np.zeros_like(time)], 1.8)
    with pytest.raises(blocks.BlockError):
        blocks.decision_delay_s(time, np.zeros_like(time), [clock], 1.8)


def driver_table(high, switch, fall=None, period=25e-9):
    """A buffered clock high for high seconds from 2 ns, and switch lines that move switch seconds
    after it rises in the first cycle and fall seconds after it rises in the second."""
    fall = switch if fall is None else fall
    time = np.arange(0, 3.5 * period, 0.01e-9)
    clock = np.where(((time - 2e-9) % period) < high, 1.8, 0.0)
    clock[time < 2e-9] = 0.0
    line = np.where((time >= 2e-9 + switch) & (time < 2e-9 + period + fall), 1.8, 0.0)
    return {"time": time, "v(clki)": clock, "v(d0)": line, "v(db0)": 1.8 - line,
            "v(dp0)": line, "v(dpb0)": 1.8 - line}


def test_driver_delay_counts_from_half_a_period_after_the_buffered_rising_edge():
    assert blocks.driver_delay_s(driver_table(12.5e-9, 14.0e-9), 1.8) == pytest.approx(1.5e-9, abs=0.02e-9)
    # a buffered clock high for 12.2 ns: the same driver switches 0.3 ns sooner after sampling
    assert blocks.driver_delay_s(driver_table(12.2e-9, 13.7e-9), 1.8) == pytest.approx(1.2e-9, abs=0.02e-9)


def test_driver_delay_is_the_slower_edge_in_either_order():
    assert blocks.driver_delay_s(driver_table(12.5e-9, 14.0e-9, 14.3e-9), 1.8) == pytest.approx(1.8e-9, abs=0.02e-9)
    assert blocks.driver_delay_s(driver_table(12.5e-9, 14.3e-9, 14.0e-9), 1.8) == pytest.approx(1.8e-9, abs=0.02e-9)


def test_driver_delay_fails_when_a_line_moves_one_way_only():
    table = driver_table(12.5e-9, 14.0e-9)
    table["v(db0)"] = np.where(table["time"] >= 2e-9 + 14.0e-9, 0.0, 1.8)
    with pytest.raises(blocks.BlockError):
        blocks.driver_delay_s(table, 1.8)


def test_driver_delay_outside_the_half_cycle_fails():
    with pytest.raises(blocks.BlockError):
        blocks.driver_delay_s(driver_table(12.5e-9, 12.0e-9), 1.8)
    table = driver_table(12.5e-9, 14.0e-9)
    table["v(clk)"] = table.pop("v(clki)")
    with pytest.raises(Exception):
        blocks.driver_delay_s(table, 1.8)


def test_dac_sweep_rows_become_steps():
    table = {"v-sweep": np.arange(len(blocks.DAC_STEPS), dtype=float)}
    for index, vector in enumerate(blocks.DAC_VECTORS):
        table[vector] = np.arange(len(blocks.DAC_STEPS)) + 100.0 * index
    steps = blocks.dac_steps(table)
    assert steps["base"]["i(vg1p)"] == 0.0
    assert steps["unit3"]["i(vg1n)"] == 104.0
    assert steps["swing_down"]["v(vcm)"] == 100.0 * blocks.DAC_VECTORS.index("v(vcm)") + len(blocks.DAC_STEPS) - 1


def test_dac_sweep_reads_in_either_direction():
    names = blocks.DAC_PATH_STEPS
    table = {"v-sweep": np.arange(len(names), dtype=float)[::-1]}
    for index, vector in enumerate(blocks.DAC_VECTORS):
        table[vector] = np.arange(len(names))[::-1] + 100.0 * index
    steps = blocks.dac_steps(table, names)
    assert steps["base"]["i(vg1p)"] == 0.0
    assert steps["unit3"]["i(vg1n)"] == 104.0


def test_reversed_dac_table_file_is_read(tmp_path):
    rows = ["v-sweep i(vg1p)", "2 -3e-5", "1 -2e-5", "0 -1e-5"]
    (tmp_path / "back.dat").write_text("\n".join(rows) + "\n")
    table = blocks.read_dac_table(str(tmp_path), "back.dat")
    assert list(table["v-sweep"]) == [0.0, 1.0, 2.0]
    assert list(table["i(vg1p)"]) == [-1e-5, -2e-5, -3e-5]
    (tmp_path / "garbled.dat").write_text("v-sweep i(vg1p)\n0 x\n1 2\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_dac_table(str(tmp_path), "garbled.dat")
    with pytest.raises(blocks.BlockError):
        blocks.read_dac_table(str(tmp_path), "none.dat")


def units(value, changed=None, by=0.0):
    values = {name: [value] * 7 for name in ("dac1_unit_a", "dac2_unit_a", "eld_unit_a")}
    if changed:
        values[changed[0]][changed[1]] *= 1 + by
    return values


def test_two_paths_within_a_hundredth_of_a_percent_pass():
    assert blocks.check_paths(units(3.5e-6), units(3.5e-6, ("dac1_unit_a", 3), 0.5e-4)) == pytest.approx(0.5e-4, rel=1e-3)


@pytest.mark.parametrize("changed", [("dac1_unit_a", 3), ("dac2_unit_a", 0), ("eld_unit_a", 6)])
def test_two_paths_apart_fail_in_either_order(changed):
    with pytest.raises(blocks.BlockError, match="solution path"):
        blocks.check_paths(units(3.5e-6), units(3.5e-6, changed, 1.5e-3))
    with pytest.raises(blocks.BlockError, match="solution path"):
        blocks.check_paths(units(3.5e-6, changed, 1.5e-3), units(3.5e-6))


def test_two_paths_with_a_dead_unit_fail():
    with pytest.raises(blocks.BlockError):
        blocks.check_paths(units(3.5e-6), units(3.5e-6, ("dac2_unit_a", 2), -1.0))


def test_dac_sweep_with_a_missing_point_fails():
    table = {"v-sweep": np.arange(len(blocks.DAC_STEPS) - 1, dtype=float)}
    for vector in blocks.DAC_VECTORS:
        table[vector] = np.zeros(len(blocks.DAC_STEPS) - 1)
    with pytest.raises(blocks.BlockError):
        blocks.dac_steps(table)


def test_ac_points_split_the_sweep_by_frequency():
    sweep = {}
    for name, (index, hertz) in blocks.AC_POINTS.items():
        sweep[f"real(frequency)[{index}]"] = hertz
        for number, vector in enumerate(blocks.AC_VECTORS[name]):
            sweep[f"{vector}[{index}]".lower()] = 10.0 * index + number
    steps = blocks.ac_points({"ac": sweep})
    assert steps["gain"]["mag(v(vg1p,vg1n))"] == 1.0
    assert steps["slope"]["mag(v(out2p,out2n))"] == 52.0
    assert steps["quantizer"]["imag(v(qp,qn))"] == 73.0


def test_ac_points_fail_off_their_frequency():
    sweep = {}
    for name, (index, hertz) in blocks.AC_POINTS.items():
        sweep[f"real(frequency)[{index}]"] = hertz * (2.0 if name == "slope" else 1.0)
        for vector in blocks.AC_VECTORS[name]:
            sweep[f"{vector}[{index}]".lower()] = 1.0
    with pytest.raises(blocks.BlockError):
        blocks.ac_points({"ac": sweep})


def test_balance_carries_the_net_current_of_the_units_on():
    units = [3.5e-6, 3.5e-6, 3.5e-6, 3.3e-6, 3.5e-6, 3.5e-6, 3.5e-6]
    assert blocks.balance_v(units, 20e3) == pytest.approx(2 * 20e3 * 3.3e-6, rel=1e-9, abs=0)
    units = [3.3e-6, 3.5e-6, 3.5e-6, 3.5e-6, 3.5e-6, 3.5e-6, 3.7e-6]
    assert blocks.balance_v(units, 20e3) == pytest.approx(2 * 20e3 * 3.1e-6, rel=1e-9, abs=0)


def test_full_scale_comes_from_the_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.param vrefp=1.45\n.param vrefn=0.35\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in blocks.LEAF_CELLS))
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(header)),
                        ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    assert blocks.environment()["full_scale_v"] == pytest.approx(1.1)
    header.write_text(".param vdd=1.8\n.param vrefp=1.45\n")
    with pytest.raises(blocks.BlockError, match="full scale"):
        blocks.environment()


def test_balance_fails_without_seven_units():
    with pytest.raises(blocks.BlockError):
        blocks.balance_v([3.5e-6] * 6, 20e3)
    with pytest.raises(blocks.BlockError):
        blocks.balance_v([3.5e-6] * 7, 0.0)
