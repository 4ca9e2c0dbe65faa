# ----------------------------------------------------------------------
# model.py    Behavioural model fitted to the blocks, and its error
# ----------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from pheref.benchpost import BenchError as PostError, read_wrdata, vref_window
from pheref.measure import MeasureError, box_tc_ppm
from pheref.tc import TEMPS_C, temperature_sweep
from pheref.trim import CODES, MID_CODE
from pheref.trimmed import (RUN_TIMEOUT, TRIM_SUPPLY, TRIM_TEMP_C, VREF, NODES, BenchError,
                            bench_setup, check_points, check_smooth, check_temperatures,
                            circuit_text, control_point, control_setup, deck_text, input_file,
                            read_points, run_ngspice, run_bench, signed_worst, trim_levels)

OSDI       = "build/model/pheref.osdi"
SOURCE     = "model/pheref.va"
CARD       = "model_card.spice"
MODEL_NAME = "pheref_fit"
PLAIN_NAME = "pheref_plain"

TNOM_C     = 27.0
KELVIN     = 273.15
BOLTZMANN  = 1.380649e-23
CHARGE     = 1.602176634e-19

# block bias, near the currents of the running circuit
PNP_CURRENTS_A = (1e-6, 2e-6, 4e-6)
CORE_A         = 2e-6
CTAT_A         = 5.3e-6
OUTPUT_A       = 2.3e-6
SWITCH_STEP_V  = 1e-3
SUPPLIES       = (1.62, 1.8, 1.98)
VREF_STEP_V    = 0.04
SWEEP_C        = (-40, 125, 5)
MODEL_CODES    = (0, MID_CODE, CODES - 1)

# design values the blocks must lie near, or the block run is wrong
RESISTOR_UNITS = {"r1": 11, "r2": 54, "rfix": 79.5, "seg4": 8, "seg3": 4, "seg2": 2,
                  "seg1": 1, "seg0": 0.5}
UNIT_OHM        = (1.5e3, 4e3)
RATIO_RANGE     = (1.0, 20.0)
MIRROR_RANGE    = {"n": (0.4, 0.6), "m": (0.2, 0.3)}
RON_OHM         = (1.0, 500.0)
VBE_RESIDUAL_V  = 0.5e-3
DVBE_RESIDUAL_V = 0.2e-3
BITS            = 5

CORE_VECTORS   = ["v(unit_emitter)", "v(ptat_top)", "v(xcore.q2_emitter)", "v(ctat_top)",
                  "v(vref)", "v(rb4)", "v(rb3)", "v(rb2)", "v(rb1)", "v(rb0)"]
MIRROR_VECTORS = ["i(vue)", "i(vpt)", "i(vct)", "i(vvr)"]
SWITCH_VECTORS = [f"i(vb{bit})" for bit in range(BITS)]


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + KELVIN) / CHARGE


def sweep_temps():
    low, high, step = SWEEP_C
    return np.arange(low, high + step / 2, step, dtype=float)


