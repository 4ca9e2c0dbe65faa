# ----------------------------------------------------------------------
# yieldsweep.py    Trim yield of model samples drawn from tc mismatch
# ----------------------------------------------------------------------
import argparse
import math
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from pheref.benchpost import BenchError as PostError, read_wrdata
from pheref.trim import MID_CODE, TrimError, choose_code, load_table
from pheref.trimmed import (RUN_TIMEOUT, SUPPLIES, TEMPS_C, TRIM_SUPPLY, TRIM_TEMP_C,
                            BenchError, run_ngspice as run_deck, trim_levels)

TC_SAMPLES = 20
COUNT      = 200
SPAN_K     = TEMPS_C[-1] - TEMPS_C[0]
LOAD       = "2p"
FIGURES    = ("vout_27_mv", "vout_cold_mv", "vout_hot_mv")
LIMITS     = "signoff/pheref.limits.toml"
LOW_ROW    = "trimmed_low"
HIGH_ROW   = "trimmed_high"
TABLE      = "build/trim_table.csv"
OSDI       = "build/model/pheref.osdi"
MODEL      = "model/pheref.va"
MODULE     = "pheref_model"
MISMATCH   = ("offset", "tilt")
TEMP_SLACK = 1e-6
VDD_SLACK  = 1e-6

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SEED_LINE   = re.compile(r"(?im)^\.option\s+seed\s*=\s*(\d+)\s*$")
NUMBER      = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?(meg|mil|[tgkmunpfa])?$",
                         re.IGNORECASE)


class YieldError(RuntimeError):
    """A step of the sweep that gave no usable result."""


