# ----------------------------------------------------------------------
# review.py    Review runs outside CI, with their summary
# ----------------------------------------------------------------------
import argparse
import re
import shlex
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = "review/pheref_review.toml"
PARALLEL = 3

TC_FIGURES      = ("tc_ppm", "vout_cold_mv", "vout_27_mv", "vout_hot_mv")
STARTUP_FIGURES = ("settle_us", "vout_final_mv")

FIGURE    = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
REJECTION = re.compile(r"^benchpost \w+: operating point rejected: .*$", re.MULTILINE)


@dataclass
class Run:
    name:    str
    finding: str
    tree:    str
    bench:   str
    corner:  str
    at:      tuple
    expect:  str
    figures: tuple = ()


@dataclass
class Outcome:
    kind:    str
    text:    str
    seconds: float
    command: str
    values:  dict = field(default_factory=dict)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
# A run expects either its figures or a rejection of its operating point
# by benchpost; anything else (no data, an ngspice error, a missing tool)
# is an error.
# With the injector cut the core stays off on a 10 ms ramp as well, since
# the diodes of pheref_mirror hold both gate nets at vdd less a threshold.
# The startup post then reports the length of the run as the settling time.
RUNS = [
    Run("startup_fault_cold", "R6",    "fault",  "startup_slow", "tt",
        ("vdd=1.62", "temp=-40"), "figures", STARTUP_FIGURES),
    Run("startup_fault_hot",  "R6",    "fault",  "startup_slow", "tt",
        ("vdd=1.62", "temp=125"), "figures", STARTUP_FIGURES),
    Run("startup_cold",       "R6",    "design", "startup_slow", "tt",
        ("vdd=1.62", "temp=-40"), "figures", STARTUP_FIGURES),
    Run("startup_hot",        "R6",    "design", "startup_slow", "tt",
        ("vdd=1.62", "temp=125"), "figures", STARTUP_FIGURES),
    Run("tc_code0",           "R1 R8", "design", "tc_code",      "ff_hot_code0",
        ("vdd=1.62",), "figures", TC_FIGURES),
    Run("tc_code16",          "R1 R8", "design", "tc_code",      "ff_hot_code16",
        ("vdd=1.62",), "figures", TC_FIGURES),
    Run("tc_code31",          "R1 R8", "design", "tc_code",      "ff_hot_code31",
        ("vdd=1.62",), "figures", TC_FIGURES),
    Run("psrr_zero",          "R7",    "design", "psrr_zero",    "tt",
        ("temp=-40",), "rejected"),
    Run("loops_zero",         "R7",    "design", "loops_zero",   "tt",
        ("temp=-40",), "rejected"),
]


def simulate(run, trees, out):
    folder = out / "runs" / run.name
    argv = ["signoff", "sim", CONFIG, run.bench, "--corner", run.corner]
    for setting in run.at:
        argv += ["--at", setting]
    argv += ["-j", "1", "--out", str(folder)]
    command = f"cd {shlex.quote(str(trees[run.tree]))} && {shlex.join(argv)}"

    start = time.monotonic()
    try:
        done = subprocess.run(argv, cwd=trees[run.tree], stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        return Outcome("error", f"signoff did not start: {error}", 0.0, command)
    seconds = time.monotonic() - start
    (out / "runs" / f"{run.name}.log").write_text(done.stdout)
    return judge(run, done, folder, seconds, command)


def judge(run, done, folder, seconds, command):
    lines = done.stdout.strip().splitlines()
    headline = lines[0] if lines else "no output"

    if done.returncode not in (0, 1):
        return Outcome("error", f"signoff exited with {done.returncode}: {headline}",
                       seconds, command)
    bench = folder / "spec" / run.bench
    points = [path for path in bench.iterdir() if path.is_dir()] if bench.is_dir() else []
    if len(points) != 1:
        return Outcome("error", f"{len(points)} run folders instead of one: {headline}",
                       seconds, command)

    # signoff runs the post only after a clean ngspice run
    post = points[0] / "post.log"
    if not post.exists():
        return Outcome("error", f"benchpost never ran: {headline}", seconds, command)
    text = post.read_text(errors="replace")
    values = {name: value for name, value in FIGURE.findall(text)}
    rejection = REJECTION.search(text)

    if done.returncode == 0 and values and not rejection:
        missing = [name for name in run.figures if name not in values]
        if missing:
            return Outcome("error", f"figures {', '.join(missing)} missing", seconds, command,
                           values)
        figures = ", ".join(f"{name} = {value}" for name, value in values.items())
        return Outcome("figures", figures, seconds, command, values)
    if done.returncode == 1 and rejection and not values:
        return Outcome("rejected", rejection.group(0), seconds, command)
    return Outcome("error", f"{headline} (post: {text.strip() or 'empty'})", seconds, command,
                   values)


# ----------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------
def tree_state():
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else "unknown"

    changed = git("status", "--porcelain")
    count = len(changed.splitlines()) if changed != "unknown" else 0
    return f"commit {git('rev-parse', '--short', 'HEAD')}, {count} files changed or new"


def summary(results, trees, started, wall):
    lines = ["pheref review runs",
             f"started    {started}",
             f"wall time  {wall:.0f} s, at most {PARALLEL} runs at a time, "
             f"one ngspice thread each",
             f"design     {trees['design']} ({tree_state()})",
             f"fault      {trees['fault']} (design with the start-up injector open)",
             f"config     {CONFIG}",
             ""]
    heading = f"{'run':<19} {'finding':<7} {'tree':<6} {'corner':<13} {'at':<19} " \
              f"{'expected':<8} {'outcome':<8} verdict"
    lines += [heading, "-" * len(heading)]
    for run, outcome in results:
        verdict = "as expected" if outcome.kind == run.expect else \
                  "ERROR" if outcome.kind == "error" else "UNEXPECTED"
        lines.append(f"{run.name:<19} {run.finding:<7} {run.tree:<6} {run.corner:<13} "
                     f"{' '.join(run.at):<19} {run.expect:<8} {outcome.kind:<8} {verdict}")
        lines.append(f"    {outcome.text}")
        lines.append(f"    {outcome.seconds:.0f} s: {outcome.command}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="review.py")
    parser.add_argument("--fault", required=True,
                        help="copy of the project with the start-up fault planted")
    parser.add_argument("--out", required=True, help="folder for the runs and summary.txt")
    args = parser.parse_args(argv)

    trees = {"design": ROOT, "fault": Path(args.fault).resolve()}
    out = Path(args.out).resolve()
    for tree in trees.values():
        if not (tree / CONFIG).exists():
            print(f"review: {tree / CONFIG} is missing", file=sys.stderr)
            return 2
    (out / "runs").mkdir(parents=True, exist_ok=True)
    (out / "summary.txt").unlink(missing_ok=True)

    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")
    clock = time.monotonic()
    with ThreadPoolExecutor(PARALLEL) as pool:
        outcomes = list(pool.map(lambda run: simulate(run, trees, out), RUNS))
    results = list(zip(RUNS, outcomes))

    text = summary(results, trees, started, time.monotonic() - clock)
    (out / "summary.txt").write_text(text)
    print(text, end="")

    unmet = [run.name for run, outcome in results if outcome.kind != run.expect]
    if unmet:
        print(f"review: {len(unmet)} of {len(RUNS)} runs not as expected: "
              f"{', '.join(unmet)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
