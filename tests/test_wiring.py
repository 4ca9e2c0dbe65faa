# ----------------------------------------------------------------------
# test_wiring.py    Leaf schematics and the hand wiring of loops.sp
# ----------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"
LEAVES = ["pheref_core", "pheref_ptat_amp", "pheref_ctat_amp", "pheref_mirror",
          "pheref_start", "pheref_trim", "pheref_uvlo"]

# Amplifier instance, its output net in the top level, the probe net in loops.sp
BREAKS = {"xa1": ("ptat_gate", "ptat_drive"), "xa2": ("ctat_gate", "ctat_drive")}

# Vinj in series from the driver side, Iinj into the driver side
PROBES = {"vinj1": ("ptat_drive", "ptat_gate"), "iinj1": ("0", "ptat_drive"),
          "vinj2": ("ctat_drive", "ctat_gate"), "iinj2": ("0", "ctat_drive")}

# Top-level net of each leaf pin whose net is named otherwise
RENAMED = {
    "xa1":    {"tail": "a1_tail", "drain_p": "a1_drain_p", "drain_n": "a1_drain_n",
               "out": "ptat_gate", "tail_bias": "ptat_gate", "load_bias": "pbias"},
    "xa2":    {"tail": "a2_tail", "drain_p": "a2_drain_p", "drain_n": "a2_drain_n",
               "out": "ctat_gate", "tail_bias": "ptat_gate", "load_bias": "pbias"},
    "xstart": {"sense": "start_sense"},
}


# ----------------------------------------------------------------------
# Leaf schematics
# ----------------------------------------------------------------------
def test_core_schematic_matches_cell_table():
    result = subprocess.run([sys.executable, "design/schgen.py", "--check"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


def cell_pins(cell):
    """Pin names of a leaf in the order of its pin instances, which is the
    order xschem writes on the .subckt line."""
    text = (ROOT / "xschem" / f"{cell}.sch").read_text()
    pins = re.findall(r"^C \{(?:devices/)?[io]*pin\.sym\} .*\blab=([^\s}]+)", text, re.MULTILINE)
    assert pins, f"xschem/{cell}.sch has no pins"
    return pins


def test_cell_pins_known_answer():
    assert cell_pins("pheref_start") == ["vdd", "vss", "nbias", "ptat_gate", "sense", "rstb"]
    assert cell_pins("pheref_ptat_amp") == ["vdd", "vss", "tail", "drain_p", "drain_n", "out",
                                            "tail_bias", "load_bias", "rst"]


@pytest.mark.parametrize("cell", LEAVES)
def test_netlist_pin_order_matches_schematic(cell, tmp_path):
    # xschem's exit code is not reliable, so the netlist itself is read
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
                    "--tcl", "set top_is_subckt 1; set undo_type memory",
                    "-o", str(tmp_path), str(ROOT / "xschem" / f"{cell}.sch")],
                   cwd=tmp_path, capture_output=True, text=True, timeout=120)
    netlist = tmp_path / f"{cell}.spice"
    assert netlist.exists(), f"xschem wrote no netlist of {cell}"
    subckt = [card for card in cards(netlist.read_text()) if card[0].lower() == ".subckt"]
    assert subckt == [[".subckt", cell] + cell_pins(cell)]

    # benches probe internal nets by name, so none may be left to xschem's numbering
    unnamed = {node for card in cards(netlist.read_text()) for node in card[1:]
               if re.fullmatch(r"net\d+", node)}
    assert not unnamed, f"{cell}: unnamed nets {sorted(unnamed)}"


def test_top_level_pin_order():
    top = instances(read("spice/pheref.spice"))
    assert sorted(cell for cell, _ in top.values()) == sorted(LEAVES)
    for name, (cell, nodes) in top.items():
        pins = cell_pins(cell)
        assert len(nodes) == len(pins), f"{name}: {len(nodes)} nodes for {len(pins)} pins"
        expected = [RENAMED.get(name, {}).get(pin, pin) for pin in pins]
        assert nodes == expected, f"{name}: connects {nodes}, pins {pins}"


