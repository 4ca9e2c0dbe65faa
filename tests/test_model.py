# ----------------------------------------------------------------------
# test_model.py    Fit and comparison of the behavioural model
# ----------------------------------------------------------------------
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pheref import model, trimmed
from pheref.trim import MID_CODE, load_table
from pheref.trimmed import BenchError
from tests.test_trimmed import FakeSpice

ROOT = Path(__file__).resolve().parents[1]
TEMPS = model.sweep_temps()


# ---------------------------------------------------------------- known pnp pair
def pnp_points(ratio=8.0, nf=1.016, is_unit=5.9e-18, xti=5.6, eg=1.11, rser=38.0, rser_t1=0.5):
    temps = np.tile(TEMPS, 3)
    current = np.repeat(model.PNP_CURRENTS_A, TEMPS.size)
    vt = model.thermal_voltage(temps)
    scaled = (temps + model.KELVIN) / (model.TNOM_C + model.KELVIN)
    vbe1 = nf * vt * np.log(current / is_unit) - xti * vt * np.log(scaled) + eg * (1 - scaled)
    dvbe = nf * vt * np.log(ratio) + current * (rser + rser_t1 * (temps - model.TNOM_C))
    return temps, current, vbe1, vbe1 - dvbe


@pytest.mark.parametrize("ratio", [8.0, 7.0, 16.0])
def test_pnp_fit_recovers_the_ratio(ratio):
    fit = model.fit_pnp(*pnp_points(ratio=ratio))
    assert fit["ratio"] == pytest.approx(ratio, rel=1e-6)
    assert fit["nf"] == pytest.approx(1.016, rel=1e-6)
    assert fit["xti"] == pytest.approx(5.6, rel=1e-5)
    assert fit["eg"] == pytest.approx(1.11, rel=1e-6)
    assert fit["is_unit"] == pytest.approx(5.9e-18, rel=1e-4)
    assert fit["rser"] == pytest.approx(38.0, rel=1e-4)
    assert fit["rser_t1"] == pytest.approx(0.5, rel=1e-4)


def test_pnp_fit_sees_the_swapped_pair():
    temps, current, vbe1, vbe2 = pnp_points()
    with pytest.raises(BenchError):
        model.fit_pnp(temps, current, vbe2, vbe1)


def test_pnp_fit_rejects_a_garbled_point():
    temps, current, vbe1, vbe2 = pnp_points()
    vbe1[5] = np.nan
    with pytest.raises(BenchError):
        model.fit_pnp(temps, current, vbe1, vbe2)


def test_pnp_fit_rejects_a_curve_off_the_law():
    temps, current, vbe1, vbe2 = pnp_points()
    vbe1[10] += 2e-3
    with pytest.raises(BenchError, match="law"):
        model.fit_pnp(temps, current, vbe1, vbe2)


def test_pnp_fit_needs_two_currents():
    temps, current, vbe1, vbe2 = pnp_points()
    with pytest.raises(BenchError, match="two currents"):
        model.fit_pnp(temps, np.full_like(current, 2e-6), vbe1, vbe2)


# ---------------------------------------------------------------- resistors
def test_resistor_fit_recovers_value_and_tc():
    delta = TEMPS - model.TNOM_C
    scale = 1 - 2.4e-3 * delta + 2.1e-6 * delta ** 2
    unit = 2.48e3
    ohms = {name: units * unit * scale for name, units in model.RESISTOR_UNITS.items()}
    fit = model.fit_resistors(TEMPS, ohms)
    assert fit["r1"] == pytest.approx(11 * unit, rel=1e-9)
    assert fit["rfix"] == pytest.approx(79.5 * unit, rel=1e-9)
    assert fit["tc1"] == pytest.approx(-2.4e-3, rel=1e-6)
    assert fit["tc2"] == pytest.approx(2.1e-6, rel=1e-6)


def test_resistor_fit_rejects_a_wrong_unit():
    ohms = {name: np.full(TEMPS.size, units * 2.48e3)
            for name, units in model.RESISTOR_UNITS.items()}
    ohms["r2"] = ohms["r2"] * 2
    with pytest.raises(BenchError, match="r2"):
        model.fit_resistors(TEMPS, ohms)


# ---------------------------------------------------------------- mirror
def test_mirror_ratios_separate_the_two_copies():
    i1, i3 = np.array([2e-6, 2.2e-6]), np.array([5.3e-6, 5.0e-6])
    n, m = np.array([0.503, 0.498]), np.array([0.251, 0.249])
    total = n * i1 + m * i3
    found_n, found_m = model.mirror_ratios((i1, i3, total), (i1, n * i1))
    assert found_n == pytest.approx(n, rel=1e-12)
    assert found_m == pytest.approx(m, rel=1e-12)


def test_mirror_ratios_reject_swapped_copies():
    i1, i3 = np.array([2e-6]), np.array([5.3e-6])
    total = 0.5 * i1 + 0.25 * i3
    with pytest.raises(BenchError):
        model.mirror_ratios((i1, i3, total), (i1, 0.25 * i3))


