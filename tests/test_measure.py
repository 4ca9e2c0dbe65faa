# ----------------------------------------------------------------------
# test_measure.py    Known answers for the bench measurement functions
# ----------------------------------------------------------------------
import math
import shutil
import subprocess

import numpy as np
import pytest
from scipy.optimize import brentq

from pheref.measure import (MeasureError, box_tc_ppm, largest_deviation, phase_margin,
                            settle_time, tian_return_ratio, time_average)


# ----------------------------------------------------------------------
# Box TC
# ----------------------------------------------------------------------
TEMPS     = np.arange(-40.0, 126.0, 1.0)
CURVATURE = 2e-7


def parabola(temps, vertex=40.0):
    return 0.5 - CURVATURE * (temps - vertex) ** 2


def test_box_tc_parabola():
    # Peak 0.5 V at 40 C, lowest at 125 C (85 C away), V(27) = 0.5 - 2e-7*13^2
    expected = CURVATURE * 85**2 / ((0.5 - CURVATURE * 13**2) * 165.0) * 1e6
    assert box_tc_ppm(TEMPS, parabola(TEMPS)) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(17.5164, abs=1e-4)


def test_box_tc_interpolated_reference():
    # 27.5 C is between samples; V there is the mean of V(27) and V(28)
    v_ref    = 0.5 - CURVATURE * (13**2 + 12**2) / 2
    expected = CURVATURE * 85**2 / (v_ref * 165.0) * 1e6
    assert box_tc_ppm(TEMPS, parabola(TEMPS), t_ref=27.5) == pytest.approx(expected, rel=1e-12)


def test_box_tc_rising_curve_uneven_steps():
    temps = np.array([-40.0, -10.0, 27.0, 60.0, 125.0])
    volts = np.array([0.497, 0.4985, 0.500, 0.5012, 0.5020])
    expected = (0.5020 - 0.497) / (0.500 * 165.0) * 1e6
    assert box_tc_ppm(temps, volts) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("temps, volts, t_ref", [
    ([], [], 27.0),
    ([-40.0, 125.0], [0.5, 0.5], 27.0),
    ([-40.0, 27.0, 125.0], [0.5, 0.5], 27.0),
    ([-40.0, 27.0, 125.0], [0.5, math.nan, 0.5], 27.0),
    ([-40.0, 27.0, 27.0, 125.0], [0.5, 0.5, 0.5, 0.5], 27.0),
    ([125.0, 27.0, -40.0], [0.5, 0.5, 0.5], 27.0),
    ([-40.0, 27.0, 125.0], [0.5, 0.5, 0.5], 130.0),
    ([-40.0, 27.0, 125.0], [0.5, 0.5, 0.5], -41.0),
    ([-40.0, 27.0, 125.0], [0.5, 0.5, 0.5], math.nan),
    ([-40.0, 27.0, 125.0], [0.1, 0.0, 0.1], 27.0),
])
def test_box_tc_bad_input(temps, volts, t_ref):
    with pytest.raises(MeasureError):
        box_tc_ppm(temps, volts, t_ref=t_ref)


# ----------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------
def test_settle_first_order_step():
    tau, t_step = 2e-6, 1e-6
    times  = np.unique(np.concatenate([np.linspace(0, 30e-6, 20001),
                                       t_step + np.geomspace(1e-12, 29e-6, 3000)]))
    values = np.where(times > t_step, 1.2 * (1 - np.exp(-(times - t_step) / tau)), 0.0)
    result = settle_time(times, values, t_step, 1.2, tolerance=0.01)
    assert result == pytest.approx(tau * math.log(100), rel=1e-4)


def test_settle_tolerance_scales():
    tau   = 1.0
    times = np.linspace(0, 20, 40001)
    value = 1 - np.exp(-times / tau)
    assert settle_time(times, value, 0.0, 1.0, tolerance=0.001) == pytest.approx(math.log(1000), rel=1e-4)
    assert settle_time(times, value, 0.0, 1.0, tolerance=0.05) == pytest.approx(math.log(20), rel=1e-4)


