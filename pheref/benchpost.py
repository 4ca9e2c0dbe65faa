# ----------------------------------------------------------------------
# benchpost.py    Figures and operating-point checks of the decks
# ----------------------------------------------------------------------
"""Run after each deck as `python3 -m pheref.benchpost BENCH`, in the
project root with SIGNOFF_DIR set. A figure is printed only once the
operating point it comes from has passed its checks."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from pheref import measure
from pheref.trim import CODES, MID_CODE, TrimError, load_table

# ----------------------------------------------------------------------
# Design values
# ----------------------------------------------------------------------
R1_OHM          = 26.8e3     # 11 units of about 2.44 kOhm
CORE_CURRENT_A  = 2.0e-6
VREF_WINDOW_V   = (0.460, 0.540)     # at mid-code
TRIM_TABLE      = "build/trim_table.csv"
NODE_MARGIN_V   = 0.1
STEADY_WINDOW_S = (150e-6, 200e-6)
SETTLE_BAND     = 0.01
PSRR_FREQ_HZ    = 1e3
PSRR_SWEEP_HZ   = (10.0, 10e6)
PSRR_PER_DECADE = 40         # least points a decade, so that the dip is not missed
BRANCH_REL      = 1e-6       # branch currents of a repeated op
OP_MATCH_V      = 1e-4       # first point of a transient against the op checked
UIC_FIRST_S     = 10e-9      # first point of a uic transient, a step after t = 0
DEAD_SHARE      = 0.1        # core current and vref of the zero state, as shares

# supply_step.sp: a 10 us power-up ramp to 1.62 V, then 1 us steps up at
# 70 us and back at 111 us
STEP_RISE_S     = 10e-6
STEP_EDGES_S    = (70e-6, 111e-6)
STEP_RAMP_S     = 1e-6
STEP_END_S      = 152e-6
STEP_SUPPLIES_V = (1.62, 1.98, 1.62)   # before each edge and at the end
STEP_SETTLED_S  = 4e-6       # window before each edge and the end
STEP_DRIFT_V    = 1e-4       # between the two halves of that window
SUPPLY_TOL_V    = 0.01       # vdd against the deck's waveform, 10 Ohm drop included

# startup.sp: a 10 us ramp from 0 V to vdd; the review decks set other lengths
STARTUP_RAMP_S  = 10e-6
FINAL_WINDOW_S  = 10e-6      # the final value is the mean vref over the last 10 us
FINAL_DRIFT_V   = 1e-4       # between the two halves of that window

# supply_ramp.sp: a ramp from 0 V to vdd over tr, then held
RAMP_HOLD_S     = 60e-6      # 50 us of settling and the final window

# brownout.sp and the supply cut of the review: a 10 us power-up to vdd and
# 50 us settled, then one dip after another, each a 1 us fall, 50 us low, a
# 10 us return to the level after the dips and 60 us settled there
DIP_POWER_UP_S  = 10e-6
DIP_FIRST_S     = 60e-6
DIP_FALL_S      = 1e-6
DIP_LOW_S       = 50e-6
DIP_RETURN_S    = 10e-6
DIP_SETTLED_S   = 60e-6
DIP_PERIOD_S    = DIP_FALL_S + DIP_LOW_S + DIP_RETURN_S + DIP_SETTLED_S
BROWNOUT_DIPS_V = {"dip_high": 1.4, "dip_low": 0.9}     # in the order of the deck
CUT_DIPS_V      = {"cut": 0.0}

# floor.sp of the review: a 10 us power-up to vdd, settled until 50 us, then
# a fall of 1 mV/us to 1.0 V at 850 us
FLOOR_SETTLED_S = 50e-6
FLOOR_END_S     = 850e-6
FLOOR_END_V     = 1.0
FLOOR_DEV_V     = 2e-3       # vref off its settled value: below the floor
RAIL_MARGIN_V   = 0.15       # a drive this close to vdd has railed

# ripple.sp: settled at 1.8 V, 100 mV of sine from 5 us to 17 us
RIPPLE_SUPPLY_V    = 1.8
RIPPLE_AMPLITUDE_V = 0.1
RIPPLE_START_S     = 5e-6
RIPPLE_STOP_S      = 17e-6
RIPPLE_FAST_HZ     = 10e6
RIPPLE_BEFORE_S    = 4e-6    # whole periods inside this, before the ripple
RIPPLE_WINDOW_S    = 2e-6    # each of the two last windows, whole periods
RIPPLE_MIN_HZ      = 250e3   # lowest dip whose windows fit the transient
RIPPLE_DRIFT_V     = 20e-6   # between the two last windows
RIPPLE_TOL_V       = 0.005   # vdd against the sine, 10 Ohm drop included

TRAN_NODES = ["vref", "vdd", "ptat_top", "unit_emitter", "q2_emitter",
              "ctat_top", "ptat_gate", "ctat_gate"]
FLOOR_NODES = TRAN_NODES + ["a1_drive", "a2_drive"]


class BenchError(RuntimeError):
    """An operating point or a data file that no figure may come from."""


def positive(text):
    """text as a finite positive number, or None."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if np.isfinite(value) and value > 0 else None


