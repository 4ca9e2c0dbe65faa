# ----------------------------------------------------------------------
# trimmed.py    Production trim and trimmed output over temperature
# ----------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from pheref.benchpost import CORE_CURRENT_A, NODE_MARGIN_V, R1_OHM, scaled_current
from pheref.restc import CopyError, write_header
from pheref.trim import CODES, MID_CODE, TrimError, choose_code, load_table
from pheref.trimtable import ngspice_error

TRIM_TEMP_C  = 27
TRIM_SUPPLY  = 1.8
SUPPLIES     = (1.62, 1.8, 1.98)
TEMPS_C      = tuple(range(-40, 126, 5))
START_C      = 25
MEND_STEP_C  = 1
ROUNDS       = 2
BITS         = 5
TARGET_MV    = 500.0
READING_MV   = (460.0, 540.0)
SWEEP_MV     = (400.0, 600.0)
CORE_UA      = CORE_CURRENT_A * 1e6
NODE_SLACK   = NODE_MARGIN_V
REPEAT_V     = 10e-6
OUTLIER_V    = 0.5e-3
RELTOL       = 1e-6
TABLE        = "build/trim_table.csv"
TOP_LEVEL    = "spice/pheref.spice"
LEAF_CELLS   = "build/netlist/{cell}.spice"
RUN_TIMEOUT  = 1500

# Starting guess of the first op of every run, at 27 C and mid-code, from the
# typical op. It holds every named node of the core, amplifiers, mirror and
# start-up: left without the transconductor sources and the mirror gates, the
# first Newton iteration did not converge, and source stepping then found
# false solutions of the res_xhigh_po strings. Nodes that follow the supply
# are written relative to it, and the lockout's nodes outside its resistor
# strings hold its released state.
GUESS = {
    "vref":                  "0.50",
    "xdut.ptat_top":         "0.70",
    "xdut.xcore.q2_emitter": "0.643",
    "xdut.unit_emitter":     "0.70",
    "xdut.ctat_top":         "0.70",
    "xdut.ptat_gate":        "{supply_v-1.20}",
    "xdut.ctat_gate":        "{supply_v-1.23}",
    "xdut.rout_b4":          "0.046",
    "xdut.rout_b3":          "0.0001",
    "xdut.rout_b2":          "0.0001",
    "xdut.rout_b1":          "0.0001",
    "xdut.rout_b0":          "0.0001",
    "xdut.xcore.rfix_half":  "0.0486",
    "xdut.a1_tail":          "1.09",
    "xdut.a1_drain_p":       "0.44",
    "xdut.a1_drain_n":       "0.42",
    "xdut.xa1.comp":         "0.42",
    "xdut.xa1.drive":        "0.62",
    "xdut.xa1.nd_source":    "0.102",
    "xdut.a2_tail":          "1.05",
    "xdut.a2_drain_p":       "0.43",
    "xdut.a2_drain_n":       "0.42",
    "xdut.xa2.comp":         "0.42",
    "xdut.xa2.drive":        "0.64",
    "xdut.xa2.nd_source":    "0.101",
    "xdut.pbias":            "{supply_v-1.20}",
    "xdut.nbias":            "0.655",
    "xdut.start_sense":      "0.035",
    "xdut.xstart.pull":      "{supply_v-0.22}",
    "xdut.xstart.pullb":     "{supply_v}",
    "xdut.xstart.refb":      "{supply_v}",
    "xdut.xstart.injg":      "0.009",
    "xdut.xstart.injs":      "0",
    "xdut.rst":              "0",
    "xdut.rstb":             "{supply_v}",
    "xdut.xuvlo.base":       "{0.707*supply_v}",
    "xdut.xuvlo.tap":        "{0.189*supply_v}",
    "xdut.xuvlo.mid":        "{0.040*supply_v}",
    "xdut.xuvlo.c1":         "{supply_v-0.49}",
    "xdut.xuvlo.c2":         "{supply_v-0.46}",
    "xdut.xuvlo.e":          "{0.664*supply_v-0.577}",
    "xdut.xuvlo.e2":         "{0.664*supply_v-0.508}",
    "xdut.xuvlo.n1":         "0.52",
    "xdut.xuvlo.f":          "0.03",
    "xdut.xuvlo.s":          "{supply_v-0.015}",
    "xdut.xuvlo.x":          "0",
    "xdut.xuvlo.p4":         "{supply_v}",
}