# ----------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------
def fit_pnp(temps_c, currents_a, vbe_unit, vbe_array):
    """pnp law VBE = nf VT ln(I / IS) - XTI VT ln(T / T0) + EG (1 - T / T0), fitted
    to Q1, and dVBE = nf VT ln(ratio) + I rser(T) at equal emitter currents, where
    rser is the series resistance of Q1 less that of the array."""
    temps = np.asarray(temps_c, dtype=float).ravel()
    current = np.asarray(currents_a, dtype=float).ravel()
    vbe1 = np.asarray(vbe_unit, dtype=float).ravel()
    vbe2 = np.asarray(vbe_array, dtype=float).ravel()
    if not (temps.size == current.size == vbe1.size == vbe2.size) or temps.size < 8:
        raise BenchError("pnp fit needs at least 8 points, each with T, I and two VBE")
    if np.any(current <= 0) or not np.all(np.isfinite(np.r_[vbe1, vbe2])):
        raise BenchError("pnp fit: a current is not positive or a VBE is not finite")
    if np.unique(current).size < 2:
        raise BenchError("pnp fit needs at least two currents")

    # pnp law of Q1
    vt    = thermal_voltage(temps)
    ratio = (temps + KELVIN) / (TNOM_C + KELVIN)
    basis = np.column_stack([vt * np.log(current), -vt, -vt * np.log(ratio), 1 - ratio])
    law, *_ = np.linalg.lstsq(basis, vbe1, rcond=None)
    miss = np.max(np.abs(vbe1 - basis @ law))
    if miss > VBE_RESIDUAL_V:
        raise BenchError(f"pnp law misses Q1 by {miss * 1e3:.3f} mV")
    nf, nf_log_is, xti, eg = law

    # area ratio and series resistance
    dvbe  = vbe1 - vbe2
    delta = temps - TNOM_C
    basis = np.column_stack([nf * vt, current, current * delta])
    pair, *_ = np.linalg.lstsq(basis, dvbe, rcond=None)
    miss = np.max(np.abs(dvbe - basis @ pair))
    if miss > DVBE_RESIDUAL_V:
        raise BenchError(f"dVBE model misses the pair by {miss * 1e3:.3f} mV")
    log_ratio, rser, rser_t1 = pair
    if not RATIO_RANGE[0] <= np.exp(log_ratio) <= RATIO_RANGE[1]:
        raise BenchError(f"pnp area ratio {np.exp(log_ratio):.4g} is not a ratio of this array")
    return {"nf": float(nf), "is_unit": float(np.exp(nf_log_is / nf)), "xti": float(xti),
            "eg": float(eg), "ratio": float(np.exp(log_ratio)), "rser": float(rser),
            "rser_t1": float(rser_t1)}


def fit_offset(temps_c, values):
    """Absolute quadratic in temperature about TNOM_C: (value, t1, t2)."""
    delta = np.asarray(temps_c, dtype=float) - TNOM_C
    values = np.asarray(values, dtype=float)
    if delta.size < 3 or delta.size != values.size or not np.all(np.isfinite(values)):
        raise BenchError("a quadratic fit needs at least 3 finite points")
    second, first, nominal = np.polyfit(delta, values, 2)
    return float(nominal), float(first), float(second)


def fit_quadratic(temps_c, values):
    """(value at TNOM_C, first and second coefficient relative to it)."""
    nominal, first, second = fit_offset(temps_c, values)
    if nominal == 0:
        raise BenchError("a quantity fitted relative to its nominal is zero at 27 C")
    return nominal, first / nominal, second / nominal


def fit_resistors(temps_c, resistances):
    """Values at TNOM_C and one TC pair for every resistor of the unit, weighted
    by value. resistances is {name: ohms over temps_c}."""
    values, first, second, weights = {}, [], [], []
    for name, ohms in resistances.items():
        nominal, tc1, tc2 = fit_quadratic(temps_c, ohms)
        units = RESISTOR_UNITS[name]
        if not UNIT_OHM[0] <= nominal / units <= UNIT_OHM[1]:
            raise BenchError(f"{name} reads {nominal:.4g} Ohm, "
                             f"{nominal / units:.4g} Ohm a unit")
        values[name] = nominal
        first.append(tc1)
        second.append(tc2)
        weights.append(nominal)
    values["tc1"] = float(np.average(first, weights=weights))
    values["tc2"] = float(np.average(second, weights=weights))
    return values


def mirror_ratios(currents, off_currents):
    """N and M from two ops of the mirror: (i1, i3, iout) with both gates
    driven, and (i1, iout) with the CTAT gate at the supply."""
    i1, i3, total = (np.asarray(value, dtype=float) for value in currents)
    off_i1, off_total = (np.asarray(value, dtype=float) for value in off_currents)
    if np.any(np.abs(i1) < 1e-9) or np.any(np.abs(i3) < 1e-9) or np.any(np.abs(off_i1) < 1e-9):
        raise BenchError("a mirror reference branch carries no current")
    n = off_total / off_i1
    m = (total - n * i1) / i3
    for name, ratio in (("n", n), ("m", m)):
        low, high = MIRROR_RANGE[name]
        if np.any(ratio < low) or np.any(ratio > high):
            raise BenchError(f"mirror ratio {name} = {ratio.min():.4g} to {ratio.max():.4g}, "
                             f"outside {low:g} to {high:g}")
    return n, m