# ----------------------------------------------------------------------
# tc mismatch samples
# ----------------------------------------------------------------------
def read_figures(path, names=FIGURES):
    """The named figures of one bench log, every line `name = number`."""
    path = Path(path)
    if not path.is_file():
        raise YieldError(f"{path} is missing, the sample did not run")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise YieldError(f"{path} line {number}: garbled {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise YieldError(f"{path} line {number}: {name} is not a number") from None
        if not math.isfinite(value):
            raise YieldError(f"{path} line {number}: {name} is not finite")
        if name in found:
            raise YieldError(f"{path}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise YieldError(f"{path}: no {', '.join(missing)}")
    return [found[name] for name in names]


def read_seed(path):
    path = Path(path)
    if not path.is_file():
        raise YieldError(f"{path} is missing")
    seeds = SEED_LINE.findall(path.read_text())
    if len(seeds) != 1:
        raise YieldError(f"{path}: {len(seeds)} seed lines, expected one")
    return int(seeds[0])


def read_tc_run(folder, count=TC_SAMPLES, corner="tt"):
    """Figures (count x 3, in mV) and seeds of the tc mismatch samples."""
    runs = Path(folder) / "spec" / "tc"
    if not runs.is_dir():
        raise YieldError(f"{runs} is missing, the tc run did not finish")
    expected = {f"{corner}_sample_{index}" for index in range(1, count + 1)}
    present  = {path.name for path in runs.glob(f"{corner}_sample_*")}
    if present != expected:
        extra   = sorted(present - expected)
        missing = sorted(expected - present, key=lambda name: int(name.rsplit("_", 1)[1]))
        raise YieldError(f"{runs}: samples missing {missing}, unexpected {extra}")

    values, seeds = [], []
    for index in range(1, count + 1):
        run = runs / f"{corner}_sample_{index}"
        values.append(read_figures(run / "command.log"))
        seeds.append(read_seed(run / "header.spice"))
    if len(set(seeds)) != count:
        raise YieldError(f"tc samples share seeds: {seeds}")
    return np.array(values), seeds


def mismatch(values_mv):
    """Offset (V) and tilt (V/K) of each sample about the mean of all."""
    values = np.asarray(values_mv, dtype=float)
    if values.ndim != 2 or values.shape[1] != len(FIGURES) or len(values) < 3:
        raise YieldError(f"need three figures of at least three samples, got {values.shape}")
    if not np.all(np.isfinite(values)):
        raise YieldError("tc figures hold NaN or infinite values")
    room, cold, hot = values.T * 1e-3
    slope = (hot - cold) / SPAN_K
    return room - room.mean(), slope - slope.mean()


def covariance(offsets, tilts):
    matrix = np.cov(np.vstack([offsets, tilts]), ddof=1)
    if not np.all(np.isfinite(matrix)):
        raise YieldError("covariance is not finite")
    return matrix


def draw(matrix, count, seed):
    """count (offset, tilt) pairs from the zero-mean normal of matrix."""
    try:
        factor = np.linalg.cholesky(np.asarray(matrix, dtype=float))
    except np.linalg.LinAlgError:
        raise YieldError("covariance is not positive definite, so the samples "
                         "carry no mismatch") from None
    normal = np.random.default_rng(seed).standard_normal((count, 2))
    return normal @ factor.T


# ----------------------------------------------------------------------
# Model card
# ----------------------------------------------------------------------
def model_parameters(path=MODEL):
    path = Path(path)
    if not path.is_file():
        raise YieldError(f"no model source {path}")
    names = re.findall(r"(?m)^\s*parameter\s+real\s+(\w+)", path.read_text())
    if not names:
        raise YieldError(f"{path} declares no parameters")
    return set(names)


def read_card(path, known):
    """Name and (parameter, value) pairs of the one pheref_model card."""
    path = Path(path)
    if not path.is_file():
        raise YieldError(f"model card {path} is missing")
    cards = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:]
        elif stripped.lower().startswith(".model"):
            cards.append(stripped)
        else:
            raise YieldError(f"{path} line {number}: not part of a model card: {stripped!r}")
    if len(cards) != 1:
        raise YieldError(f"{path}: {len(cards)} model cards, expected one")

    match = re.match(r"(?i)^\.model\s+(\S+)\s+(\S+)\s*\((.*)\)\s*$", cards[0])
    if not match:
        raise YieldError(f"{path}: garbled card {cards[0][:80]!r}")
    name, module, body = match.groups()
    if module.lower() != MODULE:
        raise YieldError(f"{path}: card {name} is a {module}, not a {MODULE}")

    pairs = []
    for token in re.sub(r"\s*=\s*", "=", body.strip()).split():
        key, equals, value = token.partition("=")
        if not equals or not NUMBER.match(value):
            raise YieldError(f"{path}: garbled parameter {token!r}")
        if key not in known:
            raise YieldError(f"{path}: {key} is no parameter of {MODULE}")
        if key in (pair[0] for pair in pairs):
            raise YieldError(f"{path}: {key} given twice")
        pairs.append((key, value))

    # the mismatch of each sample goes on top of a nominal card
    for key, value in pairs:
        if key in MISMATCH and float(re.sub(r"[a-z]+$", "", value.lower())) != 0:
            raise YieldError(f"{path}: {key} = {value}, a nominal card holds zero")
    return name, [pair for pair in pairs if pair[0] not in MISMATCH]


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
def trim_nodes(code):
    try:
        return ["vdd" if level else "0" for level in trim_levels(code, 1)]
    except BenchError as error:
        raise YieldError(str(error)) from None


def vectors(count):
    return ["v(vdd)"] + [f"v(vref_{index})" for index in range(1, count + 1)]


def deck_text(title, osdi, parameters, samples, codes, control):
    lines = [title, ".control", f"pre_osdi {osdi}", ".endc", f".temp {TRIM_TEMP_C}"]

    # cards
    common = " ".join(f"{key}={value}" for key, value in parameters)
    for index, (offset, tilt) in enumerate(samples, start=1):
        lines.append(f".model sample_{index} {MODULE} ({common} "
                     f"offset={offset:.9e} tilt={tilt:.9e})")

    # instances
    lines.append(f"Vdd vdd 0 {TRIM_SUPPLY}")
    for index, code in enumerate(codes, start=1):
        pins = " ".join(trim_nodes(code))
        lines.append(f"N{index} vdd 0 vref_{index} {pins} sample_{index}")
        lines.append(f"C{index} vref_{index} 0 {LOAD}")

    lines += [".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reading_control(count):
    return ["op", f"wrdata reading.dat {' '.join(vectors(count))}"]


def curve_files():
    return {supply: f"curve_{supply:.2f}".replace(".", "p") + ".dat" for supply in SUPPLIES}


def curves_control(count):
    lines = []
    for supply, name in curve_files().items():
        lines += [f"alter vdd dc = {supply}",
                  f"dc temp {TEMPS_C[0]} {TEMPS_C[-1]} {TEMPS_C[1] - TEMPS_C[0]}",
                  f"wrdata {name} {' '.join(vectors(count))}"]
    return lines


def run_ngspice(folder, stem, text, outputs):
    """Run one deck in folder, returning its log and the text of each output."""
    try:
        return run_deck(Path(folder), stem, text, outputs, RUN_TIMEOUT)
    except BenchError as error:
        raise YieldError(str(error)) from None


def check_analyses(log, count):
    """ngspice must report count analyses, each at the trim temperature."""
    found = re.findall(r"(?m)^Doing analysis at TEMP = (\S+)", log)
    if len(found) != count:
        raise YieldError(f"{len(found)} analyses in the log, expected {count}")
    for text in found:
        if abs(float(text) - TRIM_TEMP_C) > TEMP_SLACK:
            raise YieldError(f"an analysis ran at {text} C, not {TRIM_TEMP_C} C")


def read_vectors(folder, name, count, rows):
    """(scale, values) of one wrdata file of the sweep, values as (row, vector)."""
    try:
        data = read_wrdata(Path(folder) / name, vectors(count))
    except PostError as error:
        raise YieldError(str(error)) from None
    if len(data["scale"]) != rows:
        raise YieldError(f"{name}: {len(data['scale'])} rows, expected {rows}")
    return data["scale"], np.column_stack([data[vector] for vector in vectors(count)])


def check_supply(values, supply, label):
    if np.any(np.abs(values[:, 0] - supply) > VDD_SLACK):
        raise YieldError(f"{label}: v(vdd) is not {supply:g} V")
    return values[:, 1:]


def readings_mv(folder, osdi, parameters, samples):
    count = len(samples)
    text  = deck_text("pheref yield readings at mid-code", osdi, parameters, samples,
                      [MID_CODE] * count, reading_control(count))
    log, _ = run_ngspice(folder, "reading", text, ["reading.dat"])
    check_analyses(log, 1)
    _, values = read_vectors(folder, "reading.dat", count, 1)
    return check_supply(values, TRIM_SUPPLY, "reading.dat")[0] * 1e3


def curves_mv(folder, osdi, parameters, samples, codes):
    """Trimmed outputs in mV, as (sample, supply, temperature)."""
    count = len(samples)
    files = curve_files()
    text  = deck_text("pheref yield trimmed curves", osdi, parameters, samples, codes,
                      curves_control(count))
    # Each dc sweep logs the circuit temperature, so its own scale is checked.
    log, _ = run_ngspice(folder, "curves", text, list(files.values()))
    check_analyses(log, len(files))
    curves = []
    for supply, name in files.items():
        scale, values = read_vectors(folder, name, count, len(TEMPS_C))
        if np.any(np.abs(scale - np.array(TEMPS_C)) > TEMP_SLACK):
            raise YieldError(f"{name}: temperatures {scale.tolist()} are not {list(TEMPS_C)}")
        curves.append(check_supply(values, supply, name).T * 1e3)
    return np.stack(curves, axis=1)


# ----------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------
def read_window(path=LIMITS):
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise YieldError(f"cannot read limits {path}: {error}") from None
    limits = {row.get("name"): row for row in rows}
    try:
        low, high = float(limits[LOW_ROW]["min"]), float(limits[HIGH_ROW]["max"])
    except (KeyError, TypeError, ValueError):
        raise YieldError(f"{path}: no {LOW_ROW} min or {HIGH_ROW} max") from None
    if not low < high:
        raise YieldError(f"{path}: window {low:g} to {high:g} mV is empty")
    return low, high


def judge(curve_mv, low, high):
    """(passed, supply index, temperature index, output) of one sample's
    curves, at the point nearest a limit or furthest beyond one."""
    curve = np.asarray(curve_mv, dtype=float)
    if curve.ndim != 2 or curve.size == 0 or not np.all(np.isfinite(curve)):
        raise YieldError(f"cannot judge curves of shape {curve.shape}")
    margin = np.minimum(curve - low, high - curve)
    supply, temp = np.unravel_index(int(np.argmin(margin)), curve.shape)
    return bool(margin.min() >= 0), int(supply), int(temp), float(curve[supply, temp])


def worst_sample(points, low, high):
    """Index of the sample whose worst point has the least margin."""
    if not points:
        raise YieldError("no samples to pick the worst of")
    margins = [min(value - low, high - value) for _, _, _, value in points]
    return int(np.argmin(margins))


def output_range(curves_mv):
    """Lowest and highest trimmed output over every sample, supply and temperature."""
    values = np.asarray(curves_mv, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise YieldError("no finite trimmed output to give the range of")
    return float(values.min()), float(values.max())


def code_histogram(codes):
    histogram = {}
    for code in codes:
        trim_nodes(code)
        histogram[int(code)] = histogram.get(int(code), 0) + 1
    return dict(sorted(histogram.items()))


# ----------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------
def git_commit():
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True)
        state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True)
    except FileNotFoundError:
        raise YieldError("git is not on PATH") from None
    if head.returncode != 0 or state.returncode != 0:
        raise YieldError("git cannot name the commit")
    commit = head.stdout.strip()
    return commit + (" with uncommitted changes" if state.stdout.strip() else "")


def summary_text(run):
    low, high = run["window"]
    worst     = run["worst"]
    matrix    = run["covariance"]
    sigma     = np.sqrt(np.diag(matrix))
    tc_seeds  = run["tc_seeds"]
    lines = [
        "pheref trim yield on the behavioural model",
        "",
        f"command       {run['command']}",
        f"tc run        {run['tc_command']}",
        f"commit        {run['commit']}",
        f"model card    {run['card']}",
        f"numpy seed    {run['seed']}",
        f"tc seeds      {' '.join(str(seed) for seed in tc_seeds)}",
        f"window        {low:g} to {high:g} mV, {TEMPS_C[0]} to {TEMPS_C[-1]} C, "
        f"{', '.join(f'{supply:g}' for supply in SUPPLIES)} V",
        "",
        f"sigma offset  {sigma[0] * 1e3:.3f} mV",
        f"sigma tilt    {sigma[1] * 1e6:.3f} uV/K",
        f"correlation   {matrix[0, 1] / (sigma[0] * sigma[1]):+.3f}",
        "",
        f"yield         {run['passed']} of {run['count']}",
        f"range         {run['range'][0]:.3f} to {run['range'][1]:.3f} mV",
        f"worst         sample {worst['sample']}, offset {worst['offset'] * 1e3:+.3f} mV, "
        f"tilt {worst['tilt'] * 1e6:+.3f} uV/K, code {worst['code']}, "
        f"{worst['supply']:g} V, {worst['temp']} C, {worst['vout']:.3f} mV",
        "",
        "code  count",
        *[f"{code:4d}  {count:5d}" for code, count in run["histogram"].items()],
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def sweep(arguments):
    low, high = read_window(arguments.limits)
    ratios    = load_table(arguments.table)
    osdi      = Path(arguments.osdi).resolve()
    if not osdi.is_file():
        raise YieldError(f"no compiled model {osdi}; run make model")
    card_name, parameters = read_card(arguments.card, model_parameters(arguments.model))
    commit = git_commit()

    # mismatch from the transistor-level samples
    values, tc_seeds = read_tc_run(arguments.tc, arguments.tc_samples)
    offsets, tilts   = mismatch(values)
    matrix  = covariance(offsets, tilts)
    samples = draw(matrix, arguments.count, arguments.seed)

    # one reading each, then the production code
    folder = Path(arguments.out) / "sweep"
    folder.mkdir(parents=True, exist_ok=True)
    readings = readings_mv(folder, osdi, parameters, samples)
    codes = []
    for index, reading in enumerate(readings, start=1):
        try:
            codes.append(choose_code(float(reading), ratios))
        except TrimError as error:
            raise YieldError(f"sample {index}: trim rejects the reading: {error}") from None

    # trimmed curves
    curves  = curves_mv(folder, osdi, parameters, samples, codes)
    points  = [judge(curve, low, high) for curve in curves]
    index   = worst_sample(points, low, high)
    _, supply, temp, vout = points[index]
    return {
        "command":    " ".join(shlex.quote(word) for word in arguments.command),
        "tc_command": arguments.tc_command or f"(read from {arguments.tc})",
        "commit":     commit,
        "card":       f"{arguments.card} ({card_name})",
        "seed":       arguments.seed,
        "tc_seeds":   tc_seeds,
        "window":     (low, high),
        "covariance": matrix,
        "count":      len(samples),
        "passed":     sum(point[0] for point in points),
        "worst":      {"sample": index + 1, "offset": samples[index, 0],
                       "tilt": samples[index, 1], "code": codes[index],
                       "supply": SUPPLIES[supply], "temp": TEMPS_C[temp], "vout": vout},
        "range":      output_range(curves),
        "histogram":  code_histogram(codes),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pheref.yieldsweep",
        description="Trim yield of model samples with the mismatch of the tc samples.",
    )
    parser.add_argument("--tc", required=True, metavar="FOLDER",
                        help="--out folder of the tc mismatch run")
    parser.add_argument("--card", required=True, metavar="FILE",
                        help="fitted pheref_model card")
    parser.add_argument("--seed", required=True, type=int, help="numpy seed of the draw")
    parser.add_argument("--out", required=True, metavar="FOLDER",
                        help="folder for the decks and summary.txt")
    parser.add_argument("--count", type=int, default=COUNT, help="samples drawn")
    parser.add_argument("--tc-samples", type=int, default=TC_SAMPLES,
                        help="mismatch samples of the tc run")
    parser.add_argument("--tc-command", default="", help="command of the tc run, for the summary")
    parser.add_argument("--table", default=TABLE, metavar="FILE")
    parser.add_argument("--osdi", default=OSDI, metavar="FILE")
    parser.add_argument("--model", default=MODEL, metavar="FILE")
    parser.add_argument("--limits", default=LIMITS, metavar="FILE")
    arguments = parser.parse_args(argv)
    arguments.command = ["python3", "-m", "pheref.yieldsweep",
                         *(sys.argv[1:] if argv is None else argv)]
    if arguments.count < 1 or arguments.tc_samples < 3:
        parser.error("need at least one sample and three tc samples")

    try:
        run = sweep(arguments)
    except (YieldError, TrimError) as error:
        print(f"yieldsweep: error: {error}", file=sys.stderr)
        return 1

    text = summary_text(run)
    out  = Path(arguments.out) / "summary.txt"
    out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