RINGING = np.array([0.0, 1.2, 0.95, 1.02, 0.985, 1.005, 1.0])
STEPS   = np.arange(7.0)


@pytest.mark.parametrize("values, final", [
    (RINGING, 1.0),
    (2.0 - RINGING, 1.0),
    (-RINGING, -1.0),
])
def test_settle_last_entry_counts(values, final):
    # Last excursion at t = 4 is 0.5% beyond the 1% band; the next sample
    # is 0.5% inside, so the entry is a quarter of the way along.
    assert settle_time(STEPS, values, 0.5, final) == pytest.approx(3.75, abs=1e-12)


def test_settle_already_inside():
    assert settle_time(STEPS, RINGING, 5.0, 1.0) == 0.0


def test_settle_start_between_samples():
    # Start on the final segment: 0.985 -> 1.005 crosses 0.99 at t = 4.25
    assert settle_time(STEPS, RINGING, 4.1, 1.0) == pytest.approx(0.15, abs=1e-12)


@pytest.mark.parametrize("times, values, t_start, final, tolerance", [
    ([], [], 0.0, 1.0, 0.01),
    (STEPS, RINGING[:-1], 0.0, 1.0, 0.01),
    (STEPS, np.append(RINGING[:-1], 1.02), 0.0, 1.0, 0.01),
    (STEPS, np.append(RINGING[:-1], math.nan), 0.0, 1.0, 0.01),
    (STEPS, RINGING, -0.1, 1.0, 0.01),
    (STEPS, RINGING, 6.5, 1.0, 0.01),
    (STEPS, RINGING, 0.0, 0.0, 0.01),
    (STEPS, RINGING, 0.0, 1.0, 0.0),
    (STEPS[::-1], RINGING, 0.0, 1.0, 0.01),
])
def test_settle_bad_input(times, values, t_start, final, tolerance):
    with pytest.raises(MeasureError):
        settle_time(times, values, t_start, final, tolerance=tolerance)


# ----------------------------------------------------------------------
# Time average
# ----------------------------------------------------------------------
KNEE_TIMES = np.array([0.0, 1.0, 3.0, 4.0, 7.0])
KNEE_VALUES = np.array([0.0, 2.0, 2.0, -1.0, 5.0])


def test_time_average_whole_record():
    # Areas 1 + 4 + 0.5 + 6 over 7 s
    assert time_average(KNEE_TIMES, KNEE_VALUES, 0.0, 7.0) == pytest.approx(11.5 / 7, rel=1e-12)


def test_time_average_window_between_samples():
    # From 0.5 s (1 V) to 5 s (1 V): areas 0.75 + 4 + 0.5 + 0 over 4.5 s
    assert time_average(KNEE_TIMES, KNEE_VALUES, 0.5, 5.0) == pytest.approx(5.25 / 4.5, rel=1e-12)


def test_time_average_uneven_ramp():
    times = np.sort(np.random.default_rng(7).uniform(0, 10, 500))
    times = np.concatenate(([0.0], times, [10.0]))
    assert time_average(times, 3 * times + 1, 2.25, 8.5) == pytest.approx(3 * 5.375 + 1, rel=1e-12)


@pytest.mark.parametrize("times, values, t_from, t_to", [
    ([], [], 0.0, 1.0),
    (KNEE_TIMES, KNEE_VALUES[:-1], 0.0, 1.0),
    (KNEE_TIMES, np.append(KNEE_VALUES[:-1], math.nan), 0.0, 1.0),
    (KNEE_TIMES, KNEE_VALUES, 5.0, 0.5),
    (KNEE_TIMES, KNEE_VALUES, 2.0, 2.0),
    (KNEE_TIMES, KNEE_VALUES, -0.5, 2.0),
    (KNEE_TIMES, KNEE_VALUES, 2.0, 7.5),
    (KNEE_TIMES[::-1], KNEE_VALUES, 1.0, 2.0),
])
def test_time_average_bad_input(times, values, t_from, t_to):
    with pytest.raises(MeasureError):
        time_average(times, values, t_from, t_to)