def switch_resistances(source_currents, step_v=SWITCH_STEP_V):
    """On-resistance of the five switches from the currents of the sources that
    hold rout_b4 to rout_b0 one step apart; each switch k runs from rout_bk
    down to rout_b(k-1), switch 0 to vss. Returns ohms, switch 0 first."""
    delivered = -np.asarray(source_currents, dtype=float)
    if delivered.shape[0] != BITS:
        raise BenchError(f"{delivered.shape[0]} switch sources, expected {BITS}")
    through = np.cumsum(delivered[::-1], axis=0)[::-1]
    if np.any(through <= 0):
        raise BenchError("a switch carries no current, so its gate is not driven")
    ohms = step_v / through
    if np.any(ohms < RON_OHM[0]) or np.any(ohms > RON_OHM[1]):
        raise BenchError(f"switch on-resistance {ohms.min():.4g} to {ohms.max():.4g} Ohm, "
                         f"outside {RON_OHM[0]:g} to {RON_OHM[1]:g} Ohm")
    return ohms


def fit_switches(temps_c, ohms_by_supply):
    """RON_k at TNOM_C and 1.8 V, its TC pair, and the voltage von of
    RON ~ 1 / (vdd - von). ohms_by_supply is {supply: array[bit, temp]}."""
    if sorted(ohms_by_supply) != sorted(SUPPLIES):
        raise BenchError(f"switch runs at {sorted(ohms_by_supply)} V, expected {list(SUPPLIES)}")
    nominal_ohms, first, second = [], [], []
    for bit in range(BITS):
        nominal, tc1, tc2 = fit_quadratic(temps_c, ohms_by_supply[TRIM_SUPPLY][bit])
        nominal_ohms.append(nominal)
        first.append(tc1)
        second.append(tc2)

    # conductance is linear in the supply; von is where it would vanish
    supplies = np.array(SUPPLIES)
    conductance = np.array([np.mean([1 / fit_quadratic(temps_c, ohms_by_supply[supply][bit])[0]
                                     for bit in range(BITS)]) for supply in supplies])
    slope, intercept = np.polyfit(supplies, conductance, 1)
    if slope <= 0:
        raise BenchError("switch conductance does not rise with the supply")
    values = {f"ron{bit}": nominal_ohms[bit] for bit in range(BITS)}
    values.update(ron_t1=float(np.mean(first)), ron_t2=float(np.mean(second)),
                  ron_von=float(-intercept / slope))
    return values


def relative_slope(low, nominal, high, step):
    """(high - low) / (2 step nominal)."""
    return float((high - low) / (2 * step * nominal))


# ----------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------
def block_text(title, header, netlist, leaves, body):
    cells = "\n".join(f'.include "{leaf}"' for leaf in leaves)
    return f"""{title}
.include "{header}"
.include "{netlist}"
{cells}
.option gminsteps=0 reltol=1e-6

{body}
"""


def core_body():
    # The pair pfets sit with source, bulk and drain on vss, so they stay off
    # and only the pnps and the resistors carry current.
    return f""".param core_a={CORE_A:g}
Xcore 0 unit_emitter ptat_top ctat_top vref rb4 rb3 rb2 rb1 rb0 0 0 0 0 0 0 pheref_core
Iq1  0 unit_emitter {{core_a}}
Iq2  0 ptat_top     {{core_a}}
Ir2  0 ctat_top     {CTAT_A:g}
Iout 0 vref         {OUTPUT_A:g}
.nodeset v(unit_emitter)=0.7 v(xcore.q2_emitter)=0.65 v(ptat_top)=0.7 v(ctat_top)=0.7
+ v(vref)=0.5 v(rb4)=0.05 v(rb3)=0.025 v(rb2)=0.012 v(rb1)=0.006 v(rb0)=0.0015"""


