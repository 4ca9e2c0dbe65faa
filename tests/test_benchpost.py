# ----------------------------------------------------------------------
# test_benchpost.py    Figures and checks of the deck post-processing
# ----------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from pheref import benchpost
from pheref.benchpost import R1_OHM, BenchError, check_operating_point, read_wrdata
from pheref.measure import MeasureError
from pheref.trimmed import GUESS

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
VDD   = 1.8

# Mid-code operating point at 27 C, 2 uA through R1
NOMINAL = {
    "vref":         0.500,
    "ptat_top":     0.760,
    "q2_emitter":   0.760 - 2e-6 * R1_OHM,
    "unit_emitter": 0.759,
    "ctat_top":     0.740,
    "ptat_gate":    0.480,
    "ctat_gate":    0.420,
}

OP_FAULTS = {
    "vref_low":     {"vref": 0.455},
    "vref_high":    {"vref": 0.545},
    "current_low":  {"q2_emitter": 0.760 - 0.9e-6 * R1_OHM},
    "current_high": {"q2_emitter": 0.760 - 4.1e-6 * R1_OHM},
    "node_above":   {"ctat_top": VDD + 0.15},
    "node_below":   {"unit_emitter": -0.15},
}

BENCH_FILES = {
    "function": ["function.dat"],
    "tc":       ["tc.dat"],
    "trim":     ["trim.dat"],
    "psrr":     ["op.dat", "psrr.dat"],
    "startup":  ["startup.dat"],
    "loops":    ["op.dat", "a1_vinj.dat", "a1_iinj.dat", "a2_vinj.dat", "a2_iinj.dat"],
    "supply_step": ["supply_step.dat"],
    "ripple":   ["op.dat", "ripple_ac.dat", "ripple_dip.dat", "ripple_10meg.dat"],
}

COMPLEX_FILES = {"psrr.dat", "a1_vinj.dat", "a1_iinj.dat", "a2_vinj.dat", "a2_iinj.dat",
                 "ripple_ac.dat"}


def operating_point(**changes):
    return {**NOMINAL, **changes}


# ----------------------------------------------------------------------
# wrdata files as the decks write them
# ----------------------------------------------------------------------
def write_wrdata(path, scale, vectors):
    columns = []
    for vector in vectors:
        vector = np.broadcast_to(vector, np.shape(scale))
        columns.append(scale)
        if np.iscomplexobj(vector):
            columns += [vector.real, vector.imag]
        else:
            columns.append(vector)
    np.savetxt(path, np.column_stack(columns), fmt="% .8e", delimiter=" ", newline=" \n")


def deck_columns(deck, file):
    """Vector names of one wrdata command of a bench deck, in its order."""
    text = (ROOT / "benches" / deck).read_text()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["wrdata", file]:
            return [re.sub(r"^[vi]\((.*)\)$", r"\1", word).split(".")[-1] for word in words[2:]]
    raise AssertionError(f"{deck} writes no {file}")


def write_deck_file(folder, deck, file, scale, waveforms):
    vectors = [waveforms[name] for name in deck_columns(deck, file)]
    write_wrdata(folder / file, scale, vectors)


def write_op(folder, deck, op):
    # The scale of an op plot is its first node voltage
    write_deck_file(folder, deck, "op.dat", np.array([VDD]), op)


# ----------------------------------------------------------------------
# Synthetic benches
# ----------------------------------------------------------------------
def write_function(folder, op=NOMINAL, idd=30e-6):
    time  = np.linspace(0, 200e-6, 2001)
    level = np.clip(time / 10e-6, 0, 1)
    waves = {name: value * level for name, value in op.items()}
    waves["vdd"]  = VDD * level

    # Steady window from 150 to 200 us, both ramps average to the target there
    waves["vref"] = np.interp(time, [0, 10e-6, 150e-6, 200e-6],
                              [0, 0.4, op["vref"] - 0.01, op["vref"] + 0.01])
    waves["vsup"] = np.interp(time, [0, 20e-6, 150e-6, 200e-6],
                              [-500e-6, -500e-6, -idd + 5e-6, -idd - 5e-6])
    write_deck_file(folder, "function.sp", "function.dat", time, waves)


TC_TEMPS = np.array(sorted([*range(-40, 126, 5), 27]), dtype=float)


def write_tc(folder, op=NOMINAL, temps=TC_TEMPS, vertex=40.0, curvature=-2e-7):
    temps = np.asarray(temps, dtype=float)
    core  = (op["ptat_top"] - op["q2_emitter"]) * (temps + 273.15) / 300.15
    waves = {name: np.full(temps.shape, value) for name, value in op.items()}
    waves["tc_temp"]    = temps
    waves["vref"]       = op["vref"] + curvature * (temps - vertex) ** 2
    waves["q2_emitter"] = op["ptat_top"] - core
    write_deck_file(folder, "tc.sp", "tc.dat", np.full(temps.shape, VDD), waves)


def write_trim(folder, op=NOMINAL, steps_mv=None, codes=None):
    steps_mv = np.full(31, 2.0) if steps_mv is None else np.asarray(steps_mv)
    codes    = np.arange(32.0) if codes is None else np.asarray(codes, dtype=float)
    rise     = np.concatenate([[0.0], np.cumsum(steps_mv)]) / 1e3
    waves    = {name: np.full(32, value) for name, value in op.items()}
    waves["vref"] = op["vref"] + rise - rise[16]
    waves["trim_code"] = codes
    write_deck_file(folder, "trim.sp", "trim.dat", np.full(codes.shape, VDD), waves)


def rising_rejection(freq):
    return 40 + 10 * np.log10(freq / 10)


def falling_rejection(freq):
    return 80 - 10 * np.log10(freq / 10)


AC_FREQ = np.logspace(1, 7, 241)     # 40 points a decade, as the decks sweep


def write_psrr(folder, op=NOMINAL, rejection=rising_rejection, freq=AC_FREQ):
    write_op(folder, "psrr.sp", op)
    write_branches(folder, "psrr.sp")
    vdd  = 0.9 * np.exp(-0.2j * np.ones_like(freq))
    vref = vdd * 10 ** (-rejection(freq) / 20) * np.exp(1j * np.arctan(freq / 1e4))
    write_deck_file(folder, "psrr.sp", "psrr.dat", freq, {"vref": vref, "vdd": vdd})


STARTUP_TIME = np.concatenate([[0.5e-9], np.arange(1, 3001) * 50e-9])

# vref knots as fractions of the final value; 1 % band entry by hand
OVERSHOOT  = ([0, 20e-6, 40e-6, 150e-6], [0, 1.2, 1.0, 1.0])
FROM_BELOW = ([0, 20e-6, 150e-6], [0, 1.0, 1.0])
UNDERSHOOT = ([0, 10e-6, 20e-6, 30e-6, 150e-6], [0, 1.2, 0.9, 1.0, 1.0])
SLOW_TAIL  = ([0, 20e-6, 100e-6, 140e-6, 150e-6], [0, 1.0, 1.0, 1.004, 1.004])


def write_startup(folder, op=NOMINAL, knots=OVERSHOOT, time=STARTUP_TIME):
    level = np.clip(time / 10e-6, 0, 1)
    waves = {name: value * level for name, value in op.items()}
    waves["vdd"]  = VDD * level
    waves["vref"] = op["vref"] * np.interp(time, *knots)
    write_deck_file(folder, "startup.sp", "startup.dat", time, waves)


# 0 to 152 us at the deck's maximum step, the first point a step after t = 0
# as in a uic transient
STEP_TIME = np.concatenate([[0.2e-9], np.arange(1, 7601) * 20e-9])


def step_vdd(time):
    """supply_step.sp's supply: a ramp to 1.62 V by 10 us, up to 1.98 V from 70 to
    71 us, back from 111 to 112 us."""
    return np.interp(time, [0, 10e-6, 70e-6, 71e-6, 111e-6, 112e-6, 152e-6],
                     [0, 1.62, 1.62, 1.98, 1.98, 1.62, 1.62])


# vref knots, in mV from the op: a 30 mV kick after the step up that settles
# 2 mV higher, a dip 22 mV below that after the step down, back to the op
STEP_KNOTS = ([0, 70e-6, 70.5e-6, 72.5e-6, 111e-6, 111.5e-6, 113.5e-6, 152e-6],
              [0, 0, 30, 2, 2, -20, 0, 0])

# Power-up of every node as a fraction of its op, with a 20 % peak at 30 us
POWER_UP = ([0, 30e-6, 45e-6], [0, 1.2, 1.0])


def write_supply_step(folder, op=NOMINAL, knots=STEP_KNOTS, time=STEP_TIME, vdd=step_vdd,
                      changes=None, power_up=POWER_UP):
    """changes: node -> function of time added to that node's level."""
    level = np.interp(time, *power_up)
    waves = {name: value * level for name, value in op.items()}
    waves["vdd"]  = vdd(time)
    waves["vref"] = op["vref"] * level + np.interp(time, knots[0], knots[1]) / 1e3
    for name, change in (changes or {}).items():
        waves[name] = waves[name] + change(time)
    write_deck_file(folder, "supply_step.sp", "supply_step.dat", time, waves)


RIPPLE_DIP_HZ = 10 ** 5.7                # a point of AC_FREQ


def v_rejection(freq, dip_hz=RIPPLE_DIP_HZ):
    return 22 + 15 * np.abs(np.log10(freq / dip_hz))


def ripple_time(freq, per_period=50, stop=17e-6):
    step = 1 / (per_period * freq)
    return np.append(np.arange(int(np.ceil(stop / step - 1e-9))) * step, stop)


def sine_supply(time, freq, amplitude=0.1, start=5e-6):
    return 1.8 + np.where(time > start, amplitude * np.sin(2 * np.pi * freq * (time - start)), 0)


def ripple_vref(time, freq, shift, tau):
    """A shift of the mean that settles with tau, under 2 mV of ripple, from 5 us."""
    after = time - 5e-6
    wave  = shift * (1 - np.exp(-after / tau)) + 2e-3 * np.sin(2 * np.pi * freq * after + 0.7)
    return np.where(after > 0, wave, 0)


def write_ripple(folder, op=NOMINAL, shifts=(-0.3e-3, 0.6e-3), tau=1e-6,
                 rejection=v_rejection, ac_freq=AC_FREQ, used_hz=None, supply=sine_supply):
    """shifts at the dip and at 10 MHz in V; used_hz the frequency the deck says it used."""
    write_op(folder, "ripple.sp", op)
    write_branches(folder, "ripple.sp")
    vdd  = 0.9 * np.exp(-0.2j) * np.ones_like(ac_freq)
    vref = vdd * 10 ** (-rejection(ac_freq) / 20) * np.exp(1j * np.arctan(ac_freq / 1e4))
    write_deck_file(folder, "ripple.sp", "ripple_ac.dat", ac_freq, {"vref": vref, "vdd": vdd})
    dip  = float(ac_freq[np.argmin(rejection(ac_freq))]) if used_hz is None else used_hz
    (folder / "ripple_freq.txt").write_text(f"ripple_hz = {dip:.12e}\n")
    for file, freq, shift in (("ripple_dip.dat", dip, shifts[0]),
                              ("ripple_10meg.dat", 10e6, shifts[1])):
        time  = ripple_time(freq)
        waves = {name: np.full(time.shape, value) for name, value in op.items()}
        waves["vdd"]  = supply(time, freq)
        waves["vref"] = op["vref"] + ripple_vref(time, freq, shift, tau)
        write_deck_file(folder, "ripple.sp", file, time, waves)


LOOP_FREQ = np.logspace(1, 8, 141)

# DC return ratio, first and second pole in Hz
LOOPS  = {"a1": (1000.0, 100.0, 200e3), "a2": (300.0, 1e3, 400e3)}
PROBES = {"a1": ("ptat_drive", "vinj1"), "a2": ("ctat_drive", "vinj2")}


def loop_gain(loop, freq):
    dc, pole1, pole2 = LOOPS[loop]
    return dc / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))


def probe_runs(gain, freq):
    """v(x) and i(Vinj) of the voltage run and the current run around a
    two-port at the break whose return ratio is gain."""
    y11  = 1e-6
    y22  = 2e-6 + 2j * np.pi * freq * 1e-12
    y21  = 1e-9
    y12  = gain * (y11 + y22) - y21
    runs = np.zeros((4, freq.size), dtype=complex)
    for k in range(freq.size):
        system = np.array([[y11, y12[k], 1], [y21, y22[k], -1], [1, -1, 0]], dtype=complex)
        runs[0, k], _, runs[1, k] = np.linalg.solve(system, [0, 0, 1])
        runs[2, k], _, runs[3, k] = np.linalg.solve(system, [1, 0, 0])
    return runs


def deck_branches(deck):
    """Device currents that a bench deck prints to branches.txt, and how often."""
    text  = re.sub(r"\n\+", " ", (ROOT / "benches" / deck).read_text())
    lines = [line.split() for line in text.splitlines()
             if line.startswith("print ") and "branches.txt" in line]
    assert lines, f"{deck} writes no branches.txt"
    return lines[0][1:-2], len(lines)


def write_branches(folder, deck, currents=(1.0e-6, 1.3e-6), moved=None):
    """branches.txt as the deck prints it; moved = (analysis, scale) shifts one."""
    names, analyses = deck_branches(deck)
    lines = []
    for analysis in range(analyses):
        for index, (name, current) in enumerate(zip(names, currents)):
            if moved is not None and moved == (analysis, index):
                current *= 1.02
            lines.append(f"{name} = {current:.10e}")
    (folder / "branches.txt").write_text("\n".join(lines) + "\n")


