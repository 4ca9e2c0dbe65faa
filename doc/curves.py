# ----------------------------------------------------------------------
# curves.py    Typical curves of the datasheet from bench runs
# ----------------------------------------------------------------------
import math
import os
import re
import struct
import subprocess
import sys
import tomllib
import zlib
from pathlib import Path

import numpy as np

from pheref import benchpost, measure, trimmed
from pheref.benchpost import read_wrdata
from pheref.tc import POINTS, TEMPS_C
from pheref.trimmed import VREF, check_temperatures, read_points

ROOT      = Path(__file__).resolve().parents[1]
CONFIG    = "signoff/pheref.toml"
RUNS      = Path("build/curves")
PLOTS     = Path("doc/curves")
CONVERT   = "/usr/local/bin/convert"
FONTS     = Path("/usr/share/fonts/truetype/dejavu")
CORES     = 2
TIMEOUT_S = 1800

WIDTH     = 720
TITLE_Y   = 24
LEGEND_Y  = 46
LEFT      = 74
RIGHT     = 22
TOP       = 66
BOTTOM    = 54

TC_CORNERS      = ("tt", "ss_cold", "ff_hot")
STEP_CORNER     = "ss_cold"
STEP_VIEW_S     = (5e-6, 25e-6)   # before and after each edge
STARTUP_CORNERS = ("ss_cold", "tt")
STARTUP_TEMPS_C = (-40.0, 125.0)
STARTUP_VIEW_S  = 60e-6
HISTORY_CORNER  = "ss_cold"
HISTORY_TEMP_C  = 125.0
HISTORY_RAMP_S  = 1e-3
TRIM_VECTORS    = ["code", "vref", "ptat_top", "q2_emitter", "unit_emitter", "ctat_top"]
LOOPS           = {"a1": "A1 (PTAT loop)", "a2": "A2 (converter loop)"}
MID_CODE_TEXT   = "mid-code 10000"
SOURCE          = "extracted core"

COLORS    = {"tt": "#222222", "ss_cold": "#1f5fbf", "ff_hot": "#c8321e",
             "a1": "#1f5fbf", "a2": "#c8321e", -40.0: "#1f5fbf", 125.0: "#c8321e"}
VDD_COLOR = "#808080"
VDD_DASH  = "7 4"
DEGREE    = "\u00b0"
MICRO     = "\u00b5"


class CurveError(RuntimeError):
    """A run, a file or a value that no plot may be drawn from."""


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def sim_command(bench, corner, at=None):
    """The signoff sim command of one bench at one corner, and its --out folder."""
    out = RUNS / f"{bench}_{corner}"
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(CORES),
             "--out", str(out)]
    for setting in [at] if isinstance(at, str) else at or []:
        words += ["--at", setting]
    return words, out