def core_control():
    low, high, step = SWEEP_C
    vectors = " ".join(CORE_VECTORS)
    lines = ["set num_threads=1", f"save {vectors}"]
    for index, current in enumerate(PNP_CURRENTS_A):
        lines += [f"alterparam core_a={current:g}", "reset", f"dc temp {low} {high} {step}",
                  f"wrdata core_{index + 1}.dat {vectors}", "destroy all"]
    return lines


def mirror_body(supply):
    return f""".param vsup={supply:g} vpg=0.5 vcg=0.5 vue=0.7 vpt=0.7 vct=0.7 vvr=0.5
Vsup vdd 0 {{vsup}}
Xmirror vdd 0 ptat_gate ctat_gate unit_emitter ptat_top ctat_top vref nbias pbias vdd pheref_mirror
Vpg ptat_gate    0 {{vpg}}
Vcg ctat_gate    0 {{vcg}}
Vue unit_emitter 0 {{vue}}
Vpt ptat_top     0 {{vpt}}
Vct ctat_top     0 {{vct}}
Vvr vref         0 {{vvr}}"""


def mirror_ops(points, temps_c):
    """[(label, temp, {param: volts})] at the circuit's node voltages: each op
    once as it stands and once with the CTAT gate at the supply, at every
    temperature, and at 27 C with the supply and vref stepped as well."""
    columns = {name: NODES.index(node) for name, node in
               (("vpg", "xdut.ptat_gate"), ("vcg", "xdut.ctat_gate"),
                ("vue", "xdut.unit_emitter"), ("vpt", "xdut.ptat_top"),
                ("vct", "xdut.ctat_top"), ("vvr", "vref"))}
    ops = []
    for temp, values in zip(temps_c, points):
        bias = {name: float(values[column]) for name, column in columns.items()}
        bias["vsup"] = TRIM_SUPPLY
        ops.append(("nominal", temp, bias))
        ops.append(("nominal, ctat off", temp, {**bias, "vcg": TRIM_SUPPLY}))
        if temp == TNOM_C:
            for supply in (SUPPLIES[0], SUPPLIES[-1]):
                shift = supply - TRIM_SUPPLY
                moved = {**bias, "vsup": supply, "vpg": bias["vpg"] + shift,
                         "vcg": bias["vcg"] + shift}
                ops.append((f"supply {supply:g}", temp, moved))
                ops.append((f"supply {supply:g}, ctat off", temp, {**moved, "vcg": supply}))
            for step in (-VREF_STEP_V, VREF_STEP_V):
                moved = {**bias, "vvr": bias["vvr"] + step}
                ops.append((f"vref {step:+g}", temp, moved))
                ops.append((f"vref {step:+g}, ctat off", temp, {**moved, "vcg": TRIM_SUPPLY}))
    return ops


def mirror_control(ops):
    vectors = " ".join(MIRROR_VECTORS)
    lines = ["set num_threads=1", "set appendwrite", f"save {vectors}"]
    for _, temp, bias in ops:
        lines += [f"alterparam {name}={volts:.9g}" for name, volts in bias.items()]
        lines += ["reset", f"option temp={temp:g}", "op", f"wrdata mirror.dat {vectors}",
                  "destroy all"]
    return lines


def switch_body():
    # every pin low closes every switch; the five nodes stand one step apart
    sources = "\n".join(f"Vb{bit} rout_b{bit} 0 {(bit + 1) * SWITCH_STEP_V:g}"
                        for bit in range(BITS))
    return f"""Vsup vdd 0 {TRIM_SUPPLY:g}
Xtrim vdd 0 0 0 0 0 0 rout_b4 rout_b3 rout_b2 rout_b1 rout_b0 pheref_trim
{sources}"""