NODES   = ["vref", "vdd", "xdut.ptat_top", "xdut.xcore.q2_emitter", "xdut.unit_emitter",
           "xdut.ctat_top", "xdut.ptat_gate", "xdut.ctat_gate"]
VECTORS = [f"v({node})" for node in NODES]
STATE   = list(GUESS)
STATE_VECTORS = [f"v({node})" for node in STATE]
VREF    = NODES.index("vref")
PTAT    = NODES.index("xdut.ptat_top")
EMITTER = NODES.index("xdut.xcore.q2_emitter")


class BenchError(RuntimeError):
    """A simulation or check that fails the sample."""


class Reference(NamedTuple):
    """The first op of every run, from the guess at 27 C and mid-code."""
    temp_c:    float
    supply:    float
    window_mv: tuple
    vref_v:    float


class Step(NamedTuple):
    """One op of a chain: supply, trim code and temperature."""
    supply: float
    code:   int
    temp_c: float


class Leg(NamedTuple):
    """Steps of one run, the first from start ({node: volts}) when given, or
    else from the run's reference op."""
    steps: list
    start: dict = None


# ----------------------------------------------------------------------
# Trim pins
# ----------------------------------------------------------------------
def trim_levels(code, high):
    """Pin voltages trim0 to trim4 for a code, a set bit at `high`."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise BenchError(f"trim code {code!r} is not an integer")
    if not 0 <= code < CODES:
        raise BenchError(f"trim code {code} is outside 0 to {CODES - 1}")
    return [high if code >> bit & 1 else 0.0 for bit in range(BITS)]


def supply_tag(supply):
    return f"{supply:.2f}".replace(".", "p")


# ----------------------------------------------------------------------
# Simulated points
# ----------------------------------------------------------------------
def read_points(text, count, vectors=VECTORS):
    """Node voltages from appended wrdata blocks: one header and one row per op."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) != 2 * count:
        raise BenchError(f"{len(lines) // 2} points written, expected {count}")

    points = []
    for index in range(count):
        header, row = lines[2 * index], lines[2 * index + 1]
        if [word.lower() for word in header[1:]] != vectors:
            raise BenchError(f"point {index + 1}: header {' '.join(header)!r}")
        if len(row) != len(vectors) + 1:
            raise BenchError(f"point {index + 1}: {len(row)} values, expected {len(vectors) + 1}")
        try:
            values = [float(word) for word in row[1:]]
        except ValueError:
            raise BenchError(f"point {index + 1}: garbled row {' '.join(row)!r}") from None
        if not all(np.isfinite(values)):
            raise BenchError(f"point {index + 1}: NaN or infinite value")
        points.append(values)
    return np.array(points)


def core_current(points):
    """Core current through R1 in uA, one value per point."""
    points = np.atleast_2d(points)
    return (points[:, PTAT] - points[:, EMITTER]) / R1_OHM * 1e6


def check_points(points, supply, window_mv, labels, temps_c=None):
    """Fail on the first point with vref, core current or a node out of its window.
    Given the temperatures, the core current is referred to 27 C first."""
    points = np.atleast_2d(np.asarray(points, dtype=float))
    if points.shape != (len(labels), len(VECTORS)):
        raise BenchError(f"{points.shape[0]} points for {len(labels)} labels")
    if temps_c is not None and len(temps_c) != len(labels):
        raise BenchError(f"{len(temps_c)} temperatures for {len(labels)} points")

    low_mv, high_mv = window_mv
    currents = core_current(points)
    if temps_c is not None:
        currents = scaled_current(currents, temps_c)
    for values, current, label in zip(points, currents, labels):
        vref_mv = values[VREF] * 1e3
        if not low_mv <= vref_mv <= high_mv:
            raise BenchError(f"{label}: vref {vref_mv:.3f} mV outside {low_mv:g} to {high_mv:g} mV")
        if not CORE_UA / 2 <= current <= CORE_UA * 2:
            raise BenchError(f"{label}: core current {current:.4g} uA outside "
                             f"{CORE_UA / 2:g} to {CORE_UA * 2:g} uA")
        for node, volts in zip(NODES, values):
            if not -NODE_SLACK <= volts <= supply + NODE_SLACK:
                raise BenchError(f"{label}: v({node}) = {volts:.6g} V outside "
                                 f"{-NODE_SLACK:g} to {supply + NODE_SLACK:g} V")


