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
ROUNDS       = 3
POWER_UP_S   = 150e-6
RAMP_S       = 10e-6
SETTLED_S    = 20e-6
SETTLED_V    = 0.2e-3
MAX_RETRIES  = 40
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
READ_TIMEOUT = 300
RUN_TIMEOUT  = 1500

NODES   = ["vref", "vdd", "xdut.ptat_top", "xdut.xcore.q2_emitter", "xdut.unit_emitter",
           "xdut.ctat_top", "xdut.ptat_gate", "xdut.ctat_gate"]
VECTORS = [f"v({node})" for node in NODES]
VREF    = NODES.index("vref")
PTAT    = NODES.index("xdut.ptat_top")
EMITTER = NODES.index("xdut.xcore.q2_emitter")


# Starting guess for every op, between the ends of the sweep. The gates
# follow the supply; a guess set for 1.8 V leaves the first Newton step far
# in strong inversion at 1.98 V.
NODESET = {
    "vref":                  "0.50",
    "xdut.ptat_top":         "0.76",
    "xdut.xcore.q2_emitter": "0.71",
    "xdut.unit_emitter":     "0.76",
    "xdut.ctat_top":         "0.76",
    "xdut.ptat_gate":        "{supply_v-1.32}",
    "xdut.ctat_gate":        "{supply_v-1.38}",
    "xdut.rout_b4":          "0.04",
    "xdut.rout_b3":          "0.02",
    "xdut.rout_b2":          "0.01",
    "xdut.rout_b1":          "0.005",
    "xdut.rout_b0":          "0.003",
    "xdut.xa1.drive":        "0.63",
    "xdut.xa2.drive":        "0.60",
}


class BenchError(RuntimeError):
    """A simulation or check that fails the sample."""