def switch_control():
    low, high, step = SWEEP_C
    vectors = " ".join(SWITCH_VECTORS)
    lines = ["set num_threads=1", f"save {vectors}"]
    for supply in SUPPLIES:
        lines += [f"alter vsup dc = {supply:g}", f"dc temp {low} {high} {step}",
                  f"wrdata {switch_file(supply)} {vectors}", "destroy all"]
    return lines


def switch_file(supply):
    return f"switch_{supply:.2f}".replace(".", "p") + ".dat"


# ----------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------
def read_block(folder, name, vectors):
    try:
        return read_wrdata(folder / name, vectors)
    except PostError as error:
        raise BenchError(str(error)) from None


def run_core(folder, setup):
    header, netlist, leaves = setup
    text = deck_text(block_text("pheref model, core block", header, netlist, leaves,
                                core_body()), core_control())
    files = [f"core_{index + 1}.dat" for index in range(len(PNP_CURRENTS_A))]
    run_ngspice(folder, "core_block", text, files, RUN_TIMEOUT, overflow_ok=True)

    temps = sweep_temps()
    runs = []
    for name in files:
        data = read_block(folder, name, CORE_VECTORS)
        if not np.allclose(data["scale"], temps):
            raise BenchError(f"{name} holds temperatures {data['scale'].tolist()}")
        runs.append(data)
    return temps, runs


def core_parameters(temps, runs):
    """pnp law, area ratio and resistors from the core block."""
    count = len(temps)
    pnp = fit_pnp(np.tile(temps, len(runs)), np.repeat(PNP_CURRENTS_A, count),
                  np.concatenate([run["v(unit_emitter)"] for run in runs]),
                  np.concatenate([run["v(xcore.q2_emitter)"] for run in runs]))

    run = runs[PNP_CURRENTS_A.index(CORE_A)]
    chain = ["v(vref)", "v(rb4)", "v(rb3)", "v(rb2)", "v(rb1)", "v(rb0)"]
    drops = {name: (run[upper] - run[lower]) / OUTPUT_A for name, upper, lower in
             zip(["rfix", "seg4", "seg3", "seg2", "seg1"], chain[:-1], chain[1:])}
    drops["seg0"] = run["v(rb0)"] / OUTPUT_A
    drops["r1"] = (run["v(ptat_top)"] - run["v(xcore.q2_emitter)"]) / CORE_A
    drops["r2"] = run["v(ctat_top)"] / CTAT_A
    return pnp, fit_resistors(temps, drops)


def run_mirror(folder, setup, points, temps_c):
    header, netlist, leaves = setup
    ops = mirror_ops(points, temps_c)
    text = deck_text(block_text("pheref model, mirror block", header, netlist, leaves,
                                mirror_body(TRIM_SUPPLY)), mirror_control(ops))
    log, _ = run_ngspice(folder, "mirror_block", text, ["mirror.dat"], RUN_TIMEOUT)
    check_temperatures(log, [temp for _, temp, _ in ops])
    data = read_block(folder, "mirror.dat", MIRROR_VECTORS)
    if len(data["scale"]) != len(ops):
        raise BenchError(f"mirror.dat holds {len(data['scale'])} ops, expected {len(ops)}")
    return ops, data


