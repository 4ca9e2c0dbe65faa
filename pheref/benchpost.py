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
STEP_TIMES_S    = (100e-6, 200e-6, 300e-6)   # step up, step down, end
STEP_SUPPLIES_V = (1.98, 1.62)
SETTLE_BAND     = 0.01
PSRR_FREQ_HZ    = 1e3
BRANCH_REL      = 1e-6       # branch currents of a repeated op

TRAN_NODES = ["vref", "vdd", "ptat_top", "unit_emitter", "q2_emitter",
              "ctat_top", "ptat_gate", "ctat_gate"]


class BenchError(RuntimeError):
    """An operating point or a data file that no figure may come from."""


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


def _op_checks(folder, vdd):
    names = ["vref", "ptat_top", "q2_emitter", "unit_emitter", "ctat_top",
             "ptat_gate", "ctat_gate"]
    data = read_wrdata(folder / "op.dat", names)
    if len(data["scale"]) != 1:
        raise BenchError("op.dat must hold one operating point")
    current = core_current(data["ptat_top"], data["q2_emitter"])
    check_operating_point(data["vref"], current, {n: data[n] for n in names}, vdd)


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


def psrr(folder, vdd):
    _op_checks(folder, vdd)
    check_branches(folder, 2)
    data = read_wrdata(folder / "psrr.dat", ["vref", "vdd"], complex_values=True)
    freq = data["scale"]
    if freq[0] > PSRR_FREQ_HZ or freq[-1] < PSRR_FREQ_HZ:
        raise BenchError("the AC sweep does not reach 1 kHz")
    rejection = -20 * np.log10(np.abs(data["vref"] / data["vdd"]))
    np.savetxt(folder / "psrr_curve.csv", np.column_stack([freq, rejection]),
               delimiter=",", header="freq_hz,psrr_db", comments="")
    at_1k = float(np.interp(np.log10(PSRR_FREQ_HZ), np.log10(freq), rejection))
    return {"psrr_1k_db": at_1k, "psrr_worst_db": float(rejection.min())}


def startup(folder, vdd, window=VREF_WINDOW_V):
    data = read_wrdata(folder / "startup.dat", TRAN_NODES)
    time = data["scale"]
    end = time >= time[-1] - 10e-6
    nodes = {name: data[name] for name in TRAN_NODES}
    final = float(np.mean(data["vref"][end]))
    current = core_current(data["ptat_top"][end], data["q2_emitter"][end])
    check_operating_point(final, current, {n: v[end] for n, v in nodes.items()},
                          float(data["vdd"].max()), window=window)
    # With uic the first point lies a step after the ramp starts at t = 0.
    if not 0 <= time[0] < 10e-9:
        raise BenchError(f"the transient starts at {time[0] * 1e9:.1f} ns, not at the ramp")
    settle = time[0] + measure.settle_time(time, data["vref"], time[0], final, SETTLE_BAND)
    return {"settle_us": settle * 1e6, "vout_final_mv": final * 1e3,
            "vref_peak_mv": float(data["vref"].max()) * 1e3}


def supply_step(folder, vdd):
    """Peak, dip and 1% settling of vref after the supply steps up and back."""
    data = read_wrdata(folder / "supply_step.dat", TRAN_NODES)
    time, vref = data["scale"], data["vref"]
    up, down, end = STEP_TIMES_S
    if time[-1] < end - 1e-12:
        raise BenchError(f"transient ends at {time[-1] * 1e6:.1f} us, before {end * 1e6:.0f} us")

    figures = {}
    for name, start, stop, supply, extreme in (("up", up, down, STEP_SUPPLIES_V[0], np.max),
                                               ("down", down, end, STEP_SUPPLIES_V[1], np.min)):
        # the op before the step and the one it settles to must both pass
        for window in ((start - 10e-6, start), (stop - 10e-6, stop)):
            inside = (time >= window[0]) & (time <= window[1])
            nodes = {node: data[node][inside] for node in TRAN_NODES}
            current = core_current(nodes["ptat_top"], nodes["q2_emitter"])
            check_operating_point(nodes["vref"], current, nodes, max(STEP_SUPPLIES_V))
        settled = (time >= stop - 10e-6) & (time <= stop)
        final = float(np.mean(vref[settled]))
        if abs(float(np.mean(data["vdd"][settled])) - supply) > 0.01:
            raise BenchError(f"vdd is not at {supply:g} V before {stop * 1e6:.0f} us")
        span = (time >= start) & (time <= stop)
        label = "peak" if name == "up" else "dip"
        figures[f"step_{name}_{label}_mv"] = float(extreme(vref[span])) * 1e3
        figures[f"step_{name}_settle_us"] = measure.settle_time(
            time[span], vref[span], start, final, SETTLE_BAND) * 1e6
    return figures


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
           "startup": startup, "loops": loops, "supply_step": supply_step}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m pheref.benchpost {{{','.join(BENCHES)}}}",
              file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("benchpost: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    try:
        supply = float(vdd)
    except ValueError:
        supply = float("nan")
    if not np.isfinite(supply) or supply <= 0:
        print(f"benchpost: SIGNOFF_VDD {vdd!r} is not a supply voltage", file=sys.stderr)
        return 2
    # review runs at other trim codes set the code as a corner parameter
    code = os.environ.get("SIGNOFF_CODE")
    try:
        if argv[0] in ("tc", "startup"):
            figures = BENCHES[argv[0]](Path(folder), supply, vref_window(code))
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