def run_sim(bench, corner, at=None):
    words, out = sim_command(bench, corner, at)
    print("  " + " ".join(words), flush=True)
    try:
        done = subprocess.run(words, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise CurveError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CurveError(f"{bench} at {corner} did not finish within {TIMEOUT_S} s") from None
    for line in done.stdout.splitlines():
        if not line.startswith(("row ", "Not a sign-off")):
            print("    " + line)
    if done.returncode != 0:
        print(done.stdout + done.stderr, file=sys.stderr)
        raise CurveError(f"{bench} at {corner}: signoff sim exited with {done.returncode}")
    return " ".join(words), ROOT / out


def run_folder(out, bench, name):
    folder = Path(out) / "spec" / bench / name
    if not folder.is_dir():
        parent = folder.parent
        found = sorted(entry.name for entry in parent.iterdir()) if parent.is_dir() else []
        raise CurveError(f"{bench}: no run folder {name} under {out} "
                         f"(found {', '.join(found) or 'none'})")
    return folder


def temperature_runs(out, bench, corner):
    """{temperature: (folder, supply)} of one corner's runs made with --at temp=..."""
    pattern = re.compile(rf"{re.escape(corner)}_temp_(-?\d+(?:\.\d*)?)_vdd_(\d+(?:\.\d*)?)")
    parent = Path(out) / "spec" / bench
    runs = {}
    for entry in sorted(parent.iterdir()) if parent.is_dir() else []:
        match = pattern.fullmatch(entry.name)
        if match and entry.is_dir():
            runs[float(match[1])] = (entry, float(match[2]))
    if not runs:
        raise CurveError(f"{bench}: no run of {corner} over temperature under {out}")
    return runs


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    return path.read_text()


def corner_conditions(corner):
    """(process, supply, temperature, resistor and capacitor case) of a corner."""
    try:
        with open(ROOT / CONFIG, "rb") as handle:
            config = tomllib.load(handle)
        included = config.get("include", [])
        entries = list(config.get("corner", []))
        for name in [included] if isinstance(included, str) else included:
            with open(ROOT / name, "rb") as handle:
                entries += tomllib.load(handle).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise CurveError(f"{CONFIG} or its include cannot be read: {error}") from None
    for entry in entries:
        if entry.get("name") != corner:
            continue
        try:
            return (entry["process"], float(entry["vdd"]), float(entry["temp"]),
                    entry.get("res"), entry.get("cap"))
        except (KeyError, TypeError, ValueError):
            raise CurveError(f"corner {corner} lacks its process, vdd or temp") from None
    raise CurveError(f"{CONFIG} defines no corner {corner}")


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------
def tc_curve(folder):
    """Temperatures and vref of one tc run, from its sweep of ops."""
    check_temperatures(read_text(folder / "tc.log"), TEMPS_C)

    # A mended point is replaced in the bench's memory only, so the sweep
    # file would still hold the point that failed.
    mended = [line for line in read_text(folder / "mended_points.txt").splitlines()
              if line.strip()]
    if mended:
        raise CurveError(f"{folder}: {len(mended)} points were mended after the sweep "
                         f"({'; '.join(mended)}), so {POINTS} does not hold the judged curve")

    points = read_points(read_text(folder / POINTS), len(TEMPS_C))
    return np.array(TEMPS_C, dtype=float), points[:, VREF]


def trim_curve(folder, supply):
    figures = benchpost.trim(folder, supply)
    data = read_wrdata(folder / "trim.dat", TRIM_VECTORS)
    return data["code"], data["vref"], figures


def rejection_db(vref, vdd):
    """Supply rejection in dB from the ac responses of vref and vdd."""
    vref = np.asarray(vref, dtype=complex)
    vdd = np.asarray(vdd, dtype=complex)
    if vref.shape != vdd.shape or vref.ndim != 1 or vref.size == 0:
        raise CurveError(f"vref {vref.shape} and vdd {vdd.shape} do not pair up")
    if np.any(np.abs(vref) == 0) or np.any(np.abs(vdd) == 0):
        raise CurveError("an ac response is exactly zero, the rejection is undefined")
    return -20 * np.log10(np.abs(vref / vdd))


def psrr_curve(folder, supply):
    figures = benchpost.psrr(folder, supply)
    data = read_wrdata(folder / "psrr.dat", ["vref", "vdd"], complex_values=True)
    return data["scale"], rejection_db(data["vref"], data["vdd"]), figures


def step_curve(folder, supply):
    figures = benchpost.supply_step(folder, supply)
    data = read_wrdata(folder / "supply_step.dat", benchpost.TRAN_NODES)
    return data["scale"], data["vref"], data["vdd"], figures


def startup_curve(folder, supply):
    figures = benchpost.startup(folder, supply)
    data = read_wrdata(folder / "startup.dat", benchpost.TRAN_NODES)
    return data["scale"], data["vref"], data["vdd"], figures


def bode(gain):
    """Magnitude in dB and unwrapped phase in degrees of a loop gain."""
    gain = np.asarray(gain, dtype=complex)
    if gain.ndim != 1 or gain.size == 0 or not np.all(np.isfinite(gain)):
        raise CurveError("the loop gain is empty or not finite")
    if np.any(gain == 0):
        raise CurveError("the loop gain is exactly zero at some frequency")
    return 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))


def loop_curves(folder, supply):
    """{loop: (frequency, dB, degrees)} and the bench's figures."""
    figures = benchpost.loops(folder, supply)
    curves = {}
    for loop in LOOPS:
        voltage = read_wrdata(folder / f"{loop}_vinj.dat", ["vx", "iprobe"], True)
        current = read_wrdata(folder / f"{loop}_iinj.dat", ["vx", "iprobe"], True)
        gain = measure.tian_return_ratio(voltage["vx"], voltage["iprobe"],
                                         current["vx"], current["iprobe"])
        curves[loop] = (voltage["scale"], *bode(gain))
    return curves, figures


# ----------------------------------------------------------------------
# Scales and ticks
# ----------------------------------------------------------------------
def linear_ticks(low, high, count=6, step=None):
    """Round tick values from at or below low to at or above high."""
    if not (math.isfinite(low) and math.isfinite(high)) or high < low:
        raise CurveError(f"no axis can span {low} to {high}")
    if high == low:
        low, high = low - 0.5, high + 0.5
    if step is None:
        raw = (high - low) / count
        power = 10.0 ** math.floor(math.log10(raw))
        step = next(factor * power for factor in (1, 2, 2.5, 5, 10)
                    if factor * power >= raw * (1 - 1e-9))
    first = math.floor(low / step + 1e-9)
    last = math.ceil(high / step - 1e-9)
    return [round(index * step, 9) + 0.0 for index in range(first, last + 1)]