def mirror_parameters(ops, data):
    """N and M with their TC and their supply and vref sensitivities."""
    index = {(label, temp): row for row, (label, temp, _) in enumerate(ops)}

    def ratios(label, temp):
        both, ptat = index[(label, temp)], index[(f"{label}, ctat off", temp)]
        return mirror_ratios((data["i(vue)"][both], data["i(vct)"][both], data["i(vvr)"][both]),
                             (data["i(vue)"][ptat], data["i(vvr)"][ptat]))

    temps = sorted({temp for _, temp, _ in ops})
    n_t, m_t = zip(*(ratios("nominal", temp) for temp in temps))
    n_nom, n_t1, n_t2 = fit_quadratic(temps, n_t)
    m_nom, m_t1, m_t2 = fit_quadratic(temps, m_t)

    n_27, m_27 = ratios("nominal", TNOM_C)
    n_low, m_low = ratios(f"supply {SUPPLIES[0]:g}", TNOM_C)
    n_high, m_high = ratios(f"supply {SUPPLIES[-1]:g}", TNOM_C)
    n_down, m_down = ratios(f"vref {-VREF_STEP_V:+g}", TNOM_C)
    n_up, m_up = ratios(f"vref {VREF_STEP_V:+g}", TNOM_C)
    step = SUPPLIES[-1] - TRIM_SUPPLY
    return {"n_ptat": n_nom, "n_t1": n_t1, "n_t2": n_t2,
            "n_sup": relative_slope(n_low, n_27, n_high, step),
            "n_out": relative_slope(n_down, n_27, n_up, VREF_STEP_V),
            "m_ctat": m_nom, "m_t1": m_t1, "m_t2": m_t2,
            "m_sup": relative_slope(m_low, m_27, m_high, step),
            "m_out": relative_slope(m_down, m_27, m_up, VREF_STEP_V)}


def run_switches(folder, setup):
    header, netlist, leaves = setup
    text = deck_text(block_text("pheref model, trim switches", header, netlist, leaves,
                                switch_body()), switch_control())
    files = [switch_file(supply) for supply in SUPPLIES]
    run_ngspice(folder, "switch_block", text, files, RUN_TIMEOUT)
    temps = sweep_temps()
    ohms = {}
    for supply, name in zip(SUPPLIES, files):
        data = read_block(folder, name, SWITCH_VECTORS)
        if not np.allclose(data["scale"], temps):
            raise BenchError(f"{name} holds temperatures {data['scale'].tolist()}")
        ohms[supply] = switch_resistances([data[vector] for vector in SWITCH_VECTORS])
    return fit_switches(temps, ohms)


# ----------------------------------------------------------------------
# Transistor reference
# ----------------------------------------------------------------------
EXTRA_POINTS = [("code0", TRIM_SUPPLY, 0), ("code31", TRIM_SUPPLY, CODES - 1),
                ("low_supply", SUPPLIES[0], MID_CODE), ("high_supply", SUPPLIES[-1], MID_CODE)]


def circuit_sweep(folder, circuit):
    """Node voltages of the whole circuit at mid-code and 1.8 V over TEMPS_C."""
    window = tuple(volts * 1e3 for volts in vref_window(None))
    points, _ = temperature_sweep(folder, circuit, TRIM_SUPPLY, window)
    labels = [f"{TRIM_SUPPLY:g} V, {temp} C" for temp in TEMPS_C]
    check_points(points, TRIM_SUPPLY, window, labels, TEMPS_C)
    check_smooth(TEMPS_C, points[:, VREF], labels)
    return points


def circuit_corners(folder, circuit):
    """vref of the whole circuit at 27 C at the code and supply ends."""
    control = control_setup()
    files = []
    for name, supply, code in EXTRA_POINTS:
        files.append(f"{name}.dat")
        control += control_point(supply, TRIM_TEMP_C, f"{name}.dat", code)
    # control_point leaves the pins at the last code; the deck is run once
    log, texts = run_ngspice(folder, "circuit_ends", deck_text(circuit, control), files,
                             RUN_TIMEOUT, overflow_ok=True)
    check_temperatures(log, [TRIM_TEMP_C] * len(files))
    points = {}
    for (name, supply, code), file in zip(EXTRA_POINTS, files):
        point = read_points(texts[file], 1)
        try:
            window = tuple(volts * 1e3 for volts in vref_window(str(code)))
        except PostError as error:
            raise BenchError(str(error)) from None
        check_points(point, supply, window, [f"{name}, 27 C"])
        points[name] = point[0]
    return points


