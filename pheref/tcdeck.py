# ----------------------------------------------------------------------
# tcdeck.py    Bench deck run on the kit's resistor TC
# ----------------------------------------------------------------------
"""Run as `python3 -m pheref.tcdeck DECK POST [ARG ...]` from a signoff
command bench, for example `python3 -m pheref.tcdeck benches/uvlo.sp
pheref.uvlo`. POST is the module that reads the deck's output."""

import importlib
import os
import re
import sys
from pathlib import Path

from pheref.tc import corner_supply
from pheref.trimmed import RUN_TIMEOUT, BenchError, bench_setup, corner_number, run_ngspice

PASSIVE_LEVELS = ("low", "high")
STEM = "run"

# header includes that carry the resistor and capacitor corner
PARAMETER_FILE = re.compile(r"(?im)^(\.include\s+\S*/parameters_)(res|cap)_(\w+)(\.spice)\s*$")
RESCAP_FILE    = re.compile(r"(?im)^(\.include\s+\S*/rescap/)res_(\w+?)__cap_(\w+?)(__lin)?(\.spice)\s*$")

# signoff writes the corner's own parameters into the header, and ngspice
# cannot read a word as a parameter value
PASSIVES_PARAM = re.compile(r"(?im)^\.param\s+passives\s*=\s*\w+\s*\n")


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
def with_passives(header_text, level):
    """The header with resistors and capacitors moved to one corner level."""
    if level not in PASSIVE_LEVELS:
        raise BenchError(f"passives {level!r} is not one of {', '.join(PASSIVE_LEVELS)}")
    kinds = [match[2] for match in PARAMETER_FILE.finditer(header_text)]
    if sorted(kinds) != ["cap", "res"]:
        raise BenchError(f"header holds parameter files for {kinds or 'nothing'}, "
                         "expected one for res and one for cap")
    lin = [bool(match[4]) for match in RESCAP_FILE.finditer(header_text)]
    if sorted(lin) != [False, True]:
        raise BenchError(f"header holds {len(lin)} rescap files, expected the plain one and __lin")

    text = PASSIVES_PARAM.sub("", header_text)
    text = PARAMETER_FILE.sub(lambda m: f"{m[1]}{m[2]}_{level}{m[4]}", text)
    return RESCAP_FILE.sub(lambda m: f"{m[1]}res_{level}__cap_{level}{m[4] or ''}{m[5]}", text)


def deck_body(deck_text, root):
    """Title line and the rest of a bench deck, with $ROOT resolved."""
    lines = deck_text.replace("$ROOT", str(root)).splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise BenchError("the deck does not begin with a title line")
    return lines[0], "\n".join(lines[1:])


def corner_temperature():
    return corner_number("SIGNOFF_TEMP", "a temperature in C", -60, 160)


def run_text(title, header, netlist, leaves, body, temp, vdd):
    cells = "\n".join(f'.include "{leaf}"' for leaf in [netlist, *leaves])
    return (f"{title}\n.include \"{header}\"\n.temp {temp:g}\n.param vdd={vdd:g}\n"
            f"{cells}\n{body}\n")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def run(deck, post):
    folder, header, netlist, leaves, _ = bench_setup()
    temp = corner_temperature()
    vdd  = corner_supply()

    passives = os.environ.get("SIGNOFF_PASSIVES")
    if passives is not None:
        header.write_text(with_passives(header.read_text(), passives))

    try:
        deck_text = Path(deck).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the deck {deck}: {error.strerror}") from None
    title, body = deck_body(deck_text, Path.cwd())
    text = run_text(title, header, netlist, leaves, body, temp, vdd)
    run_ngspice(folder, STEM, text, [], RUN_TIMEOUT)

    module, *arguments = post
    try:
        reader = importlib.import_module(module).main
    except (ImportError, AttributeError):
        raise BenchError(f"{module} is not a post module with a main") from None
    return reader(arguments)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m pheref.tcdeck DECK POST [ARG ...]", file=sys.stderr)
        return 2
    try:
        return run(argv[0], argv[1:])
    except BenchError as error:
        print(f"tcdeck: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