# ----------------------------------------------------------------------
# Largest deviation
# ----------------------------------------------------------------------
KICK_TIMES = np.arange(7.0)


# A rise and a fall about 0.5 V of unequal size, in both orders, and a
# waveform that never crosses the level
@pytest.mark.parametrize("values, level, expected", [
    ([0.5, 0.53, 0.49, 0.5, 0.5, 0.5, 0.5],  0.5,  0.03),
    ([0.5, 0.49, 0.53, 0.5, 0.5, 0.5, 0.5],  0.5,  0.03),
    ([0.5, 0.47, 0.52, 0.5, 0.5, 0.5, 0.5],  0.5, -0.03),
    ([0.5, 0.52, 0.47, 0.5, 0.5, 0.5, 0.5],  0.5, -0.03),
    ([0.6, 0.7, 0.65, 0.6, 0.6, 0.6, 0.6],   0.5,  0.2),
    ([0.5, 0.53, 0.49, 0.5, 0.5, 0.5, 0.5],  0.52, -0.03),
], ids=["rise_first", "rise_last", "fall_first", "fall_last", "above", "level_moved"])
def test_largest_deviation_known_answer(values, level, expected):
    assert largest_deviation(KICK_TIMES, values, level) == pytest.approx(expected, abs=1e-12)


def test_largest_deviation_equal_rise_and_fall():
    # the first of two equal excursions, whichever its sign
    assert largest_deviation(KICK_TIMES, [0, 1, -1, 0, 0, 0, 0], 0) == 1
    assert largest_deviation(KICK_TIMES, [0, -1, 1, 0, 0, 0, 0], 0) == -1


def test_largest_deviation_first_order_step():
    # a 0.36 V step through a first-order response, from 0.5 V
    times = np.linspace(0, 10e-6, 1001)
    assert largest_deviation(times, 0.5 + 0.36 * (1 - np.exp(-times / 1e-6)), 0.5) == \
        pytest.approx(0.36 * (1 - math.exp(-10)), rel=1e-12)


@pytest.mark.parametrize("times, values, level", [
    ([], [], 0.5),
    (KICK_TIMES, np.full(6, 0.5), 0.5),
    (KICK_TIMES, np.append(np.full(6, 0.5), math.nan), 0.5),
    (KICK_TIMES, np.full(7, 0.5), math.nan),
    (KICK_TIMES, np.full(7, 0.5), "0.5"),
    (KICK_TIMES[::-1], np.full(7, 0.5), 0.5),
    (KICK_TIMES[:1], [0.5], 0.5),
])
def test_largest_deviation_bad_input(times, values, level):
    with pytest.raises(MeasureError):
        largest_deviation(times, values, level)


# ----------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------
def piecewise_loop(gain_points, phase_points):
    """Loop gain with dB and phase linear in log f between decade points."""
    decades  = [point[0] for point in gain_points]
    log_freq = np.unique(np.concatenate([np.linspace(0, 2, 7), np.linspace(2, 4, 7)]))
    gain_db  = np.interp(log_freq, decades, [point[1] for point in gain_points])
    phase    = np.interp(log_freq, decades, phase_points)
    return 10**log_freq, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


# 40 dB at 1 Hz, -10 dB at 100 Hz, 15 dB at 10 kHz: crossings at 10^1.6 and 10^2.8 Hz
TWO_CROSSINGS = [(0, 40.0), (2, -10.0), (4, 15.0)]


def test_pm_worst_crossing_first():
    # Phase -150 deg at 10^1.6 Hz, -120 deg at 10^2.8 Hz
    freq, gain = piecewise_loop(TWO_CROSSINGS, [0.0, -187.5, -18.75])
    result = phase_margin(freq, gain)
    assert result["pm_deg"] == pytest.approx(30.0, abs=1e-9)
    assert result["ugf_hz"] == pytest.approx(10**1.6, rel=1e-9)
    assert result["dc_gain_db"] == pytest.approx(40.0, abs=1e-9)