def input_errors(points):
    """Input error of A1 and of A2 at each point, ptat_top and ctat_top less unit_emitter."""
    points = np.atleast_2d(points)
    emitter = points[:, NODES.index("xdut.unit_emitter")]
    return (points[:, NODES.index("xdut.ptat_top")] - emitter,
            points[:, NODES.index("xdut.ctat_top")] - emitter)


def amplifier_parameters(points, ends):
    """Input errors of both amplifiers over temperature, and their supply
    slope at 27 C. An amplifier alone has no loop to set its output, so both
    are read across the inputs in the circuit runs."""
    vos1, vos2 = input_errors(points)
    low_1, low_2 = input_errors(ends["low_supply"])
    high_1, high_2 = input_errors(ends["high_supply"])
    step = SUPPLIES[-1] - SUPPLIES[0]
    values = {}
    for name, over_temp, low, high in (("vos1", vos1, low_1, high_1), ("vos2", vos2, low_2, high_2)):
        nominal, first, second = fit_offset(TEMPS_C, over_temp)
        values.update({name: nominal, f"{name}_t1": first, f"{name}_t2": second,
                       f"{name}_sup": float((high[0] - low[0]) / step)})
    return values


# ----------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------
def model_card(parameters, name=MODEL_NAME):
    lines = [f".model {name} pheref_model ("]
    lines += [f"+ {key:<9} = {value:.9g}" for key, value in parameters.items()]
    return "\n".join(lines) + " )\n"


def code_pins(code):
    return " ".join("vdd" if level else "0" for level in trim_levels(code, 1))


def model_text(osdi, card, plain_card):
    """The fitted model at each code, and at mid-code once more without the
    resistor TC, as ngspice reads the kit."""
    instances = "\n".join(f"Nref{code} vdd 0 vref{code} {code_pins(code)} {MODEL_NAME}\n"
                          f"Cload{code} vref{code} 0 2p" for code in MODEL_CODES)
    return f"""pheref model over temperature, code and supply
.control
pre_osdi {osdi}
.endc
{card}
{plain_card}
Vsup vdd 0 {TRIM_SUPPLY:g}
{instances}
Nplain vdd 0 vref_plain {code_pins(MID_CODE)} {PLAIN_NAME}
Cplain vref_plain 0 2p
"""


def model_vectors():
    return [f"v(vref{code})" for code in MODEL_CODES] + ["v(vref_plain)"]


def model_control():
    vectors = " ".join(model_vectors())
    lines = ["set num_threads=1", f"save {vectors}"]
    for supply in SUPPLIES:
        lines += [f"alter vsup dc = {supply:g}", "dc temp -40 125 1",
                  f"wrdata {model_file(supply)} {vectors}", "destroy all"]
    return lines


def model_file(supply):
    return f"model_{supply:.2f}".replace(".", "p") + ".dat"


def run_model(folder, osdi, card, plain_card):
    text = deck_text(model_text(osdi, card, plain_card), model_control())
    files = [model_file(supply) for supply in SUPPLIES]
    run_ngspice(folder, "model", text, files, RUN_TIMEOUT)
    temps = np.arange(-40.0, 125.5, 1.0)
    curves = {}
    for supply, name in zip(SUPPLIES, files):
        data = read_block(folder, name, model_vectors())
        if not np.allclose(data["scale"], temps):
            raise BenchError(f"{name} holds temperatures {data['scale'][:3].tolist()}...")
        curves[supply] = {code: data[f"v(vref{code})"] for code in MODEL_CODES}
        curves[supply]["plain"] = data["v(vref_plain)"]
    return temps, curves


def model_at(temps, curve, temp_c):
    index = np.flatnonzero(np.isclose(temps, temp_c))
    if index.size != 1:
        raise BenchError(f"the model run holds no point at {temp_c} C")
    return float(curve[index[0]])