def run_environment(tool):
    """The run folder and the corner supply that signoff sets for a post,
    or None after saying on stderr what is missing."""
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print(f"{tool}: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return None
    supply = positive(vdd)
    if supply is None:
        print(f"{tool}: SIGNOFF_VDD {vdd!r} is not a supply voltage", file=sys.stderr)
        return None
    return Path(folder), supply


# ----------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------
def read_wrdata(path, names, complex_values=False):
    """Vectors written by one ngspice wrdata command, by name, with the
    scale under the key 'scale'."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} is missing, the simulation did not finish")
    width = 3 if complex_values else 2
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name} is garbled: {error}") from None
    if table.size == 0:
        raise BenchError(f"{path.name} is empty")
    if table.shape[1] != width * len(names):
        raise BenchError(f"{path.name} has {table.shape[1]} columns, "
                         f"expected {width * len(names)}")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name} holds NaN or infinite values")
    vectors = {"scale": table[:, 0]}
    for index, name in enumerate(names):
        column = index * width
        if not np.array_equal(table[:, column], vectors["scale"]):
            raise BenchError(f"{path.name}: scale of {name} differs")
        if complex_values:
            vectors[name] = table[:, column + 1] + 1j * table[:, column + 2]
        else:
            vectors[name] = table[:, column + 1]
    return vectors


# ----------------------------------------------------------------------
# Operating-point checks
# ----------------------------------------------------------------------
def core_current(ptat_top, q2_emitter):
    return (np.asarray(ptat_top) - np.asarray(q2_emitter)) / R1_OHM


def check_operating_point(vref, current, nodes, vdd, check_vref=True, window=VREF_WINDOW_V):
    """Every failed check of one operating point, or a sweep of them."""
    failures = []
    vref = np.atleast_1d(vref)
    current = np.atleast_1d(current)
    if check_vref and (vref.min() < window[0] or vref.max() > window[1]):
        failures.append(f"vref {vref.min() * 1e3:.1f} to {vref.max() * 1e3:.1f} mV "
                        f"lies outside {window[0] * 1e3:.1f} to "
                        f"{window[1] * 1e3:.1f} mV")
    low, high = CORE_CURRENT_A / 2, CORE_CURRENT_A * 2
    if current.min() < low or current.max() > high:
        failures.append(f"core current {current.min() * 1e6:.3f} to "
                        f"{current.max() * 1e6:.3f} uA lies outside "
                        f"{low * 1e6:.1f} to {high * 1e6:.1f} uA")
    for name, values in nodes.items():
        values = np.atleast_1d(values)
        if values.min() < -NODE_MARGIN_V or values.max() > vdd + NODE_MARGIN_V:
            failures.append(f"node {name} reaches {values.min():.3f} to "
                            f"{values.max():.3f} V, outside the rails")
    if failures:
        raise BenchError("operating point rejected: " + "; ".join(failures))


def _window(vectors, start, stop):
    time = vectors["scale"]
    if time[-1] < stop - 1e-12:
        raise BenchError(f"transient ends at {time[-1] * 1e6:.1f} us, "
                         f"before {stop * 1e6:.1f} us")
    return (time >= start) & (time <= stop)


# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------
def function(folder, vdd):
    data = read_wrdata(folder / "function.dat", TRAN_NODES + ["isup"])
    time = data["scale"]
    start, stop = STEADY_WINDOW_S
    steady = _window(data, start, stop)
    nodes = {name: data[name][steady] for name in TRAN_NODES}
    current = core_current(nodes["ptat_top"], nodes["q2_emitter"])
    check_operating_point(nodes["vref"], current, nodes, vdd)

    vout = measure.time_average(time, data["vref"], start, stop)
    idd = -measure.time_average(time, data["isup"], start, stop)
    offset = measure.time_average(time, data["ptat_top"] - data["unit_emitter"], start, stop)
    return {"vout_mv": vout * 1e3, "idd_ua": idd * 1e6, "a1_offset_mv": offset * 1e3,
            "core_ua": float(np.mean(current)) * 1e6}


def vref_window(code_text, table=None):
    """The mid-code vref window, scaled by ROUT(code) / ROUT(16) for another code."""
    if code_text is None:
        return VREF_WINDOW_V
    try:
        code = int(code_text)
    except ValueError:
        raise BenchError(f"trim code {code_text!r} is not an integer") from None
    if not 0 <= code < CODES:
        raise BenchError(f"trim code {code} is outside 0 to {CODES - 1}")
    try:
        ratios = load_table(TRIM_TABLE if table is None else table)
    except TrimError as error:
        raise BenchError(str(error)) from None
    scale = ratios[code] / ratios[MID_CODE]
    return (VREF_WINDOW_V[0] * scale, VREF_WINDOW_V[1] * scale)


def check_tc_temps(temps, source="tc.dat"):
    temps = np.asarray(temps, dtype=float)
    if temps.size < 2 or np.any(np.diff(temps) <= 0) or np.diff(temps).max() > 5.0 + 1e-9:
        raise BenchError(f"{source} temperatures {temps.tolist()} do not rise in steps "
                         f"of at most 5 C")
    if temps[0] > -40.0 or temps[-1] < 125.0 or 27.0 not in temps:
        raise BenchError(f"{source} does not run from -40 to 125 C through 27 C")


def scaled_current(current, temps):
    """Core current referred to 27 C, since it is PTAT by design."""
    return np.asarray(current) * 300.15 / (np.asarray(temps) + 273.15)


def tc_figures(temps, vref):
    temps, vref = np.asarray(temps, dtype=float), np.asarray(vref, dtype=float)
    return {"tc_ppm": measure.box_tc_ppm(temps, vref),
            "vout_cold_mv": vref[0] * 1e3, "vout_hot_mv": vref[-1] * 1e3,
            "vout_27_mv": float(vref[temps == 27.0][0]) * 1e3}


def tc(folder, vdd, window=VREF_WINDOW_V):
    # tc.dat holds one row per op, the temperature written as a vector
    names = ["temp", "vref", "ptat_top", "q2_emitter", "unit_emitter", "ctat_top",
             "ptat_gate", "ctat_gate"]
    data = read_wrdata(folder / "tc.dat", names)
    temps, vref = data["temp"], data["vref"]
    check_tc_temps(temps)
    current = scaled_current(core_current(data["ptat_top"], data["q2_emitter"]), temps)
    nodes = {n: data[n] for n in names[1:]}
    check_operating_point(vref, current, nodes, vdd, window=window)
    return tc_figures(temps, vref)


def trim(folder, vdd):
    # trim.dat holds one row per op, the code written as a vector
    names = ["code", "vref", "ptat_top", "q2_emitter", "unit_emitter", "ctat_top"]
    data = read_wrdata(folder / "trim.dat", names)
    codes = data["code"]
    if len(codes) != 32 or not np.allclose(codes, np.arange(32)):
        raise BenchError(f"trim.dat holds codes {codes.tolist()}, expected 0 to 31")
    mid = 16
    current = core_current(data["ptat_top"], data["q2_emitter"])
    check_operating_point(data["vref"][mid], current, {n: data[n] for n in names[1:]},
                          vdd)
    vref = data["vref"] * 1e3
    steps = np.diff(vref)
    return {"range_down_mv": vref[mid] - vref[0], "range_up_mv": vref[31] - vref[mid],
            "step_max_mv": float(steps.max()), "step_min_mv": float(steps.min()),
            "vout_code0_mv": vref[0], "vout_code31_mv": vref[31]}


OP_NODES = ["vref", "ptat_top", "q2_emitter", "unit_emitter", "ctat_top",
            "ptat_gate", "ctat_gate"]


def _op_checks(folder, vdd):
    """The checked op of op.dat, node by node."""
    data = read_wrdata(folder / "op.dat", OP_NODES)
    if len(data["scale"]) != 1:
        raise BenchError("op.dat must hold one operating point")
    current = core_current(data["ptat_top"], data["q2_emitter"])
    nodes = {n: data[n] for n in OP_NODES}
    check_operating_point(data["vref"], current, nodes, vdd)
    return {n: float(v[0]) for n, v in nodes.items()}


def check_starts_on_op(data, op, source):
    """A transient that recomputes its op must start on the op that was checked."""
    for name, value in op.items():
        start = float(data[name][0])
        if abs(start - value) > OP_MATCH_V:
            raise BenchError(f"{source} starts with {name} at {start:.6f} V, not on the "
                             f"checked op at {value:.6f} V")


def check_branches(folder, analyses):
    """The ac analyses rerun the op; each must land on the op that was checked,
    so the branch currents written after every analysis must repeat the first."""
    path = Path(folder) / "branches.txt"
    if not path.exists():
        raise BenchError("branches.txt is missing, the simulation did not finish")
    values = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(@\S+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match[2]) if match else float("nan")
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            raise BenchError(f"branches.txt: garbled line {line.strip()!r}")
        values.append((match[1], value))
    if not values or len(values) % analyses:
        raise BenchError(f"branches.txt holds {len(values)} currents for {analyses} analyses")
    count = len(values) // analyses
    first = values[:count]
    if any(value <= 0 for _, value in first):
        raise BenchError("branches.txt: a branch carries no current at the op")
    for analysis in range(1, analyses):
        for (name, value), (reference, expected) in zip(values[analysis * count:], first):
            if name != reference:
                raise BenchError(f"branches.txt: {name} where {reference} was expected")
            if abs(value - expected) > BRANCH_REL * expected:
                raise BenchError(f"analysis {analysis + 1} ran at another op: {name} = "
                                 f"{value:.6g} A against {expected:.6g} A at the checked op")


def rejection_sweep(folder, file):
    """Frequencies and supply rejection in dB of an ac from vdd, checked to span
    10 Hz to 10 MHz with at least 40 points a decade."""
    data = read_wrdata(folder / file, ["vref", "vdd"], complex_values=True)
    freq = data["scale"]
    if freq[0] > PSRR_FREQ_HZ or freq[-1] < PSRR_FREQ_HZ:
        raise BenchError(f"{file}: the AC sweep does not reach 1 kHz")
    low, high = PSRR_SWEEP_HZ
    if freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
        raise BenchError(f"{file}: the AC sweep runs from {freq[0]:.4g} to {freq[-1]:.4g} Hz, "
                         f"not over {low:g} Hz to {high:g} Hz")
    steps = np.diff(np.log10(freq))
    if np.any(steps <= 0) or steps.max() > 1 / PSRR_PER_DECADE * (1 + 1e-6):
        raise BenchError(f"{file}: the AC sweep has fewer than {PSRR_PER_DECADE} points "
                         f"a decade somewhere, and may miss the dip")
    return freq, -20 * np.log10(np.abs(data["vref"] / data["vdd"]))


def psrr(folder, vdd):
    _op_checks(folder, vdd)
    check_branches(folder, 2)
    freq, rejection = rejection_sweep(folder, "psrr.dat")
    np.savetxt(folder / "psrr_curve.csv", np.column_stack([freq, rejection]),
               delimiter=",", header="freq_hz,psrr_db", comments="")
    at_1k = float(np.interp(np.log10(PSRR_FREQ_HZ), np.log10(freq), rejection))
    return {"psrr_1k_db": at_1k, "psrr_worst_db": float(rejection.min())}


def never_started(final, current, window=VREF_WINDOW_V):
    """True when the run ends in the zero-current state: the core below a
    tenth of its design current and vref below a tenth of its window."""
    return (float(np.max(current)) < DEAD_SHARE * CORE_CURRENT_A
            and abs(final) < DEAD_SHARE * window[0])


def ramp_supply(time, vdd, ramp_s):
    """A supply that ramps from 0 V to vdd over ramp_s and holds there."""
    return np.interp(time, [0, ramp_s], [0, vdd])


def startup(folder, vdd, window=VREF_WINDOW_V, ramp_s=STARTUP_RAMP_S):
    source = "startup.dat"
    data = read_wrdata(folder / source, TRAN_NODES)
    time = data["scale"]
    # With uic the first point lies a step after the ramp starts at t = 0.
    if not 0 <= time[0] < UIC_FIRST_S:
        raise BenchError(f"the transient starts at {time[0] * 1e9:.1f} ns, not at the ramp")
    if time[-1] < ramp_s + FINAL_WINDOW_S - 1e-12:
        raise BenchError(f"{source} ends at {time[-1] * 1e6:.2f} us, before the end of the "
                         f"{ramp_s * 1e6:g} us ramp and the final window after it")
    check_supply(time, data["vdd"], ramp_supply(time, vdd, ramp_s), SUPPLY_TOL_V, source)
    end = time >= time[-1] - 10e-6
    nodes = {name: data[name] for name in TRAN_NODES}
    final = float(np.mean(data["vref"][end]))
    current = core_current(data["ptat_top"][end], data["q2_emitter"][end])
    peak_mv = float(data["vref"].max()) * 1e3

    # A core that never leaves the zero state has not settled by the end of
    # the run, which is what the figure then says. Any other state that fails
    # its checks gives no figure.
    if never_started(final, current, window):
        print(f"benchpost startup: the core never started, so settle_us is the length "
              f"of the run, {time[-1] * 1e6:g} us", file=sys.stderr)
        return {"settle_us": time[-1] * 1e6, "vout_final_mv": final * 1e3,
                "vref_peak_mv": peak_mv, "over_mv": peak_mv - final * 1e3,
                "settle_after_ramp_us": time[-1] * 1e6}
    check_operating_point(final, current, {n: v[end] for n, v in nodes.items()},
                          float(data["vdd"].max()), window=window)
    _settled_means(data, halves(time[-1] - FINAL_WINDOW_S, time[-1]), float(data["vdd"].max()),
                   FINAL_DRIFT_V, source, window)
    settle = time[0] + measure.settle_time(time, data["vref"], time[0], final, SETTLE_BAND)
    after_ramp = measure.settle_time(time, data["vref"], ramp_s, final, SETTLE_BAND)
    return {"settle_us": settle * 1e6, "vout_final_mv": final * 1e3, "vref_peak_mv": peak_mv,
            "over_mv": peak_mv - final * 1e3, "settle_after_ramp_us": after_ramp * 1e6}


def _settled_means(data, windows, supply, drift, source, window=VREF_WINDOW_V):
    """Mean vref over each of the given windows, after checking the op over all
    of them and that the means of the last two differ by at most drift."""
    time, vref = data["scale"], data["vref"]
    start, stop = windows[0][0], windows[-1][1]
    inside = _window(data, start, stop)
    nodes = {node: data[node][inside] for node in TRAN_NODES}
    current = core_current(nodes["ptat_top"], nodes["q2_emitter"])
    try:
        check_operating_point(nodes["vref"], current, nodes, supply, window=window)
    except BenchError as error:
        raise BenchError(f"{source}, {start * 1e6:.2f} to {stop * 1e6:.2f} us: {error}") from None
    means = [measure.time_average(time, vref, *span) for span in windows]
    if abs(means[-1] - means[-2]) > drift:
        raise BenchError(f"{source}: vref still moves, its mean goes from "
                         f"{means[-2] * 1e3:.4f} to {means[-1] * 1e3:.4f} mV between "
                         f"{windows[-2][0] * 1e6:.2f} and {windows[-1][1] * 1e6:.2f} us")
    return means


def check_uic_span(time, stop, source):
    """A uic transient that starts at the power-up and runs to at least stop."""
    if not 0 <= time[0] < UIC_FIRST_S or time[-1] < stop - 1e-12:
        raise BenchError(f"{source} runs from {time[0] * 1e6:.2f} to {time[-1] * 1e6:.2f} us, "
                         f"not from the power-up at 0 to at least {stop * 1e6:g} us")


def halves(start, stop):
    middle = (start + stop) / 2
    return [(start, middle), (middle, stop)]


def check_supply(time, vdd, expected, tolerance, source):
    """vdd as the deck's source makes it, less the drop on its resistance."""
    error = np.abs(vdd - expected)
    worst = int(np.argmax(error))
    if error[worst] > tolerance:
        raise BenchError(f"{source}: vdd is {vdd[worst]:.4f} V at {time[worst] * 1e6:.3f} us, "
                         f"where the supply waveform gives {expected[worst]:.4f} V")


def step_supply(time):
    """The supply of supply_step.sp."""
    (up, down), ramp = STEP_EDGES_S, STEP_RAMP_S
    low, high, _ = STEP_SUPPLIES_V
    return np.interp(time, [0, STEP_RISE_S, up, up + ramp, down, down + ramp, STEP_END_S],
                     [0, low, low, high, high, low, low])


def supply_step(folder, vdd):
    """Deviation of vref from its settled value before each supply edge, and
    its 1% settling to the value it settles to before the next edge."""
    source = "supply_step.dat"
    data = read_wrdata(folder / source, TRAN_NODES)
    time, vref = data["scale"], data["vref"]
    check_uic_span(time, STEP_END_S, source)
    check_supply(time, data["vdd"], step_supply(time), SUPPLY_TOL_V, source)

    # settled value before each edge and at the end, the op checked there;
    # the power-up before the first window is not judged
    bounds = (*STEP_EDGES_S, STEP_END_S)
    settled = []
    for stop, supply in zip(bounds, STEP_SUPPLIES_V):
        means = _settled_means(data, halves(stop - STEP_SETTLED_S, stop), supply,
                               STEP_DRIFT_V, source)
        settled.append(sum(means) / 2)

    figures = {}
    for index, name in enumerate(("up", "down")):
        start, stop = bounds[index], bounds[index + 1]
        span = (time >= start) & (time <= stop)
        figures[f"step_{name}_dev_mv"] = measure.largest_deviation(
            time[span], vref[span], settled[index]) * 1e3
        figures[f"step_{name}_settle_us"] = measure.settle_time(
            time[span], vref[span], start, settled[index + 1], SETTLE_BAND) * 1e6
    figures["step_dev_mv"] = max(abs(figures["step_up_dev_mv"]),
                                 abs(figures["step_down_dev_mv"]))
    figures["step_settle_us"] = max(figures["step_up_settle_us"],
                                    figures["step_down_settle_us"])
    return figures


# ----------------------------------------------------------------------
# Supply history
# ----------------------------------------------------------------------
def final_state(data, stop, supply, source):
    """Mean vref over the final window that ends at stop, and whether the core
    sits in the zero state there. Outside that state the op is checked over
    the window and vref must hold still between its halves."""
    time = data["scale"]
    start = stop - FINAL_WINDOW_S
    inside = _window(data, start, stop)
    current = core_current(data["ptat_top"][inside], data["q2_emitter"][inside])
    final = measure.time_average(time, data["vref"], start, stop)
    if never_started(final, current):
        return final, True
    means = _settled_means(data, halves(start, stop), supply, FINAL_DRIFT_V, source)
    return sum(means) / 2, False


def after_change(data, start, level_at, stop, supply, source):
    """Highest vref from start to stop less the value it settles to before stop,
    and the time from level_at, where the supply reaches its level, until vref
    stays within 1% of that value. A core left in the zero state has not
    settled by the end of the run."""
    time, vref = data["scale"], data["vref"]
    final, dead = final_state(data, stop, supply, source)
    span = (time >= start) & (time <= stop)
    over = float(vref[span].max()) - final
    if dead:
        print(f"benchpost: {source}: the core is off before {stop * 1e6:g} us, so the "
              f"settling time is the length of the run, {time[-1] * 1e6:g} us", file=sys.stderr)
        settle = float(time[-1])
    else:
        settle = measure.settle_time(time[span], vref[span], level_at, final, SETTLE_BAND)
    return {"over_mv": over * 1e3, "settle_us": settle * 1e6, "final_mv": final * 1e3}


def supply_ramp(folder, vdd, ramp_s):
    """Overshoot and settling of vref after a power-up over a ramp of ramp_s."""
    source = "supply_ramp.dat"
    data = read_wrdata(folder / source, TRAN_NODES)
    time = data["scale"]
    check_uic_span(time, ramp_s + RAMP_HOLD_S, source)
    check_supply(time, data["vdd"], ramp_supply(time, vdd, ramp_s), SUPPLY_TOL_V, source)
    result = after_change(data, time[0], ramp_s, time[-1], vdd, source)
    return {"over_mv": result["over_mv"], "settle_us": result["settle_us"],
            "vout_final_mv": result["final_mv"]}


def dip_supply(time, vdd, levels, back):
    """The supply of a dip deck: the power-up to vdd, then a dip to each level
    in turn, each returning to back."""
    knots, values = [0.0, DIP_POWER_UP_S], [0.0, vdd]
    for index, level in enumerate(levels):
        start = DIP_FIRST_S + index * DIP_PERIOD_S
        knots += [start, start + DIP_FALL_S, start + DIP_FALL_S + DIP_LOW_S,
                  start + DIP_FALL_S + DIP_LOW_S + DIP_RETURN_S]
        values += [values[-1], level, level, back]
    return np.interp(time, knots, values)


def dips(data, vdd, levels, back, source):
    """Figures of after_change for each dip, by the dip's name in levels."""
    time = data["scale"]
    end = DIP_FIRST_S + len(levels) * DIP_PERIOD_S
    check_uic_span(time, end, source)
    check_supply(time, data["vdd"], dip_supply(time, vdd, levels.values(), back),
                 SUPPLY_TOL_V, source)

    # settled after the power-up, unless the core never started
    final_state(data, DIP_FIRST_S, vdd, source)

    results = {}
    for index, name in enumerate(levels):
        start = DIP_FIRST_S + index * DIP_PERIOD_S
        level_at = start + DIP_FALL_S + DIP_LOW_S + DIP_RETURN_S
        results[name] = after_change(data, start, level_at, start + DIP_PERIOD_S, back, source)
    return results


def brownout(folder, vdd, back=None):
    """Overshoot and settling of vref after each dip of brownout.sp, and the
    worse of the two."""
    results = dips(read_wrdata(folder / "brownout.dat", TRAN_NODES), vdd, BROWNOUT_DIPS_V,
                   vdd if back is None else back, "brownout.dat")
    figures = {f"{name}_{figure}": value for name, result in results.items()
               for figure, value in result.items()}
    figures["dip_over_mv"] = max(result["over_mv"] for result in results.values())
    figures["dip_settle_us"] = max(result["settle_us"] for result in results.values())
    return figures


def supply_cut(folder, vdd):
    """Overshoot and settling of vref after the supply cut of the review."""
    result = dips(read_wrdata(folder / "supply_cut.dat", TRAN_NODES), vdd, CUT_DIPS_V, vdd,
                  "supply_cut.dat")["cut"]
    return {"over_mv": result["over_mv"], "settle_us": result["settle_us"],
            "vout_final_mv": result["final_mv"]}


def floor_supply(time, vdd):
    """The supply of floor.sp."""
    return np.interp(time, [0, DIP_POWER_UP_S, FLOOR_SETTLED_S, FLOOR_END_S],
                     [0, vdd, vdd, FLOOR_END_V])


def floor(folder, vdd):
    """Supply on the slow fall at which vref leaves its settled value by 2 mV,
    and at which each drive node comes within 0.15 V of vdd. A drive that
    never rails down to 1.0 V gives no figure."""
    source = "floor.dat"
    data = read_wrdata(folder / source, FLOOR_NODES)
    time, supply = data["scale"], data["vdd"]
    check_uic_span(time, FLOOR_END_S, source)
    check_supply(time, supply, floor_supply(time, vdd), SUPPLY_TOL_V, source)
    settled, dead = final_state(data, FLOOR_SETTLED_S, vdd, source)
    if dead:
        raise BenchError(f"{source}: the core is off before the supply falls")

    falling = time >= FLOOR_SETTLED_S
    below = np.flatnonzero(falling & (np.abs(data["vref"] - settled) > FLOOR_DEV_V))
    if below.size == 0:
        raise BenchError(f"{source}: vref holds within {FLOOR_DEV_V * 1e3:g} mV down to "
                         f"{FLOOR_END_V:g} V, so the floor lies below the fall")
    figures = {"floor_v": float(supply[below[0]])}
    for loop in ("a1", "a2"):
        railed = np.flatnonzero(falling & (data[f"{loop}_drive"] > supply - RAIL_MARGIN_V))
        if railed.size:
            figures[f"{loop}_rail_v"] = float(supply[railed[0]])
        else:
            print(f"benchpost floor: the {loop.upper()} drive does not rail down to "
                  f"{FLOOR_END_V:g} V", file=sys.stderr)
    return figures


def read_ripple_freq(folder):
    """The dip frequency that ripple.sp chose and used, as it printed it."""
    path = Path(folder) / "ripple_freq.txt"
    if not path.exists():
        raise BenchError("ripple_freq.txt is missing, the simulation did not finish")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    match = re.fullmatch(r"\s*ripple_hz\s*=\s*(\S+)\s*", lines[0]) if len(lines) == 1 else None
    value = positive(match[1]) if match else None
    if value is None:
        raise BenchError(f"ripple_freq.txt is garbled: {path.read_text()!r}")
    return value


def ripple_supply(time, freq):
    """The supply of ripple.sp: 1.8 V, then the sine from RIPPLE_START_S."""
    phase = 2 * np.pi * freq * (time - RIPPLE_START_S)
    return RIPPLE_SUPPLY_V + np.where(time > RIPPLE_START_S,
                                      RIPPLE_AMPLITUDE_V * np.sin(phase), 0.0)


def ripple_shift(folder, file, freq, op):
    """Mean vref over the last whole ripple periods less its mean over whole
    periods before the ripple, in V."""
    data = read_wrdata(folder / file, TRAN_NODES)
    time = data["scale"]
    if time[0] != 0 or time[-1] < RIPPLE_STOP_S - 1e-12:
        raise BenchError(f"{file} runs from {time[0] * 1e6:.2f} to {time[-1] * 1e6:.2f} us, "
                         f"not from 0 to {RIPPLE_STOP_S * 1e6:.0f} us")
    check_starts_on_op(data, op, file)
    check_supply(time, data["vdd"], ripple_supply(time, freq), RIPPLE_TOL_V, file)

    # before: whole periods up to the start of the ripple, in two halves
    period = 1 / freq
    count = np.floor(RIPPLE_BEFORE_S / period + 1e-9)
    before = _settled_means(data, halves(RIPPLE_START_S - count * period, RIPPLE_START_S),
                            RIPPLE_SUPPLY_V, RIPPLE_DRIFT_V, file)
    # after: the last of two windows of whole periods each at the end
    length = np.ceil(RIPPLE_WINDOW_S / period - 1e-9) * period
    stop = RIPPLE_STOP_S
    after = _settled_means(data, [(stop - 2 * length, stop - length), (stop - length, stop)],
                           RIPPLE_SUPPLY_V + RIPPLE_AMPLITUDE_V, RIPPLE_DRIFT_V, file)
    return after[-1] - sum(before) / 2


def ripple(folder, vdd):
    """Shift of the mean vref under 100 mV of supply ripple at the frequency of
    the lowest rejection and at 10 MHz."""
    op = _op_checks(folder, RIPPLE_SUPPLY_V)
    check_branches(folder, 2)
    freq, rejection = rejection_sweep(folder, "ripple_ac.dat")
    dip = float(freq[int(np.argmin(rejection))])
    used = read_ripple_freq(folder)
    if abs(used - dip) > 1e-6 * dip:
        raise BenchError(f"ripple_freq.txt: the deck rippled at {used:.6g} Hz, but the "
                         f"lowest rejection of ripple_ac.dat lies at {dip:.6g} Hz")
    if dip < RIPPLE_MIN_HZ:
        raise BenchError(f"the lowest rejection lies at {dip / 1e3:.4g} kHz, below "
                         f"{RIPPLE_MIN_HZ / 1e3:g} kHz: the transients of ripple.sp are too "
                         f"short for whole periods of it")
    at_dip = ripple_shift(folder, "ripple_dip.dat", dip, op) * 1e3
    at_fast = ripple_shift(folder, "ripple_10meg.dat", RIPPLE_FAST_HZ, op) * 1e3
    return {"ripple_dip_khz": dip / 1e3, "ripple_dip_shift_mv": at_dip,
            "ripple_10meg_shift_mv": at_fast,
            "ripple_shift_mv": max(abs(at_dip), abs(at_fast))}


def loops(folder, vdd):
    _op_checks(folder, vdd)
    check_branches(folder, 5)
    figures = {}
    for loop in ("a1", "a2"):
        voltage = read_wrdata(folder / f"{loop}_vinj.dat", ["vx", "iprobe"], True)
        current = read_wrdata(folder / f"{loop}_iinj.dat", ["vx", "iprobe"], True)
        if not np.array_equal(voltage["scale"], current["scale"]):
            raise BenchError(f"{loop}: the two injections use different frequencies")
        gain = measure.tian_return_ratio(voltage["vx"], voltage["iprobe"],
                                         current["vx"], current["iprobe"])
        margin = measure.phase_margin(voltage["scale"], gain)
        figures[f"pm_{loop}_deg"] = margin["pm_deg"]
        figures[f"ugf_{loop}_khz"] = margin["ugf_hz"] / 1e3
        figures[f"gain_{loop}_db"] = margin["dc_gain_db"]
    return figures


BENCHES = {"function": function, "tc": tc, "trim": trim, "psrr": psrr,
           "startup": startup, "loops": loops, "supply_step": supply_step,
           "ripple": ripple, "supply_ramp": supply_ramp, "brownout": brownout,
           "supply_cut": supply_cut, "floor": floor}


def deck_parameter(name, default=None):
    """A deck parameter that the row or the corner sets, as signoff passes it on."""
    variable = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(variable)
    if text is None:
        if default is None:
            raise BenchError(f"{variable} is not set, so the post does not know the deck's {name}")
        return default
    value = positive(text)
    if value is None:
        raise BenchError(f"{variable} {text!r} is not a positive number")
    return value


def mid_code_only(bench, code):
    """The supply history decks drive mid-code, which a review corner may name."""
    try:
        named = int(code)
    except ValueError:
        named = None
    if named != MID_CODE:
        raise BenchError(f"SIGNOFF_CODE is {code}, but {bench} runs at mid-code only")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m pheref.benchpost {{{','.join(BENCHES)}}}",
              file=sys.stderr)
        return 2
    environment = run_environment("benchpost")
    if environment is None:
        return 2
    folder, supply = environment
    # review runs at other trim codes set the code as a corner parameter
    code = os.environ.get("SIGNOFF_CODE")
    try:
        if argv[0] == "startup":
            figures = startup(Path(folder), supply, vref_window(code),
                              deck_parameter("tr", STARTUP_RAMP_S))
        elif argv[0] == "tc":
            figures = tc(Path(folder), supply, vref_window(code))
        elif argv[0] in ("supply_ramp", "brownout", "supply_cut", "floor"):
            if code is not None:
                mid_code_only(argv[0], code)
            if argv[0] == "supply_ramp":
                figures = supply_ramp(Path(folder), supply, deck_parameter("tr"))
            elif argv[0] == "brownout":
                figures = brownout(Path(folder), supply, deck_parameter("vret", supply))
            else:
                figures = BENCHES[argv[0]](Path(folder), supply)
        elif code is not None:
            raise BenchError(f"SIGNOFF_CODE is set, but {argv[0]} runs at mid-code only")
        else:
            figures = BENCHES[argv[0]](Path(folder), supply)
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"benchpost {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