def test_pm_worst_crossing_second():
    # Phase -120 deg at 10^1.6 Hz, -150 deg at 10^2.8 Hz
    freq, gain = piecewise_loop(TWO_CROSSINGS, [0.0, -150.0, -150.0])
    result = phase_margin(freq, gain)
    assert result["pm_deg"] == pytest.approx(30.0, abs=1e-9)
    assert result["ugf_hz"] == pytest.approx(10**2.8, rel=1e-9)


def test_pm_three_poles_unwrapped():
    # |T| = 1 where 1 + x^2 = 100; phase -3*atan(sqrt(99)) lies below -180 deg
    freq     = np.logspace(0, 6, 1201)
    gain     = 1000 / (1 + 1j * freq / 1e3) ** 3
    expected = 180 - 3 * math.degrees(math.atan(math.sqrt(99)))
    result   = phase_margin(freq, gain)
    assert expected == pytest.approx(-72.78, abs=0.01)
    assert result["pm_deg"] == pytest.approx(expected, abs=0.02)
    assert result["ugf_hz"] == pytest.approx(1e3 * math.sqrt(99), rel=1e-3)
    assert result["dc_gain_db"] == pytest.approx(60.0, abs=1e-3)


def test_pm_single_pole():
    freq   = np.logspace(0, 8, 801)
    gain   = 1e4 / (1 + 1j * freq / 10.0)
    result = phase_margin(freq, gain)
    assert result["pm_deg"] == pytest.approx(90.0 + 0.0057, abs=0.01)
    assert result["ugf_hz"] == pytest.approx(1e5, rel=1e-3)


@pytest.mark.parametrize("freq, gain", [
    ([], []),
    ([1.0, 10.0, 100.0], [100.0, 1.0 + 0j]),
    ([1.0, 10.0, 100.0], [100.0, math.nan, 0.1]),
    ([1.0, 10.0, 100.0], [1.0, 0.5, 0.1]),
    ([1.0, 10.0, 100.0], [0.5, 0.2, 0.1]),
    ([1.0, 10.0, 100.0], [100.0, 50.0, 2.0]),
    ([1.0, 10.0, 100.0], [-100.0, -10.0, -0.1]),
    ([100.0, 10.0, 1.0], [100.0, 10.0, 0.1]),
    ([0.0, 10.0, 100.0], [100.0, 10.0, 0.1]),
    ([1.0, 10.0, math.nan], [100.0, 10.0, 0.1]),
])
def test_pm_bad_input(freq, gain):
    with pytest.raises(MeasureError):
        phase_margin(freq, gain)


# ----------------------------------------------------------------------
# Tian return ratio: probe algebra
# ----------------------------------------------------------------------
def probe_runs(y):
    """Solve the probe equations around a two-port y-matrix at (x, y)."""
    runs = []
    for v_inj, i_inj in ((1.0, 0.0), (0.0, 1.0)):
        # Unknowns v(x), v(y), i(Vinj)
        system = np.array([[y[0, 0], y[0, 1], 1.0],
                           [y[1, 0], y[1, 1], -1.0],
                           [1.0, -1.0, 0.0]], dtype=complex)
        v_x, _, i_probe = np.linalg.solve(system, [i_inj, 0.0, v_inj])
        runs += [v_x, i_probe]
    return runs


def test_tian_two_port_bilateral():
    rng = np.random.default_rng(3)
    for _ in range(20):
        y = rng.normal(size=(2, 2)) + 1j * rng.normal(size=(2, 2))
        result = tian_return_ratio(*[[value] for value in probe_runs(y)])
        expected = (y[0, 1] + y[1, 0]) / (y[0, 0] + y[1, 1])
        assert result[0] == pytest.approx(expected, rel=1e-9)