class Reference(NamedTuple):
    """An op that passed its checks, repeated before the power-ups."""
    temp_c:    float
    supply:    float
    window_mv: tuple
    vref_v:    float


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
def read_points(text, count):
    """Node voltages from appended wrdata blocks: one header and one row per op."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) != 2 * count:
        raise BenchError(f"{len(lines) // 2} points written, expected {count}")

    points = []
    for index in range(count):
        header, row = lines[2 * index], lines[2 * index + 1]
        if [word.lower() for word in header[1:]] != VECTORS:
            raise BenchError(f"point {index + 1}: header {' '.join(header)!r}")
        if len(row) != len(VECTORS) + 1:
            raise BenchError(f"point {index + 1}: {len(row)} values, expected {len(VECTORS) + 1}")
        try:
            values = [float(word) for word in row[1:]]
        except ValueError:
            raise BenchError(f"point {index + 1}: garbled row {' '.join(row)!r}") from None
        if not all(np.isfinite(values)):
            raise BenchError(f"point {index + 1}: NaN or infinite value")
        points.append(values)
    return np.array(points)


def read_table(text, label):
    """Rows of one wrdata file with a single scale: a header, then numbers."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or [word.lower() for word in lines[0][1:]] != VECTORS:
        header = " ".join(lines[0]) if lines else ""
        raise BenchError(f"{label}: header {header!r} or no rows")
    rows = []
    for index, row in enumerate(lines[1:]):
        if len(row) != len(VECTORS) + 1:
            raise BenchError(f"{label}, row {index + 1}: {len(row)} values, "
                             f"expected {len(VECTORS) + 1}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise BenchError(f"{label}, row {index + 1}: garbled {' '.join(row)!r}") from None
        if not all(np.isfinite(values)):
            raise BenchError(f"{label}, row {index + 1}: NaN or infinite value")
        rows.append(values)
    return np.array(rows)


def read_sweep(text, temps):
    """Node voltages from one wrdata of a dc temp sweep, one row a temperature."""
    table = read_table(text, "sweep")
    if len(table) != len(temps):
        raise BenchError(f"{len(table)} sweep points written, expected {len(temps)}")
    for index, (scale, temp) in enumerate(zip(table[:, 0], temps)):
        if abs(scale - temp) > 1e-6:
            raise BenchError(f"sweep point {index + 1} ran at {scale:g} C, not {temp:g} C")
    return table[:, 1:]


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
    """Fail when a point still lies off the curve after its power-up."""
    offsets = curve_offsets(temps_c, vref_v)
    index   = max(offsets, key=lambda index: abs(offsets[index]))
    if abs(offsets[index]) > OUTLIER_V:
        raise BenchError(f"{labels[index]}: vref {vref_v[index] * 1e3:.3f} mV lies "
                         f"{offsets[index] * 1e3:+.3f} mV off the curve of its neighbours")


def control_power_up(code, retries):
    """Control lines that power the circuit up at each (supply, temperature)."""
    # The supply and the trim pins ramp from 0 V in 10 us, as in the startup
    # row. The nodes do not start at 0 V: with the .nodeset of the circuit,
    # vref reads about 0.49 V at the first step, so this is a recovery from a
    # disturbed state, and a point counts only once it has settled.
    vectors = " ".join(VECTORS)
    lines   = ["destroy all", "option reltol=1e-5"]
    for index, (supply, temp) in enumerate(retries):
        levels = trim_levels(code, supply)
        lines.append(f"alter @vsup[pwl] = [ 0 0 {RAMP_S * 1e6:g}u {supply:g} ]")
        lines += [f"alter @vtrim{bit}[pwl] = [ 0 0 {RAMP_S * 1e6:g}u {levels[bit]:g} ]"
                  for bit in range(BITS)]
        lines += [
            f"option temp={temp}",
            f"tran 0.2u {POWER_UP_S * 1e6:g}u 0 0.2u uic",
            f"wrdata power_up_{index + 1}.dat {vectors}",
            "destroy all",
        ]
    return lines


def read_power_up(text, label):
    """Final node voltages of one power-up transient, which must have settled."""
    table = read_table(text, label)
    if len(table) < 2:
        raise BenchError(f"{label}: power-up file has too few rows")
    time = table[:, 0]
    if time[-1] < POWER_UP_S * (1 - 1e-6):
        raise BenchError(f"{label}: power-up stops at {time[-1] * 1e6:.1f} us")
    tail = table[time >= time[-1] - SETTLED_S, 1 + VREF]
    if tail.max() - tail.min() > SETTLED_V:
        raise BenchError(f"{label}: vref still moves {1e3 * (tail.max() - tail.min()):.3f} mV "
                         f"in the last {SETTLED_S * 1e6:g} us of the power-up")
    return table[-1, 1:]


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
def circuit_text(title, header, netlist, leaves, top, supply=TRIM_SUPPLY):
    """Circuit part, the same text in every run so the mismatch draw repeats.
    The supply and the trim bits are parameters, so a reset keeps them."""
    cells    = "\n".join(f'.include "{leaf}"' for leaf in leaves)
    levels   = trim_levels(MID_CODE, 1)
    bits     = " ".join(f"trim_bit{bit}={levels[bit]:g}" for bit in range(BITS))
    sources  = "\n".join(f"Vtrim{bit} drive{bit} 0 {{supply_v*trim_bit{bit}}}"
                         for bit in range(BITS))
    loads    = "\n".join(f"Rtrim{bit} drive{bit} trim{bit} 1k" for bit in range(BITS))
    guesses  = " ".join(f"v({node})={volts}" for node, volts in NODESET.items())
    # At the default reltol of 1e-3 the op stops up to 0.5 mV away from the
    # solution here, a sixth of a trim step. An op that needs help steps the
    # sources, since gmin stepping drives the res_xhigh_po strings to 1e158 V
    # on the way and ngspice reports it as an error. A card, not a control
    # line, so that a reset keeps both.
    # A 1 TOhm shunt on every node keeps ctat_top off a false solution at ff
    # and 1.62 V, and keeps the dc sweeps going: without it the sweep of one
    # mismatch sample at ff_hot lost its op at 0 C and 1.62 V, with
    # singular-matrix warnings at internal nodes of the core's pnps.
    settings = " ".join(("gminsteps=0", f"reltol={RELTOL:g}", "rshunt=1e12"))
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

* Start every op near the working point. Without this, gmin stepping takes
* seconds a point and can end on a false solution of the res_xhigh_po strings,
* such as vref at -42 kV.
.nodeset {guesses}
"""


def control_point(supply, temp_c, data, code=None):
    """Control lines of one op from the guess: supply, code, reset, temperature.
    An op that starts from the last solution can fail its source stepping and
    end on a transient op, or follow a false branch of the resistor strings."""
    vectors = " ".join(VECTORS)
    lines   = [f"alterparam supply_v={supply:g}"]
    if code is not None:
        levels = trim_levels(code, 1)
        lines += [f"alterparam trim_bit{bit}={levels[bit]:g}" for bit in range(BITS)]
    return lines + ["reset", f"option temp={temp_c}", "op", f"wrdata {data} {vectors}",
                    "destroy all"]


def control_start(data, temp_c=TRIM_TEMP_C):
    """Control lines up to the first op, the same in every run."""
    vectors = " ".join(VECTORS)
    return [
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"option temp={temp_c}",
        "op",
        f"wrdata {data} {vectors}",
    ]


def sweep_legs():
    """(file tag, temperatures in sweep order) of the two legs at each supply."""
    down = [temp for temp in reversed(TEMPS_C) if temp <= START_C]
    up   = [temp for temp in TEMPS_C if temp >= START_C]
    return [("down", down), ("up", up)]


def control_sweep(code):
    """Control lines that apply the code and sweep temperature at every supply."""
    # Each supply gets two dc sweeps of temp that start at 25 C and run out to
    # either end, so every point starts from its neighbour. A lone op at -40 C
    # can land on an unstable state with A1 out of balance, and a sweep that
    # starts at -40 C follows it. Source stepping replaces gmin stepping, which
    # drives the res_xhigh_po strings to overflow.
    vectors = " ".join(VECTORS)
    lines   = ["destroy all", "option itl2=500"]
    for supply in SUPPLIES:
        lines.append(f"alter vsup dc = {supply:g}")
        levels = trim_levels(code, supply)
        lines += [f"alter vtrim{bit} dc = {levels[bit]:g}" for bit in range(BITS)]
        for tag, temps in sweep_legs():
            step = temps[1] - temps[0]
            lines += [
                f"dc temp {temps[0]} {temps[-1]} {step}",
                f"wrdata sweep_{supply_tag(supply)}_{tag}.dat {vectors}",
                "destroy all",
            ]
    return lines


def sweep_files():
    """{supply: {leg tag: file name}} of run 2."""
    return {supply: {tag: f"sweep_{supply_tag(supply)}_{tag}.dat" for tag, _ in sweep_legs()}
            for supply in SUPPLIES}


def join_legs(texts, files):
    """One supply's points over TEMPS_C from its two legs; 25 C from the up leg."""
    (_, down_temps), (_, up_temps) = sweep_legs()
    down = read_sweep(texts[files["down"]], down_temps)
    up   = read_sweep(texts[files["up"]], up_temps)
    return np.vstack([down[::-1][:-1], up])


def deck_text(circuit, control):
    body = "\n".join(control)
    return f"{circuit}\n.control\n{body}\n.endc\n.end\n"


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
# A Newton iteration that diverges inside an op or a dc sweep can overflow
# the res_xhigh_po voltage coefficient. ngspice reports it and carries on,
# and the point it ends on is checked like any other.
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


def check_reference(text, reference, scaled, before):
    """The reference op repeated in a later run, so a draw that differs fails."""
    repeat = read_points(text, 1)
    check_points(repeat, reference.supply, reference.window_mv,
                 [f"op repeated before {before}, {reference.temp_c} C"],
                 [reference.temp_c] if scaled else None)
    check_repeat(reference.vref_v, float(repeat[0, VREF]))


def power_up(folder, circuit, code, asked, reference, scaled=False):
    """Settled node voltages of a power-up at each (supply, temperature) asked."""
    # The reference op is repeated first, so a draw that differs from the
    # earlier runs fails here.
    if len(asked) > MAX_RETRIES:
        raise BenchError(f"{len(asked)} points failed their checks, more than the "
                         f"{MAX_RETRIES} that may be powered up again")
    names   = [f"power_up_{number}.dat" for number in range(1, len(asked) + 1)]
    control = (control_start("repeat_power_up.dat", reference.temp_c)
               + control_power_up(code, asked))
    log, texts = run_ngspice(folder, "power_up", deck_text(circuit, control),
                             ["repeat_power_up.dat", *names], RUN_TIMEOUT, overflow_ok=True)
    check_temperatures(log, [reference.temp_c] + [temp for _, temp in asked])

    check_reference(texts["repeat_power_up.dat"], reference, scaled, "the power-ups")

    (folder / "power_up_points.txt").write_text(
        "".join(f"{supply:g} V {temp} C\n" for supply, temp in asked))
    return [read_power_up(texts[name], f"code {code}, {supply:g} V, {temp} C, power-up")
            for (supply, temp), name in zip(asked, names)]


def reset_ops(folder, circuit, code, asked, reference, scaled=False):
    """Node voltages of one op from the guess at each (supply, temperature)
    asked, after the reference op has been repeated, or None when the run fails."""
    names   = [f"reset_op_{number}.dat" for number in range(1, len(asked) + 1)]
    control = ["set appendwrite", *control_start("repeat_reset.dat", reference.temp_c),
               "destroy all"]
    for (supply, temp), name in zip(asked, names):
        control += control_point(supply, temp, name, code)
    try:
        log, texts = run_ngspice(folder, "reset_ops", deck_text(circuit, control),
                                 ["repeat_reset.dat", *names], RUN_TIMEOUT, overflow_ok=True)
    except BenchError:
        # A run that fails, for instance on an overflow other than the one
        # allowed, leaves every point to the power-ups.
        return None
    check_temperatures(log, [reference.temp_c] + [temp for _, temp in asked])
    check_reference(texts["repeat_reset.dat"], reference, scaled, "the reset ops")
    return [read_points(texts[name], 1)[0] for name in names]


def mend_points(folder, circuit, code, sweeps, window_mv, reference, scaled=False,
                temps_c=TEMPS_C):
    """Replace every point that fails its checks or lies off the curve, first by
    an op from the guess, then by a power-up, for up to ROUNDS rounds.
    sweeps is {supply: points over temps_c} and is changed in place; the
    (supply, temperature) of every replaced point is returned."""
    mended = []
    for _ in range(ROUNDS):
        asked = [(supply, temps_c[index]) for supply, points in sweeps.items()
                 for index in suspect_points(points, supply, window_mv, temps_c, scaled)]
        if not asked:
            break
        mended += [point for point in asked if point not in mended]
        values  = reset_ops(folder, circuit, code, asked, reference, scaled)
        if values is not None:
            for (supply, temp), point in zip(asked, values):
                sweeps[supply][temps_c.index(temp)] = point
            asked = [(supply, temps_c[index]) for supply, points in sweeps.items()
                     for index in suspect_points(points, supply, window_mv, temps_c, scaled)]
        if asked:
            settled = power_up(folder, circuit, code, asked, reference, scaled)
            for (supply, temp), point in zip(asked, settled):
                sweeps[supply][temps_c.index(temp)] = point
    (folder / "mended_points.txt").write_text(
        "".join(f"{supply:g} V {temp} C\n" for supply, temp in mended))
    return mended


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
    log, texts = run_ngspice(folder, "reading", deck_text(circuit, control_start("reading.dat")),
                             ["reading.dat"], READ_TIMEOUT, overflow_ok=True)
    check_temperatures(log, [TRIM_TEMP_C])
    reading = read_points(texts["reading.dat"], 1)
    check_points(reading, TRIM_SUPPLY, READING_MV,
                 [f"reading at {TRIM_TEMP_C} C, {TRIM_SUPPLY:g} V"])
    reading_v = float(reading[0, VREF])
    code      = choose_code(reading_v * 1e3, ratios)

    # run 2: the reading repeated, then the trimmed sweep
    files      = sweep_files()
    outputs    = [name for legs in files.values() for name in legs.values()]
    control    = control_start("repeat.dat") + control_sweep(code)
    log, texts = run_ngspice(folder, "sweep", deck_text(circuit, control),
                             ["repeat.dat", *outputs], RUN_TIMEOUT, overflow_ok=True)
    # the dc sweeps report the circuit temperature; their scale is checked
    check_temperatures(log, [TRIM_TEMP_C] * (1 + len(outputs)))
    repeat = read_points(texts["repeat.dat"], 1)
    check_points(repeat, TRIM_SUPPLY, READING_MV,
                 [f"repeated reading at {TRIM_TEMP_C} C, {TRIM_SUPPLY:g} V"])
    check_repeat(reading_v, float(repeat[0, VREF]))

    # runs 3 and on: ops from the guess, then power-ups, at points off
    sweeps    = {supply: join_legs(texts, files[supply]) for supply in SUPPLIES}
    reference = Reference(TRIM_TEMP_C, TRIM_SUPPLY, READING_MV, reading_v)
    mend_points(folder, circuit, code, sweeps, SWEEP_MV, reference)

    for supply in SUPPLIES:
        labels = [f"code {code}, {supply:g} V, {temp} C" for temp in TEMPS_C]
        check_points(sweeps[supply], supply, SWEEP_MV, labels)
        check_smooth(TEMPS_C, sweeps[supply][:, VREF], labels)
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