def decade_ticks(low, high):
    if not low > 0 or not high >= low:
        raise CurveError(f"no log axis can span {low} to {high}")
    first = math.floor(math.log10(low) + 1e-9)
    last = math.ceil(math.log10(high) - 1e-9)
    return [10.0 ** power for power in range(first, max(last, first + 1) + 1)]


def tick_texts(ticks):
    """Labels of linear ticks, all with the decimals that the finest one needs."""
    decimals = 0
    for tick in ticks:
        while decimals < 6 and abs(round(tick, decimals) - tick) > 1e-9 * max(1.0, abs(tick)):
            decimals += 1
    texts = [f"{tick:.{decimals}f}" for tick in ticks]
    return [text.replace("-", "\u2212") if float(text) != 0 else f"{0:.{decimals}f}"
            for text in texts]


def si_label(value):
    """10000 as 10k, for decade ticks."""
    for power, prefix in ((9, "G"), (6, "M"), (3, "k"), (0, "")):
        if abs(value) >= 10.0 ** power:
            return f"{value / 10.0 ** power:g}{prefix}"
    return f"{value:g}"


class Axis:
    """Ticks of one axis, mapped onto a pixel span from start to stop. The
    axis runs from the first tick to the last unless limits are given."""

    def __init__(self, ticks, start, stop, log=False, limits=None):
        self.low, self.high = limits if limits else (min(ticks), max(ticks))
        if not self.high > self.low or (log and not self.low > 0):
            raise CurveError(f"axis from {self.low} to {self.high} spans nothing")
        slack = 1e-9 * max(abs(self.low), abs(self.high))
        self.ticks = [tick for tick in ticks if self.low - slack <= tick <= self.high + slack]
        self.start, self.stop, self.log = start, stop, log
        self.texts = [si_label(tick) for tick in self.ticks] if log else tick_texts(self.ticks)

    def __call__(self, values):
        values = np.asarray(values, dtype=float)
        if self.log:
            share = (np.log10(values) - math.log10(self.low)) / math.log10(self.high / self.low)
        else:
            share = (values - self.low) / (self.high - self.low)
        return self.start + share * (self.stop - self.start)


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------
def quoted(text):
    return "'" + text.replace("\\", "\\\\").replace("'", "\\'") + "'"


# The SVG renderer of the installed ImageMagick drops every shape with
# fill none and ignores stroke colours, widths and dashes, so the plots are
# drawn in ImageMagick's own vector language (MVG), which it renders fully.
class Canvas:
    """A drawing in MVG, one graphic context a primitive."""

    def __init__(self, width, height):
        self.width, self.height = width, height
        self.items = [f"viewbox 0 0 {width} {height}"]
        self.rectangle(0, 0, width, height, stroke="none", fill="white")

    def _add(self, *lines):
        self.items += ["push graphic-context", *lines, "pop graphic-context"]

    def _stroke(self, color, width, dash):
        lines = [f"stroke {quoted(color)}", f"stroke-width {width:g}", "fill none",
                 "stroke-linejoin round"]
        return lines + ([f"stroke-dasharray {dash}"] if dash else [])

    def line(self, x0, y0, x1, y1, color="black", width=1.0, dash=None):
        self._add(*self._stroke(color, width, dash),
                  f"line {x0:.2f},{y0:.2f} {x1:.2f},{y1:.2f}")

    def polyline(self, xs, ys, color, width=1.8, dash=None):
        points = " ".join(f"{x:.2f},{y:.2f}" for x, y in zip(xs, ys))
        self._add(*self._stroke(color, width, dash), f"polyline {points}")

    def rectangle(self, x0, y0, x1, y1, stroke="black", fill="none", width=1.0):
        self._add(f"stroke {quoted(stroke)}", f"stroke-width {width:g}", f"fill {quoted(fill)}",
                  f"rectangle {x0:.2f},{y0:.2f} {x1:.2f},{y1:.2f}")

    def circle(self, x, y, radius, color):
        self._add("stroke none", f"fill {quoted(color)}",
                  f"circle {x:.2f},{y:.2f} {x + radius:.2f},{y:.2f}")

    def text(self, x, y, words, size=12, anchor="start", angle=0, color="black", bold=False):
        font = FONTS / ("DejaVuSans-Bold.ttf" if bold else "DejaVuSans.ttf")
        lines = [f"font {quoted(str(font))}", f"font-size {size}", f"fill {quoted(color)}",
                 "stroke none", f"text-anchor {anchor}", f"translate {x:.2f},{y:.2f}"]
        if angle:
            lines.append(f"rotate {angle}")
        self._add(*lines, f"text 0,0 {quoted(words)}")

    def mvg(self):
        return "\n".join(self.items) + "\n"