def agreement(temps_c, circuit_v, model_temps, model_v):
    """Signed worst difference, model less transistors, in mV."""
    model = [model_at(model_temps, model_v, temp) for temp in temps_c]
    return signed_worst((np.asarray(model) - np.asarray(circuit_v, dtype=float)) * 1e3)


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------
def osdi_path():
    osdi, source = Path.cwd() / OSDI, Path.cwd() / SOURCE
    if not osdi.is_file():
        raise BenchError(f"no {OSDI}; run make model")
    if source.is_file() and source.stat().st_mtime > osdi.stat().st_mtime:
        raise BenchError(f"{OSDI} is older than {SOURCE}; run make model")
    return osdi


def fit_and_compare():
    folder, header, netlist, leaves, top = bench_setup()
    osdi = osdi_path()
    setup = (header, netlist, leaves)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")

    # transistors, the whole circuit, and again on the kit as ngspice reads it
    circuit = circuit_text(f"pheref model reference at {corner}", header, netlist, leaves, top)
    points = circuit_sweep(folder, circuit)
    ends = circuit_corners(folder, circuit)
    plain_folder = folder / "plain"
    plain_folder.mkdir(exist_ok=True)
    plain_circuit = circuit_text(f"pheref model reference at {corner}, kit as read",
                                 input_file("SIGNOFF_HEADER"), netlist, leaves, top)
    plain_points = circuit_sweep(plain_folder, plain_circuit)

    # blocks
    temps, runs = run_core(folder, setup)
    pnp, resistors = core_parameters(temps, runs)
    ops, data = run_mirror(folder, setup, points, TEMPS_C)
    mirror = mirror_parameters(ops, data)
    switches = run_switches(folder, setup)

    parameters = {"tnom": TNOM_C, "vdd_nom": TRIM_SUPPLY,
                  "vref_nom": float(points[TEMPS_C.index(TRIM_TEMP_C), VREF]), **pnp,
                  **amplifier_parameters(points, ends), **resistors, **mirror, **switches}
    card = model_card(parameters)
    (folder / CARD).write_text(f"* fitted at {corner} by pheref.model\n{card}")
    plain_card = model_card({**parameters, "tc1": 0.0, "tc2": 0.0}, PLAIN_NAME)

    # the model over temperature, code and supply
    model_temps, curves = run_model(folder, osdi, card, plain_card)
    mid = curves[TRIM_SUPPLY][MID_CODE]
    plain = curves[TRIM_SUPPLY]["plain"]
    figures = {"error_mv": abs(agreement(TEMPS_C, points[:, VREF], model_temps, mid)),
               "error_plain_mv": abs(agreement(TEMPS_C, plain_points[:, VREF], model_temps,
                                               plain)),
               "pnp_ratio": pnp["ratio"]}
    for name, supply, code in EXTRA_POINTS:
        model_v = model_at(model_temps, curves[supply][code], TRIM_TEMP_C)
        figures[f"error_{name}_mv"] = (model_v - float(ends[name][VREF])) * 1e3
    try:
        figures["model_tc_ppm"] = box_tc_ppm(model_temps, mid)
        figures["model_plain_tc_ppm"] = box_tc_ppm(model_temps, plain)
    except MeasureError as error:
        raise BenchError(f"model tc: {error}") from None
    at_27 = {supply: {code: model_at(model_temps, curves[supply][code], TRIM_TEMP_C)
                      for code in MODEL_CODES} for supply in SUPPLIES}
    figures["model_vout_27_mv"] = at_27[TRIM_SUPPLY][MID_CODE] * 1e3
    figures["model_trim_down_mv"] = (at_27[TRIM_SUPPLY][MID_CODE] - at_27[TRIM_SUPPLY][0]) * 1e3
    figures["model_trim_up_mv"] = (at_27[TRIM_SUPPLY][CODES - 1] - at_27[TRIM_SUPPLY][MID_CODE]) * 1e3
    figures["model_line_mv"] = (at_27[SUPPLIES[-1]][MID_CODE] - at_27[SUPPLIES[0]][MID_CODE]) * 1e3
    return figures


if __name__ == "__main__":
    sys.exit(run_bench("model", fit_and_compare, (MeasureError,)))