def failed_points(points, supply, window_mv, temps_c=None):
    """Indices of the points that fail check_points."""
    failed = []
    for index, values in enumerate(np.atleast_2d(points)):
        temps = None if temps_c is None else [temps_c[index]]
        try:
            check_points(values, supply, window_mv, [f"point {index + 1}"], temps)
        except BenchError:
            failed.append(index)
    return failed


def check_states(states, supplies, labels):
    """Fail on the first op with a carried node outside the rails, such as a
    false solution of the res_xhigh_po strings that the checked nodes miss."""
    states = np.atleast_2d(np.asarray(states, dtype=float))
    if states.shape != (len(labels), len(STATE)) or len(supplies) != len(labels):
        raise BenchError(f"{states.shape[0]} states for {len(labels)} labels")
    for values, supply, label in zip(states, supplies, labels):
        for node, volts in zip(STATE, values):
            if not -NODE_SLACK <= volts <= supply + NODE_SLACK:
                raise BenchError(f"{label}: v({node}) = {volts:.6g} V outside "
                                 f"{-NODE_SLACK:g} to {supply + NODE_SLACK:g} V")


def curve_offsets(temps_c, vref_v, skip=()):
    """{index: offset} of each kept point from the line through its nearest
    kept neighbours, or through the next two at either end."""
    temps = np.asarray(temps_c, dtype=float)
    vref  = np.asarray(vref_v, dtype=float)
    kept  = [index for index in range(len(temps)) if index not in set(skip)]
    if len(kept) < 3:
        raise BenchError(f"{len(kept)} points left to judge the sweep by, at least 3 needed")

    offsets = {}
    for position, index in enumerate(kept):
        if position == 0:
            first, second = kept[1], kept[2]
        elif position == len(kept) - 1:
            first, second = kept[-3], kept[-2]
        else:
            first, second = kept[position - 1], kept[position + 1]
        slope = (vref[second] - vref[first]) / (temps[second] - temps[first])
        offsets[index] = float(vref[index] - vref[first] - slope * (temps[index] - temps[first]))
    return offsets


def outlier_points(temps_c, vref_v, skip=()):
    """Indices of the points more than OUTLIER_V off the curve of the rest."""
    offsets = curve_offsets(temps_c, vref_v, skip)
    return [index for index, offset in offsets.items() if abs(offset) > OUTLIER_V]


def suspect_points(points, supply, window_mv, temps_c, scaled=False):
    """Points that fail their checks, and then those that lie off the curve of
    the rest. A false op can land inside every window."""
    points = np.atleast_2d(points)
    failed = failed_points(points, supply, window_mv, temps_c if scaled else None)
    return sorted({*failed, *outlier_points(temps_c, points[:, VREF], failed)})


def check_smooth(temps_c, vref_v, labels):
    """Fail when a point still lies off the curve of its neighbours after mending."""
    offsets = curve_offsets(temps_c, vref_v)
    index   = max(offsets, key=lambda index: abs(offsets[index]))
    if abs(offsets[index]) > OUTLIER_V:
        raise BenchError(f"{labels[index]}: vref {vref_v[index] * 1e3:.3f} mV lies "
                         f"{offsets[index] * 1e3:+.3f} mV off the curve of its neighbours")


def check_repeat(reading_v, repeat_v, tolerance=REPEAT_V):
    """A later run must repeat the first run's reading, or the draw differs."""
    difference = abs(repeat_v - reading_v)
    if not difference <= tolerance:
        raise BenchError(
            f"a later run reads {repeat_v * 1e3:.6f} mV at mid-code against "
            f"{reading_v * 1e3:.6f} mV "
            f"in run 1 ({difference * 1e6:.3g} uV apart, limit {tolerance * 1e6:g} uV)"
        )