def text_width(words, size):
    # DejaVu Sans averages a little under 0.6 em a character
    return 0.58 * size * len(words)


def draw_title(canvas, title):
    canvas.text(canvas.width / 2, TITLE_Y, title, size=14, anchor="middle", bold=True)


def draw_legend(canvas, entries, top=LEGEND_Y):
    """One row of (label, color, dash) entries, centred, wrapped when full."""
    rows, row, used = [], [], 0.0
    for label, color, dash in entries:
        width = 30 + text_width(label, 12) + 22
        if row and used + width > canvas.width - LEFT - RIGHT:
            rows.append((row, used))
            row, used = [], 0.0
        row.append((label, color, dash, width))
        used += width
    rows.append((row, used))
    for number, (row, used) in enumerate(rows):
        x = (canvas.width - used) / 2
        y = top + 16 * number
        for label, color, dash, width in row:
            canvas.line(x, y - 4, x + 24, y - 4, color, 2.2, dash)
            canvas.text(x + 30, y, label, size=12)
            x += width
    return top + 16 * (len(rows) - 1)


def draw_axes(canvas, x_axis, y_axis, x_label, y_label, x_ticks=True):
    """Grid, frame, ticks and labels of the plot area the two axes span."""
    left, right = x_axis.start, x_axis.stop
    bottom, top = y_axis.start, y_axis.stop
    if x_axis.log:
        for decade in x_axis.ticks[:-1]:
            for factor in range(2, 10):
                x = float(x_axis(decade * factor))
                canvas.line(x, top, x, bottom, "#efefef", 1.0)
    for tick, label in zip(x_axis.ticks, x_axis.texts):
        x = float(x_axis(tick))
        canvas.line(x, top, x, bottom, "#d9d9d9", 1.0)
        canvas.line(x, bottom, x, bottom - 5, "black", 1.0)
        if x_ticks:
            canvas.text(x, bottom + 17, label, anchor="middle")
    for tick, label in zip(y_axis.ticks, y_axis.texts):
        y = float(y_axis(tick))
        canvas.line(left, y, right, y, "#d9d9d9", 1.0)
        canvas.line(left, y, left + 5, y, "black", 1.0)
        canvas.text(left - 7, y + 4, label, anchor="end")
    canvas.rectangle(left, top, right, bottom, stroke="black")
    if x_label:
        canvas.text((left + right) / 2, bottom + 38, x_label, anchor="middle")
    canvas.text(20, (top + bottom) / 2, y_label, anchor="middle", angle=-90)


def draw_curve(canvas, x_axis, y_axis, xs, ys, color, dash=None, markers=False):
    px, py = x_axis(xs), y_axis(ys)
    canvas.polyline(px, py, color, dash=dash)
    if markers:
        for x, y in zip(px, py):
            canvas.circle(x, y, 2.6, color)


def frame(height, title, legend=()):
    """A canvas with its title and legend, and the top of its plot area."""
    canvas = Canvas(WIDTH, height)
    draw_title(canvas, title)
    if not legend:
        return canvas, TOP - 16
    return canvas, draw_legend(canvas, legend) + TOP - LEGEND_Y


def span(*arrays):
    return (min(float(np.min(values)) for values in arrays),
            max(float(np.max(values)) for values in arrays))


# ----------------------------------------------------------------------
# PNG output
# ----------------------------------------------------------------------
def with_comment(image, text):
    """PNG bytes with a tEXt Comment chunk placed after the header chunk."""
    if image[:8] != b"\x89PNG\r\n\x1a\n" or image[12:16] != b"IHDR":
        raise CurveError("convert wrote no PNG")
    payload = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(payload)) + b"tEXt" + payload
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + payload))
    header_end = 8 + 25
    return image[:header_end] + chunk + image[header_end:]