def write_loops(folder, op=NOMINAL, freq=LOOP_FREQ):
    write_op(folder, "loops.sp", op)
    write_branches(folder, "loops.sp")
    for loop, (node, source) in PROBES.items():
        v_run1, i_run1, v_run2, i_run2 = probe_runs(loop_gain(loop, freq), freq)
        write_deck_file(folder, "loops.sp", f"{loop}_vinj.dat", freq, {node: v_run1, source: i_run1})
        write_deck_file(folder, "loops.sp", f"{loop}_iinj.dat", freq, {node: v_run2, source: i_run2})


WRITERS = {"function": write_function, "tc": write_tc, "trim": write_trim,
           "psrr": write_psrr, "startup": write_startup, "loops": write_loops,
           "supply_step": write_supply_step, "ripple": write_ripple}


@pytest.fixture(scope="module")
def good_folders(tmp_path_factory):
    folders = {}
    for bench, writer in WRITERS.items():
        folders[bench] = tmp_path_factory.mktemp(bench)
        writer(folders[bench])
    return folders


@pytest.fixture
def copy_good(good_folders, tmp_path):
    def copy(bench):
        folder = tmp_path / bench
        shutil.copytree(good_folders[bench], folder)
        return folder
    return copy


def run_main(monkeypatch, capsys, bench, folder, vdd=str(VDD)):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    code = benchpost.main([bench])
    return code, capsys.readouterr()


# ----------------------------------------------------------------------
# wrdata reading
# ----------------------------------------------------------------------
def test_read_wrdata_ngspice_ac_case():
    # wrdata_probe.sp: 1.8 V through 1 kOhm into 1 kOhm parallel 1 nF
    data = read_wrdata(CASES / "wrdata_ac.dat", ["vb", "isource"], complex_values=True)
    freq = data["scale"]
    node = 0.5 / (1 + 2j * np.pi * freq * 500 * 1e-9)
    assert freq == pytest.approx(10.0 ** np.arange(1, 9), rel=1e-9)
    assert data["vb"] == pytest.approx(node, abs=1e-8)
    assert data["isource"] == pytest.approx(-(1 - node) / 1e3, abs=1e-11)


def test_read_wrdata_ngspice_op_case():
    # One row per op; the scale is the first node, not the temperature
    data = read_wrdata(CASES / "wrdata_op.dat", ["temp", "vb"])
    assert data["scale"].tolist() == [1.8, 1.8]
    assert data["temp"].tolist() == [-40.0, 27.0]
    assert data["vb"].tolist() == [0.9, 0.9]


@pytest.mark.parametrize("name, complex_values", [("wrdata_ac.dat", True),
                                                  ("wrdata_op.dat", False)])
def test_writer_matches_ngspice_layout(tmp_path, name, complex_values):
    text  = (CASES / name).read_text()
    table = np.loadtxt(CASES / name, ndmin=2)
    width = 3 if complex_values else 2
    vectors = []
    for column in range(0, table.shape[1], width):
        if complex_values:
            vectors.append(table[:, column + 1] + 1j * table[:, column + 2])
        else:
            vectors.append(table[:, column + 1])
    write_wrdata(tmp_path / name, table[:, 0], vectors)
    assert (tmp_path / name).read_text() == text


def test_deck_columns_known_answer():
    assert deck_columns("function.sp", "function.dat") == [
        "vref", "vdd", "ptat_top", "unit_emitter", "q2_emitter", "ctat_top",
        "ptat_gate", "ctat_gate", "vsup"]
    assert deck_columns("tc.sp", "tc.dat")[:3] == ["tc_temp", "vref", "ptat_top"]
    assert deck_columns("loops.sp", "a2_iinj.dat") == ["ctat_drive", "vinj2"]


# ----------------------------------------------------------------------
# Operating point windows
# ----------------------------------------------------------------------
def core_volts(current):
    return NOMINAL["ptat_top"] - current * R1_OHM


def test_core_current_known_answer():
    # 53.6 mV across the 26.8 kOhm of R1 is 2.0 uA
    assert benchpost.core_current(0.760, 0.7064) == pytest.approx(2.0e-6, rel=1e-9)


@pytest.mark.parametrize("vref, current, node", [
    (0.462, 2.0e-6, 1.0),
    (0.538, 2.0e-6, 1.0),
    (0.500, 1.02e-6, 1.0),
    (0.500, 3.98e-6, 1.0),
    (0.500, 2.0e-6, VDD + 0.09),
    (0.500, 2.0e-6, -0.09),
])
def test_operating_point_inside_windows(vref, current, node):
    check_operating_point(vref, current, {"ctat_top": node}, VDD)


@pytest.mark.parametrize("vref, current, node, message", [
    (0.458, 2.0e-6, 1.0,        "vref"),
    (0.542, 2.0e-6, 1.0,        "vref"),
    (0.500, 0.98e-6, 1.0,       "core current"),
    (0.500, 4.02e-6, 1.0,       "core current"),
    (0.500, 2.0e-6, VDD + 0.11, "ctat_top"),
    (0.500, 2.0e-6, -0.11,      "ctat_top"),
])
def test_operating_point_outside_windows(vref, current, node, message):
    with pytest.raises(BenchError, match=message):
        check_operating_point(vref, current, {"ctat_top": node}, VDD)


def test_operating_point_sweep_fails_on_one_point():
    with pytest.raises(BenchError, match="vref"):
        check_operating_point([0.50, 0.455, 0.50], [2e-6] * 3, {}, VDD)
    with pytest.raises(BenchError, match="core current"):
        check_operating_point([0.50] * 3, [2e-6, 2e-6, 4.5e-6], {}, VDD)


def test_operating_point_lists_every_failure():
    with pytest.raises(BenchError) as caught:
        check_operating_point(0.3, 9e-6, {"ptat_gate": 2.5, "ctat_gate": 0.4}, VDD)
    message = str(caught.value)
    assert "vref" in message and "core current" in message and "ptat_gate" in message
    assert "ctat_gate" not in message


def test_vref_window_ignored_where_asked():
    check_operating_point(0.3, 2e-6, {}, VDD, check_vref=False)


# ----------------------------------------------------------------------
# function
# ----------------------------------------------------------------------
def test_function_known_answer(tmp_path):
    # vref starts at 0 V, so the whole record would fail the vref window
    write_function(tmp_path, idd=30e-6)
    figures = benchpost.function(tmp_path, VDD)
    assert figures["vout_mv"]      == pytest.approx(500.0, abs=1e-5)
    assert figures["idd_ua"]       == pytest.approx(30.0, abs=1e-5)
    assert figures["a1_offset_mv"] == pytest.approx(1.0, abs=1e-5)
    assert figures["core_ua"]      == pytest.approx(2.0, abs=1e-5)


def keep_rows(path, count):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:count]))


def test_function_short_transient(tmp_path):
    write_function(tmp_path)
    keep_rows(tmp_path / "function.dat", 1900)
    with pytest.raises(BenchError, match="transient ends"):
        benchpost.function(tmp_path, VDD)


# ----------------------------------------------------------------------
# tc
# ----------------------------------------------------------------------
# Vertex, curvature, distance from the vertex to the far end of the sweep;
# the span is curvature * far^2, over V(27) and 165 C
@pytest.mark.parametrize("vertex, curvature, far, tc_ppm", [
    (40.0, -2e-7, 85.0,  17.5163),
    (60.0, -2e-7, 100.0, 24.2530),
    (40.0, 2e-7,  85.0,  17.5140),
])
def test_tc_parabola_known_answer(tmp_path, vertex, curvature, far, tc_ppm):
    write_tc(tmp_path, vertex=vertex, curvature=curvature)
    figures = benchpost.tc(tmp_path, VDD)

    v27      = 0.5 + curvature * (27 - vertex) ** 2
    expected = abs(curvature) * far**2 / (v27 * 165.0) * 1e6
    assert expected                == pytest.approx(tc_ppm, abs=1e-4)
    assert figures["tc_ppm"]       == pytest.approx(expected, rel=1e-6)
    assert figures["vout_cold_mv"] == pytest.approx((0.5 + curvature * (-40 - vertex) ** 2) * 1e3)
    assert figures["vout_hot_mv"]  == pytest.approx((0.5 + curvature * (125 - vertex) ** 2) * 1e3)
    assert figures["vout_27_mv"]   == pytest.approx(v27 * 1e3)


@pytest.mark.parametrize("current", [1.1e-6, 3.9e-6])
def test_tc_core_current_scaled_to_27c(tmp_path, current):
    # Unscaled, 1.1 uA at 27 C reads 0.85 uA at -40 C, 3.9 uA reads 5.2 uA at 125 C
    write_tc(tmp_path, op=operating_point(q2_emitter=core_volts(current)))
    benchpost.tc(tmp_path, VDD)


SWEEP = [*range(-40, 126, 5), 27]


@pytest.mark.parametrize("temps", [
    sorted(set(SWEEP) - {27}),
    sorted(set(SWEEP) - {30}),
    sorted(SWEEP)[1:],
    sorted(SWEEP)[:-1],
    sorted(SWEEP) * 2,
    sorted(SWEEP, reverse=True),
    [27.0],
], ids=["no_27", "gap", "from_minus_35", "to_120", "appended_twice", "falling", "one_row"])
def test_tc_sweep_rejected(tmp_path, temps):
    write_tc(tmp_path, temps=temps)
    with pytest.raises(BenchError, match="tc.dat"):
        benchpost.tc(tmp_path, VDD)


# ----------------------------------------------------------------------
# trim
# ----------------------------------------------------------------------
def trim_steps(big, small):
    steps = np.full(31, 2.0)
    steps[big], steps[small] = 3.0, 1.0
    return steps


# Step index of the 3 mV and the 1 mV step, figures by hand
@pytest.mark.parametrize("big, small, down, up", [
    (1, 29, 33.0, 29.0),
    (29, 1, 31.0, 31.0),
    (20, 16, 32.0, 30.0),
])
def test_trim_known_answer(tmp_path, big, small, down, up):
    write_trim(tmp_path, steps_mv=trim_steps(big, small))
    figures = benchpost.trim(tmp_path, VDD)
    assert figures["range_down_mv"]  == pytest.approx(down, abs=1e-5)
    assert figures["range_up_mv"]    == pytest.approx(up, abs=1e-5)
    assert figures["step_max_mv"]    == pytest.approx(3.0, abs=1e-5)
    assert figures["step_min_mv"]    == pytest.approx(1.0, abs=1e-5)
    assert figures["vout_code0_mv"]  == pytest.approx(500.0 - down, abs=1e-5)
    assert figures["vout_code31_mv"] == pytest.approx(500.0 + up, abs=1e-5)


def test_trim_reversed_polarity_reads_negative(tmp_path):
    write_trim(tmp_path, steps_mv=-trim_steps(1, 29))
    figures = benchpost.trim(tmp_path, VDD)
    assert figures["range_down_mv"] == pytest.approx(-33.0, abs=1e-5)
    assert figures["range_up_mv"]   == pytest.approx(-29.0, abs=1e-5)
    assert figures["step_max_mv"]   == pytest.approx(-1.0, abs=1e-5)
    assert figures["step_min_mv"]   == pytest.approx(-3.0, abs=1e-5)


def test_trim_non_monotonic_step(tmp_path):
    steps = np.full(31, 2.0)
    steps[7] = -0.5
    write_trim(tmp_path, steps_mv=steps)
    assert benchpost.trim(tmp_path, VDD)["step_min_mv"] == pytest.approx(-0.5, abs=1e-5)


def test_trim_window_at_mid_code_only(tmp_path):
    # Code 0 at 436 mV lies outside the vref window, mid-code does not
    write_trim(tmp_path, steps_mv=np.full(31, 4.0))
    assert benchpost.trim(tmp_path, VDD)["vout_code0_mv"] == pytest.approx(436.0, abs=1e-5)


@pytest.mark.parametrize("codes", [np.arange(31.0, -1.0, -1.0), np.arange(1.0, 33.0),
                                   np.arange(32.0) * 0.5])
def test_trim_codes_rejected(tmp_path, codes):
    write_trim(tmp_path, codes=codes)
    with pytest.raises(BenchError, match="codes"):
        benchpost.trim(tmp_path, VDD)


def test_trim_code_count_rejected(tmp_path):
    write_trim(tmp_path)
    keep_rows(tmp_path / "trim.dat", 31)
    with pytest.raises(BenchError, match="codes"):
        benchpost.trim(tmp_path, VDD)


# ----------------------------------------------------------------------
# psrr
# ----------------------------------------------------------------------
def dip_rejection(freq, dip=5.7):
    # 60 dB up to 10^3.1 Hz, a V down to 21 dB at 10^dip Hz, 15 dB a decade on either side
    return np.minimum(60, 21 + 15 * np.abs(np.log10(freq) - dip))


def dip_between_points(freq):
    # The dip halfway between 10^5.7 and 10^5.725 Hz, 0.1875 dB below both
    return dip_rejection(freq, dip=5.7125)


# Rejection curve, sweep, worst by hand
@pytest.mark.parametrize("rejection, freq, worst", [
    (rising_rejection,  AC_FREQ,                            40.0),
    (falling_rejection, AC_FREQ,                            20.0),
    (rising_rejection,  np.logspace(0.95, 7.05, 245),       39.5),
    (dip_rejection,     AC_FREQ,                            21.0),
    (dip_between_points, AC_FREQ,                           21.1875),
], ids=["rising", "falling", "wider", "dip", "dip_between_points"])
def test_psrr_known_answer(tmp_path, rejection, freq, worst):
    write_psrr(tmp_path, rejection=rejection, freq=freq)
    figures = benchpost.psrr(tmp_path, VDD)
    assert figures["psrr_1k_db"]    == pytest.approx(60.0, abs=1e-5)
    assert figures["psrr_worst_db"] == pytest.approx(worst, abs=1e-5)