def check_temperatures(log, expected):
    """Each op must have run at the temperature asked for, in order."""
    found = re.findall(r"(?m)^Doing analysis at TEMP = (\S+)", log)
    try:
        temps = [float(word) for word in found]
    except ValueError:
        raise BenchError(f"garbled temperature in the log: {found}") from None
    if len(temps) != len(expected):
        raise BenchError(f"{len(temps)} analyses in the log, expected {len(expected)}")
    for index, (temp, asked) in enumerate(zip(temps, expected)):
        if abs(temp - asked) > 1e-6:
            raise BenchError(f"analysis {index + 1} ran at {temp:g} C, not {asked:g} C")


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError(f"cannot pick the worst of {values!r}")
    return float(values[np.argmax(np.abs(values))])


def figures(reading_v, code, sweeps):
    """Bench figures from the reading, the code and {supply: points over TEMPS_C}."""
    if sorted(sweeps) != sorted(SUPPLIES):
        raise BenchError(f"sweeps at {sorted(sweeps)} V, expected {list(SUPPLIES)} V")
    for supply in SUPPLIES:
        shape = np.shape(sweeps[supply])
        if shape != (len(TEMPS_C), len(VECTORS)):
            raise BenchError(f"sweep at {supply:g} V has shape {shape}, "
                             f"expected {(len(TEMPS_C), len(VECTORS))}")
    vref_mv = np.array([np.asarray(sweeps[supply], dtype=float)[:, VREF]
                        for supply in SUPPLIES]) * 1e3

    error_mv = vref_mv - TARGET_MV
    return {
        "reading_mv":    reading_v * 1e3,
        "code":          code,
        "vout_min_mv":   float(vref_mv.min()),
        "vout_max_mv":   float(vref_mv.max()),
        "error_cold_mv": signed_worst(error_mv[:, TEMPS_C.index(min(TEMPS_C))]),
        "error_hot_mv":  signed_worst(error_mv[:, TEMPS_C.index(max(TEMPS_C))]),
    }


def format_figures(values):
    lines = []
    for name, value in values.items():
        text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.4f}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Sign-off inputs
# ----------------------------------------------------------------------
def corner_number(name, what, low, high):
    """A number that signoff passes in an environment variable, strictly
    between low and high."""
    text = os.environ.get(name, "")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} {text!r} is not {what}") from None
    if not low < value < high:
        raise BenchError(f"{name} {text!r} is outside {low:g} to {high:g}, so not {what}")
    return value


def input_file(name):
    """Path held by an environment variable, which must name a readable file."""
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    path = Path(value)
    if not path.is_file():
        raise BenchError(f"{name} does not name a file: {value[:80]!r}")
    return path


def missing_cells(top_text, netlist_text):
    """Cells that the top level instantiates and the given netlist does not define."""
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    joined  = re.sub(r"\n\s*\+", " ", top_text)
    used    = []
    for line in joined.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX" and words[-1].lower() not in defined:
            if words[-1] not in used:
                used.append(words[-1])
    return used


def check_header(text, seed):
    """A sample's header switches mismatch on with its seed; a corner's has it off."""
    switch = re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*(\d+)", text)
    if not switch:
        raise BenchError("header sets no MC_MM_SWITCH")
    if seed:
        if switch[1] != "1":
            raise BenchError(f"sample with seed {seed} but MC_MM_SWITCH={switch[1]}")
        if not re.search(rf"(?im)^\.options?\s.*\bseed\s*=\s*{re.escape(seed)}\b", text):
            raise BenchError(f"header does not set seed {seed}")
    elif switch[1] != "0":
        raise BenchError(f"no seed but MC_MM_SWITCH={switch[1]}")


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
def guess_name(node):
    """Parameter that holds the starting guess of a node."""
    return "guess_" + node.removeprefix("xdut.").replace(".", "_")


