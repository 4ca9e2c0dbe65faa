# ----------------------------------------------------------------------
# test_tc.py    Checks and figures of the tc bench
# ----------------------------------------------------------------------
import numpy as np
import pytest

from pheref import tc, trimmed
from pheref.benchpost import R1_OHM
from pheref.tc import POINTS, TEMPS_C, WINDOW_MV, corner_supply, figures, temperature_sweep
from pheref.trimmed import NODES, BenchError, failed_points
from tests.test_trimmed import FakeSpice, ops_of

# vref, vdd, ptat_top, q2_emitter, unit_emitter, ctat_top, ptat_gate, ctat_gate
GOOD   = [0.5, 1.7998, 0.6975, 0.6439, 0.6974, 0.6973, 0.60, 0.58]
FALSE  = [0.195, 1.7998, 0.26, 0.25, 0.26, 0.26, 0.60, 0.58]
SUPPLY = 1.8
CIRCUIT = ("circuit\n.param supply_v=1.8 trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=0 "
           "trim_bit4=1\n")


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


def test_circuit_follows_the_corner_supply(tmp_path):
    circuit = trimmed.circuit_text("t", tmp_path / "h", tmp_path / "n", [], tmp_path / "t",
                                   1.62)
    assert ".param supply_v=1.62 " in circuit and "Vsup  supply 0 {supply_v}" in circuit
    assert "Vtrim0 drive0 0 {supply_v*trim_bit0}" in circuit
    assert ".option gminsteps=0 srcsteps=0 reltol=1e-06 rshunt=1e12\n" in circuit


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
# Whole bench on the stand-in for ngspice
# ----------------------------------------------------------------------
def line(supply, code, temp):
    return 0.5 + 1e-6 * temp


def off_at(place, size):
    def vref_of(supply, code, temp):
        return line(supply, code, temp) + (size if temp == place else 0.0)
    return vref_of


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """tc.sweep() on a FakeSpice; returns it once installed."""
    def install(vref_of, fails=lambda supply, code, temp: False):
        fake = FakeSpice(vref_of, fails)
        setup = (tmp_path, tmp_path / "header_tc.spice", tmp_path / "core.spice", [],
                 tmp_path / "top.spice")
        monkeypatch.setattr(tc, "bench_setup", lambda: setup)
        monkeypatch.setattr(trimmed, "run_ngspice", fake)
        monkeypatch.setenv("SIGNOFF_VDD", "1.8")
        return fake
    return install


def test_one_op_a_temperature_in_order(stand_in, tmp_path):
    fake = stand_in(line)
    values = tc.sweep()
    assert [stem for stem, _ in fake.runs] == ["tc_cold", "tc"]
    assert ops_of(fake, "tc_cold") == [27] + list(range(25, -41, -5))
    assert ops_of(fake, "tc") == list(TEMPS_C)
    assert f"wrdata {POINTS} " in dict(fake.runs)["tc"]
    assert values["mended_points"] == 0 and values["tc_ppm"] == pytest.approx(
        165 / (500.027 * 165) * 1e3, rel=1e-6)
    assert (tmp_path / "mended_points.txt").read_text() == ""


def test_tc_run_starts_from_the_cold_end(stand_in):
    def state_of(supply, code, temp):
        values = [0.5] * len(trimmed.STATE)
        values[trimmed.STATE.index("xdut.nbias")] = 0.6 + temp / 1e4
        return values
    fake = stand_in(line)
    fake.state_of = state_of
    tc.sweep()
    assert "alterparam guess_nbias = 0.596" in dict(fake.runs)["tc"]