def test_psrr_curve_written(tmp_path):
    write_psrr(tmp_path)
    benchpost.psrr(tmp_path, VDD)
    lines = (tmp_path / "psrr_curve.csv").read_text().splitlines()
    assert lines[0] == "freq_hz,psrr_db"
    assert len(lines) == 242
    freq, rejection = map(float, lines[81].split(","))
    assert freq == pytest.approx(1e3)
    assert rejection == pytest.approx(60.0, abs=1e-5)


# A sweep of 10 points a decade, one with a gap, and two that stop short
@pytest.mark.parametrize("freq, message", [
    (np.logspace(1, 7, 61),                              "40 points"),
    (np.delete(AC_FREQ, 150),                            "40 points"),
    (np.logspace(1, 6.9, 237),                           "not over"),
    (np.logspace(1.1, 7, 237),                           "not over"),
], ids=["ten_a_decade", "gap", "short_of_10meg", "from_12hz"])
def test_psrr_sweep_rejected(tmp_path, freq, message):
    write_psrr(tmp_path, rejection=dip_rejection, freq=freq)
    with pytest.raises(BenchError, match=message):
        benchpost.psrr(tmp_path, VDD)


def test_psrr_sweep_short_of_1khz(tmp_path):
    write_psrr(tmp_path, freq=np.logspace(1, 2.9, 20))
    with pytest.raises(BenchError, match="1 kHz"):
        benchpost.psrr(tmp_path, VDD)


def test_op_needs_one_point(tmp_path):
    write_psrr(tmp_path)
    path = tmp_path / "op.dat"
    path.write_text(path.read_text() * 2)
    with pytest.raises(BenchError, match="one operating point"):
        benchpost.psrr(tmp_path, VDD)


# ----------------------------------------------------------------------
# startup
# ----------------------------------------------------------------------
# The final value is the mean of the last 10 us; the slow tail ends at 502 mV
@pytest.mark.parametrize("knots, settle_us, final_mv, peak_mv", [
    (OVERSHOOT,  39.0,    500.0, 600.0),
    (FROM_BELOW, 19.8,    500.0, 500.0),
    (UNDERSHOOT, 29.0,    500.0, 600.0),
    (SLOW_TAIL,  19.8792, 502.0, 502.0),
], ids=["overshoot", "from_below", "undershoot", "slow_tail"])
def test_startup_known_answer(tmp_path, knots, settle_us, final_mv, peak_mv):
    write_startup(tmp_path, knots=knots)
    figures = benchpost.startup(tmp_path, VDD)
    assert figures["settle_us"]     == pytest.approx(settle_us, abs=1e-6)
    assert figures["vout_final_mv"] == pytest.approx(final_mv, abs=1e-6)
    assert figures["vref_peak_mv"]  == pytest.approx(peak_mv, abs=1e-6)


# Two peaks of unequal height, in both orders
@pytest.mark.parametrize("knots", [
    ([0, 10e-6, 20e-6, 30e-6, 40e-6, 150e-6], [0, 1.5, 0.8, 1.2, 1.0, 1.0]),
    ([0, 10e-6, 20e-6, 30e-6, 40e-6, 150e-6], [0, 1.2, 0.8, 1.5, 1.0, 1.0]),
], ids=["high_first", "high_last"])
def test_startup_peak_is_the_highest(tmp_path, knots):
    write_startup(tmp_path, knots=knots)
    assert benchpost.startup(tmp_path, VDD)["vref_peak_mv"] == pytest.approx(750.0, abs=1e-6)


def test_startup_must_begin_at_the_ramp(tmp_path):
    write_startup(tmp_path, time=STARTUP_TIME + 1e-6)
    with pytest.raises(BenchError, match="starts at"):
        benchpost.startup(tmp_path, VDD)


# The zero state ends the run: the settling time is the whole run
def test_startup_dead_core_is_not_settled(tmp_path, capsys):
    write_startup(tmp_path, op=operating_point(vref=0.001, ptat_top=0.02, q2_emitter=0.02),
                  knots=([0, 150e-6], [1.0, 1.0]))
    figures = benchpost.startup(tmp_path, VDD)
    assert figures["settle_us"] == pytest.approx(150.0, abs=1e-9)
    assert figures["vout_final_mv"] == pytest.approx(1.0, abs=1e-6)
    assert "never started" in capsys.readouterr().err


# A core that runs but ends outside the window, or at a fifth of its current,
# is no zero state and gives no figure
@pytest.mark.parametrize("op", [
    operating_point(vref=0.300),
    operating_point(vref=0.030, q2_emitter=0.760 - 0.4e-6 * R1_OHM),
    operating_point(vref=0.001, q2_emitter=0.760 - 0.4e-6 * R1_OHM),
], ids=["stuck_300mv", "low_vref_core_running", "core_at_a_fifth"])
def test_startup_wrong_state_gives_no_figure(tmp_path, op):
    write_startup(tmp_path, op=op, knots=([0, 150e-6], [1.0, 1.0]))
    with pytest.raises(BenchError, match="operating point rejected"):
        benchpost.startup(tmp_path, VDD)


def test_never_started_both_conditions():
    assert benchpost.never_started(0.01, [0.1e-6])
    assert not benchpost.never_started(0.05, [0.1e-6])
    assert not benchpost.never_started(0.01, [0.3e-6])
    assert not benchpost.never_started(0.01, [0.1e-6, 0.3e-6])


def test_startup_never_settles(tmp_path):
    write_startup(tmp_path)
    path = tmp_path / "startup.dat"
    data = np.loadtxt(path)
    time = data[:, 0]
    ring = np.where(time > 130e-6, 0.025 * np.cos(2 * np.pi * time / 1e-6), 0.0)
    data[:, 1] += ring
    np.savetxt(path, data, fmt="% .8e", delimiter=" ", newline=" \n")
    with pytest.raises(MeasureError, match="never settled"):
        benchpost.startup(tmp_path, VDD)


# ----------------------------------------------------------------------
# loops
# ----------------------------------------------------------------------
def expected_margin(loop):
    ugf = brentq(lambda f: abs(loop_gain(loop, f)) - 1.0, 1e3, 1e7)
    return 180 + math.degrees(np.angle(loop_gain(loop, ugf))), ugf


@pytest.mark.parametrize("loop, pm", [("a1", 65.59), ("a2", 57.87)])
def test_loop_margins_by_hand(loop, pm):
    # Two real poles: 180 - atan(ugf / pole1) - atan(ugf / pole2)
    _, pole1, pole2 = LOOPS[loop]
    margin, ugf = expected_margin(loop)
    assert margin == pytest.approx(pm, abs=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(ugf / pole1)
                                                      + math.atan(ugf / pole2)))


def test_loops_known_answer(tmp_path):
    write_loops(tmp_path)
    figures = benchpost.loops(tmp_path, VDD)
    for loop in LOOPS:
        pm, ugf = expected_margin(loop)
        dc_gain = 20 * math.log10(abs(loop_gain(loop, LOOP_FREQ[0])))
        assert figures[f"pm_{loop}_deg"]  == pytest.approx(pm, abs=0.2)
        assert figures[f"ugf_{loop}_khz"] == pytest.approx(ugf / 1e3, rel=0.005)
        assert figures[f"gain_{loop}_db"] == pytest.approx(dc_gain, abs=0.01)


def test_loops_injections_on_different_sweeps(tmp_path):
    write_loops(tmp_path)
    path  = tmp_path / "a2_iinj.dat"
    table = np.loadtxt(path)
    table[:, [0, 3]] *= 1.01
    np.savetxt(path, table, fmt="% .8e", delimiter=" ", newline=" \n")
    with pytest.raises(BenchError, match="different frequencies"):
        benchpost.loops(tmp_path, VDD)


# ----------------------------------------------------------------------
# Rejected operating points and data files
# ----------------------------------------------------------------------
@pytest.mark.parametrize("fault", OP_FAULTS)
@pytest.mark.parametrize("bench", WRITERS)
def test_bench_rejects_operating_point(tmp_path, monkeypatch, capsys, bench, fault):
    WRITERS[bench](tmp_path, op=operating_point(**OP_FAULTS[fault]))
    with pytest.raises(BenchError, match="operating point rejected"):
        benchpost.BENCHES[bench](tmp_path, VDD)

    code, output = run_main(monkeypatch, capsys, bench, tmp_path)
    assert code != 0
    assert output.out == ""
    assert "operating point rejected" in output.err


def token_edit(text, line, column, replace):
    lines = text.splitlines(keepends=True)
    words = lines[line].split()
    words[column] = replace(words[column])
    lines[line] = "".join(f" {word} " if not word.startswith("-") else f"{word} "
                          for word in words) + "\n"
    return "".join(lines)


def middle(text):
    return len(text.splitlines()) // 2


def corrupt(path, case):
    text  = path.read_text()
    lines = text.splitlines()
    width = 3 if path.name in COMPLEX_FILES else 2
    if case == "missing":
        path.unlink()
        return
    path.write_text({
        "empty":          lambda: "",
        "garbled":        lambda: token_edit(text, middle(text), 1, lambda word: word.replace("e", "q")),
        "truncated":      lambda: text[:text.rstrip().rfind(" ")] + "\n",
        "column_missing": lambda: "".join(" ".join(line.split()[:-1]) + "\n" for line in lines),
        "column_extra":   lambda: "".join(line + " 1.00000000e+00\n" for line in lines),
        "nan":            lambda: token_edit(text, middle(text), 1, lambda word: "nan"),
        "scale_differs":  lambda: token_edit(text, middle(text), width, lambda word: "7.00000000e+00"),
    }[case]())


FILE_CASES  = [(bench, file) for bench, files in BENCH_FILES.items() for file in files]
CORRUPTIONS = ["missing", "empty", "garbled", "truncated", "column_missing", "column_extra",
               "nan", "scale_differs"]


@pytest.mark.filterwarnings("ignore:loadtxt. input contained no data")
@pytest.mark.parametrize("case", CORRUPTIONS)
@pytest.mark.parametrize("bench, file", FILE_CASES)
def test_bench_rejects_data_file(copy_good, monkeypatch, capsys, bench, file, case):
    folder = copy_good(bench)
    corrupt(folder / file, case)
    with pytest.raises(BenchError, match=re.escape(file)):
        benchpost.BENCHES[bench](folder, VDD)

    code, output = run_main(monkeypatch, capsys, bench, folder)
    assert code != 0
    assert output.out == ""
    assert file in output.err


@pytest.mark.parametrize("case, token", [("garbled", "1.60000000q+01"), ("nan", "nan")])
def test_corruption_edits_one_value(good_folders, tmp_path, case, token):
    text = (good_folders["trim"] / "trim.dat").read_text()
    path = tmp_path / "trim.dat"
    path.write_text(text)
    corrupt(path, case)
    before = [line.split() for line in text.splitlines()]
    after  = [line.split() for line in path.read_text().splitlines()]
    before[16][1] = token
    assert after == before


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
@pytest.mark.parametrize("bench", WRITERS)
def test_main_prints_figures(good_folders, monkeypatch, capsys, bench):
    code, output = run_main(monkeypatch, capsys, bench, good_folders[bench])
    assert code == 0
    expected = benchpost.BENCHES[bench](good_folders[bench], VDD)
    printed  = dict(line.split(" = ") for line in output.out.splitlines())
    assert list(printed) == list(expected)
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, rel=1e-5, abs=1e-9)


@pytest.mark.parametrize("argv", [[], ["noise"], ["tc", "trim"], ["TC"]])
def test_main_bad_bench_name(good_folders, monkeypatch, capsys, argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(good_folders["tc"]))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert benchpost.main(argv) != 0
    output = capsys.readouterr()
    assert output.out == "" and "usage" in output.err