# ----------------------------------------------------------------------
# Netlist parsing
# ----------------------------------------------------------------------
def cards(text):
    """Lines of a netlist with the + continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return [card.split() for card in joined]


def instances(text):
    """Instance name to (cell, nodes) for every X card."""
    return {words[0].lower(): (words[-1], words[1:-1])
            for words in cards(text) if words[0][0] in "xX"}


def sources(text):
    return {words[0].lower(): tuple(words[1:3]) for words in cards(text) if words[0][0] in "vViI"}


def wiring_errors(top_text, loops_text):
    """Every way the leaf wiring of loops.sp departs from the top level."""
    # The first line of a deck is its title
    loops_text = loops_text.split("\n", 1)[1]

    errors = []
    top   = instances(top_text)
    loops = instances(loops_text)
    if set(top) != set(loops):
        errors.append(f"instances differ: top {sorted(top)}, loops {sorted(loops)}")

    for name in sorted(set(top) & set(loops)):
        cell, nodes = top[name]
        expected = ["0" if node == "vss" else node for node in nodes]
        if name in BREAKS:
            output, probe = BREAKS[name]
            position = cell_pins(cell).index("out")
            if expected[position] != output:
                errors.append(f"{name}: top-level output is {expected[position]}, not {output}")
            expected[position] = probe
        if loops[name] != (cell, expected):
            errors.append(f"{name}: loops.sp has {loops[name]}, expected {(cell, expected)}")

    probes = sources(loops_text)
    for name, nets in PROBES.items():
        if probes.get(name) != nets:
            errors.append(f"{name}: connects {probes.get(name)}, expected {nets}")
    return errors


def read(path):
    return (ROOT / path).read_text()


# ----------------------------------------------------------------------
# loops.sp against the top level
# ----------------------------------------------------------------------
def test_parsing_known_answer():
    top = instances(read("spice/pheref.spice"))
    assert sorted(top) == ["xa1", "xa2", "xcore", "xmirror", "xstart", "xtrim", "xuvlo"]
    assert top["xa1"] == ("pheref_ptat_amp", ["vdd", "vss", "a1_tail", "a1_drain_p",
                                              "a1_drain_n", "ptat_gate", "ptat_gate", "pbias",
                                              "rst"])
    assert len(top["xcore"][1]) == len(cell_pins("pheref_core"))
    assert cell_pins("pheref_ctat_amp").index("out") == 5


def test_loops_wiring_matches_top_level():
    assert wiring_errors(read("spice/pheref.spice"), read("benches/loops.sp")) == []


def swap_nodes(text, name, first, second):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == name:
            words[first], words[second] = words[second], words[first]
            lines[index] = " ".join(words)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("mistake, name", [
    pytest.param(lambda text: swap_nodes(text, "xa2", 6, 7), "xa2", id="xa2_inputs"),
    pytest.param(lambda text: swap_nodes(text, "xmirror", 3, 4), "xmirror", id="mirror_gates"),
    pytest.param(lambda text: swap_nodes(text, "vinj1", 1, 2), "vinj1", id="probe_reversed"),
    pytest.param(lambda text: swap_nodes(text, "iinj2", 1, 2), "iinj2", id="injection_reversed"),
    pytest.param(lambda text: text.replace("ctat_drive ptat_gate pbias", "ctat_gate ptat_gate pbias"),
                 "xa2", id="a2_not_broken"),
    pytest.param(lambda text: text.replace("pheref_ctat_amp", "pheref_ptat_amp"), "xa2",
                 id="wrong_cell"),
    pytest.param(lambda text: text.replace("xstart vdd 0", "xstart vdd vss"), "xstart",
                 id="vss_left"),
    pytest.param(lambda text: re.sub(r"\nxtrim .*\n\+.*", "", text), "xtrim", id="xtrim_missing"),
])
def test_miswired_loops_caught(mistake, name):
    text  = read("benches/loops.sp")
    wrong = mistake(text)
    assert wrong != text

    errors = wiring_errors(read("spice/pheref.spice"), wrong)
    assert any(name in error for error in errors), errors