def circuit_text(title, header, netlist, leaves, top, supply=TRIM_SUPPLY):
    """Circuit part, the same text in every run so the mismatch draw repeats.
    The supply, the trim bits and the starting guess are parameters, so a
    reset keeps them."""
    cells    = "\n".join(f'.include "{leaf}"' for leaf in leaves)
    levels   = trim_levels(MID_CODE, 1)
    bits     = " ".join(f"trim_bit{bit}={levels[bit]:g}" for bit in range(BITS))
    sources  = "\n".join(f"Vtrim{bit} drive{bit} 0 {{supply_v*trim_bit{bit}}}"
                         for bit in range(BITS))
    loads    = "\n".join(f"Rtrim{bit} drive{bit} trim{bit} 1k" for bit in range(BITS))
    guesses  = "\n".join(f".param {guess_name(node)}={volts}" for node, volts in GUESS.items())
    nodeset  = "\n+ ".join(f"v({node})={{{guess_name(node)}}}" for node in GUESS)
    # At the default reltol of 1e-3 the op stops up to 0.5 mV away from the
    # solution here, a sixth of a trim step. No op may fall back to gmin or
    # source stepping: both drive the res_xhigh_po strings to their false
    # solutions at kilovolts, and an op that does not converge from its
    # guess fails the run instead. A card, not a control line, so that a
    # reset keeps it.
    # A 1 TOhm shunt on every node keeps ctat_top off a false solution at ff
    # and 1.62 V. Without it a dc sweep of one mismatch sample at ff_hot lost
    # its op at 0 C and 1.62 V, with singular-matrix warnings at internal
    # nodes of the core's pnps.
    settings = " ".join(("gminsteps=0", "srcsteps=0", f"reltol={RELTOL:g}", "rshunt=1e12"))
    return f"""{title}
.include "{header}"
.include "{netlist}"
{cells}
.include "{top}"
.option {settings}

* supply and trim pins through their source impedance
.param supply_v={supply:g} {bits}
Vsup  supply 0 {{supply_v}}
Rsup  supply vdd 10
{sources}
{loads}

Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pheref
Cload vref 0 2p

* starting guess, replaced by the last op before each op of a chain
{guesses}
.nodeset {nodeset}
"""


def control_setup():
    """Control lines ahead of the first op, the same in every run."""
    # ngspice falls back on a transient op when an op does not converge;
    # optran with a zero step turns that off, so such an op fails the run.
    return [
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
        "optran 1 0 0 0 1n 0",
        f"save {' '.join(dict.fromkeys(VECTORS + STATE_VECTORS))}",
    ]


def control_write(data, state):
    """Control lines that append the last op to the points and state files."""
    return [f"wrdata {data} {' '.join(VECTORS)}", f"wrdata {state} {' '.join(STATE_VECTORS)}"]


def control_point(supply, temp_c, data, code=None):
    """Control lines of one op from the guess: supply, code, reset, temperature."""
    vectors = " ".join(VECTORS)
    lines   = [f"alterparam supply_v={supply:g}"]
    if code is not None:
        levels = trim_levels(code, 1)
        lines += [f"alterparam trim_bit{bit}={levels[bit]:g}" for bit in range(BITS)]
    return lines + ["reset", f"option temp={temp_c}", "op", f"wrdata {data} {vectors}",
                    "destroy all"]


def control_carry():
    """Control lines that make the last op the starting guess of the next."""
    lines = []
    for node in STATE:
        name = guess_name(node)
        lines += [f"let {name} = v({node})", f"alterparam {name} = $&{name}"]
    return lines


def control_guess(values):
    """Control lines that make given node voltages the next starting guess."""
    missing = [node for node in STATE if node not in values]
    if missing:
        raise BenchError(f"no starting value for {', '.join(missing)}")
    lines = []
    for node in STATE:
        try:
            volts = float(values[node])
        except (TypeError, ValueError):
            volts = float("nan")
        if not np.isfinite(volts):
            raise BenchError(f"starting value {values[node]!r} of {node} is not a voltage")
        lines.append(f"alterparam {guess_name(node)} = {volts:.10g}")
    return lines