@pytest.mark.parametrize("unset, values", [
    ("SIGNOFF_DIR", {"SIGNOFF_VDD": "1.8"}),
    ("SIGNOFF_VDD", {"SIGNOFF_DIR": None}),
    (None,          {"SIGNOFF_DIR": None, "SIGNOFF_VDD": ""}),
    (None,          {"SIGNOFF_DIR": None, "SIGNOFF_VDD": "1.8V"}),
    (None,          {"SIGNOFF_DIR": "no/such/folder", "SIGNOFF_VDD": "1.8"}),
], ids=["no_dir", "no_vdd", "empty_vdd", "vdd_with_unit", "no_such_folder"])
def test_main_bad_environment(good_folders, monkeypatch, capsys, unset, values):
    if unset:
        monkeypatch.delenv(unset, raising=False)
    for name, value in values.items():
        monkeypatch.setenv(name, str(good_folders["trim"]) if value is None else value)
    assert benchpost.main(["trim"]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("vdd", ["nan", "inf"])
def test_main_rejects_non_finite_vdd(tmp_path, monkeypatch, capsys, vdd):
    write_trim(tmp_path, op=operating_point(ctat_top=5.0))
    code, output = run_main(monkeypatch, capsys, "trim", tmp_path, vdd=vdd)
    assert code != 0
    assert output.out == ""


def test_module_run_as_the_decks_do(good_folders, tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(good_folders["trim"]), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "-m", "pheref.benchpost", "trim"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "range_down_mv = 32\n" in result.stdout

    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "pheref.benchpost", "trim"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "trim.dat is missing" in result.stderr


# ----------------------------------------------------------------------
# Window at other trim codes
# ----------------------------------------------------------------------
def write_table(path, ratios):
    rows = "".join(f"{code},{ratio:.6f}\n" for code, ratio in enumerate(ratios))
    path.write_text("code,ratio\n" + rows, encoding="ascii")
    return path


@pytest.fixture
def table(tmp_path):
    ratios = 1 + (np.arange(32) - 16) * 0.0056
    return write_table(tmp_path / "table.csv", ratios)


def test_vref_window_mid_code_unscaled(table):
    assert benchpost.vref_window(None, table) == benchpost.VREF_WINDOW_V
    assert benchpost.vref_window("16", table) == pytest.approx((0.460, 0.540))


@pytest.mark.parametrize("code, scale", [("0", 1 - 16 * 0.0056), ("31", 1 + 15 * 0.0056)])
def test_vref_window_scaled_by_the_ratio(table, code, scale):
    low, high = benchpost.vref_window(code, table)
    assert low == pytest.approx(0.460 * scale, rel=1e-5)
    assert high == pytest.approx(0.540 * scale, rel=1e-5)


@pytest.mark.parametrize("code", ["32", "-1", "1.5", "x", ""])
def test_vref_window_rejects_bad_code(table, code):
    with pytest.raises(BenchError):
        benchpost.vref_window(code, table)


def test_vref_window_needs_the_table(tmp_path):
    with pytest.raises(BenchError):
        benchpost.vref_window("0", tmp_path / "missing.csv")


# vref outside the mid-code window, inside the window of the code given
@pytest.mark.parametrize("bench, writer, vref, code, figure", [
    ("tc",      write_tc,      0.459, "0",  "tc_ppm = "),
    ("startup", write_startup, 0.545, "31", "settle_us = "),
])
def test_other_code_uses_the_scaled_window(tmp_path, table, monkeypatch, capsys,
                                           bench, writer, vref, code, figure):
    writer(tmp_path, op=dict(NOMINAL, vref=vref))
    monkeypatch.setattr(benchpost, "TRIM_TABLE", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CODE", "16")
    assert benchpost.main([bench]) == 1
    assert capsys.readouterr().out == ""
    monkeypatch.setenv("SIGNOFF_CODE", code)
    assert benchpost.main([bench]) == 0
    assert figure in capsys.readouterr().out


def test_code_on_another_bench_fails(good_folders, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(good_folders["trim"]))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CODE", "0")
    assert benchpost.main(["trim"]) == 1
    assert capsys.readouterr().out == ""


# ----------------------------------------------------------------------
# branch currents of the ac analyses
# ----------------------------------------------------------------------
def test_decks_print_both_branches_after_every_analysis():
    assert deck_branches("psrr.sp")[1] == 2
    assert deck_branches("ripple.sp")[1] == 2
    assert deck_branches("loops.sp")[1] == 5
    for deck in ("psrr.sp", "ripple.sp", "loops.sp"):
        names = deck_branches(deck)[0]
        assert [name.split(".")[-2] for name in names] == ["xmp2a", "xmp3a"]


# One current 2% off, in the first ac, the last ac and in either branch
@pytest.mark.parametrize("bench, moved", [
    ("psrr", (1, 0)), ("psrr", (1, 1)), ("loops", (1, 0)), ("loops", (4, 1)),
    ("ripple", (1, 0)), ("ripple", (1, 1)),
])
def test_ac_at_another_op_fails(copy_good, bench, moved):
    folder = copy_good(bench)
    write_branches(folder, f"{bench}.sp", moved=moved)
    with pytest.raises(BenchError, match=f"analysis {moved[0] + 1} ran at another op"):
        benchpost.BENCHES[bench](folder, VDD)


@pytest.mark.parametrize("case", ["missing", "garbled", "short", "dead", "renamed"])
@pytest.mark.parametrize("bench", ["psrr", "loops", "ripple"])
def test_branches_file_rejected(copy_good, bench, case):
    folder = copy_good(bench)
    path   = folder / "branches.txt"
    lines  = path.read_text().splitlines()
    if case == "missing":
        path.unlink()
    elif case == "garbled":
        lines[3] = lines[3].replace("e-06", "q-06")
    elif case == "short":
        lines = lines[:-1]
    elif case == "dead":
        lines = [line.replace("1.0000000000e-06", "0.0000000000e+00") for line in lines]
    elif case == "renamed":
        lines[2] = lines[2].replace("xmp2a", "xmp4a")
    if case != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="branches.txt|another op"):
        benchpost.BENCHES[bench](folder, VDD)


def test_branches_small_drift_passes(copy_good):
    folder = copy_good("loops")
    write_branches(folder, "loops.sp", currents=(1.0e-6 * (1 + 1e-8), 1.3e-6))
    assert benchpost.loops(folder, VDD)["pm_a1_deg"] > 0


# ----------------------------------------------------------------------
# supply_step
# ----------------------------------------------------------------------
def spice_number(word):
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[munpkf]?)", word.lower())
    scale = {"": 1, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15}[match[2]]
    return float(match[1]) * scale


def test_supply_step_deck_matches_the_post():
    text = (ROOT / "benches/supply_step.sp").read_text()
    grid = np.linspace(0, 152e-6, 15201)
    for source in ("Vsup", "Vtrim4"):
        match = re.search(rf"^{source}\s+\S+\s+0\s+PWL\(([^)]*)\)", text, re.M)
        assert match, f"supply_step.sp has no PWL source {source}"
        values = [spice_number(word) for word in match[1].split()]
        deck   = np.interp(grid, values[0::2], values[1::2])
        assert deck == pytest.approx(benchpost.step_supply(grid), abs=1e-12)
        assert values[-2] == pytest.approx(benchpost.STEP_END_S)
    assert step_vdd(grid) == pytest.approx(benchpost.step_supply(grid), abs=1e-12)
    assert re.search(r"^tran 20n 152u 0 20n uic$", text, re.M)


# Per edge: deviation from the value settled before it, and 1% settling to
# the value settled before the next edge or the end, by hand; the worst of
# both edges picked from either edge. The power-up and its 20 % peak lie
# before the first window and take no part.
@pytest.mark.parametrize("knots, up_dev, up_settle, down_dev, down_settle, dev, settle", [
    # a 30 mV kick that settles 2 mV higher by 72.5 us, a 22 mV dip back to 500 mV by 113.5 us
    (STEP_KNOTS, 30.0, 0.5 + 2 * 22.98 / 28, -22.0, 0.5 + 2 * 15 / 20, 30.0, 0.5 + 2 * 22.98 / 28),
    # a 10 mV kick settled by 71.5 us, a 32 mV dip back by 114.5 us: the step down is worse
    (([0, 70e-6, 70.5e-6, 71.5e-6, 111e-6, 111.5e-6, 114.5e-6, 152e-6], [0, 0, 10, 2, 2, -30, 0, 0]),
     10.0, 0.5 + 2.98 / 8, -32.0, 0.5 + 3 * 25 / 30, 32.0, 0.5 + 3 * 25 / 30),
    # a 40 mV kick settled by 71 us, a slow 12 mV dip back by 115.5 us: one worst from each edge
    (([0, 70e-6, 70.5e-6, 71e-6, 111e-6, 111.5e-6, 115.5e-6, 152e-6], [0, 0, 40, 2, 2, -10, 0, 0]),
     40.0, 0.5 + 0.5 * 32.98 / 38, -12.0, 0.5 + 4 * 5 / 10, 40.0, 0.5 + 4 * 5 / 10),
    # the step up pulls vref 30 mV down and settles 2 mV lower, the step down pushes it 22 mV up
    (([0, 70e-6, 70.5e-6, 72.5e-6, 111e-6, 111.5e-6, 113.5e-6, 152e-6], [0, 0, -30, -2, -2, 20, 0, 0]),
     -30.0, 0.5 + 2 * 23.02 / 28, 22.0, 0.5 + 2 * 15 / 20, 30.0, 0.5 + 2 * 23.02 / 28),
], ids=["up_worse", "down_worse", "one_each", "reversed"])
def test_supply_step_known_answer(tmp_path, knots, up_dev, up_settle, down_dev, down_settle,
                                  dev, settle):
    write_supply_step(tmp_path, knots=knots)
    figures = benchpost.supply_step(tmp_path, VDD)
    assert figures["step_up_dev_mv"]      == pytest.approx(up_dev, abs=1e-6)
    assert figures["step_up_settle_us"]   == pytest.approx(up_settle, abs=1e-6)
    assert figures["step_down_dev_mv"]    == pytest.approx(down_dev, abs=1e-6)
    assert figures["step_down_settle_us"] == pytest.approx(down_settle, abs=1e-6)
    assert figures["step_dev_mv"]         == pytest.approx(dev, abs=1e-6)
    assert figures["step_settle_us"]      == pytest.approx(settle, abs=1e-6)


def test_supply_step_no_kick(tmp_path):
    # vref holds its op through both edges: no deviation, settled at once
    write_supply_step(tmp_path, knots=([0, 152e-6], [0, 0]))
    figures = benchpost.supply_step(tmp_path, VDD)
    assert figures["step_dev_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["step_settle_us"] == 0.0


# vref still creeping 0.3 mV over the 4 us before an edge or the end fails;
# 0.1 mV passes (the halves of the window differ by 0.15 and 0.05 mV)
@pytest.mark.parametrize("stop, creep, fails", [
    (70e-6, 0.3, True), (111e-6, 0.3, True), (152e-6, 0.3, True), (111e-6, 0.1, False),
])
def test_supply_step_unsettled(tmp_path, stop, creep, fails):
    def ramp(time):
        return np.interp(time, [stop - 4e-6, stop, stop + 20e-9], [0, creep, 0]) / 1e3
    write_supply_step(tmp_path, changes={"vref": ramp})
    if fails:
        with pytest.raises(BenchError, match="still moves"):
            benchpost.supply_step(tmp_path, VDD)
    else:
        # the settled value is the mean of the whole window, 0.05 mV up the creep
        figures = benchpost.supply_step(tmp_path, VDD)
        assert figures["step_down_dev_mv"] == pytest.approx(-22.05, abs=1e-6)


# Supply waveforms other than the deck's: steps 1 us late, to 1.8 V only, a
# supply that never comes back down, and one at 1.62 V from the start
@pytest.mark.parametrize("vdd", [
    lambda time: step_vdd(time - 1e-6),
    lambda time: np.minimum(step_vdd(time), 1.8),
    lambda time: np.where(time > 111e-6, 1.98, step_vdd(time)),
    lambda time: np.maximum(step_vdd(time), 1.62),
], ids=["late", "to_1v8", "stays_high", "no_power_up"])
def test_supply_step_other_supply(tmp_path, vdd):
    write_supply_step(tmp_path, vdd=vdd)
    with pytest.raises(BenchError, match="vdd is"):
        benchpost.supply_step(tmp_path, VDD)


def test_supply_step_false_state_after_power_up(tmp_path):
    # the state that source stepping once found at ss_cold: vref 26 mV, 0.3 uA
    write_supply_step(tmp_path, op=operating_point(vref=0.026, q2_emitter=core_volts(0.3e-6)))
    with pytest.raises(BenchError, match="66.00 to 70.00 us: operating point rejected: vref "
                                         ".* core current"):
        benchpost.supply_step(tmp_path, VDD)


def test_supply_step_power_up_too_late(tmp_path):
    # the core held at a twentieth of its state until 67 us, inside the first window
    write_supply_step(tmp_path, power_up=([0, 30e-6, 67e-6, 68e-6], [0, 0.05, 0.05, 1.0]))
    with pytest.raises(BenchError, match="66.00 to 70.00 us: operating point rejected"):
        benchpost.supply_step(tmp_path, VDD)


def test_supply_step_power_up_just_in_time(tmp_path):
    # the same power-up done by 65 us gives the figures of the steps alone
    write_supply_step(tmp_path, power_up=([0, 30e-6, 64e-6, 65e-6], [0, 0.05, 0.05, 1.0]))
    figures = benchpost.supply_step(tmp_path, VDD)
    assert figures["step_up_dev_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["step_down_dev_mv"] == pytest.approx(-22.0, abs=1e-6)


def test_supply_step_core_dies_after_the_step(tmp_path):
    # the core current drops to 0.5 uA after the step up and stays there
    def drop(time):
        return np.where(time > 71e-6, 1.5e-6 * R1_OHM, 0.0)
    write_supply_step(tmp_path, changes={"q2_emitter": drop})
    with pytest.raises(BenchError, match="core current"):
        benchpost.supply_step(tmp_path, VDD)


def ring(wave):
    """8 mV of 1 MHz ringing after the step down, to the end."""
    def change(time):
        return np.where(time > 111e-6, 8e-3 * wave(2 * np.pi * 1e6 * (time - 111e-6)), 0.0)
    return change


def test_supply_step_ringing_to_the_end(tmp_path):
    # The ring averages out in the settled window and leaves the 5 mV band for
    # the last time where -8 sin = 5 mV in the last half period: 151.5 us + asin(5/8)
    write_supply_step(tmp_path, knots=([0, 152e-6], [0, 0]), changes={"vref": ring(np.sin)})
    figures = benchpost.supply_step(tmp_path, VDD)
    last = 40.5 + (math.pi - math.asin(5 / 8)) / (2 * math.pi)
    assert figures["step_down_settle_us"] == pytest.approx(last, abs=0.01)
    assert figures["step_settle_us"] == figures["step_down_settle_us"]


def test_supply_step_never_settles(tmp_path):
    # the same ring as a cosine ends outside the band
    write_supply_step(tmp_path, knots=([0, 152e-6], [0, 0]), changes={"vref": ring(np.cos)})
    with pytest.raises(MeasureError, match="never settled"):
        benchpost.supply_step(tmp_path, VDD)


@pytest.mark.parametrize("time", [STEP_TIME[STEP_TIME < 145e-6], STEP_TIME[1:]],
                         ids=["cut_short", "late_start"])
def test_supply_step_transient_span(tmp_path, time):
    write_supply_step(tmp_path, time=time)
    with pytest.raises(BenchError, match="runs from"):
        benchpost.supply_step(tmp_path, VDD)


def test_supply_step_op_rails_at_1v62(tmp_path):
    # ctat_top at 1.75 V lies inside the rails at 1.8 V, outside at 1.62 V
    write_supply_step(tmp_path, op=operating_point(ctat_top=1.75))
    with pytest.raises(BenchError, match="ctat_top"):
        benchpost.supply_step(tmp_path, VDD)


# ----------------------------------------------------------------------
# ripple
# ----------------------------------------------------------------------
def test_ripple_deck_matches_the_post():
    text = re.sub(r"\n\+", " ", (ROOT / "benches/ripple.sp").read_text())
    alters = re.findall(r"^alter @vsup\[sin\] = \[ (\S+) (\S+) (\S+) (\S+) \]$", text, re.M)
    assert [freq for *_, freq, _ in alters] == ["$&ripple_hz", "10meg"]
    for offset, amplitude, freq, delay in alters:
        assert spice_number(offset) == benchpost.RIPPLE_SUPPLY_V
        assert spice_number(amplitude) == benchpost.RIPPLE_AMPLITUDE_V
        assert spice_number(delay) == pytest.approx(benchpost.RIPPLE_START_S)
    assert spice_number("10meg") == benchpost.RIPPLE_FAST_HZ
    stops = re.findall(r"^tran \S+ (\S+) 0 \S+$", text, re.M)
    assert [spice_number(stop) for stop in stops] == pytest.approx([benchpost.RIPPLE_STOP_S] * 2)
    # the supply is 1.8 V at every corner, the trim pin's driver too; both
    # ramp up from 0 V in the power-up and are flat once rise_from is 1.8 V
    assert re.search(r"^Vsup\s+supply rise DC 1\.8 AC 1 SIN", text, re.M)
    assert re.search(r"^Vrise\s+rise 0 DC 0 PWL\(0 \{rise_from-1\.8\} 10u 0\)$", text, re.M)
    assert re.search(r"^Vtrim4\s+drive4 0 DC 1\.8 PWL\(0 \{rise_from\} 10u 1\.8\)$", text, re.M)
    assert re.search(r"^\.param rise_from=0$", text, re.M)
    control = text[text.index(".control"):].splitlines()
    power_up = control.index("tran 200n 80u 0 200n uic")
    assert control.index("alterparam rise_from=1.8") > power_up
    assert control.index("op") > control.index("alterparam rise_from=1.8")
    # the sweeps of both ac decks, as the post checks them
    for deck in ("ripple.sp", "psrr.sp"):
        sweep = re.findall(r"^ac dec (\S+) (\S+) (\S+)$", (ROOT / "benches" / deck).read_text(), re.M)
        assert [tuple(map(spice_number, words)) for words in sweep] == [
            (benchpost.PSRR_PER_DECADE, *benchpost.PSRR_SWEEP_HZ)]


def test_ripple_probe_runs_the_deck_lines():
    # the dip search, the alter of the sine and the transients of ripple.sp
    deck  = (ROOT / "benches/ripple.sp").read_text().splitlines()
    probe = (CASES / "ripple_probe.sp").read_text().splitlines()
    start = deck.index("let gain = mag(v(vref)) / mag(v(vdd))")
    stop  = deck.index("print ripple_hz > ripple_freq.txt")
    block = deck[start:stop + 1]
    assert "\n".join(block) in "\n".join(probe)
    for line in deck:
        if line.startswith(("alter ", "tran ", "let tmax", "ac ", "set numdgt", "Vrise ",
                            "alterparam rise_from", ".param rise_from")):
            assert line in probe, line


def test_ripple_probe_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH; the ripple probe cannot run")
    shutil.copy(CASES / "ripple_probe.sp", tmp_path)
    result = subprocess.run([ngspice, "-b", "ripple_probe.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    # the power-up ramps from 0 V to 1.8 V in 10 us, and the op takes the DC value
    rise = read_wrdata(tmp_path / "ripple_rise.dat", ["vdd"])
    assert rise["scale"][0] < benchpost.UIC_FIRST_S
    assert rise["vdd"][0] == pytest.approx(0.0, abs=1e-3)
    assert np.interp(5e-6, rise["scale"], rise["vdd"]) == pytest.approx(0.9, abs=1e-9)
    assert rise["vdd"][rise["scale"] >= 10e-6] == pytest.approx(1.8, abs=1e-9)
    assert read_wrdata(tmp_path / "ripple_op.dat", ["vdd"])["vdd"] == pytest.approx([1.8])
    # the band-pass passes most at 10^5.7 Hz, the lowest rejection of the sweep
    freq, rejection = benchpost.rejection_sweep(tmp_path, "ripple_ac.dat")
    assert len(freq) == 241
    assert freq[np.argmin(rejection)] == pytest.approx(10**5.7, rel=1e-9)
    assert benchpost.read_ripple_freq(tmp_path) == pytest.approx(10**5.7, rel=1e-9)
    # the altered sine, after the reset, at the frequency found and at 10 MHz
    for file, freq in (("ripple_dip.dat", 10**5.7), ("ripple_10meg.dat", 10e6)):
        data = read_wrdata(tmp_path / file, ["vdd"])
        time = data["scale"]
        assert time[-1] == pytest.approx(benchpost.RIPPLE_STOP_S)
        assert np.diff(time).max() <= 1 / (100 * freq) * 1.001
        # $&ripple_hz passes the frequency with 7 digits, a few uV over 12 periods
        assert data["vdd"] == pytest.approx(benchpost.ripple_supply(time, freq), abs=1e-5)
        assert data["vdd"].max() == pytest.approx(1.9, abs=1e-3)
        assert sine_supply(time, freq) == pytest.approx(benchpost.ripple_supply(time, freq))


def test_ripple_freq_ngspice_case():
    # as ngspice prints a scalar with numdgt 12 (ripple_probe.sp)
    assert (CASES / "ripple_freq.txt").read_text() == "ripple_hz = 5.011872336273e+05\n"
    assert benchpost.read_ripple_freq(CASES) == pytest.approx(10**5.7, rel=1e-12)


@pytest.mark.parametrize("text", [
    "", "ripple_hz = \n", "ripple_hz = 5.01q+05\n", "ripple_hz = nan\n", "ripple_hz = -5e5\n",
    "ripple_hz = 0\n", "gain_max = 5e5\n", "ripple_hz = 5e5\nripple_hz = 5e5\n",
    "ripple_hz = 5e5 Hz\n",
], ids=["empty", "no_value", "garbled", "nan", "negative", "zero", "other_name", "twice",
        "unit"])
def test_ripple_freq_garbled(copy_good, text):
    folder = copy_good("ripple")
    (folder / "ripple_freq.txt").write_text(text)
    with pytest.raises(BenchError, match="ripple_freq.txt is garbled"):
        benchpost.ripple(folder, VDD)


def test_ripple_freq_missing(copy_good, monkeypatch, capsys):
    folder = copy_good("ripple")
    (folder / "ripple_freq.txt").unlink()
    with pytest.raises(BenchError, match="ripple_freq.txt is missing"):
        benchpost.ripple(folder, VDD)
    code, output = run_main(monkeypatch, capsys, "ripple", folder)
    assert code == 1 and output.out == "" and "ripple_freq.txt" in output.err


# Shifts at the dip and at 10 MHz in mV, with their signs; the worst is the
# larger magnitude, from either run, never negative
@pytest.mark.parametrize("dip, fast, worst", [
    (-0.3, 0.6, 0.6), (0.6, -0.3, 0.6), (-0.6, 0.3, 0.6), (0.3, -0.6, 0.6), (-0.5, -0.2, 0.5),
])
def test_ripple_known_answer(tmp_path, dip, fast, worst):
    write_ripple(tmp_path, shifts=(dip / 1e3, fast / 1e3))
    figures = benchpost.ripple(tmp_path, VDD)
    assert figures["ripple_dip_khz"]        == pytest.approx(10**2.7, rel=1e-9)
    assert figures["ripple_dip_shift_mv"]   == pytest.approx(dip, abs=2e-3)
    assert figures["ripple_10meg_shift_mv"] == pytest.approx(fast, abs=2e-3)
    assert figures["ripple_shift_mv"]       == pytest.approx(worst, abs=2e-3)


def test_ripple_dip_between_the_ends(tmp_path):
    # the dip of dip_rejection at 10^5.7 Hz, and one at 10^6.5 Hz
    write_ripple(tmp_path, rejection=dip_rejection)
    assert benchpost.ripple(tmp_path, VDD)["ripple_dip_khz"] == pytest.approx(10**2.7, rel=1e-9)
    write_ripple(tmp_path, rejection=lambda freq: dip_rejection(freq, dip=6.5))
    assert benchpost.ripple(tmp_path, VDD)["ripple_dip_khz"] == pytest.approx(10**3.5, rel=1e-9)


def test_ripple_mean_over_whole_periods(tmp_path):
    # 2 mV of ripple with no shift reads no shift; a window short of or past
    # whole periods would read up to 2 mV * 0.5 / 20 periods = 50 uV
    write_ripple(tmp_path, shifts=(0.0, 0.0))
    figures = benchpost.ripple(tmp_path, VDD)
    assert abs(figures["ripple_dip_shift_mv"]) < 2e-3
    assert abs(figures["ripple_10meg_shift_mv"]) < 1e-6


@pytest.mark.parametrize("tau, fails", [(1e-6, False), (2e-6, True), (10e-6, True)])
def test_ripple_mean_still_moving(tmp_path, tau, fails):
    # With 0.6 mV settling with tau, the last two windows of the dip run
    # (9.0 to 13.0 and 13.0 to 17 us) differ by 0.2 uV at 1 us, 40 uV at 2 us
    write_ripple(tmp_path, shifts=(0.6e-3, 0.6e-3), tau=tau)
    if fails:
        with pytest.raises(BenchError, match="ripple_dip.dat: vref still moves"):
            benchpost.ripple(tmp_path, VDD)
    else:
        assert benchpost.ripple(tmp_path, VDD)["ripple_shift_mv"] == pytest.approx(0.6, abs=2e-3)


def test_ripple_deck_used_another_frequency(tmp_path):
    write_ripple(tmp_path, used_hz=10**5.725)
    with pytest.raises(BenchError, match="lowest rejection of ripple_ac.dat"):
        benchpost.ripple(tmp_path, VDD)


def test_ripple_dip_too_low(tmp_path):
    # a dip at 100 kHz has 10 us periods, longer than the settled part
    write_ripple(tmp_path, rejection=lambda freq: dip_rejection(freq, dip=5.0))
    with pytest.raises(BenchError, match="below 250 kHz"):
        benchpost.ripple(tmp_path, VDD)


@pytest.mark.parametrize("supply, file", [
    (lambda time, freq: sine_supply(time, freq, amplitude=0.05), "ripple_dip.dat"),
    (lambda time, freq: sine_supply(time, freq / 2), "ripple_dip.dat"),
    (lambda time, freq: sine_supply(time, 5e6 if freq == 10e6 else freq), "ripple_10meg.dat"),
    (lambda time, freq: sine_supply(time, freq, start=6e-6), "ripple_dip.dat"),
    (lambda time, freq: sine_supply(time, freq) - 0.18, "ripple_dip.dat"),
], ids=["half_amplitude", "half_frequency", "fast_at_5meg", "late", "on_1v62"])
def test_ripple_other_supply(tmp_path, supply, file):
    write_ripple(tmp_path, supply=supply)
    with pytest.raises(BenchError, match=f"{file}: vdd is"):
        benchpost.ripple(tmp_path, VDD)


def test_ripple_starts_off_the_op(tmp_path):
    write_ripple(tmp_path)
    write_op(tmp_path, "ripple.sp", operating_point(ptat_gate=0.49))
    with pytest.raises(BenchError, match="ripple_dip.dat starts with ptat_gate"):
        benchpost.ripple(tmp_path, VDD)


def test_ripple_op_during_the_ripple(tmp_path, monkeypatch):
    # a core current of 0.9 uA in the last windows of the 10 MHz run
    write_ripple(tmp_path)
    path  = tmp_path / "ripple_10meg.dat"
    table = np.loadtxt(path)
    late  = table[:, 0] > 10e-6
    table[late, 9] = NOMINAL["ptat_top"] - 0.9e-6 * R1_OHM
    np.savetxt(path, table, fmt="% .8e", delimiter=" ", newline=" \n")
    with pytest.raises(BenchError, match="ripple_10meg.dat, .*core current"):
        benchpost.ripple(tmp_path, VDD)


@pytest.mark.parametrize("file", ["ripple_dip.dat", "ripple_10meg.dat"])
def test_ripple_transient_cut_short(tmp_path, file):
    write_ripple(tmp_path)
    keep_rows(tmp_path / file, len((tmp_path / file).read_text().splitlines()) - 5)
    with pytest.raises(BenchError, match=f"{file} runs from"):
        benchpost.ripple(tmp_path, VDD)


@pytest.mark.parametrize("freq, message", [
    (np.logspace(1, 7, 61), "40 points"),
    (np.logspace(1, 6.5, 221), "not over"),
], ids=["ten_a_decade", "to_3meg"])
def test_ripple_sweep_rejected(tmp_path, freq, message):
    write_ripple(tmp_path, ac_freq=freq)
    with pytest.raises(BenchError, match=f"ripple_ac.dat: .*{message}"):
        benchpost.ripple(tmp_path, VDD)


# ----------------------------------------------------------------------
# power-up start of the decks
# ----------------------------------------------------------------------
POWERED_DECKS = ["psrr.sp", "ripple.sp", "loops.sp", "trim.sp", "tc.sp"]


def deck_text(deck):
    """A bench deck with the + continuations joined."""
    return re.sub(r"\n\+", " ", (ROOT / "benches" / deck).read_text())


def start_errors(text):
    """Every way a deck's ops depart from the power-up start: a guess that is
    not 0 V during the power-up, a guessed node whose last voltage is not
    carried into its parameter before the first op, stepping left on."""
    errors = []
    lines = [line.strip() for line in text.splitlines()]
    nodesets = [line for line in lines if line.startswith(".nodeset")]
    if len(nodesets) != 1:
        return [f"{len(nodesets)} .nodeset lines"]
    entries = [re.fullmatch(r"v\(([^)]+)\)=\{(\w+)\}", entry)
               for entry in nodesets[0].split()[1:]]
    if not all(entries):
        errors.append("a .nodeset entry is not a parameter")
    guess = {entry[2]: entry[1] for entry in entries if entry}
    params = dict(word.split("=", 1) for line in lines if line.startswith(".param ")
                  for word in line.split()[1:])
    for param in guess:
        if params.get(param) != "0":
            errors.append(f"{param} starts at {params.get(param)}, not 0")
    options = " ".join(line for line in lines if line.startswith(".option"))
    for setting in ("gminsteps=0", "srcsteps=0"):
        if setting not in options.split():
            errors.append(f"no {setting} card")

    control = [" ".join(line.split()) for line in lines[lines.index(".control"):]]
    analyses = [index for index, line in enumerate(control)
                if line.split()[:1] in (["op"], ["ac"], ["tran"])]
    if not analyses or "op" not in control:
        return errors + ["no power-up and op"]
    if "optran 1 0 0 0 1n 0" not in control[:analyses[0]]:
        errors.append("the transient op is not off before the first analysis")
    power_up = analyses[0]
    if not re.fullmatch(r"tran \S+ \S+ 0 \S+ uic", control[power_up]):
        errors.append(f"the first analysis is {control[power_up]!r}, not a uic power-up")
    first_op = control.index("op")
    carried = control[power_up:first_op]
    if "reset" not in carried:
        errors.append("no reset between the power-up and the first op")
    for param, node in guess.items():
        if f"let {param} = v({node})[last]" not in carried:
            errors.append(f"the last v({node}) is not kept in {param}")
        if f"alterparam {param} = $&{param}" not in carried:
            errors.append(f"{param} is not set from the power-up")
    return errors


@pytest.mark.parametrize("deck", POWERED_DECKS)
def test_deck_ops_start_from_the_power_up(deck):
    assert start_errors(deck_text(deck)) == []


@pytest.mark.parametrize("deck", ["psrr.sp", "loops.sp", "trim.sp", "tc.sp"])
def test_deck_supply_has_dc_value_and_ramp(deck):
    # the op takes the DC value, the power-up the ramp (powerup_probe.sp)
    text = deck_text(deck)
    assert re.search(r"^Vsup\s+supply 0 DC \{vdd\}( AC 1)? PWL\(0 0 10u \{vdd\}\)$", text, re.M)


def test_tc_carries_every_op():
    # each op of the temperature sweep starts from the one before it
    text  = deck_text("tc.sp")
    body  = text[text.index("foreach temp_c"):text.index("\nend\n")].splitlines()
    lines = [" ".join(line.split()) for line in body]
    nodes = re.findall(r"v\(([^)]+)\)=\{(\w+)\}", text)
    assert len(nodes) == len(GUESS)
    after = lines[lines.index("op"):]
    for node, param in nodes:
        assert f"alterparam {param} = $&v({node})" in after


@pytest.mark.parametrize("mistake, message", [
    (lambda text: text.replace("guess_nbias=0", "guess_nbias=0.655"), "guess_nbias starts at"),
    (lambda text: re.sub(r"(?m)^alterparam guess_ctat_gate .*\n", "", text),
     "guess_ctat_gate is not set"),
    (lambda text: text.replace("v(xdut.xa2.comp)[last]", "v(xdut.xa1.comp)[last]"),
     "v(xdut.xa2.comp) is not kept"),
    (lambda text: text.replace(" srcsteps=0", ""), "no srcsteps=0"),
    (lambda text: text.replace("optran 1 0 0 0 1n 0\n", ""), "transient op"),
    (lambda text: text.replace("tran 200n 80u 0 200n uic", "tran 200n 80u 0 200n"),
     "not a uic power-up"),
    (lambda text: text.replace("v(xdut.pbias)={guess_pbias}", "v(xdut.pbias)=0.6"),
     "not a parameter"),
], ids=["guess_not_zero", "carry_missing", "wrong_node", "source_stepping", "optran_left",
        "no_uic", "fixed_guess"])
def test_start_mistakes_caught(mistake, message):
    text  = deck_text("psrr.sp")
    wrong = mistake(text)
    assert wrong != text
    assert any(message in error for error in start_errors(wrong)), start_errors(wrong)


def test_power_up_probe_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH; the power-up probe cannot run")
    shutil.copy(CASES / "powerup_probe.sp", tmp_path)
    result = subprocess.run([ngspice, "-b", "powerup_probe.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    # the power-up follows the ramp from 0 V, the guess at 0 V throughout
    names = ["supply", "mid", "check"]
    tran  = read_wrdata(tmp_path / "powerup_tran.dat", names)
    time  = tran["scale"]
    assert time[0] < benchpost.UIC_FIRST_S
    assert tran["mid"][0] == pytest.approx(0.0, abs=1e-4)
    assert np.interp(5e-6, time, tran["supply"]) == pytest.approx(0.9, abs=1e-9)
    assert tran["check"] == pytest.approx(np.zeros_like(time))
    assert tran["mid"][-1] == pytest.approx(1.35, abs=1e-6)

    # the op takes the DC value, with the guess from the last point
    op = read_wrdata(tmp_path / "powerup_op.dat", names)
    assert op["supply"] == pytest.approx([1.8], abs=1e-12)
    assert op["mid"] == pytest.approx([1.35], abs=1e-9)
    assert op["check"] == pytest.approx([tran["mid"][-1]], abs=1e-5)


# ----------------------------------------------------------------------
# supply history: helpers
# ----------------------------------------------------------------------
def history_time(stop, step=50e-9):
    """A uic transient at the decks' maximum step, the first point a step after 0."""
    return np.concatenate([[0.5e-9], np.arange(1, int(round(stop / step)) + 1) * step])


def write_history(folder, deck, file, time, supply, knots, op=NOMINAL, changes=None):
    """Every node at its op once the first 10 us are past, vdd the given
    waveform, vref its op times the knots; changes: node -> function of time
    added to that node."""
    level = np.clip(time / 10e-6, 0, 1)
    waves = {name: value * level for name, value in op.items()}
    waves["vdd"]  = supply(time)
    waves["vref"] = op["vref"] * np.interp(time, *knots)
    for name, change in (changes or {}).items():
        waves[name] = waves[name] + change(time)
    write_deck_file(folder, deck, file, time, waves)


def creep(stop, millivolts):
    """vref rising by millivolts over the 10 us before stop, then back."""
    def change(time):
        return np.interp(time, [stop - 10e-6, stop, stop + 1e-9], [0, millivolts, 0]) / 1e3
    return change


def settle_through(top, fall_s, final=1.0):
    """Time at which a straight line from top to final, fall_s long, enters the
    1% band about final; top and final as shares of vref."""
    edge = final * (1 + np.sign(top - final) * benchpost.SETTLE_BAND)
    return (top - edge) / (top - final) * fall_s


# The zero state: the core at a hundredth of its current and vref at 1 mV
ZERO_STATE = operating_point(vref=0.001, ptat_top=0.02, q2_emitter=0.02 - 0.02e-6 * R1_OHM)


def run_history(monkeypatch, capsys, bench, folder, vdd="1.8", **parameters):
    """main() on one folder, with the deck parameters set or cleared."""
    for name in ("tr", "vret"):
        variable = f"SIGNOFF_{name.upper()}"
        if name in parameters:
            monkeypatch.setenv(variable, parameters[name])
        else:
            monkeypatch.delenv(variable, raising=False)
    return run_main(monkeypatch, capsys, bench, folder, vdd)


# ----------------------------------------------------------------------
# startup: overshoot and settling after the ramp
# ----------------------------------------------------------------------
# The ramp ends at 10 us; the settling by hand is that of the known-answer
# test less 10 us. The undershoot alone rises to 500 mV at 20 us, dips to
# 450 mV at 30 us and enters the band again at 39 us.
@pytest.mark.parametrize("knots, over_mv, after_us", [
    (OVERSHOOT,  100.0, 29.0),
    (FROM_BELOW, 0.0,   9.8),
    (UNDERSHOOT, 100.0, 19.0),
    (SLOW_TAIL,  0.0,   9.8792),
    (([0, 20e-6, 30e-6, 40e-6, 150e-6], [0, 1.0, 0.9, 1.0, 1.0]), 0.0, 29.0),
], ids=["overshoot", "from_below", "undershoot", "slow_tail", "undershoot_alone"])
def test_startup_after_ramp_known_answer(tmp_path, knots, over_mv, after_us):
    write_startup(tmp_path, knots=knots)
    figures = benchpost.startup(tmp_path, VDD)
    assert figures["over_mv"] == pytest.approx(over_mv, abs=1e-6)
    assert figures["settle_after_ramp_us"] == pytest.approx(after_us, abs=1e-4)
    assert figures["over_mv"] == pytest.approx(
        figures["vref_peak_mv"] - figures["vout_final_mv"], abs=1e-9)


def ramp_to(supply, ramp_s=10e-6):
    return lambda time: np.interp(time, [0, ramp_s], [0, supply])


# A 10 us ramp to 1.98 V: 550 mV at 12 us, back to 500 mV at 32 us
def test_startup_at_1v98(tmp_path):
    write_history(tmp_path, "startup.sp", "startup.dat", STARTUP_TIME, ramp_to(1.98),
                  ([0, 12e-6, 32e-6, 150e-6], [0, 1.1, 1.0, 1.0]))
    figures = benchpost.startup(tmp_path, 1.98)
    assert figures["over_mv"] == pytest.approx(50.0, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(12 + settle_through(1.1, 20), abs=1e-6)
    assert figures["settle_after_ramp_us"] == pytest.approx(2 + 18.0, abs=1e-6)
    assert figures["vref_peak_mv"] == pytest.approx(550.0, abs=1e-6)


# Ramps to the corner supply instead of 1.98 V, over 20 us, and 10 mV short
@pytest.mark.parametrize("supply", [ramp_to(1.8), ramp_to(1.98, 20e-6), ramp_to(1.97)],
                         ids=["corner_supply", "slow_ramp", "short_by_10mv"])
def test_startup_other_supply(tmp_path, supply):
    write_history(tmp_path, "startup.sp", "startup.dat", STARTUP_TIME, supply, OVERSHOOT)
    with pytest.raises(BenchError, match="vdd is"):
        benchpost.startup(tmp_path, 1.98)


def test_startup_ramp_from_the_row(tmp_path, monkeypatch, capsys):
    # a 20 us ramp passes only when the post is told so, and the settling
    # after it counts from 20 us: 39 us from the start, 19 us after the ramp
    write_history(tmp_path, "startup.sp", "startup.dat", STARTUP_TIME, ramp_to(VDD, 20e-6),
                  OVERSHOOT)
    code, output = run_history(monkeypatch, capsys, "startup", tmp_path)
    assert code == 1 and output.out == "" and "vdd is" in output.err
    code, output = run_history(monkeypatch, capsys, "startup", tmp_path, tr="2e-05")
    assert code == 0, output.err
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(printed["settle_us"]) == pytest.approx(39.0, abs=1e-4)
    assert float(printed["settle_after_ramp_us"]) == pytest.approx(19.0, abs=1e-4)


def test_startup_final_still_moving(tmp_path):
    # 0.3 mV of creep over the last 10 us: the halves differ by 0.15 mV
    write_history(tmp_path, "startup.sp", "startup.dat", STARTUP_TIME, ramp_to(VDD), OVERSHOOT,
                  changes={"vref": creep(150e-6, 0.3)})
    with pytest.raises(BenchError, match="still moves"):
        benchpost.startup(tmp_path, VDD)


def test_startup_dead_core_new_figures(tmp_path):
    write_startup(tmp_path, op=ZERO_STATE, knots=([0, 150e-6], [1.0, 1.0]))
    figures = benchpost.startup(tmp_path, VDD)
    assert figures["settle_after_ramp_us"] == pytest.approx(150.0, abs=1e-9)
    assert figures["over_mv"] == pytest.approx(0.0, abs=1e-9)


def test_startup_run_too_short_for_the_ramp(tmp_path):
    write_history(tmp_path, "startup.sp", "startup.dat", history_time(20e-6),
                  ramp_to(VDD, 15e-6), FROM_BELOW)
    with pytest.raises(BenchError, match="before the end of the 15 us ramp"):
        benchpost.startup(tmp_path, VDD, ramp_s=15e-6)


# ----------------------------------------------------------------------
# supply_ramp
# ----------------------------------------------------------------------
def write_ramp(folder, ramp_s, knots, op=NOMINAL, supply=None, stop=None, changes=None):
    """supply_ramp.dat of a ramp of ramp_s to 1.8 V held 60 us; knots from the
    end of the ramp."""
    stop = ramp_s + 60e-6 if stop is None else stop
    times, shares = knots
    write_history(folder, "supply_ramp.sp", "supply_ramp.dat", history_time(stop),
                  supply or ramp_to(VDD, ramp_s),
                  (np.concatenate([[0], ramp_s + np.asarray(times), [stop + 1e-6]]),
                   np.concatenate([[0], shares, [shares[-1]]])),
                  op=op, changes=changes)


# Knots from the end of the ramp. Above: 550 mV 5 us after it, back to
# 500 mV by 25 us. Early: 600 mV 50 us before the end, settled 20 us
# before it. Below: 450 mV 5 us after, back by 25 us.
RAMP_ABOVE = ([-50e-6, 5e-6, 25e-6], [1.0, 1.1, 1.0])
RAMP_EARLY = ([-100e-6, -50e-6, -20e-6], [1.0, 1.2, 1.0])
RAMP_BELOW = ([-50e-6, 5e-6, 25e-6], [1.0, 0.9, 1.0])


@pytest.mark.parametrize("ramp_s", [300e-6, 1e-3], ids=["300us", "1ms"])
@pytest.mark.parametrize("knots, over_mv, settle_us", [
    (RAMP_ABOVE, 50.0,  5 + settle_through(1.1, 20)),
    (RAMP_EARLY, 100.0, 0.0),
    (RAMP_BELOW, 0.0,   5 + 18.0),
], ids=["above", "early", "below"])
def test_supply_ramp_known_answer(tmp_path, ramp_s, knots, over_mv, settle_us):
    write_ramp(tmp_path, ramp_s, knots)
    figures = benchpost.supply_ramp(tmp_path, VDD, ramp_s)
    assert figures["over_mv"] == pytest.approx(over_mv, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(settle_us, abs=1e-6)
    assert figures["vout_final_mv"] == pytest.approx(500.0, abs=1e-6)


def test_supply_ramp_settling_by_hand():
    # 550 mV falling to 500 mV over 20 us enters 505 mV after 18 us
    assert 5 + settle_through(1.1, 20) == pytest.approx(23.0, abs=1e-12)
    # 450 mV rising to 500 mV over 20 us enters 495 mV after 18 us as well
    assert 5 + settle_through(0.9, 20) == pytest.approx(23.0, abs=1e-12)


def test_supply_ramp_final_above_the_start(tmp_path):
    # settling 2 mV higher: the final is 502 mV, the band 5.02 mV
    write_ramp(tmp_path, 300e-6, ([-50e-6, 5e-6, 25e-6], [1.0, 1.1, 1.004]))
    figures = benchpost.supply_ramp(tmp_path, VDD, 300e-6)
    assert figures["vout_final_mv"] == pytest.approx(502.0, abs=1e-6)
    assert figures["over_mv"] == pytest.approx(48.0, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(5 + settle_through(1.1, 20, 1.004), abs=1e-6)


# The deck ramps over another length, to another supply, or late
@pytest.mark.parametrize("supply", [ramp_to(VDD, 1e-3), ramp_to(1.62, 300e-6),
                                    ramp_to(VDD, 10e-6),
                                    lambda time: ramp_to(VDD, 300e-6)(time - 5e-6)],
                         ids=["1ms_ramp", "to_1v62", "10us_ramp", "late"])
def test_supply_ramp_other_supply(tmp_path, supply):
    write_ramp(tmp_path, 300e-6, RAMP_ABOVE, supply=supply)
    with pytest.raises(BenchError, match="vdd is"):
        benchpost.supply_ramp(tmp_path, VDD, 300e-6)


def test_supply_ramp_run_too_short(tmp_path):
    write_ramp(tmp_path, 300e-6, RAMP_ABOVE, stop=350e-6)
    with pytest.raises(BenchError, match="at least 360 us"):
        benchpost.supply_ramp(tmp_path, VDD, 300e-6)


def test_supply_ramp_dead_core(tmp_path, capsys):
    write_ramp(tmp_path, 300e-6, ([0], [1.0]), op=ZERO_STATE)
    figures = benchpost.supply_ramp(tmp_path, VDD, 300e-6)
    assert figures["settle_us"] == pytest.approx(360.0, abs=1e-9)
    assert figures["vout_final_mv"] == pytest.approx(1.0, abs=1e-9)
    assert "core is off" in capsys.readouterr().err


@pytest.mark.parametrize("op", [
    operating_point(vref=0.300),
    operating_point(vref=0.001, q2_emitter=core_volts(0.4e-6)),
    operating_point(ctat_top=1.95),
], ids=["stuck_300mv", "core_at_a_fifth", "node_above_the_rail"])
def test_supply_ramp_wrong_state(tmp_path, op):
    write_ramp(tmp_path, 300e-6, ([0], [1.0]), op=op)
    with pytest.raises(BenchError, match="operating point rejected"):
        benchpost.supply_ramp(tmp_path, VDD, 300e-6)


def test_supply_ramp_final_still_moving(tmp_path):
    write_ramp(tmp_path, 300e-6, RAMP_ABOVE, changes={"vref": creep(360e-6, 0.3)})
    with pytest.raises(BenchError, match="still moves"):
        benchpost.supply_ramp(tmp_path, VDD, 300e-6)


# ----------------------------------------------------------------------
# brownout and the supply cut of the review
# ----------------------------------------------------------------------
def dip_vdd(vdd=VDD, back=None, levels=(1.4, 0.9)):
    """The supply of brownout.sp by hand: 60 us after power-up the first dip
    falls in 1 us, holds 50 us and returns by 121 us, the second 121 us later."""
    back = vdd if back is None else back
    knots, values = [0, 10e-6], [0, vdd]
    for index, level in enumerate(levels):
        start = 60e-6 + index * 121e-6
        knots += [start, start + 1e-6, start + 51e-6, start + 61e-6]
        values += [values[-1], level, level, back]
    return lambda time: np.interp(time, knots, values)


def dip_knots(shapes):
    """vref knots of a dip deck. Each dip is (peak, final, fall_s): vref drops to
    0.6 of its op during the dip, jumps to peak 2 us after the return and
    falls straight to final in fall_s; all as shares of the op."""
    knots, values = [0, 30e-6], [0, 1.0]
    for index, (peak, final, fall_s) in enumerate(shapes):
        start = 60e-6 + index * 121e-6
        back = start + 61e-6
        knots += [start, start + 1e-6, back, back + 2e-6, back + 2e-6 + fall_s]
        values += [values[-1], 0.6, 0.6, peak, final]
    return knots + [knots[-1] + 1.0], values + [values[-1]]


BROWNOUT_TIME = history_time(302e-6)
CUT_TIME      = history_time(181e-6)

# (peak, final, fall) of each dip: a 100 mV overshoot that settles 2 mV up,
# and a 300 mV one back to 500 mV; and a return from below
SMALL_KICK = (1.2, 1.004, 10e-6)
LARGE_KICK = (1.6, 1.004, 20e-6)
FROM_UNDER = (0.9, 1.004, 10e-6)


def write_brownout(folder, shapes=(SMALL_KICK, LARGE_KICK), op=NOMINAL, supply=None,
                   time=BROWNOUT_TIME, changes=None):
    write_history(folder, "brownout.sp", "brownout.dat", time, supply or dip_vdd(),
                  dip_knots(shapes), op=op, changes=changes)


def write_cut(folder, shape=LARGE_KICK, op=NOMINAL, supply=None):
    write_history(folder, "../review/supply_cut.sp", "supply_cut.dat", CUT_TIME,
                  supply or dip_vdd(levels=(0.0,)), dip_knots([shape]), op=op)


def dip_figures(shape, before):
    """over_mv and settle_us of one dip by hand, from the final before it."""
    peak, final, fall_s = shape
    return (max(peak, before, final) - final) * 500, 2 + settle_through(peak, fall_s * 1e6, final)


def test_dip_figures_by_hand():
    # 800 mV falling to 502 mV over 20 us enters 507.02 mV after 19.66 us
    assert dip_figures(LARGE_KICK, 1.004) == pytest.approx(
        (298.0, 2 + 20 * (1.6 - 1.01404) / (1.6 - 1.004)), abs=1e-9)
    # 450 mV rising to 502 mV over 10 us enters 496.98 mV after 9.035 us
    assert dip_figures(FROM_UNDER, 1.004) == pytest.approx(
        (0.0, 2 + 10 * (0.99396 - 0.9) / (1.004 - 0.9)), abs=1e-9)


# Unequal dips in both orders, so that a post that swaps them is caught, and
# a return from below, whose over_mv is nothing
@pytest.mark.parametrize("high, low", [
    (SMALL_KICK, LARGE_KICK), (LARGE_KICK, SMALL_KICK), (FROM_UNDER, SMALL_KICK),
], ids=["low_worse", "high_worse", "high_from_below"])
def test_brownout_known_answer(tmp_path, high, low):
    write_brownout(tmp_path, shapes=(high, low))
    figures = benchpost.brownout(tmp_path, VDD)
    high_over, high_settle = dip_figures(high, 1.0)
    low_over, low_settle = dip_figures(low, high[1])
    assert figures["dip_high_over_mv"]   == pytest.approx(high_over, abs=1e-6)
    assert figures["dip_high_settle_us"] == pytest.approx(high_settle, abs=1e-6)
    assert figures["dip_low_over_mv"]    == pytest.approx(low_over, abs=1e-6)
    assert figures["dip_low_settle_us"]  == pytest.approx(low_settle, abs=1e-6)
    assert figures["dip_high_final_mv"]  == pytest.approx(502.0, abs=1e-6)
    assert figures["dip_low_final_mv"]   == pytest.approx(502.0, abs=1e-6)
    assert figures["dip_over_mv"]   == pytest.approx(max(high_over, low_over), abs=1e-6)
    assert figures["dip_settle_us"] == pytest.approx(max(high_settle, low_settle), abs=1e-6)


def test_brownout_over_counts_the_dip_before_the_return(tmp_path):
    # vref kicked 151 mV up halfway down its fall into the second dip, from
    # 401 mV to 552 mV, 50 mV above the final value
    def kick(time):
        return np.interp(time, [181e-6, 181.5e-6, 182e-6], [0, 0.151, 0])
    write_brownout(tmp_path, shapes=(SMALL_KICK, FROM_UNDER), changes={"vref": kick})
    figures = benchpost.brownout(tmp_path, VDD)
    assert figures["dip_low_over_mv"] == pytest.approx(50.0, abs=1e-6)
    assert figures["dip_high_over_mv"] == pytest.approx(98.0, abs=1e-6)


def test_brownout_return_to_another_level(tmp_path):
    write_brownout(tmp_path, supply=dip_vdd(1.62, 1.98))
    figures = benchpost.brownout(tmp_path, 1.62, back=1.98)
    assert figures["dip_over_mv"] == pytest.approx(298.0, abs=1e-6)
    with pytest.raises(BenchError, match="vdd is"):
        benchpost.brownout(tmp_path, 1.62)


# Supplies other than the deck's: the dips swapped, both to 0.9 V, the
# return to 1.62 V instead of 1.8 V, the second dip 1 us late
@pytest.mark.parametrize("supply", [
    dip_vdd(levels=(0.9, 1.4)), dip_vdd(levels=(0.9, 0.9)), dip_vdd(back=1.62),
    lambda time: np.where(time > 180e-6, dip_vdd()(time - 1e-6), dip_vdd()(time)),
], ids=["dips_swapped", "both_low", "returns_low", "second_late"])
def test_brownout_other_supply(tmp_path, supply):
    write_brownout(tmp_path, supply=supply)
    with pytest.raises(BenchError, match="vdd is"):
        benchpost.brownout(tmp_path, VDD)


def test_brownout_dead_core(tmp_path, capsys):
    write_brownout(tmp_path, shapes=((1.0, 1.0, 1e-6), (1.0, 1.0, 1e-6)), op=ZERO_STATE)
    figures = benchpost.brownout(tmp_path, VDD)
    assert figures["dip_high_settle_us"] == pytest.approx(302.0, abs=1e-9)
    assert figures["dip_low_settle_us"] == pytest.approx(302.0, abs=1e-9)
    assert figures["dip_settle_us"] == pytest.approx(302.0, abs=1e-9)
    assert capsys.readouterr().err.count("core is off") == 2


def test_brownout_core_lost_in_the_low_dip(tmp_path, capsys):
    # the core survives the first dip and stays off after the second
    def lost(time):
        return np.where(time > 182e-6, -0.999 * NOMINAL["vref"], 0.0)

    def off(time):
        return np.where(time > 182e-6, core_volts(0.02e-6) - core_volts(2e-6), 0.0)
    write_brownout(tmp_path, shapes=(SMALL_KICK, (1.004, 1.004, 1e-6)),
                   changes={"vref": lost, "q2_emitter": off})
    figures = benchpost.brownout(tmp_path, VDD)
    assert figures["dip_high_settle_us"] == pytest.approx(dip_figures(SMALL_KICK, 1.0)[1],
                                                          abs=1e-6)
    assert figures["dip_low_settle_us"] == pytest.approx(302.0, abs=1e-9)
    assert figures["dip_settle_us"] == pytest.approx(302.0, abs=1e-9)
    assert "before 302 us" in capsys.readouterr().err


def test_brownout_wrong_state_after_a_dip(tmp_path):
    # the core comes back from the second dip at a fifth of its current
    def weak(time):
        return np.where(time > 242e-6, core_volts(0.4e-6) - core_volts(2e-6), 0.0)
    write_brownout(tmp_path, changes={"q2_emitter": weak})
    with pytest.raises(BenchError, match="292.00 to 302.00 us: operating point rejected: "
                                         "core current"):
        benchpost.brownout(tmp_path, VDD)


def test_brownout_not_settled_before_the_first_dip(tmp_path):
    write_brownout(tmp_path, changes={"vref": creep(60e-6, 0.3)})
    with pytest.raises(BenchError, match="still moves"):
        benchpost.brownout(tmp_path, VDD)


@pytest.mark.parametrize("stop", [181e-6, 302e-6])
def test_brownout_final_still_moving(tmp_path, stop):
    write_brownout(tmp_path, changes={"vref": creep(stop, 0.3)})
    with pytest.raises(BenchError, match="still moves"):
        benchpost.brownout(tmp_path, VDD)


@pytest.mark.parametrize("time", [BROWNOUT_TIME[BROWNOUT_TIME < 300e-6], BROWNOUT_TIME + 1e-6],
                         ids=["cut_short", "late_start"])
def test_brownout_transient_span(tmp_path, time):
    write_brownout(tmp_path, time=time)
    with pytest.raises(BenchError, match="runs from"):
        benchpost.brownout(tmp_path, VDD)


def test_supply_cut_known_answer(tmp_path):
    write_cut(tmp_path)
    over, settle = dip_figures(LARGE_KICK, 1.0)
    figures = benchpost.supply_cut(tmp_path, VDD)
    assert figures["over_mv"] == pytest.approx(over, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(settle, abs=1e-6)
    assert figures["vout_final_mv"] == pytest.approx(502.0, abs=1e-6)


@pytest.mark.parametrize("supply", [dip_vdd(levels=(0.9,)), dip_vdd(levels=(1.4, 0.9))],
                         ids=["to_0v9", "brownout"])
def test_supply_cut_other_supply(tmp_path, supply):
    write_cut(tmp_path, supply=supply)
    with pytest.raises(BenchError, match="vdd is"):
        benchpost.supply_cut(tmp_path, VDD)


# ----------------------------------------------------------------------
# supply history: decks against the posts
# ----------------------------------------------------------------------
def deck_sources(path, values):
    """The PWL knots of Vsup and Vtrim4 of a deck, parameters replaced by values."""
    text = re.sub(r"\n\+", " ", path.read_text())
    for name, value in values.items():
        text = text.replace(f"{{{name}}}", repr(value))
    knots = {}
    for source in ("Vsup", "Vtrim4"):
        match = re.search(rf"^{source}\s+\S+\s+0\s+PWL\(([^)]*)\)", text, re.M)
        assert match, f"{path.name} has no PWL source {source}"
        words = [spice_number(word) for word in match[1].split()]
        knots[source] = (words[0::2], words[1::2])
    return knots


@pytest.mark.parametrize("vdd, back", [(1.8, 1.8), (1.62, 1.98)])
def test_brownout_deck_matches_the_post(vdd, back):
    grid = np.linspace(0, 302e-6, 30201)
    for times, values in deck_sources(ROOT / "benches/brownout.sp",
                                      {"vdd": vdd, "vret": back}).values():
        deck = np.interp(grid, times, values)
        post = benchpost.dip_supply(grid, vdd, benchpost.BROWNOUT_DIPS_V.values(), back)
        assert deck == pytest.approx(post, abs=1e-12)
        assert deck == pytest.approx(dip_vdd(vdd, back)(grid), abs=1e-12)
    text = deck_text("brownout.sp")
    assert re.search(r"^\.param vret=\{vdd\}$", text, re.M)
    assert re.search(r"^tran 50n 302u 0 50n uic$", text, re.M)


def test_supply_cut_deck_matches_the_post():
    grid = np.linspace(0, 181e-6, 18101)
    for times, values in deck_sources(ROOT / "review/supply_cut.sp", {"vdd": 1.8}).values():
        deck = np.interp(grid, times, values)
        post = benchpost.dip_supply(grid, 1.8, benchpost.CUT_DIPS_V.values(), 1.8)
        assert deck == pytest.approx(post, abs=1e-12)
    text = re.sub(r"\n\+", " ", (ROOT / "review/supply_cut.sp").read_text())
    assert re.search(r"^tran 50n 181u 0 50n uic$", text, re.M)


def test_supply_ramp_deck_matches_the_post():
    text = deck_text("supply_ramp.sp")
    for source in ("Vsup", "Vtrim4"):
        assert re.search(rf"^{source}\s+\S+\s+0\s+PWL\(0 0 \{{tr\}} \{{vdd\}}\)$", text, re.M)
    assert re.search(r"^\.tran \{tr / 4000\} \{tr \+ 60u\} 0 \{tr / 4000\} uic$", text, re.M)
    assert not re.search(r"^\.param\s+tr\b", text, re.M | re.I)
    assert benchpost.RAMP_HOLD_S == pytest.approx(60e-6)


def test_startup_deck_matches_the_post():
    text = deck_text("startup.sp")
    for source in ("Vsup", "Vtrim4"):
        assert re.search(rf"^{source}\s+\S+\s+0\s+PWL\(0 0 10u \{{vdd\}}\)$", text, re.M)
    assert benchpost.STARTUP_RAMP_S == pytest.approx(10e-6)


def test_history_decks_write_the_nodes_of_the_post():
    for deck, file in (("supply_ramp.sp", "supply_ramp.dat"), ("brownout.sp", "brownout.dat"),
                       ("../review/supply_cut.sp", "supply_cut.dat"),
                       ("../review/startup_ramp.sp", "supply_ramp.dat")):
        assert deck_columns(deck, file) == benchpost.TRAN_NODES


def startup_post_ramps():
    """(deck, ramp in its PWL, ramp the post takes) of every bench on the startup post."""
    found = []
    for config in ("signoff/pheref.toml", "review/pheref_review.toml"):
        with open(ROOT / config, "rb") as handle:
            benches = tomllib.load(handle)["bench"]
        for bench in benches:
            post = bench.get("post", "")
            if not post.endswith("pheref.benchpost startup"):
                continue
            told = re.search(r"\bSIGNOFF_TR=(\S+)", post)
            taken = float(told[1]) if told else benchpost.STARTUP_RAMP_S
            text = (ROOT / bench["deck"]).read_text()
            for source in ("Vsup", "Vtrim4"):
                match = re.search(rf"^{source}\s+\S+\s+0\s+PWL\(0 0 (\S+) \{{vdd[^}}]*\}}\)$",
                                  text, re.M)
                assert match, f"{bench['deck']}: {source} is no single ramp to vdd"
                found.append((bench["deck"], spice_number(match[1]), taken))
    return found


def test_startup_posts_know_the_ramp():
    # startup.sp and the review decks at other codes ramp in 10 us, the slow one in 10 ms
    ramps = startup_post_ramps()
    assert {deck for deck, _, _ in ramps} >= {"benches/startup.sp", "review/startup_code.sp",
                                              "review/startup_slow.sp"}
    for deck, ramp, taken in ramps:
        assert ramp == pytest.approx(taken, rel=1e-9), deck


# ----------------------------------------------------------------------
# supply history: data files and the command line
# ----------------------------------------------------------------------
HISTORY = {
    "supply_ramp": ("supply_ramp.dat", lambda folder: write_ramp(folder, 300e-6, RAMP_ABOVE),
                    {"tr": "0.0003"}),
    "brownout":    ("brownout.dat", write_brownout, {}),
    "supply_cut":  ("supply_cut.dat", write_cut, {}),
}


@pytest.mark.filterwarnings("ignore:loadtxt. input contained no data")
@pytest.mark.parametrize("case", CORRUPTIONS)
@pytest.mark.parametrize("bench", HISTORY)
def test_history_rejects_data_file(tmp_path, monkeypatch, capsys, bench, case):
    file, writer, parameters = HISTORY[bench]
    writer(tmp_path)
    corrupt(tmp_path / file, case)
    code, output = run_history(monkeypatch, capsys, bench, tmp_path, **parameters)
    assert code != 0
    assert output.out == ""
    assert file in output.err


@pytest.mark.parametrize("bench", HISTORY)
def test_history_main_prints_figures(tmp_path, monkeypatch, capsys, bench):
    file, writer, parameters = HISTORY[bench]
    writer(tmp_path)
    code, output = run_history(monkeypatch, capsys, bench, tmp_path, **parameters)
    assert code == 0, output.err
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    assert "over_mv" in printed or "dip_over_mv" in printed
    expected = {"supply_ramp": lambda: benchpost.supply_ramp(tmp_path, VDD, 300e-6),
                "brownout":    lambda: benchpost.brownout(tmp_path, VDD),
                "supply_cut":  lambda: benchpost.supply_cut(tmp_path, VDD)}[bench]()
    assert list(printed) == list(expected)
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, rel=1e-5, abs=1e-9)


def test_brownout_main_takes_the_return_level(tmp_path, monkeypatch, capsys):
    write_brownout(tmp_path, supply=dip_vdd(1.62, 1.98))
    code, output = run_history(monkeypatch, capsys, "brownout", tmp_path, vdd="1.62")
    assert code == 1 and "vdd is" in output.err
    code, output = run_history(monkeypatch, capsys, "brownout", tmp_path, vdd="1.62",
                               vret="1.98")
    assert code == 0, output.err
    assert "dip_over_mv = 298\n" in output.out


@pytest.mark.parametrize("parameters, message", [
    ({}, "SIGNOFF_TR is not set"),
    ({"tr": "300u"}, "SIGNOFF_TR '300u' is not a positive number"),
    ({"tr": "0"}, "is not a positive number"),
    ({"tr": "nan"}, "is not a positive number"),
    ({"tr": "0.0001"}, "vdd is"),
], ids=["unset", "unit", "zero", "nan", "other_ramp"])
def test_supply_ramp_main_needs_the_ramp(tmp_path, monkeypatch, capsys, parameters, message):
    write_ramp(tmp_path, 300e-6, RAMP_ABOVE)
    code, output = run_history(monkeypatch, capsys, "supply_ramp", tmp_path, **parameters)
    assert code == 1
    assert output.out == ""
    assert message in output.err


@pytest.mark.parametrize("code_text, passes", [("16", True), ("18", False), ("x", False)])
@pytest.mark.parametrize("bench", HISTORY)
def test_history_mid_code_only(tmp_path, monkeypatch, capsys, bench, code_text, passes):
    file, writer, parameters = HISTORY[bench]
    writer(tmp_path)
    for name, value in parameters.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CODE", code_text)
    code = benchpost.main([bench])
    output = capsys.readouterr()
    if passes:
        assert code == 0, output.err
    else:
        assert code == 1 and output.out == "" and "mid-code only" in output.err


# ----------------------------------------------------------------------
# Supply floor of the review
# ----------------------------------------------------------------------
FLOOR_TIME = np.concatenate([[0.2e-9], np.arange(1, 1701) * 0.5e-6])


def floor_vdd(time):
    return benchpost.floor_supply(time, VDD)


def write_floor(folder, floor_v=1.40, rails=(1.30, 1.35), op=NOMINAL, supply=floor_vdd):
    """vref settled until the supply falls through floor_v, then 10 mV lower;
    each drive at 0.6 V until the supply falls through its rail level."""
    time  = FLOOR_TIME
    vdd   = supply(time)
    level = np.clip(time / 10e-6, 0, 1)
    waves = {name: value * level for name, value in op.items()}
    waves["vdd"] = vdd
    fallen = (time > 50e-6) & (vdd < floor_v)
    waves["vref"] = np.where(fallen, op["vref"] - 0.010, op["vref"] * level)
    for name, rail in zip(("a1_drive", "a2_drive"), rails):
        railed = (time > 50e-6) & (vdd < rail)
        waves[name] = np.where(railed, vdd, 0.6)
    write_deck_file(folder, "../review/floor.sp", "floor.dat", time, waves)


def test_floor_known_answer(tmp_path):
    write_floor(tmp_path, 1.40, (1.30, 1.35))
    figures = benchpost.floor(tmp_path, VDD)
    # the first sample below each level, on a fall of 0.5 mV a sample
    assert figures["floor_v"] == pytest.approx(1.40, abs=1e-3)
    assert figures["a1_rail_v"] == pytest.approx(1.30, abs=1e-3)
    assert figures["a2_rail_v"] == pytest.approx(1.35, abs=1e-3)


@pytest.mark.parametrize("rails", [(1.25, 1.45), (1.45, 1.25)])
def test_floor_drives_kept_apart(tmp_path, rails):
    write_floor(tmp_path, 1.40, rails)
    figures = benchpost.floor(tmp_path, VDD)
    assert (figures["a1_rail_v"], figures["a2_rail_v"]) == pytest.approx(rails, abs=1e-3)


def test_floor_drive_that_never_rails(tmp_path, capsys):
    write_floor(tmp_path, 1.40, (0.5, 1.35))
    figures = benchpost.floor(tmp_path, VDD)
    assert "a1_rail_v" not in figures
    assert figures["a2_rail_v"] == pytest.approx(1.35, abs=1e-3)
    assert "A1 drive does not rail" in capsys.readouterr().err


def test_floor_below_the_fall(tmp_path):
    write_floor(tmp_path, 0.9)
    with pytest.raises(BenchError, match="floor lies below"):
        benchpost.floor(tmp_path, VDD)


def test_floor_other_supply(tmp_path):
    write_floor(tmp_path, supply=lambda time: benchpost.floor_supply(time, 1.62))
    with pytest.raises(BenchError, match="vdd is"):
        benchpost.floor(tmp_path, VDD)


def test_floor_dead_core(tmp_path):
    dead = dict(NOMINAL, vref=0.0, q2_emitter=NOMINAL["ptat_top"])
    write_floor(tmp_path, op=dead)
    with pytest.raises(BenchError, match="core is off"):
        benchpost.floor(tmp_path, VDD)


def test_floor_missing_and_garbled(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        benchpost.floor(tmp_path, VDD)
    (tmp_path / "floor.dat").write_text("0.0 1.0 garbled\n")
    with pytest.raises(BenchError):
        benchpost.floor(tmp_path, VDD)