def test_mirror_ratios_reject_a_dead_branch():
    with pytest.raises(BenchError, match="no current"):
        model.mirror_ratios((np.array([0.0]), np.array([5e-6]), np.array([1e-6])),
                            (np.array([0.0]), np.array([1e-6])))


def test_relative_slope():
    assert model.relative_slope(0.49, 0.5, 0.51, 0.1) == pytest.approx(0.2)
    assert model.relative_slope(0.51, 0.5, 0.49, 0.1) == pytest.approx(-0.2)


# ---------------------------------------------------------------- switches
def test_switch_resistances_from_the_chain():
    ohms = np.array([5.0, 6.0, 7.0, 8.0, 9.0])
    through = model.SWITCH_STEP_V / ohms
    # source k feeds switch k and takes the current of switch k + 1
    delivered = through - np.r_[through[1:], 0.0]
    found = model.switch_resistances(-delivered[:, None])
    assert found[:, 0] == pytest.approx(ohms, rel=1e-12)


def test_switch_resistances_reject_an_open_switch():
    delivered = np.array([1e-4, 1e-4, -2e-4, 1e-4, 1e-4])
    with pytest.raises(BenchError):
        model.switch_resistances(-delivered[:, None])


def test_switch_fit_recovers_the_supply_law():
    von, delta = 0.6, TEMPS - model.TNOM_C
    ohms = {supply: np.array([[base * (1 + 2.7e-3 * d) * (1.8 - von) / (supply - von)
                               for d in delta] for base in (5.0, 5.1, 5.2, 5.3, 5.4)])
            for supply in model.SUPPLIES}
    fit = model.fit_switches(TEMPS, ohms)
    assert fit["ron0"] == pytest.approx(5.0, rel=1e-9)
    assert fit["ron4"] == pytest.approx(5.4, rel=1e-9)
    assert fit["ron_t1"] == pytest.approx(2.7e-3, rel=1e-6)
    assert fit["ron_von"] == pytest.approx(von, abs=0.02)


def test_switch_fit_needs_every_supply():
    with pytest.raises(BenchError, match="expected"):
        model.fit_switches(TEMPS, {1.8: np.ones((5, TEMPS.size))})


# ---------------------------------------------------------------- agreement
def test_agreement_picks_the_largest_difference_in_either_order():
    temps = np.arange(-40.0, 125.5, 1.0)
    model_v = np.full(temps.size, 0.5)
    for first, second in ((0.5003, 0.4991), (0.4991, 0.5003)):
        circuit = np.array([first, 0.5, second])
        error = model.agreement([-40, 27, 125], circuit, temps, model_v)
        assert error == pytest.approx(0.9, abs=1e-9)


def test_agreement_keeps_the_sign():
    temps = np.arange(-40.0, 125.5, 1.0)
    error = model.agreement([27], [0.502], temps, np.full(temps.size, 0.5))
    assert error == pytest.approx(-2.0)


def test_agreement_needs_the_temperature():
    with pytest.raises(BenchError, match="no point"):
        model.agreement([27.5], [0.5], np.arange(-40.0, 125.5, 1.0), np.zeros(166))


