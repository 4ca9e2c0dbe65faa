# ----------------------------------------------------------------------
# test_tc.py    Checks and figures of the tc bench
# ----------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from pheref import tc, trimmed
from pheref.benchpost import R1_OHM
from pheref.tc import (POINTS, TEMPS_C, WINDOW_MV, control_ops, corner_supply, figures,
                       reference_point)
from pheref.trimmed import NODES, POWER_UP_S, VECTORS, BenchError, failed_points, read_points

# vref, vdd, ptat_top, q2_emitter, unit_emitter, ctat_top, ptat_gate, ctat_gate
GOOD   = [0.5, 1.7998, 0.6975, 0.6439, 0.6974, 0.6973, 0.60, 0.58]
FALSE  = [0.195, 1.7998, 0.26, 0.25, 0.26, 0.26, 0.60, 0.58]
SUPPLY = 1.8


def sweep_points(vref_of=lambda temp: 0.5):
    points = np.tile(GOOD, (len(TEMPS_C), 1))
    points[:, 0] = [vref_of(temp) for temp in TEMPS_C]
    return points


def with_current(values, microamps):
    """A point whose core current through R1 is microamps."""
    values = list(values)
    values[NODES.index("xdut.xcore.q2_emitter")] = values[2] - microamps * 1e-6 * R1_OHM
    return values


# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------
def test_temperatures_of_the_plain_deck():
    assert TEMPS_C[0] == -40 and TEMPS_C[-1] == 125 and len(TEMPS_C) == 35
    assert 27 in TEMPS_C and list(TEMPS_C) == sorted(TEMPS_C)
    assert WINDOW_MV == pytest.approx((460.0, 540.0))


def test_one_op_a_temperature():
    lines = control_ops(TEMPS_C, 1.62)
    assert lines.index("set appendwrite") < lines.index(next(line for line in lines
                                                             if line.startswith("wrdata")))
    temps = [float(line.split("=")[1]) for line in lines if line.startswith("option temp=")]
    assert temps == list(TEMPS_C)
    assert lines.count("op") == len(TEMPS_C)
    assert lines.count("reset") == len(TEMPS_C) - 1
    assert lines.count("alterparam supply_v=1.62") == len(TEMPS_C) - 1
    assert not any(line.startswith("alterparam trim_bit") for line in lines)
    assert [line for line in lines if line.startswith("wrdata")] == \
        [f"wrdata {POINTS} {' '.join(VECTORS)}"] * len(TEMPS_C)
    assert "set num_threads=1" in lines


def test_circuit_follows_the_corner_supply(tmp_path):
    circuit = trimmed.circuit_text("t", tmp_path / "h", tmp_path / "n", [], tmp_path / "t",
                                   1.62)
    assert ".param supply_v=1.62 " in circuit and "Vsup  supply 0 {supply_v}" in circuit
    assert "Vtrim0 drive0 0 {supply_v*trim_bit0}" in circuit
    assert ".option gminsteps=0 reltol=1e-06 rshunt=1e12\n" in circuit


@pytest.mark.parametrize("text, supply", [("1.62", 1.62), ("1.98", 1.98)])
def test_corner_supply(monkeypatch, text, supply):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    assert corner_supply() == supply