def control_chain(steps, data, state, start=None, with_reference=True):
    """Control lines of one run: the reference op from the guess, then an op
    at each step, started from the op before it. With start ({node: volts})
    the first step starts from those node voltages instead, and without the
    reference op the run holds the steps alone."""
    # Each op starts from the node voltages of the last one through the
    # .nodeset, which a reset applies again. A dc temperature sweep steps
    # from the last point as well, but its steps failed to converge even
    # 0.1 C apart, and each failure fell back to a whole op from the guess.
    lines = control_setup()
    if with_reference:
        lines += [f"option temp={TRIM_TEMP_C}", "op", *control_write(data, state)]
        lines += control_carry() if start is None else control_guess(start)
        lines.append("destroy all")
    elif start is None:
        raise BenchError("a run without its reference op needs a start")
    else:
        lines += control_guess(start)

    for step in steps:
        levels = trim_levels(step.code, 1)
        lines.append(f"alterparam supply_v={step.supply:g}")
        lines += [f"alterparam trim_bit{bit}={levels[bit]:g}" for bit in range(BITS)]
        lines += ["reset", f"option temp={step.temp_c:g}", "op", *control_write(data, state),
                  *control_carry(), "destroy all"]
    return lines


def deck_text(circuit, control):
    body = "\n".join(control)
    return f"{circuit}\n.control\n{body}\n.endc\n.end\n"


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
# A Newton iteration that diverges inside an op can overflow the res_xhigh_po
# voltage coefficient. ngspice reports it and carries on; the blocks of the
# model bench allow it, and the point it ends on is checked like any other.
OVERFLOW_LINE = re.compile(r"(?m)^Error: \S+, 2 out of range for \^\s*$")


def run_ngspice(folder, stem, text, outputs, timeout, overflow_ok=False):
    """Run one deck in folder; return its log and the text of each output file."""
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    deck = folder / f"{stem}.sp"
    deck.write_text(text)

    try:
        done = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
            capture_output=True, text=True, timeout=timeout,
        )
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{stem}: ngspice did not finish within {timeout} s") from None

    log = done.stdout + done.stderr
    (folder / f"{stem}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{stem}: ngspice exited with {done.returncode}; see {stem}.log")
    error = ngspice_error(OVERFLOW_LINE.sub("", log) if overflow_ok else log)
    if error is not None:
        raise BenchError(f"{stem}: ngspice reported: {error}")

    texts = {}
    for name in outputs:
        path = folder / name
        if not path.is_file():
            raise BenchError(f"{stem}: ngspice wrote no {name}")
        texts[name] = path.read_text()
    return log, texts


def check_reference(values, reference, label):
    """The reference op repeated in a later run, so a draw that differs fails."""
    check_points([values], reference.supply, reference.window_mv,
                 [f"{label}, {reference.temp_c:g} C"])
    check_repeat(reference.vref_v, float(values[VREF]))


class Chain(NamedTuple):
    """Results of one run: the reference op, then the points and the carried
    node voltages of every step."""
    reference: object
    points:    np.ndarray
    states:    np.ndarray


def run_chain(folder, stem, circuit, leg, reference=None, supply=TRIM_SUPPLY,
              with_reference=True, data=None):
    """Run the steps of one leg. Given a reference, the run's own reference op
    (at supply) must repeat it."""
    data  = data or f"{stem}.dat"
    state = f"{stem}_state.dat"
    control = control_chain(leg.steps, data, state, leg.start, with_reference)
    log, texts = run_ngspice(folder, stem, deck_text(circuit, control), [data, state],
                             RUN_TIMEOUT)
    first = [TRIM_TEMP_C] if with_reference else []
    check_temperatures(log, first + [step.temp_c for step in leg.steps])
    count    = len(first) + len(leg.steps)
    points   = read_points(texts[data], count)
    states   = read_points(texts[state], count, STATE_VECTORS)
    supplies = [supply] * len(first) + [step.supply for step in leg.steps]
    labels   = [f"{stem}, op {index + 1}" for index in range(count)]
    check_states(states, supplies, labels)

    if not with_reference:
        return Chain(None, points, states)
    if reference is not None:
        check_reference(points[0], reference, f"{stem}: reference op")
    return Chain(points[0], points[1:], states[1:])


# ----------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------
def sweep_legs():
    """(tag, temperatures in sweep order) of the two legs at each supply."""
    down = [temp for temp in reversed(TEMPS_C) if temp <= START_C]
    up   = [temp for temp in TEMPS_C if temp >= START_C]
    return [("down", down), ("up", up)]