# ---------------------------------------------------------------- block files
def test_block_file_missing_or_garbled(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        model.read_block(tmp_path, "core_1.dat", model.CORE_VECTORS)
    (tmp_path / "core_1.dat").write_text("1 2 3\nnot numbers here\n")
    with pytest.raises(BenchError):
        model.read_block(tmp_path, "core_1.dat", model.CORE_VECTORS)


def test_mirror_ops_step_supply_and_vref_at_27():
    points = np.tile(np.array([0.5, 1.8, 0.7, 0.65, 0.7, 0.7, 0.45, 0.40, 0.04, 0.02, 0.01,
                               0.005, 0.003])[:8], (3, 1))
    ops = model.mirror_ops(points, [-40, 27, 125])
    labels = [label for label, temp, _ in ops if temp == 27]
    assert "supply 1.62, ctat off" in labels and "vref +0.04" in labels
    moved = dict((label, bias) for label, temp, bias in ops if temp == 27)
    assert moved["supply 1.98"]["vpg"] - moved["nominal"]["vpg"] == pytest.approx(0.18)
    assert moved["nominal, ctat off"]["vcg"] == pytest.approx(1.8)
    assert len(ops) == 2 * 3 + 8


# ---------------------------------------------------------------- the model's equations
PARAMETERS = {"ratio": 8, "is_unit": 6e-18, "nf": 1.0, "xti": 4.0, "eg": 1.12, "rser": 40,
              "vos1": 4e-4, "vos2": 1e-3, "r1": 27e3, "r2": 134e3, "rfix": 197e3,
              "seg4": 19.8e3, "seg3": 9.9e3, "seg2": 4.96e3, "seg1": 2.48e3, "seg0": 1.24e3,
              "tc1": -2.4e-3, "tc2": 2e-6, "n_ptat": 0.5, "m_ctat": 0.25, "ron4": 6,
              "ron3": 6, "ron2": 6, "ron1": 6, "ron0": 6, "ron_von": 0.5, "offset": 1e-3}


def expected_vref(temp_c, code, p=PARAMETERS):
    tk, t0 = temp_c + model.KELVIN, model.TNOM_C + model.KELVIN
    dt, vt = tk - t0, model.thermal_voltage(temp_c)
    scale = 1 + p["tc1"] * dt + p["tc2"] * dt * dt
    i_ptat = (p["nf"] * vt * np.log(p["ratio"]) + p["vos1"]) / (p["r1"] * scale - p["rser"])
    vbe = (p["nf"] * vt * np.log(i_ptat / p["is_unit"]) - p["xti"] * vt * np.log(tk / t0)
           + p["eg"] * (1 - tk / t0))
    i_ctat = (vbe + p["vos2"]) / (p["r2"] * scale)

    def segment(r, ron, bit):
        return r if bit else r * ron / (r + ron)

    rout = p["rfix"] * scale + sum(segment(p[f"seg{bit}"] * scale, p[f"ron{bit}"], code >> bit & 1)
                                   for bit in range(5))
    rmid = p["rfix"] + p["seg4"] + sum(segment(p[f"seg{bit}"], p[f"ron{bit}"], 0)
                                       for bit in range(4))
    return rout * (p["n_ptat"] * i_ptat + p["m_ctat"] * i_ctat + p["offset"] / rmid)


def test_model_follows_its_equations(tmp_path):
    osdi = ROOT / model.OSDI
    assert osdi.is_file(), f"{osdi} is missing; run make model"
    card = model.model_card(PARAMETERS)
    plain = {**PARAMETERS, "tc1": 0.0, "tc2": 0.0}
    plain_card = model.model_card(plain, model.PLAIN_NAME)
    vectors = " ".join(model.model_vectors())
    deck = model.deck_text(model.model_text(osdi, card, plain_card),
                           ["set num_threads=1", f"save {vectors}",
                            "dc temp -40 125 165", f"wrdata eq.dat {vectors}"])
    (tmp_path / "eq.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "eq.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    data = model.read_block(tmp_path, "eq.dat", model.model_vectors())
    assert data["scale"].tolist() == [-40.0, 125.0]
    for row, temp in enumerate((-40.0, 125.0)):
        for code in model.MODEL_CODES:
            assert data[f"v(vref{code})"][row] == pytest.approx(expected_vref(temp, code),
                                                               abs=1e-6)
        # without the resistor TC the output moves by millivolts at either end
        assert data["v(vref_plain)"][row] == pytest.approx(expected_vref(temp, 16, plain),
                                                           abs=1e-6)
        assert abs(data["v(vref_plain)"][row] - data["v(vref16)"][row]) > 1e-3


# ---------------------------------------------------------------- circuit runs
@pytest.fixture
def stand_in(monkeypatch):
    def install(vref_of):
        fake = FakeSpice(vref_of)
        monkeypatch.setattr(trimmed, "run_ngspice", fake)
        monkeypatch.setattr(model, "run_ngspice", fake)
        monkeypatch.chdir(ROOT)
        return fake
    return install


CIRCUIT = ("circuit\n.param supply_v=1.8 trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=0 "
           "trim_bit4=1\n")


def test_circuit_sweep_known_answer(stand_in, tmp_path):
    fake = stand_in(lambda supply, code, temp: 0.5 + 2e-6 * temp)
    points = model.circuit_sweep(tmp_path, CIRCUIT)
    assert points[:, model.VREF] == pytest.approx([0.5 + 2e-6 * temp for temp in model.TEMPS_C])
    assert [stem for stem, _ in fake.runs] == ["tc_cold", "tc"]


def test_circuit_sweep_refuses_a_point_still_off(stand_in, tmp_path):
    stand_in(lambda supply, code, temp: 0.5 + (4e-3 if temp == 60 else 0.0))
    with pytest.raises(BenchError, match="1.8 V, 60 C: vref .* off the curve"):
        model.circuit_sweep(tmp_path, CIRCUIT)


def test_circuit_corners_read_each_end(stand_in, tmp_path):
    if not (ROOT / "build/trim_table.csv").is_file():
        pytest.fail("build/trim_table.csv is missing; run make all")
    ratios = load_table(ROOT / "build/trim_table.csv")
    fake = stand_in(lambda supply, code, temp:
                    0.5 * ratios[code] / ratios[MID_CODE] + (supply - 1.8) / 1e3)
    ends = model.circuit_corners(tmp_path, CIRCUIT)
    assert ends["code0"][model.VREF] == pytest.approx(0.5 * ratios[0] / ratios[MID_CODE])
    assert ends["code31"][model.VREF] == pytest.approx(0.5 * ratios[31] / ratios[MID_CODE])
    assert ends["low_supply"][model.VREF] == pytest.approx(0.5 - 0.18e-3)
    assert ends["high_supply"][model.VREF] == pytest.approx(0.5 + 0.18e-3)
    assert "optran 1 0 0 0 1n 0" in fake.runs[0][1]