def test_tian_two_port_unilateral():
    # Driver -A*v(y) behind Zo into x, load ZL at y
    gain, z_out, z_load = 40.0, 3e3, 7e3
    y = np.array([[1 / z_out, gain / z_out], [0.0, 1 / z_load]])
    result = tian_return_ratio(*[[value] for value in probe_runs(y)])
    assert result[0] == pytest.approx(gain * z_load / (z_out + z_load), rel=1e-12)


@pytest.mark.parametrize("runs", [
    ([], [], [], []),
    ([1.0, 1.0], [0.1], [1.0], [0.1]),
    ([1.0], [0.1], [math.nan], [0.1]),
    ([1.0], [0.0], [0.0], [0.0]),
])
def test_tian_bad_input(runs):
    with pytest.raises(MeasureError):
        tian_return_ratio(*runs)


# ----------------------------------------------------------------------
# Tian return ratio: ngspice loop
# ----------------------------------------------------------------------
GM, R1, C1 = 1e-3, 1e6, 159.15e-12
R2, C2     = 1e3, 159.15e-12
RO, RL     = 10e3, 10e3

LOOP_DECK = f"""* two-pole loop with a loaded break point
G1   0    n1   y   0   {GM}
R1   n1   0    {R1}
C1   n1   0    {C1}
E2   n2a  0    n1  0   -1
R2   n2a  n2   {R2}
C2   n2   0    {C2}
E3   e    0    n2  0   1
Ro   e    x    {RO}
RL   y    0    {RL}
Vinj x    y    DC 0 AC 1
Iinj 0    x    DC 0 AC 0
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 50 10 100meg
wrdata run1.txt v(x) i(vinj)
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 10 100meg
wrdata run2.txt v(x) i(vinj)
.endc
.end
"""


def analytic_loop(freq):
    s = 2j * np.pi * np.asarray(freq)
    return GM * R1 / (1 + s * R1 * C1) / (1 + s * R2 * C2) * RL / (RO + RL)


def read_run(path):
    assert path.is_file(), f"ngspice wrote no {path.name}"
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    assert data.shape == (351, 5), f"{path.name}: unexpected shape {data.shape}"
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


@pytest.fixture(scope="module")
def loop_runs(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH; the Tian probe check cannot run")

    folder = tmp_path_factory.mktemp("tian")
    (folder / "loop.cir").write_text(LOOP_DECK)
    result = subprocess.run([ngspice, "-b", "loop.cir"], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    freq, v_x_1, i_probe_1 = read_run(folder / "run1.txt")
    freq_2, v_x_2, i_probe_2 = read_run(folder / "run2.txt")
    assert np.array_equal(freq, freq_2)
    return freq, v_x_1, i_probe_1, v_x_2, i_probe_2


def test_tian_matches_analytic_loop(loop_runs):
    freq, *runs = loop_runs
    loop = tian_return_ratio(*runs)

    for target in (10.0, 1e3, 1e5, 5e5, 1e6, 1e7):
        index = int(np.argmin(np.abs(np.log10(freq / target))))
        ratio = loop[index] / analytic_loop(freq[index])
        assert abs(ratio) == pytest.approx(1.0, abs=0.01)
        assert abs(math.degrees(np.angle(ratio))) < 1.0

    # Voltage injection alone reads A + Zo/ZL, twice T here
    v_x_1 = runs[0]
    voltage_only = v_x_1[0] / (1 - v_x_1[0])
    assert abs(voltage_only / analytic_loop(freq[0])) == pytest.approx(2.0, rel=0.01)


def test_tian_phase_margin(loop_runs):
    freq, *runs = loop_runs
    result = phase_margin(freq, tian_return_ratio(*runs))

    ugf = brentq(lambda f: abs(analytic_loop(f)) - 1.0, 1e3, 1e8)
    expected = 180 + math.degrees(np.angle(analytic_loop(ugf)))
    assert 50 < expected < 75
    assert result["pm_deg"] == pytest.approx(expected, abs=0.2)
    assert result["ugf_hz"] == pytest.approx(ugf, rel=0.005)
    assert result["dc_gain_db"] == pytest.approx(20 * math.log10(abs(analytic_loop(freq[0]))), abs=0.01)