@pytest.mark.parametrize("text", ["", "1.8V", "nan", "-1.8", "0"])
def test_corner_supply_rejects(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(BenchError, match="SIGNOFF_VDD"):
        corner_supply()


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------
@pytest.mark.parametrize("temp, microamps, passes", [
    (125, 4.5, True),     # 3.39 uA at 27 C
    (125, 5.5, False),    # 4.15 uA at 27 C
    (-40, 0.9, True),     # 1.16 uA at 27 C
    (-40, 0.7, False),    # 0.90 uA at 27 C
    (27,  4.1, False),
])
def test_core_current_referred_to_27c(temp, microamps, passes):
    points = sweep_points()
    index  = TEMPS_C.index(temp)
    points[index] = with_current(GOOD, microamps)
    assert failed_points(points, SUPPLY, WINDOW_MV, TEMPS_C) == ([] if passes else [index])


def test_false_solutions_fail_in_either_order():
    points = sweep_points()
    points[3] = FALSE
    assert failed_points(points, SUPPLY, WINDOW_MV, TEMPS_C) == [3]
    points = sweep_points()
    points[-2] = FALSE
    points[0]  = FALSE
    assert failed_points(points, SUPPLY, WINDOW_MV, TEMPS_C) == [0, len(TEMPS_C) - 2]


def test_reference_is_the_passing_op_nearest_27c():
    points = sweep_points(lambda temp: 0.5 + temp * 1e-6)
    reference = reference_point(points, [], SUPPLY)
    assert reference.temp_c == 27 and reference.vref_v == pytest.approx(0.500027)
    assert reference.supply == SUPPLY and reference.window_mv == WINDOW_MV

    at_27 = TEMPS_C.index(27)
    assert reference_point(points, [at_27], SUPPLY).temp_c == 25
    assert reference_point(points, [at_27, at_27 - 1], SUPPLY).temp_c == 30
    with pytest.raises(BenchError, match="no op"):
        reference_point(points, list(range(len(TEMPS_C))), SUPPLY)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def test_figures_known_answer():
    # a parabola with its vertex at 40 C: 1.445 mV span over 165 C
    points = sweep_points(lambda temp: 0.5 - 2e-7 * (temp - 40) ** 2)
    values = figures(points, SUPPLY, 2)
    v27    = 0.5 - 2e-7 * 13 ** 2
    assert values["tc_ppm"] == pytest.approx(2e-7 * 85 ** 2 / (v27 * 165) * 1e6, rel=1e-9)
    assert values["tc_ppm"] == pytest.approx(17.5163, abs=1e-4)
    assert values["vout_cold_mv"] == pytest.approx((0.5 - 2e-7 * 80 ** 2) * 1e3)
    assert values["vout_hot_mv"]  == pytest.approx((0.5 - 2e-7 * 85 ** 2) * 1e3)
    assert values["vout_27_mv"]   == pytest.approx(v27 * 1e3)
    assert values["mended_points"] == 2


def test_figures_refuse_a_failed_point():
    points = sweep_points()
    points[5] = FALSE
    with pytest.raises(BenchError, match=f"{TEMPS_C[5]} C: vref"):
        figures(points, SUPPLY, 0)


# ----------------------------------------------------------------------
# Whole bench on canned ngspice output
# ----------------------------------------------------------------------
def point_block(values):
    return " vref " + " ".join(VECTORS) + "\n" + \
        " ".join(f"{value:.10e}" for value in [values[0], *values]) + "\n"


def settled_text(vref):
    rows = []
    for time in np.linspace(0, POWER_UP_S, 301):
        values = list(GOOD)
        values[0] = vref
        rows.append(" ".join(f"{value:.10e}" for value in [time, *values]))
    return "\n".join(["time " + " ".join(VECTORS), *rows]) + "\n"


def analyses(temps):
    return "".join(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n" for temp in temps)


@pytest.fixture
def canned(tmp_path, monkeypatch):
    """Runs the bench on fixed ngspice results: the sweep holds FALSE at
    -30 C and 100 C, and every power-up settles 0.3 mV above the line."""
    points = sweep_points(lambda temp: 0.5 + 1e-6 * temp)
    failed = [TEMPS_C.index(-30), TEMPS_C.index(100)]
    for index in failed:
        points[index] = FALSE
    runs = []

    def run_ngspice(folder, stem, text, outputs, timeout, overflow_ok=False):
        runs.append((stem, text))
        if stem == "tc":
            return analyses(TEMPS_C), {POINTS: "".join(point_block(row) for row in points)}
        asked = [float(line.split("=")[1]) for line in text.splitlines()
                 if line.startswith("option temp=")]
        if stem == "reset_ops":
            texts = {"repeat_reset.dat": point_block(points[TEMPS_C.index(27)])}
            texts.update({name: point_block(FALSE) for name in outputs[1:]})
            return analyses(asked), texts
        texts = {"repeat_power_up.dat": point_block(points[TEMPS_C.index(27)])}
        texts.update({name: settled_text(0.5 + 1e-6 * temp + 0.3e-3)
                      for name, temp in zip(outputs[1:], asked[1:])})
        return analyses(asked), texts

    setup = (tmp_path, tmp_path / "header_tc.spice", tmp_path / "core.spice", [],
             tmp_path / "top.spice")
    monkeypatch.setattr(tc, "bench_setup", lambda: setup)
    monkeypatch.setattr(tc, "run_ngspice", run_ngspice)
    monkeypatch.setattr(trimmed, "run_ngspice", run_ngspice)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return runs, failed


def test_failed_points_are_powered_up(canned, tmp_path):
    runs, failed = canned
    values = tc.sweep()
    assert [stem for stem, _ in runs] == ["tc", "reset_ops", "power_up"]
    assert values["mended_points"] == 2
    assert (tmp_path / "mended_points.txt").read_text() == "1.8 V -30 C\n1.8 V 100 C\n"
    assert values["vout_cold_mv"] == pytest.approx(500 - 0.04)
    assert values["vout_27_mv"] == pytest.approx(500.027)
    assert (tmp_path / "power_up_points.txt").read_text() == "1.8 V -30 C\n1.8 V 100 C\n"
    # the powered-up point at 100 C sets the top of the box
    assert values["tc_ppm"] == pytest.approx((500.4 - 499.96) / (500.027 * 165) * 1e6, rel=1e-6)

    power_up = runs[2][1]
    assert "option temp=27" in power_up and "rshunt=1e12" in power_up
    assert "alter @vtrim4[pwl] = [ 0 0 10u 1.8 ]" in power_up


# A false op 5 mV off inside every window, in the middle and at either end
@pytest.mark.parametrize("temp, offset", [(-25, 5e-3), (-40, -5e-3), (125, 5e-3)])
def test_point_off_the_curve_is_powered_up(canned, monkeypatch, temp, offset):
    runs, failed = canned
    points = sweep_points(lambda temp: 0.5 + 1e-6 * temp)
    points[TEMPS_C.index(temp)][0] += offset
    run_canned = tc.run_ngspice
    monkeypatch.setattr(tc, "run_ngspice", lambda folder, stem, text, outputs, *args, **kwargs: (
        analyses(TEMPS_C), {POINTS: "".join(point_block(row) for row in points)})
        if stem == "tc" else run_canned(folder, stem, text, outputs, *args, **kwargs))
    values = tc.sweep()
    assert values["mended_points"] >= 1
    assert values["tc_ppm"] < 10


def test_point_still_off_after_its_power_up_fails(canned, monkeypatch):
    runs, failed = canned
    points = sweep_points(lambda temp: 0.5 + 1e-6 * temp)
    points[TEMPS_C.index(-25)][0] += 5e-3
    def still_off(folder, stem, text, outputs, *args, **kwargs):
        temps  = [float(line.split("=")[1]) for line in text.splitlines()
                  if line.startswith("option temp=")]
        repeat = point_block(points[TEMPS_C.index(27)])
        if stem == "reset_ops":
            off = list(GOOD)
            off[0] = 0.505
            return analyses(temps), {"repeat_reset.dat": repeat,
                                     **{name: point_block(off) for name in outputs[1:]}}
        return analyses(temps), {"repeat_power_up.dat": repeat,
                                 **{name: settled_text(0.505) for name in outputs[1:]}}

    monkeypatch.setattr(trimmed, "run_ngspice", still_off)
    monkeypatch.setattr(tc, "run_ngspice", lambda folder, stem, text, outputs, *args, **kwargs: (
        analyses(TEMPS_C), {POINTS: "".join(point_block(row) for row in points)}))
    with pytest.raises(BenchError, match="off the curve"):
        tc.sweep()


def test_ops_from_the_guess_mend_without_power_up(canned, tmp_path, monkeypatch):
    runs, failed = canned
    run_canned = trimmed.run_ngspice

    def reset_right(folder, stem, text, outputs, *args, **kwargs):
        if stem != "reset_ops":
            return run_canned(folder, stem, text, outputs, *args, **kwargs)
        runs.append((stem, text))
        asked = [float(line.split("=")[1]) for line in text.splitlines()
                 if line.startswith("option temp=")]
        texts = {"repeat_reset.dat": point_block(sweep_points(lambda t: 0.5 + 1e-6 * t)[
            TEMPS_C.index(27)])}
        for name, temp in zip(outputs[1:], asked[1:]):
            values = list(GOOD)
            values[0] = 0.5 + 1e-6 * temp
            texts[name] = point_block(values)
        return analyses(asked), texts

    monkeypatch.setattr(trimmed, "run_ngspice", reset_right)
    values = tc.sweep()
    assert [stem for stem, _ in runs] == ["tc", "reset_ops"]
    assert values["mended_points"] == 2
    assert values["tc_ppm"] == pytest.approx((500.125 - 499.96) / (500.027 * 165) * 1e6, rel=1e-6)
    assert not (tmp_path / "power_up_points.txt").exists()


def test_failed_reset_run_leaves_the_points_to_power_ups(canned, monkeypatch):
    runs, failed = canned
    run_canned = trimmed.run_ngspice

    def reset_fails(folder, stem, text, outputs, *args, **kwargs):
        if stem == "reset_ops":
            runs.append((stem, text))
            raise BenchError("reset_ops: ngspice reported: Error: 0, -inf out of range for -")
        return run_canned(folder, stem, text, outputs, *args, **kwargs)

    monkeypatch.setattr(trimmed, "run_ngspice", reset_fails)
    values = tc.sweep()
    assert [stem for stem, _ in runs] == ["tc", "reset_ops", "power_up"]
    assert values["mended_points"] == 2


def test_clean_sweep_needs_no_power_up(canned, monkeypatch):
    runs, failed = canned
    points = sweep_points()
    monkeypatch.setattr(tc, "run_ngspice", lambda *args, **kwargs: (
        analyses(TEMPS_C), {POINTS: "".join(point_block(row) for row in points)}))
    values = tc.sweep()
    assert values["mended_points"] == 0 and values["tc_ppm"] == 0.0


def test_a_point_ran_at_the_wrong_temperature(canned, monkeypatch):
    temps = list(TEMPS_C)
    temps[4] = 99
    monkeypatch.setattr(tc, "run_ngspice", lambda *args, **kwargs: (
        analyses(temps), {POINTS: point_block(GOOD) * len(TEMPS_C)}))
    with pytest.raises(BenchError, match="analysis 5 ran at 99"):
        tc.sweep()


def test_missing_point_fails(canned, monkeypatch):
    monkeypatch.setattr(tc, "run_ngspice", lambda *args, **kwargs: (
        analyses(TEMPS_C), {POINTS: point_block(GOOD) * (len(TEMPS_C) - 1)}))
    with pytest.raises(BenchError, match="34 points written"):
        tc.sweep()


def test_main_prints_figures_or_fails(canned, capsys, monkeypatch):
    assert trimmed.run_bench("tc", tc.sweep) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == \
        ["tc_ppm", "vout_cold_mv", "vout_hot_mv", "vout_27_mv", "mended_points"]
    assert lines[-1] == "mended_points = 2"

    monkeypatch.setenv("SIGNOFF_VDD", "")
    assert trimmed.run_bench("tc", tc.sweep) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "tc: error" in captured.err