def write_png(canvas, name, note):
    """Render the canvas through ImageMagick and replace doc/curves/NAME."""
    work = ROOT / RUNS / "plots"
    work.mkdir(parents=True, exist_ok=True)
    drawing = work / f"{Path(name).stem}.mvg"
    drawing.write_text(canvas.mvg())
    rendered = work / name
    rendered.unlink(missing_ok=True)
    # Every message of convert counts as a failure, since a font or a
    # primitive that it cannot draw is only reported there.
    done = subprocess.run([CONVERT, f"MVG:{drawing}", "-strip",
                           "-define", "png:exclude-chunk=date,time",
                           f"PNG24:{rendered}"],
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or done.stderr.strip() or not rendered.is_file():
        raise CurveError(f"convert failed on {drawing}: {done.stderr.strip()}")
    image = with_comment(rendered.read_bytes(), note)
    width, height = struct.unpack(">II", image[16:24])
    if (width, height) != (canvas.width, canvas.height):
        raise CurveError(f"{name} came out {width} x {height}, not "
                         f"{canvas.width} x {canvas.height}")
    target = ROOT / PLOTS / name
    target.parent.mkdir(parents=True, exist_ok=True)
    temporary = target.with_suffix(".part")
    temporary.write_bytes(image)
    os.replace(temporary, target)
    return target


# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------
def corner_label(corner):
    _, supply, _, res, cap = corner_conditions(corner)
    label = f"{corner}, {supply:g} V"
    if res and cap:
        label += f", R and C {res}" if res == cap else f", R {res}, C {cap}"
    return label


def plot_temperature(results):
    legend = [(corner_label(corner), COLORS[corner], None) for corner in results]
    canvas, top = frame(460, f"vref against temperature, {MID_CODE_TEXT}, {SOURCE}", legend)
    curves = {corner: (temps, vref * 1e3) for corner, (temps, vref) in results.items()}
    temps = np.concatenate([temps for temps, _ in curves.values()])
    x_axis = Axis(linear_ticks(temps.min(), temps.max(), step=20), LEFT, WIDTH - RIGHT,
                  limits=(temps.min(), temps.max()))
    y_axis = Axis(linear_ticks(*span(*(mv for _, mv in curves.values()))),
                  canvas.height - BOTTOM, top)
    draw_axes(canvas, x_axis, y_axis, f"Temperature ({DEGREE}C)", "vref (mV)")
    for corner, (temps, millivolts) in curves.items():
        draw_curve(canvas, x_axis, y_axis, temps, millivolts, COLORS[corner])
    return canvas


def plot_trim(codes, vref, corner):
    _, supply, temp, _, _ = corner_conditions(corner)
    canvas, top = frame(440, f"vref against trim code, {corner}, {supply:g} V, "
                             f"{temp:g} {DEGREE}C, {SOURCE}")
    x_axis = Axis(linear_ticks(0, 31, step=4), LEFT, WIDTH - RIGHT)
    millivolts = vref * 1e3
    y_axis = Axis(linear_ticks(*span(millivolts)), canvas.height - BOTTOM, top)
    draw_axes(canvas, x_axis, y_axis, "Trim code (trim4 to trim0)", "vref (mV)")
    draw_curve(canvas, x_axis, y_axis, codes, millivolts, COLORS[corner], markers=True)
    return canvas


def plot_psrr(curves):
    legend = [(f"{corner_label(corner)}: {figures['psrr_1k_db']:.1f} dB at 1 kHz, "
               f"least {figures['psrr_worst_db']:.1f} dB", COLORS[corner], None)
              for corner, (_, _, figures) in curves.items()]
    canvas, top = frame(480, f"Supply rejection, {MID_CODE_TEXT}, 2 pF, {SOURCE}", legend)
    freq = next(iter(curves.values()))[0]
    low = min(0.0, min(float(rejection.min()) for _, rejection, _ in curves.values()))
    high = max(float(rejection.max()) for _, rejection, _ in curves.values())
    x_axis = Axis(decade_ticks(freq[0], freq[-1]), LEFT, WIDTH - RIGHT, log=True)
    y_axis = Axis(linear_ticks(low, high, step=10), canvas.height - BOTTOM, top)
    draw_axes(canvas, x_axis, y_axis, "Frequency (Hz)", "PSRR (dB)")
    for corner, (frequency, rejection, _) in curves.items():
        draw_curve(canvas, x_axis, y_axis, frequency, rejection, COLORS[corner])
    return canvas


def plot_step(time, vref, vdd, figures, corner):
    """vdd above and vref below, around each of the two supply edges."""
    edges = benchpost.STEP_EDGES_S
    before, after = STEP_VIEW_S
    legend = [(f"step up, {figures['step_up_dev_mv']:+.1f} mV", COLORS["a1"], None),
              (f"step down, {figures['step_down_dev_mv']:+.1f} mV", COLORS["a2"], None)]
    canvas, top = frame(560, f"Supply steps 1.62 to 1.98 V in 1 {MICRO}s and back, {corner}, "
                             f"{MID_CODE_TEXT}, {SOURCE}", legend)
    windows = [(time >= edge - before) & (time <= edge + after) for edge in edges]
    shifted = [(time[shown] - edge) * 1e6 for edge, shown in zip(edges, windows)]
    x_ticks = linear_ticks(-before * 1e6, after * 1e6, step=5)
    middle = top + (canvas.height - BOTTOM - top) * 0.3
    supply = Axis(linear_ticks(1.6, 2.0, step=0.1), middle - 14, top)
    output = Axis(linear_ticks(*span(*(vref[shown] * 1e3 for shown in windows))),
                  canvas.height - BOTTOM, middle + 14)
    upper = Axis(x_ticks, LEFT, WIDTH - RIGHT)
    draw_axes(canvas, upper, supply, None, "vdd (V)", x_ticks=False)
    draw_axes(canvas, upper, output, f"Time from the edge ({MICRO}s)", "vref (mV)")
    for shown, times, color in zip(windows, shifted, (COLORS["a1"], COLORS["a2"])):
        draw_curve(canvas, upper, supply, times, vdd[shown], color)
        draw_curve(canvas, upper, output, times, vref[shown] * 1e3, color)
    return canvas


def plot_startup(runs, corner, supply):
    # Both supply ramps lie on one line, so vdd gets one colour and entry.
    temps = " and ".join(f"{temp:g}" for temp in runs)
    legend = [(f"vref, {temp:g} {DEGREE}C", COLORS[temp], None) for temp in runs]
    legend.append((f"vdd, {temps} {DEGREE}C", VDD_COLOR, VDD_DASH))
    canvas, top = frame(460, f"Power-up, 10 {MICRO}s ramp to {supply:g} V, {corner}, "
                             f"{MID_CODE_TEXT}, {SOURCE}", legend)

    # The view ends once every run has long settled; the runs go on flat to
    # their end.
    settle_s = max(figures["settle_us"] for *_, figures in runs.values()) * 1e-6
    stop_s = min(time[-1] for time, *_ in runs.values())
    view_s = STARTUP_VIEW_S
    if settle_s > 0.75 * STARTUP_VIEW_S or stop_s < STARTUP_VIEW_S:
        view_s = stop_s
    x_axis = Axis(linear_ticks(0, view_s * 1e6, step=10 if view_s <= 100e-6 else 25),
                  LEFT, WIDTH - RIGHT)
    peak = max(max(float(vref.max()), float(vdd.max())) for _, vref, vdd, _ in runs.values())
    y_axis = Axis(linear_ticks(0, peak, step=0.2), canvas.height - BOTTOM, top)
    draw_axes(canvas, x_axis, y_axis, f"Time ({MICRO}s)", "Voltage (V)")
    for temp, (time, vref, vdd, _) in runs.items():
        shown = time <= view_s * (1 + 1e-9)
        draw_curve(canvas, x_axis, y_axis, time[shown] * 1e6, vdd[shown], VDD_COLOR, VDD_DASH)
        draw_curve(canvas, x_axis, y_axis, time[shown] * 1e6, vref[shown], COLORS[temp])
    return canvas


def plot_history(dips, ramp, corner, temp):
    """vdd and vref through the two brown-out dips, and through the 1 ms ramp."""
    dip_time, dip_vdd, dip_vref, dip_figures = dips
    ramp_time, ramp_vdd, ramp_vref, ramp_figures = ramp
    legend = [(f"dips to 1.4 and 0.9 V, vref at most "
               f"{dip_figures['dip_over_mv']:+.2f} mV above its value", COLORS["a1"], None),
              (f"1 ms ramp, vref at most {ramp_figures['over_mv']:+.2f} mV above its value",
               COLORS["a2"], None)]
    canvas, top = frame(760, f"Supply history, {corner}, {temp:g} {DEGREE}C, {MID_CODE_TEXT}, "
                             f"{SOURCE}", legend)
    bottom = canvas.height - BOTTOM
    half = (bottom - top) / 2
    sections = [(dip_time, dip_vdd, dip_vref, COLORS["a1"], top, top + half - 36, 25),
                (ramp_time, ramp_vdd, ramp_vref, COLORS["a2"], top + half + 12, bottom, 100)]
    for time, vdd, vref, color, upper, lower, step in sections:
        middle = upper + (lower - upper) * 0.4
        x_axis = Axis(linear_ticks(0, time[-1] * 1e6, step=step), LEFT, WIDTH - RIGHT)
        supply = Axis(linear_ticks(0, 2.0, step=0.5), middle - 10, upper)
        output = Axis(linear_ticks(0, max(0.6, float(vref.max())), step=0.1), lower, middle + 10)
        draw_axes(canvas, x_axis, supply, None, "vdd (V)", x_ticks=False)
        draw_axes(canvas, x_axis, output, f"Time ({MICRO}s)", "vref (V)")
        draw_curve(canvas, x_axis, supply, time * 1e6, vdd, color)
        draw_curve(canvas, x_axis, output, time * 1e6, vref, color)
    return canvas


def plot_loops(curves, figures, corner):
    _, supply, temp, _, _ = corner_conditions(corner)
    legend = [(f"{LOOPS[loop]}, {figures[f'ugf_{loop}_khz']:.0f} kHz, "
               f"PM {figures[f'pm_{loop}_deg']:.1f}{DEGREE}", COLORS[loop], None)
              for loop in curves]
    canvas, top = frame(620, f"Loop gain, {corner}, {supply:g} V, {temp:g} {DEGREE}C, "
                             f"{MID_CODE_TEXT}, {SOURCE}", legend)
    freq = next(iter(curves.values()))[0]
    x_ticks = decade_ticks(freq[0], freq[-1])
    middle = (top + canvas.height - BOTTOM) / 2
    magnitude = Axis(linear_ticks(*span(*(db for _, db, _ in curves.values())), step=20),
                     middle - 14, top)
    phase = Axis(linear_ticks(*span(*(deg for _, _, deg in curves.values())), step=90),
                 canvas.height - BOTTOM, middle + 14)
    upper = Axis(x_ticks, LEFT, WIDTH - RIGHT, log=True)
    draw_axes(canvas, upper, magnitude, None, "Magnitude (dB)", x_ticks=False)
    draw_axes(canvas, upper, phase, "Frequency (Hz)", f"Phase ({DEGREE})")
    canvas.line(LEFT, float(magnitude(0)), WIDTH - RIGHT, float(magnitude(0)), "#777777", 1.2)
    if phase.low <= -180 <= phase.high:
        canvas.line(LEFT, float(phase(-180)), WIDTH - RIGHT, float(phase(-180)), "#777777", 1.2)
    for loop, (frequency, db, deg) in curves.items():
        draw_curve(canvas, upper, magnitude, frequency, db, COLORS[loop])
        draw_curve(canvas, upper, phase, frequency, deg, COLORS[loop])
    return canvas


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CurveError(f"git {' '.join(words)}: {done.stderr.strip()}")
    return done.stdout.strip()


def source_commit():
    """Short commit of HEAD, marked when the tree differs from it outside the plots."""
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", ".", f":(exclude){PLOTS}/*.png")
    return commit + (" with uncommitted changes" if changed else "")


def finish(canvas, name, commands, commit, values):
    note = (f"Generated by doc/curves.py from {'; '.join(commands)} at commit {commit}, "
            f"{SOURCE} (capacitance only), other cells as schematics")
    target = write_png(canvas, name, note)
    print(f"{target.relative_to(ROOT)}: commit {commit}")
    for command in commands:
        print(f"  ran: {command}")
    for line in values:
        print(f"  {line}")


def temperature(commit):
    commands, results = [], {}
    for corner in TC_CORNERS:
        command, out = run_sim("tc", corner)
        commands.append(command)
        results[corner] = tc_curve(run_folder(out, "tc", corner))
    values = []
    for corner, (temps, vref) in results.items():
        readings = ", ".join(f"{vref[list(temps).index(temp)] * 1e3:.2f} mV at {temp:g} C"
                             for temp in (-40.0, 27.0, 125.0))
        values.append(f"{corner}: {readings}")
    finish(plot_temperature(results), "vref_temperature.png", commands, commit, values)


def trim_transfer(commit):
    command, out = run_sim("trim", "tt")
    codes, vref, figures = trim_curve(run_folder(out, "trim", "tt"), corner_conditions("tt")[1])
    values = [f"vref {vref[0] * 1e3:.2f} mV at code 0, {vref[16] * 1e3:.2f} mV at code 16, "
              f"{vref[31] * 1e3:.2f} mV at code 31",
              f"steps {figures['step_min_mv']:.3f} to {figures['step_max_mv']:.3f} mV"]
    finish(plot_trim(codes, vref, "tt"), "trim_transfer.png", [command], commit, values)


def psrr(commit):
    commands, curves = [], {}
    for corner in TC_CORNERS:
        command, out = run_sim("psrr", corner)
        commands.append(command)
        curves[corner] = psrr_curve(run_folder(out, "psrr", corner),
                                    corner_conditions(corner)[1])
    values = [f"{corner}: {figures['psrr_1k_db']:.2f} dB at 1 kHz, least "
              f"{figures['psrr_worst_db']:.2f} dB at {freq[np.argmin(rejection)]:.3g} Hz"
              for corner, (freq, rejection, figures) in curves.items()]
    finish(plot_psrr(curves), "psrr.png", commands, commit, values)


def supply_step(commit):
    command, out = run_sim("supply_step", STEP_CORNER)
    time, vref, vdd, figures = step_curve(run_folder(out, "supply_step", STEP_CORNER),
                                          corner_conditions(STEP_CORNER)[1])
    values = [f"{STEP_CORNER}: step up {figures['step_up_dev_mv']:+.2f} mV, settled in "
              f"{figures['step_up_settle_us']:.2f} us; step down "
              f"{figures['step_down_dev_mv']:+.2f} mV, settled in "
              f"{figures['step_down_settle_us']:.2f} us"]
    finish(plot_step(time, vref, vdd, figures, STEP_CORNER), "supply_step.png", [command],
           commit, values)


def startup(commit):
    temps = ",".join(f"{temp:g}" for temp in STARTUP_TEMPS_C)
    failures = []
    for corner in STARTUP_CORNERS:
        try:
            # the corner's own supply, not the 1.98 V power-up rows
            supply_at = f"vdd={corner_conditions(corner)[1]:g}"
            command, out = run_sim("startup", corner, [f"temp={temps}", supply_at])
            found = temperature_runs(out, "startup", corner)
            missing = [temp for temp in STARTUP_TEMPS_C if temp not in found]
            if missing:
                raise CurveError(f"startup at {corner}: no run at {missing} C")
            supplies = {found[temp][1] for temp in STARTUP_TEMPS_C}
            if len(supplies) != 1:
                raise CurveError(f"startup at {corner}: runs at supplies {sorted(supplies)}")
            supply = supplies.pop()
            runs = {temp: startup_curve(found[temp][0], supply) for temp in STARTUP_TEMPS_C}
        except (CurveError, benchpost.BenchError, measure.MeasureError) as error:
            print(f"  startup at {corner} failed: {error}")
            failures.append(str(error))
            continue
        values = [f"{corner}, {temp:g} C: settles in {figures['settle_us']:.1f} us to "
                  f"{figures['vout_final_mv']:.2f} mV, vref peaks at "
                  f"{figures['vref_peak_mv']:.0f} mV"
                  for temp, (*_, figures) in runs.items()]
        finish(plot_startup(runs, corner, supply), "startup.png", [command], commit, values)
        return
    raise CurveError("startup failed at every corner: " + " | ".join(failures))


def history_curve(folder, source, figures):
    data = read_wrdata(Path(folder) / source, benchpost.TRAN_NODES)
    return data["scale"], data["vdd"], data["vref"], figures


def history(commit):
    temp = f"temp={HISTORY_TEMP_C:g}"
    dip_command, dip_out = run_sim("brownout", HISTORY_CORNER, temp)
    folder = run_folder(dip_out, "brownout", f"{HISTORY_CORNER}_temp_{HISTORY_TEMP_C}")
    supply = corner_conditions(HISTORY_CORNER)[1]
    dips = history_curve(folder, "brownout.dat", benchpost.brownout(folder, supply))
    ramp_command, ramp_out = run_sim("supply_ramp", HISTORY_CORNER,
                                     [temp, f"tr={HISTORY_RAMP_S:g}"])
    folders = sorted((ramp_out / "spec" / "supply_ramp").glob(f"{HISTORY_CORNER}_temp_*"))
    if len(folders) != 1:
        raise CurveError(f"supply_ramp: expected one run under {ramp_out}, found {len(folders)}")
    ramp = history_curve(folders[0], "supply_ramp.dat",
                         benchpost.supply_ramp(folders[0], supply, HISTORY_RAMP_S))
    values = [f"dips: {name} {dips[3][f'{name}_over_mv']:+.3f} mV above, settled in "
              f"{dips[3][f'{name}_settle_us']:.1f} us" for name in benchpost.BROWNOUT_DIPS_V]
    values.append(f"1 ms ramp: {ramp[3]['over_mv']:+.3f} mV above, settled in "
                  f"{ramp[3]['settle_us']:.1f} us")
    finish(plot_history(dips, ramp, HISTORY_CORNER, HISTORY_TEMP_C), "supply_history.png",
           [dip_command, ramp_command], commit, values)


def loop_gain(commit):
    command, out = run_sim("loops", "tt")
    curves, figures = loop_curves(run_folder(out, "loops", "tt"), corner_conditions("tt")[1])
    values = [f"{LOOPS[loop]}: unity gain at {figures[f'ugf_{loop}_khz']:.1f} kHz, "
              f"phase margin {figures[f'pm_{loop}_deg']:.1f} deg, "
              f"{figures[f'gain_{loop}_db']:.1f} dB at {curves[loop][0][0]:g} Hz"
              for loop in LOOPS]
    finish(plot_loops(curves, figures, "tt"), "loop_gain.png", [command], commit, values)


PLOTTERS = {"temperature": temperature, "trim": trim_transfer, "psrr": psrr,
            "step": supply_step, "startup": startup, "loops": loop_gain,
            "history": history}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    unknown = [name for name in argv if name not in PLOTTERS]
    if unknown:
        print(f"usage: curves.py [{' '.join(PLOTTERS)}]", file=sys.stderr)
        return 2
    try:
        for path in [Path(CONVERT), FONTS / "DejaVuSans.ttf", FONTS / "DejaVuSans-Bold.ttf"]:
            if not path.is_file():
                raise CurveError(f"{path} is missing")
        commit = source_commit()
        for name in argv or PLOTTERS:
            PLOTTERS[name](commit)
    except (CurveError, benchpost.BenchError, trimmed.BenchError, measure.MeasureError,
            OSError) as error:
        print(f"curves: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