def leg_steps(supply, code):
    """{run stem: leg} of the two legs at one supply, each from 25 C outwards."""
    return {f"leg_{supply_tag(supply)}_{tag}": Leg([Step(supply, code, temp) for temp in temps])
            for tag, temps in sweep_legs()}


def fine_steps(start_c, steps, step_c=MEND_STEP_C):
    """(the steps with ops at most step_c apart in between, the index of each
    given step among them), counted from start_c."""
    result, kept = [], []
    previous = start_c
    for step in steps:
        count = max(1, int(np.ceil(abs(step.temp_c - previous) / step_c - 1e-9)))
        for index in range(1, count):
            temp = previous + (step.temp_c - previous) * index / count
            result.append(step._replace(temp_c=round(temp, 6)))
        kept.append(len(result))
        result.append(step)
        previous = step.temp_c
    return result, kept


def join_legs(legs, results, fixed=None):
    """{supply: (temperatures, points)} sorted by temperature. Where legs share
    a temperature, the point of the later leg is taken; fixed holds points
    that belong to no leg, {supply: {temperature: values}}."""
    by_supply = {supply: dict(points) for supply, points in (fixed or {}).items()}
    for stem, leg in legs.items():
        points = results[stem].points
        if len(points) != len(leg.steps):
            raise BenchError(f"{stem}: {len(points)} points for {len(leg.steps)} steps")
        for step, values in zip(leg.steps, points):
            by_supply.setdefault(step.supply, {})[step.temp_c] = values
    joined = {}
    for supply, points in by_supply.items():
        temps = tuple(sorted(points))
        joined[supply] = (temps, np.array([points[temp] for temp in temps]))
    return joined


def mend_leg(folder, circuit, reference, stem, leg, result, first, last, label):
    """The chain of steps first to last of a leg, run again in fine steps
    from the state before them."""
    if first > 0:
        start, start_c = dict(zip(STATE, result.states[first - 1])), leg.steps[first - 1].temp_c
    elif leg.start is not None:
        start, start_c = leg.start, leg.steps[0].temp_c
    else:
        start, start_c = None, reference.temp_c
    fine, kept = fine_steps(start_c, leg.steps[first:last + 1])
    chain = run_chain(folder, f"mend_{stem}_{label}", circuit, Leg(fine, start), reference,
                      reference.supply)
    return chain.points[kept], chain.states[kept]


def mend_sweep(folder, circuit, reference, legs, results, window_mv, scaled=False, fixed=None):
    """Run again in fine steps, from the point before it, every point that
    fails its checks or lies off the curve, for up to ROUNDS rounds. results
    ({stem: Chain}) is changed in place; returns the (supply, temperature)
    of every point run again."""
    # A point that the fine steps bring back to within REPEAT_V is the
    # circuit's own solution and is not run a third time; it still fails
    # its check afterwards.
    mended, confirmed = [], set()
    for round_number in range(1, ROUNDS + 1):
        curves  = join_legs(legs, results, fixed)
        suspect = {supply: {temps[index] for index in
                            suspect_points(points, supply, window_mv, temps, scaled)
                            if (supply, temps[index]) not in confirmed}
                   for supply, (temps, points) in curves.items()}
        if not any(suspect.values()):
            break
        for stem, leg in legs.items():
            positions = [index for index, step in enumerate(leg.steps)
                         if step.temp_c in suspect[step.supply]]
            if not positions:
                continue
            first, last = positions[0], positions[-1]
            points, states = mend_leg(folder, circuit, reference, stem, leg, results[stem],
                                      first, last, str(round_number))
            before = results[stem].points[first:last + 1, VREF].copy()
            results[stem].points[first:last + 1] = points
            results[stem].states[first:last + 1] = states
            for index in positions:
                step = leg.steps[index]
                mended.append((step.supply, step.temp_c))
                if abs(points[index - first, VREF] - before[index - first]) <= REPEAT_V:
                    confirmed.add((step.supply, step.temp_c))
    return list(dict.fromkeys(mended))