@pytest.mark.parametrize("place", [-25, -40, 125, 30])
@pytest.mark.parametrize("size", [5e-3, -5e-3])
def test_point_off_the_curve_is_mended(stand_in, tmp_path, place, size):
    # the sweep lands off once; the fine steps bring it back
    first = {"tc_cold", "tc"}
    def vref_of(supply, code, temp):
        return off_at(place, size)(supply, code, temp) if fake.runs[-1][0] in first else \
            line(supply, code, temp)
    fake = stand_in(vref_of)
    values = tc.sweep()
    assert values["mended_points"] >= 1
    assert f"1.8 V {place} C\n" in (tmp_path / "mended_points.txt").read_text()
    assert values["tc_ppm"] == pytest.approx(165 / (500.027 * 165) * 1e3, rel=1e-6)
    assert fake.runs[-1][0].startswith("mend_tc_")


def test_point_still_off_after_mending_fails(stand_in, tmp_path):
    stand_in(off_at(-25, 5e-3))
    with pytest.raises(BenchError, match="-25 C: vref .* off the curve"):
        tc.sweep()
    assert (tmp_path / "mended_points.txt").read_text().startswith("1.8 V -30 C\n")


def test_failed_run_is_run_again_in_fine_steps(stand_in, tmp_path):
    tries = []
    def fails(supply, code, temp):
        tries.append(temp)
        return temp == 60 and tries.count(60) == 1
    fake = stand_in(line, fails)
    values = tc.sweep()
    assert [stem for stem, _ in fake.runs] == ["tc_cold", "tc", "mend_tc_again"]
    assert ops_of(fake, "mend_tc_again") == [27] + list(range(-40, 126))
    assert values["mended_points"] == len(TEMPS_C)
    assert values["tc_ppm"] == pytest.approx(165 / (500.027 * 165) * 1e3, rel=1e-6)


def test_tc_run_must_repeat_the_reference(stand_in):
    # a later run with another draw reads 20 uV higher at 27 C
    def vref_of(supply, code, temp):
        return line(supply, code, temp) + (20e-6 if fake.runs[-1][0] == "tc" else 0.0)
    fake = stand_in(vref_of)
    with pytest.raises(BenchError, match="a later run"):
        tc.sweep()


def test_a_point_ran_at_the_wrong_temperature(stand_in, monkeypatch):
    fake = stand_in(line)
    def shifted(*args, **kwargs):
        log, texts = fake(*args, **kwargs)
        return log.replace("TEMP = 100.000000", "TEMP = 99.000000"), texts
    monkeypatch.setattr(trimmed, "run_ngspice", shifted)
    with pytest.raises(BenchError, match="ran at 99 C, not 100 C"):
        tc.sweep()


def test_missing_point_fails(stand_in, monkeypatch):
    fake = stand_in(line)
    def short(*args, **kwargs):
        log, texts = fake(*args, **kwargs)
        if args[1] == "tc_cold":
            texts["tc_cold.dat"] = "\n".join(texts["tc_cold.dat"].splitlines()[:-2]) + "\n"
        return log, texts
    monkeypatch.setattr(trimmed, "run_ngspice", short)
    with pytest.raises(BenchError, match="14 points written, expected 15"):
        tc.sweep()


def test_sweep_shared_with_the_model(stand_in, tmp_path):
    stand_in(line)
    points, mended = temperature_sweep(tmp_path, CIRCUIT, 1.8, (450.0, 550.0))
    assert points.shape == (len(TEMPS_C), len(NODES)) and mended == []
    assert points[:, 0] == pytest.approx([line(1.8, 16, temp) for temp in TEMPS_C])


def test_main_prints_figures_or_fails(stand_in, capsys, monkeypatch):
    stand_in(line)
    assert trimmed.run_bench("tc", tc.sweep) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [text.split(" = ")[0] for text in lines] == \
        ["tc_ppm", "vout_cold_mv", "vout_hot_mv", "vout_27_mv", "mended_points"]
    assert lines[-1] == "mended_points = 0"

    monkeypatch.setenv("SIGNOFF_VDD", "")
    assert trimmed.run_bench("tc", tc.sweep) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "tc: error" in captured.err
