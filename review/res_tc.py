# ----------------------------------------------------------------------
# res_tc.py    Plain decks rerun with the res_xhigh_po body TC
# ----------------------------------------------------------------------
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pheref.restc import CopyError, with_copy          # noqa: E402
from pheref.trimmed import BenchError, run_ngspice      # noqa: E402

CONFIG    = "signoff/pheref.toml"
CORNER    = "tt"
OUT       = ROOT / "build/review/res_tc"
BENCHES   = ("psrr", "loops", "startup", "function")
TEMPS_C   = (27, -40, 125)
TIMEOUT_S = 1800

# The start-up row holds at 1.62 V. Every run names its temperature, or
# signoff runs each temperature of the row's own at.
SUPPLY = {"startup": "1.62"}

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
VDD    = re.compile(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$")


class ReviewError(RuntimeError):
    """A run whose figures the summary may not hold."""


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def conditions(bench, temp):
    at = ["--at", f"temp={temp}"]
    if bench in SUPPLY:
        at += ["--at", f"vdd={SUPPLY[bench]}"]
    return at


def tag(bench, temp):
    return f"{bench}_{temp}C"


def kit_run(bench, temp):
    """The plain deck through signoff, the kit as ngspice reads it: its run folder."""
    out  = OUT / "signoff" / tag(bench, temp)
    argv = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0", "-j", "1",
            "--out", str(out.relative_to(ROOT)), *conditions(bench, temp)]
    try:
        done = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise ReviewError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ReviewError(f"{shlex.join(argv)} did not finish in {TIMEOUT_S} s") from None
    if done.returncode != 0:
        raise ReviewError(f"{shlex.join(argv)} exited with {done.returncode}: "
                          f"{(done.stdout + done.stderr).strip()[-400:]}")
    folders = [path for path in (out / "spec" / bench).glob("*") if path.is_dir()]
    if len(folders) != 1 or not (folders[0] / "run.sp").is_file():
        raise ReviewError(f"{out}: expected one run folder with its run.sp")
    return folders[0], out / "spice", shlex.join(argv)


def copy_run(bench, temp, kit_folder, init):
    """The same deck with the resistor include replaced by the copy."""
    folder = OUT / tag(bench, temp)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(kit_folder / "cells.spice", folder)
    try:
        deck = with_copy((kit_folder / "run.sp").read_text(), folder)
    except CopyError as error:
        raise ReviewError(f"{bench}: resistor copy: {error}") from None

    # signoff's own start-up file, so the kit reads its sizes in microns
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    try:
        run_ngspice(folder, "run", deck, [], TIMEOUT_S)
    except BenchError as error:
        raise ReviewError(f"{bench}: {error}") from None
    return folder


def post(bench, folder):
    """Figures of the bench's post on one run folder."""
    with open(ROOT / CONFIG, "rb") as handle:
        benches = {entry["name"]: entry for entry in tomllib.load(handle)["bench"]}
    supply = set(VDD.findall((folder / "run.sp").read_text()))
    if len(supply) != 1:
        raise ReviewError(f"{folder / 'run.sp'} sets vdd to {sorted(supply) or 'nothing'}")
    supply = supply.pop()
    env  = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": supply}
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", benches[bench]["post"]],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=TIMEOUT_S)
    if done.returncode != 0:
        raise ReviewError(f"{bench} post on {folder}: {done.stderr.strip()}")
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    if not figures:
        raise ReviewError(f"{bench} post on {folder} printed no figure")
    return figures, supply


# ----------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------
def head():
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                             text=True).stdout.splitlines()
    if not commit:
        raise ReviewError("git rev-parse HEAD failed")
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")
    return ["pheref review: plain decks with the res_xhigh_po body TC restored",
            f"started    {started}",
            f"command    cd {shlex.quote(str(ROOT))} && {shlex.join([sys.executable, *sys.argv])}",
            f"commit     {commit}, {len(changed)} paths changed or new in the tree",
            f"corner     {CORNER}, mid-code; kit = the kit as ngspice reads it, "
            f"copy = body TC on the rbody instance",
            "",
            f"  {'bench':<9} {'temp':>6} {'vdd':>5} {'figure':<15} {'kit':>11} {'copy':>11} "
            f"{'copy-kit':>10}"]


def rows(bench, temp, supply, kit, copy):
    if sorted(kit) != sorted(copy):
        raise ReviewError(f"{bench}: figures {sorted(kit)} against {sorted(copy)}")
    return [f"  {bench:<9} {f'{temp} C':>6} {supply:>5} {name:<15} {kit[name]:>11.4f} "
            f"{copy[name]:>11.4f} {copy[name] - kit[name]:>+10.4f}" for name in kit]


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "summary.txt").unlink(missing_ok=True)
    lines, commands = head(), []
    for bench in BENCHES:
        for temp in TEMPS_C:
            kit_folder, init, command = kit_run(bench, temp)
            folder = copy_run(bench, temp, kit_folder, init)
            kit, supply = post(bench, kit_folder)
            copy, _     = post(bench, folder)
            added = rows(bench, temp, supply, kit, copy)
            lines += added
            commands.append(f"  {command}\n    then {folder.relative_to(ROOT)}/run.sp")
            print("\n".join(added), flush=True)
    text = "\n".join(lines + ["", "runs", *commands]) + "\n"
    (OUT / "summary.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReviewError as error:
        print(f"res_tc: {error}", file=sys.stderr)
        sys.exit(1)