def run_legs(folder, circuit, reference, legs):
    """{stem: Chain} of every leg, each run from the reference op; a leg whose
    run fails is run again in fine steps. Returns it with the (supply,
    temperature) of every point run again."""
    results, mended = {}, []
    for stem, leg in legs.items():
        try:
            results[stem] = run_chain(folder, stem, circuit, leg, reference, reference.supply)
        except BenchError:
            points, states = mend_leg(folder, circuit, reference, stem, leg, None,
                                      0, len(leg.steps) - 1, "again")
            results[stem] = Chain(None, points, states)
            mended += [(step.supply, step.temp_c) for step in leg.steps]
    return results, mended


def write_mended(folder, mended):
    (folder / "mended_points.txt").write_text(
        "".join(f"{supply:g} V {temp:g} C\n" for supply, temp in mended))


def bench_setup():
    """(folder, header with the resistor copy, netlist, other leaves, top level)."""
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise BenchError("SPICE_USERINIT_DIR is not set, so ngspice would miss "
                         "signoff's start-up file; run this bench through signoff")
    folder_name = os.environ.get("SIGNOFF_DIR", "")
    if not folder_name or not Path(folder_name).is_dir():
        raise BenchError("SIGNOFF_DIR does not name a folder")
    folder  = Path(folder_name)
    header  = input_file("SIGNOFF_HEADER")
    netlist = input_file("SIGNOFF_NETLIST")
    top     = Path.cwd() / TOP_LEVEL
    if not top.is_file():
        raise BenchError(f"no top level {top}; start in the project root")
    check_header(header.read_text(), os.environ.get("SIGNOFF_SEED", ""))

    # ngspice drops the kit's body TC of res_xhigh_po; the copy puts it back
    try:
        header = write_header(header, folder)
    except CopyError as error:
        raise BenchError(f"resistor copy: {error}") from None

    # signoff gives the bench's own cell; the other leaves are the schematics
    leaves = [Path.cwd() / LEAF_CELLS.format(cell=cell)
              for cell in missing_cells(top.read_text(), netlist.read_text())]
    for leaf in leaves:
        if not leaf.is_file():
            raise BenchError(f"no netlist {leaf}; run make all")
    return folder, header, netlist, leaves, top


def sample():
    """One mismatch sample: reading, production code, trimmed sweep."""
    folder, header, netlist, leaves, top = bench_setup()
    ratios  = load_table(Path.cwd() / TABLE)
    corner  = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    circuit = circuit_text(f"pheref trimmed at {corner}", header, netlist, leaves, top)

    # run 1: the one production reading
    reading = run_chain(folder, "reading", circuit, Leg([])).reference
    check_points([reading], TRIM_SUPPLY, READING_MV,
                 [f"reading at {TRIM_TEMP_C} C, {TRIM_SUPPLY:g} V"])
    reading_v = float(reading[VREF])
    code      = choose_code(reading_v * 1e3, ratios)

    # runs 2 to 7: the reading repeated, then one leg from 25 C outwards
    reference = Reference(TRIM_TEMP_C, TRIM_SUPPLY, READING_MV, reading_v)
    legs      = {stem: leg for supply in SUPPLIES for stem, leg in leg_steps(supply, code).items()}
    results, mended = run_legs(folder, circuit, reference, legs)
    mended   += mend_sweep(folder, circuit, reference, legs, results, SWEEP_MV)
    write_mended(folder, list(dict.fromkeys(mended)))

    sweeps = {}
    for supply, (temps, points) in join_legs(legs, results).items():
        if temps != TEMPS_C:
            raise BenchError(f"sweep at {supply:g} V holds {list(temps)} C")
        labels = [f"code {code}, {supply:g} V, {temp} C" for temp in TEMPS_C]
        check_points(points, supply, SWEEP_MV, labels)
        check_smooth(TEMPS_C, points[:, VREF], labels)
        sweeps[supply] = points
    return figures(reading_v, code, sweeps)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def run_bench(name, bench, errors=()):
    """Print the figures of one bench run, or its error with exit code 1."""
    try:
        values = bench()
    except (BenchError, *errors) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    print(format_figures(values))
    return 0


def main():
    return run_bench("trimmed", sample, (TrimError,))


if __name__ == "__main__":
    sys.exit(main())
