# ----------------------------------------------------------------------
# test_trimmed.py    Checks and figures of the trimmed bench
# ----------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from pheref import trimmed
from pheref.trimmed import (GUESS, NODES, ROUNDS, STATE, STATE_VECTORS, SUPPLIES,
                            TEMPS_C, VECTORS, BenchError, Chain, Leg, Reference, Step,
                            bench_setup, check_header, check_points, check_repeat, check_states,
                            check_temperatures, circuit_text, control_carry, control_chain,
                            control_guess, control_point, control_setup, core_current, deck_text,
                            failed_points, figures, fine_steps, format_figures, guess_name,
                            input_file, join_legs, leg_steps, mend_leg, mend_sweep,
                            missing_cells, read_points, run_chain, run_legs, signed_worst,
                            sweep_legs, trim_levels, write_mended)

ROOT = Path(__file__).resolve().parents[1]

# vref, vdd, ptat_top, q2_emitter, unit_emitter, ctat_top, ptat_gate, ctat_gate
GOOD = [0.5, 1.7998, 0.6975, 0.6439, 0.6974, 0.6973, 0.60, 0.58]


def point(**changes):
    values = list(GOOD)
    for node, volts in changes.items():
        values[NODES.index(node.replace("__", "."))] = volts
    return values


def guess_values(supply):
    """The static guess at one supply, as the carried node voltages."""
    values = []
    for node in STATE:
        text = GUESS[node].strip("{}")
        values.append(eval(text, {"supply_v": supply}) if "supply_v" in text else float(text))
    return values


# ----------------------------------------------------------------------
# Trim pins
# ----------------------------------------------------------------------
def test_trim_levels_known_answers():
    assert trim_levels(16, 1.8) == [0.0, 0.0, 0.0, 0.0, 1.8]
    assert trim_levels(0, 1.8) == [0.0] * 5
    assert trim_levels(31, 1.62) == [1.62] * 5
    assert trim_levels(5, 1.98) == [1.98, 0.0, 1.98, 0.0, 0.0]


@pytest.mark.parametrize("code", [-1, 32, 1.5, True, "3", None])
def test_trim_levels_rejects(code):
    with pytest.raises(BenchError):
        trim_levels(code, 1.8)


# ----------------------------------------------------------------------
# wrdata blocks
# ----------------------------------------------------------------------
def block(values, header=None, vectors=VECTORS):
    header = header or " vref " + " ".join(vectors)
    return header + "\n" + " ".join(f"{value:.10e}" for value in [values[0], *values]) + "\n"


def test_read_points_known_answer():
    text   = block(GOOD) + block(point(vref=0.51))
    points = read_points(text, 2)
    assert points.shape == (2, len(VECTORS))
    assert points[0, 0] == pytest.approx(0.5)
    assert points[1, 0] == pytest.approx(0.51)
    assert points[1, 2] == pytest.approx(0.6975)


@pytest.mark.parametrize("case", ["missing", "extra", "header", "garbled", "short", "nan"])
def test_read_points_rejects(case):
    good = block(GOOD)
    text = {
        "missing": good,
        "extra":   good * 3,
        "header":  good + block(GOOD, header=" vref v(vref) v(vdd)"),
        "garbled": good + good.replace("5.0000000000e-01", "5.0000000000q-01"),
        "short":   good + good.rsplit(" ", 2)[0] + "\n",
        "nan":     good + good.replace("1.7998000000e+00", "nan"),
    }[case]
    with pytest.raises(BenchError):
        read_points(text, 2)


def test_read_points_of_the_carried_nodes():
    values = guess_values(1.8)
    states = read_points(block(values, vectors=STATE_VECTORS) * 2, 2, STATE_VECTORS)
    assert states.shape == (2, len(STATE))
    assert states[1, STATE.index("xdut.xa2.nd_source")] == pytest.approx(0.101)
    assert states[0, STATE.index("xdut.ptat_gate")] == pytest.approx(0.60)
    with pytest.raises(BenchError, match="header"):
        read_points(block(GOOD) * 2, 2, STATE_VECTORS)


# ----------------------------------------------------------------------
# Operating point checks
# ----------------------------------------------------------------------
def test_core_current_known_answer():
    # 53.6 mV across the 26.8 kOhm of R1 is 2.0 uA
    values = point(xdut__ptat_top=0.7, xdut__xcore__q2_emitter=0.6464)
    assert core_current(values)[0] == pytest.approx(2.0, rel=1e-9)


def test_check_points_passes_good_points():
    check_points([GOOD, point(vref=0.46), point(vref=0.54)], 1.8, (460, 540), ["a", "b", "c"])


@pytest.mark.parametrize("changes, message", [
    ({"vref": 0.4599},                   "vref"),
    ({"vref": 0.5401},                   "vref"),
    ({"vref": np.nan},                   "vref"),
    ({"xdut__xcore__q2_emitter": 0.6950}, "core current"),
    ({"xdut__xcore__q2_emitter": 0.5800}, "core current"),
    ({"xdut__ctat_gate": 1.91},          "ctat_gate"),
    ({"xdut__ptat_gate": -0.11},         "ptat_gate"),
])
def test_check_points_rejects(changes, message):
    with pytest.raises(BenchError, match=message) as caught:
        check_points([GOOD, point(**changes)], 1.8, (460, 540), ["first", "second"])
    assert str(caught.value).startswith("second:")


def test_check_points_node_window_follows_supply():
    high = point(vdd=1.6198, xdut__ctat_gate=1.75)
    check_points([high], 1.8, (400, 600), ["x"])
    with pytest.raises(BenchError, match="ctat_gate"):
        check_points([high], 1.62, (400, 600), ["x"])


def test_check_points_needs_a_label_per_point():
    with pytest.raises(BenchError):
        check_points([GOOD, GOOD], 1.8, (460, 540), ["only one"])


def test_check_repeat():
    check_repeat(0.5, 0.5)
    check_repeat(0.5, 0.5 + 9e-6)
    check_repeat(0.5 + 9e-6, 0.5)
    for repeat in (0.5 + 11e-6, 0.5 - 11e-6, np.nan):
        with pytest.raises(BenchError, match="a later run"):
            check_repeat(0.5, repeat)


def test_check_temperatures():
    log = "x\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" \
          "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
    check_temperatures(log, [27, -40])
    with pytest.raises(BenchError, match="analysis 2"):
        check_temperatures(log, [27, -35])
    with pytest.raises(BenchError, match="2 analyses"):
        check_temperatures(log, [27, -40, 125])
    with pytest.raises(BenchError, match="0 analyses"):
        check_temperatures("no analysis here", [27])


def test_failed_points_in_either_order():
    bad = list(GOOD)
    bad[0] = 1.565
    assert failed_points([GOOD, bad, GOOD], 1.8, (400, 600)) == [1]
    assert failed_points([bad, GOOD, GOOD], 1.8, (400, 600)) == [0]
    assert failed_points([GOOD, GOOD], 1.8, (400, 600)) == []


def test_check_points_refers_current_to_27c():
    hot = point(xdut__xcore__q2_emitter=GOOD[2] - 4.5e-6 * 26.8e3)
    check_points([hot], 1.8, (460, 540), ["hot"], [125])
    with pytest.raises(BenchError, match="core current"):
        check_points([hot], 1.8, (460, 540), ["hot"])
    with pytest.raises(BenchError, match="core current"):
        check_points([hot], 1.8, (460, 540), ["cold"], [-40])
    with pytest.raises(BenchError, match="temperatures"):
        check_points([hot], 1.8, (460, 540), ["hot"], [125, 27])


def test_check_states_passes_the_guess():
    check_states([guess_values(1.62), guess_values(1.98)], [1.62, 1.98], ["low", "high"])


@pytest.mark.parametrize("node, volts", [("xdut.xa2.nd_source", 3.1e7),
                                         ("xdut.xa1.nd_source", -0.11),
                                         ("xdut.xstart.pullb", 1.7301)])
def test_check_states_rejects_a_node_off_the_rails(node, volts):
    bad = guess_values(1.62)
    bad[STATE.index(node)] = volts
    with pytest.raises(BenchError, match=re.escape(f"v({node})")):
        check_states([guess_values(1.62), bad], [1.62, 1.62], ["first", "second"])
    with pytest.raises(BenchError, match="^first:"):
        check_states([bad, guess_values(1.62)], [1.62, 1.62], ["first", "second"])


def test_check_states_window_follows_supply():
    high = guess_values(1.98)
    check_states([high], [1.98], ["x"])
    with pytest.raises(BenchError, match="pullb"):
        check_states([high], [1.8], ["x"])


def test_check_states_needs_a_supply_and_label_per_state():
    with pytest.raises(BenchError):
        check_states([guess_values(1.8)] * 2, [1.8], ["a", "b"])
    with pytest.raises(BenchError):
        check_states([guess_values(1.8)[:-1]], [1.8], ["a"])


# ----------------------------------------------------------------------
# Worst of and figures
# ----------------------------------------------------------------------
def test_signed_worst_both_orders():
    assert signed_worst([1.0, -3.0, 2.0]) == -3.0
    assert signed_worst([2.0, -3.0, 1.0]) == -3.0
    assert signed_worst([-1.0, 3.0, -2.0]) == 3.0
    assert signed_worst([-2.0, 3.0, -1.0]) == 3.0
    assert signed_worst([0.25]) == 0.25


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [[1.0, 2.0]]])
def test_signed_worst_rejects(values):
    with pytest.raises(BenchError):
        signed_worst(values)


def sweeps_from(vref_mv):
    """Sweeps whose vref follows vref_mv[supply index][temperature index]."""
    result = {}
    for supply, row in zip(SUPPLIES, vref_mv):
        points = np.tile(GOOD, (len(TEMPS_C), 1))
        points[:, 0] = np.asarray(row) / 1e3
        result[supply] = points
    return result


def test_figures_known_answer():
    vref_mv = np.full((3, len(TEMPS_C)), 500.0)
    vref_mv[:, 0]  = [497.0, 502.5, 499.0]
    vref_mv[:, -1] = [500.5, 501.0, 498.2]
    vref_mv[1, 10] = 503.0
    values = figures(0.5051, 14, sweeps_from(vref_mv))
    assert values["reading_mv"] == pytest.approx(505.1)
    assert values["code"] == 14
    assert values["vout_min_mv"] == pytest.approx(497.0)
    assert values["vout_max_mv"] == pytest.approx(503.0)
    assert values["error_cold_mv"] == pytest.approx(-3.0)
    assert values["error_hot_mv"] == pytest.approx(-1.8)


def test_figures_worst_in_either_order():
    vref_mv = np.full((3, len(TEMPS_C)), 500.0)
    vref_mv[:, 0]  = [502.5, 497.0, 499.0]
    vref_mv[:, -1] = [498.2, 501.0, 501.9]
    values = figures(0.5, 16, sweeps_from(vref_mv))
    assert values["error_cold_mv"] == pytest.approx(-3.0)
    assert values["error_hot_mv"] == pytest.approx(1.9)

    vref_mv[:, 0] = [499.0, 496.5, 503.0]
    values = figures(0.5, 16, sweeps_from(vref_mv))
    assert values["error_cold_mv"] == pytest.approx(-3.5)


def test_figures_reject_missing_or_short_sweep():
    sweeps = sweeps_from(np.full((3, len(TEMPS_C)), 500.0))
    del sweeps[1.8]
    with pytest.raises(BenchError):
        figures(0.5, 16, sweeps)

    sweeps = sweeps_from(np.full((3, len(TEMPS_C)), 500.0))
    sweeps[1.62] = sweeps[1.62][:-1]
    with pytest.raises(BenchError):
        figures(0.5, 16, sweeps)


def test_format_figures_lines():
    text  = format_figures({"reading_mv": 505.06081, "code": 14, "error_cold_mv": -2.39351})
    lines = text.splitlines()
    assert lines == ["reading_mv = 505.0608", "code = 14", "error_cold_mv = -2.3935"]
    for line in lines:
        assert re.fullmatch(r"\w+ = -?\d+(\.\d+)?", line)


# ----------------------------------------------------------------------
# Sign-off inputs
# ----------------------------------------------------------------------
HEADER_SAMPLE = ".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=3 \n.temp 27\n"
HEADER_CORNER = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"


def test_check_header():
    check_header(HEADER_SAMPLE, "3")
    check_header(HEADER_CORNER, "")
    with pytest.raises(BenchError, match="MC_MM_SWITCH=0"):
        check_header(HEADER_CORNER, "3")
    with pytest.raises(BenchError, match="seed 4"):
        check_header(HEADER_SAMPLE, "4")
    with pytest.raises(BenchError, match="no seed"):
        check_header(HEADER_SAMPLE, "")
    with pytest.raises(BenchError, match="no MC_MM_SWITCH"):
        check_header(".option seed=3\n", "3")


def test_input_file(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER_CORNER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert input_file("SIGNOFF_HEADER") == header

    for value in (HEADER_CORNER, str(tmp_path), str(tmp_path / "absent.spice")):
        monkeypatch.setenv("SIGNOFF_HEADER", value)
        with pytest.raises(BenchError, match="does not name a file"):
            input_file("SIGNOFF_HEADER")

    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(BenchError, match="not set"):
        input_file("SIGNOFF_HEADER")


def test_missing_cells_of_the_top_level():
    top  = (ROOT / "spice/pheref.spice").read_text()
    core = ".subckt pheref_core vss a b\n.ends\n"
    assert missing_cells(top, core) == ["pheref_ptat_amp", "pheref_ctat_amp", "pheref_mirror",
                                        "pheref_start", "pheref_trim", "pheref_uvlo"]
    every = "".join(f".SUBCKT {name} a\n.ends\n" for name in
                    ["pheref_core", "pheref_ptat_amp", "pheref_ctat_amp", "pheref_mirror",
                     "pheref_start", "pheref_trim", "pheref_uvlo"])
    assert missing_cells(top, every) == []


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
def test_guess_covers_the_checked_nodes():
    assert set(NODES) - set(GUESS) == {"vdd"}
    names = [guess_name(node) for node in GUESS]
    assert len(set(names)) == len(names)
    assert all(re.fullmatch(r"guess_\w+", name) for name in names)
    assert guess_name("xdut.xa2.nd_source") == "guess_xa2_nd_source"
    assert guess_name("vref") == "guess_vref"


def test_circuit_steps_no_source_and_starts_from_the_guess(tmp_path):
    circuit = circuit_text("title", tmp_path / "h", tmp_path / "n", [tmp_path / "l"], tmp_path / "t")
    assert ".option gminsteps=0 srcsteps=0 reltol=1e-06 rshunt=1e12\n" in circuit
    assert ".param supply_v=1.8 trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=0 trim_bit4=1" \
        in circuit
    assert "Vtrim4 drive4 0 {supply_v*trim_bit4}" in circuit
    assert "Vsup  supply 0 {supply_v}" in circuit
    assert ".param guess_ptat_gate={supply_v-1.20}\n" in circuit
    assert ".param guess_xa1_nd_source=0.102\n" in circuit
    nodeset = re.search(r"(?m)^\.nodeset (.*(?:\n\+.*)*)", circuit)[1]
    entries = re.findall(r"v\(([\w.]+)\)=\{(\w+)\}", nodeset)
    assert entries == [(node, guess_name(node)) for node in GUESS]


def test_circuit_follows_the_supply(tmp_path):
    circuit = circuit_text("t", tmp_path / "h", tmp_path / "n", [], tmp_path / "t", 1.62)
    assert ".param supply_v=1.62 " in circuit


def test_setup_has_one_thread_and_no_transient_op():
    lines = control_setup()
    assert lines[0] == "set num_threads=1"
    assert "optran 1 0 0 0 1n 0" in lines and "set appendwrite" in lines
    saved = lines[-1].split()[1:]
    assert saved[:len(VECTORS)] == VECTORS and set(STATE_VECTORS) <= set(saved)
    assert len(saved) == len(set(saved))


def test_point_from_the_guess():
    lines = control_point(1.98, -40, "point.dat", 18)
    assert lines == ["alterparam supply_v=1.98"] + \
        [f"alterparam trim_bit{bit}={level}" for bit, level in enumerate([0, 1, 0, 0, 1])] + \
        ["reset", "option temp=-40", "op", f"wrdata point.dat {' '.join(VECTORS)}", "destroy all"]
    assert control_point(1.62, 27, "point.dat")[:2] == ["alterparam supply_v=1.62", "reset"]


def test_carry_makes_the_last_op_the_guess():
    lines = control_carry()
    assert len(lines) == 2 * len(STATE)
    assert lines[:2] == ["let guess_vref = v(vref)", "alterparam guess_vref = $&guess_vref"]
    assert "let guess_xstart_injg = v(xdut.xstart.injg)" in lines


def test_guess_from_given_voltages():
    values = dict(zip(STATE, guess_values(1.8)))
    values["xdut.xa2.drive"] = 0.6123456789012
    lines = control_guess(values)
    assert lines[0] == "alterparam guess_vref = 0.5"
    assert "alterparam guess_xa2_drive = 0.6123456789" in lines
    assert "alterparam guess_xstart_pullb = 1.8" in lines


@pytest.mark.parametrize("case", ["missing", "garbled", "nan"])
def test_guess_rejects(case):
    values = dict(zip(STATE, guess_values(1.8)))
    if case == "missing":
        del values["xdut.nbias"]
    else:
        values["xdut.nbias"] = "0.6q" if case == "garbled" else float("nan")
    with pytest.raises(BenchError, match="nbias"):
        control_guess(values)


def test_chain_from_the_reference_op():
    steps = [Step(1.62, 18, 25), Step(1.62, 18, 20)]
    lines = control_chain(steps, "leg.dat", "leg_state.dat")
    assert lines[:len(control_setup())] == control_setup()
    first = lines.index("op")
    assert lines[first - 1] == "option temp=27"
    assert lines[first + 1:first + 3] == [f"wrdata leg.dat {' '.join(VECTORS)}",
                                         f"wrdata leg_state.dat {' '.join(STATE_VECTORS)}"]
    assert lines[first + 3:first + 3 + len(control_carry())] == control_carry()
    assert lines.count("op") == 3 and lines.count("reset") == 2
    second = lines.index("alterparam supply_v=1.62")
    assert lines[second + 1:second + 9] == \
        [f"alterparam trim_bit{bit}={level}" for bit, level in enumerate([0, 1, 0, 0, 1])] + \
        ["reset", "option temp=25", "op"]
    assert [line for line in lines if line.startswith("option temp=")] == \
        ["option temp=27", "option temp=25", "option temp=20"]
    assert lines[-1] == "destroy all" and lines[-2] == control_carry()[-1]


def test_chain_from_given_voltages():
    start = dict(zip(STATE, guess_values(1.98)))
    lines = control_chain([Step(1.98, 3, 24)], "m.dat", "m_state.dat", start)
    first = lines.index("op")
    assert lines[first + 3:first + 3 + len(STATE)] == control_guess(start)
    assert lines.count("op") == 2

    alone = control_chain([Step(1.98, 3, 24)], "m.dat", "m_state.dat", start, with_reference=False)
    assert alone.count("op") == 1 and "option temp=27" not in alone
    assert alone[len(control_setup()):len(control_setup()) + len(STATE)] == control_guess(start)
    with pytest.raises(BenchError, match="needs a start"):
        control_chain([Step(1.98, 3, 24)], "m.dat", "m_state.dat", with_reference=False)


def test_runs_share_the_circuit_and_the_reading(tmp_path):
    circuit = circuit_text("title", tmp_path / "h", tmp_path / "n", [tmp_path / "l"], tmp_path / "t")
    first   = deck_text(circuit, control_chain([], "reading.dat", "reading_state.dat"))
    second  = deck_text(circuit, control_chain(list(leg_steps(1.8, 14).values())[0].steps,
                                               "reading.dat", "reading_state.dat"))
    assert second.startswith(first.removesuffix(".endc\n.end\n"))


# ----------------------------------------------------------------------
# Runs on a stand-in for ngspice
# ----------------------------------------------------------------------
class FakeSpice:
    """Stands in for run_ngspice: follows a deck's control lines and writes an
    op's points on a circuit whose vref is vref_of(supply, code, temp)."""

    def __init__(self, vref_of, fails=lambda supply, code, temp: False, state_of=None):
        self.vref_of  = vref_of
        self.fails    = fails
        self.state_of = state_of or (lambda supply, code, temp: guess_values(supply))
        self.runs     = []

    def values(self, vectors, supply, code, temp):
        if vectors == VECTORS:
            values = list(GOOD)
            values[NODES.index("vdd")] = supply - 0.0002
            values[0] = self.vref_of(supply, code, temp)
            return values
        return list(self.state_of(supply, code, temp))

    def __call__(self, folder, stem, text, outputs, timeout, overflow_ok=False):
        self.runs.append((stem, text))
        circuit, control = text.split("\n.control\n")
        supply = float(re.search(r"\.param supply_v=(\S+)", circuit)[1])
        bits = {int(bit): float(level) for bit, level in
                re.findall(r"trim_bit(\d)=(\S+)", circuit.split(".param supply_v=")[1].splitlines()[0])}
        temp, log, texts, last = None, "", {name: "" for name in outputs}, None
        for line in control.splitlines():
            if line.startswith("alterparam supply_v="):
                supply = float(line.split("=")[1])
            elif found := re.fullmatch(r"alterparam trim_bit(\d)=(\S+)", line):
                bits[int(found[1])] = float(found[2])
            elif line.startswith("option temp="):
                temp = float(line.split("=")[1])
            elif line == "op":
                code = sum(int(bits[bit]) << bit for bit in range(5))
                log += f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n"
                if self.fails(supply, code, temp):
                    raise BenchError(f"{stem}: ngspice reported: op simulation(s) aborted")
                last = (supply, code, temp)
            elif line.startswith("wrdata "):
                _, name, *vectors = line.split()
                values = self.values(vectors, *last)
                texts[name] += (" scale " + " ".join(vectors) + "\n " +
                                " ".join(f"{value:.10e}" for value in [values[0], *values]) + "\n")
        return log, texts


def flat(supply, code, temp):
    return 0.5 + 1e-6 * temp


def ops_of(fake, stem):
    text = dict(fake.runs)[stem]
    return [float(line.split("=")[1]) for line in text.split("\n.control\n")[1].splitlines()
            if line.startswith("option temp=")]


REFERENCE = Reference(27, 1.8, (460.0, 540.0), flat(1.8, 16, 27))


def test_run_chain_returns_reference_points_and_states(tmp_path, monkeypatch):
    fake = FakeSpice(lambda supply, code, temp: 0.49 + 1e-4 * code + 1e-6 * temp + supply / 1e3)
    monkeypatch.setattr(trimmed, "run_ngspice", fake)
    leg = Leg([Step(1.62, 18, 25), Step(1.62, 18, 20)])
    chain = run_chain(tmp_path, "leg", "circuit\n.param supply_v=1.8 trim_bit0=0 trim_bit1=0 "
                      "trim_bit2=0 trim_bit3=0 trim_bit4=1\n", leg)
    assert chain.reference[0] == pytest.approx(0.49 + 16e-4 + 27e-6 + 1.8e-3)
    assert chain.points[:, 0] == pytest.approx([0.49 + 18e-4 + 25e-6 + 1.62e-3,
                                                0.49 + 18e-4 + 20e-6 + 1.62e-3])
    assert chain.states.shape == (2, len(STATE))
    assert chain.states[0, STATE.index("xdut.ptat_gate")] == pytest.approx(0.42)


CIRCUIT = ("circuit\n.param supply_v=1.8 trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=0 "
           "trim_bit4=1\n")


def test_run_chain_repeats_the_reference(tmp_path, monkeypatch):
    monkeypatch.setattr(trimmed, "run_ngspice", FakeSpice(flat))
    run_chain(tmp_path, "leg", CIRCUIT, Leg([Step(1.8, 16, 25)]), REFERENCE)
    for shift in (11e-6, -11e-6):
        other = REFERENCE._replace(vref_v=REFERENCE.vref_v + shift)
        with pytest.raises(BenchError, match="a later run"):
            run_chain(tmp_path, "leg", CIRCUIT, Leg([Step(1.8, 16, 25)]), other)


def test_run_chain_fails_on_a_false_solution(tmp_path, monkeypatch):
    def state_of(supply, code, temp):
        values = guess_values(supply)
        if temp == 20:
            values[STATE.index("xdut.xa2.nd_source")] = 3.1e7
        return values
    monkeypatch.setattr(trimmed, "run_ngspice", FakeSpice(flat, state_of=state_of))
    with pytest.raises(BenchError, match=r"leg, op 3: v\(xdut.xa2.nd_source\)"):
        run_chain(tmp_path, "leg", CIRCUIT, Leg([Step(1.8, 16, 25), Step(1.8, 16, 20)]))


def test_run_chain_without_its_reference_op(tmp_path, monkeypatch):
    fake = FakeSpice(flat)
    monkeypatch.setattr(trimmed, "run_ngspice", fake)
    start = dict(zip(STATE, guess_values(1.8)))
    chain = run_chain(tmp_path, "tc", CIRCUIT, Leg([Step(1.8, 16, -40), Step(1.8, 16, -35)], start),
                      with_reference=False, data="tc_points.dat")
    assert chain.reference is None and chain.points[:, 0] == pytest.approx([0.5 - 40e-6, 0.5 - 35e-6])
    assert ops_of(fake, "tc") == [-40, -35]


def test_run_chain_fails_on_a_wrong_temperature(tmp_path, monkeypatch):
    fake = FakeSpice(flat)
    def shifted(*args, **kwargs):
        log, texts = fake(*args, **kwargs)
        return log.replace("TEMP = 20.000000", "TEMP = 21.000000"), texts
    monkeypatch.setattr(trimmed, "run_ngspice", shifted)
    with pytest.raises(BenchError, match="analysis 3 ran at 21"):
        run_chain(tmp_path, "leg", CIRCUIT, Leg([Step(1.8, 16, 25), Step(1.8, 16, 20)]))


def test_run_chain_fails_on_a_missing_point(tmp_path, monkeypatch):
    fake = FakeSpice(flat)
    def short(*args, **kwargs):
        log, texts = fake(*args, **kwargs)
        name = args[3][0]
        texts[name] = "\n".join(texts[name].splitlines()[:-2]) + "\n"
        return log, texts
    monkeypatch.setattr(trimmed, "run_ngspice", short)
    with pytest.raises(BenchError, match="2 points written, expected 3"):
        run_chain(tmp_path, "leg", CIRCUIT, Leg([Step(1.8, 16, 25), Step(1.8, 16, 20)]))


# ----------------------------------------------------------------------
# Legs and mending
# ----------------------------------------------------------------------
def test_legs_run_from_25c_outwards():
    (down_tag, down), (up_tag, up) = sweep_legs()
    assert (down_tag, up_tag) == ("down", "up")
    assert down == list(range(25, -41, -5)) and up == list(range(25, 126, 5))
    legs = leg_steps(1.98, 14)
    assert list(legs) == ["leg_1p98_down", "leg_1p98_up"]
    assert legs["leg_1p98_up"].steps[-1] == Step(1.98, 14, 125)
    assert all(leg.start is None for leg in legs.values())
    assert TEMPS_C[0] == -40 and TEMPS_C[-1] == 125 and len(TEMPS_C) == 34


def test_fine_steps_known_answers():
    steps, kept = fine_steps(27, [Step(1.62, 18, 25)])
    assert [step.temp_c for step in steps] == [26, 25] and kept == [1]
    steps, kept = fine_steps(25, [Step(1.8, 9, 20), Step(1.8, 9, 15)])
    assert [step.temp_c for step in steps] == [24, 23, 22, 21, 20, 19, 18, 17, 16, 15]
    assert kept == [4, 9] and {step.code for step in steps} == {9}
    steps, kept = fine_steps(100, [Step(1.8, 9, 105)], 2.5)
    assert [step.temp_c for step in steps] == [102.5, 105] and kept == [1]
    steps, kept = fine_steps(-40, [Step(1.8, 9, -40)])
    assert [step.temp_c for step in steps] == [-40] and kept == [0]


def chain_of(leg, vref_of):
    points = np.tile(GOOD, (len(leg.steps), 1))
    points[:, 0] = [vref_of(step.supply, step.code, step.temp_c) for step in leg.steps]
    points[:, NODES.index("vdd")] = [step.supply - 0.0002 for step in leg.steps]
    states = np.array([guess_values(step.supply) for step in leg.steps])
    return Chain(None, points, states)


def test_join_takes_the_later_leg_and_fixed_points():
    legs = leg_steps(1.8, 16)
    results = {stem: chain_of(leg, lambda supply, code, temp: 0.5 + 1e-6 * temp)
               for stem, leg in legs.items()}
    results["leg_1p80_up"].points[0, 0] = 0.6
    joined = join_legs(legs, results, {1.8: {27: np.array(point(vref=0.7))}})
    temps, points = joined[1.8]
    assert temps == tuple(sorted({*TEMPS_C, 27}))
    assert points[temps.index(25), 0] == 0.6 and points[temps.index(27), 0] == 0.7
    assert points[0, 0] == pytest.approx(0.5 - 40e-6)

    results["leg_1p80_down"] = Chain(None, results["leg_1p80_down"].points[:-1], None)
    with pytest.raises(BenchError, match="13 points for 14 steps"):
        join_legs(legs, results)


def test_mend_leg_starts_from_the_point_before(tmp_path, monkeypatch):
    fake = FakeSpice(flat)
    monkeypatch.setattr(trimmed, "run_ngspice", fake)
    leg = leg_steps(1.98, 16)["leg_1p98_down"]
    result = chain_of(leg, flat)
    result.states[2, STATE.index("xdut.nbias")] = 0.6543
    points, states = mend_leg(tmp_path, CIRCUIT, REFERENCE, "leg_1p98_down", leg, result, 3, 4, "1")
    assert points[:, 0] == pytest.approx([flat(1.98, 16, 10), flat(1.98, 16, 5)])
    assert states.shape == (2, len(STATE))
    stem, text = fake.runs[-1]
    assert stem == "mend_leg_1p98_down_1"
    assert "alterparam guess_nbias = 0.6543" in text
    assert ops_of(fake, stem) == [27, 14, 13, 12, 11, 10, 9, 8, 7, 6, 5]


def test_mend_leg_from_the_reference_or_the_leg_start(tmp_path, monkeypatch):
    fake = FakeSpice(flat)
    monkeypatch.setattr(trimmed, "run_ngspice", fake)
    leg = leg_steps(1.62, 16)["leg_1p62_up"]
    mend_leg(tmp_path, CIRCUIT, REFERENCE, "leg_1p62_up", leg, None, 0, 1, "again")
    assert ops_of(fake, "mend_leg_1p62_up_again") == [27, 26, 25, 26, 27, 28, 29, 30]
    assert "let guess_vref = v(vref)" in fake.runs[-1][1].split("option temp=26")[0]

    start = dict(zip(STATE, guess_values(1.62)))
    start["xdut.nbias"] = 0.6611
    tc_leg = Leg([Step(1.62, 16, -40), Step(1.62, 16, -35)], start)
    mend_leg(tmp_path, CIRCUIT, REFERENCE, "tc", tc_leg, None, 0, 0, "1")
    assert ops_of(fake, "mend_tc_1") == [27, -40]
    assert "alterparam guess_nbias = 0.6611" in fake.runs[-1][1]


def kinked(place, size):
    """vref with one point off a smooth curve at (supply, temperature)."""
    def vref_of(supply, code, temp):
        return 0.5 + 1e-6 * temp + (size if (supply, temp) == place else 0.0)
    return vref_of


def test_mend_sweep_replaces_a_point_off_the_curve(tmp_path, monkeypatch):
    fake = FakeSpice(flat)
    monkeypatch.setattr(trimmed, "run_ngspice", fake)
    legs = leg_steps(1.98, 16)
    results = {stem: chain_of(leg, kinked((1.98, -20), 0.8e-3)) for stem, leg in legs.items()}
    mended = mend_sweep(tmp_path, CIRCUIT, REFERENCE, legs, results, (400, 600))
    assert mended == [(1.98, -20)]
    assert results["leg_1p98_down"].points[9, 0] == pytest.approx(flat(1.98, 16, -20))
    assert [stem for stem, _ in fake.runs] == ["mend_leg_1p98_down_1"]
    assert ops_of(fake, "mend_leg_1p98_down_1") == [27, -16, -17, -18, -19, -20]


def test_mend_sweep_runs_a_cluster_from_before_its_first_point(tmp_path, monkeypatch):
    # a 2 mV bump puts both neighbours off the line through theirs as well
    fake = FakeSpice(flat)
    monkeypatch.setattr(trimmed, "run_ngspice", fake)
    legs = leg_steps(1.98, 16)
    results = {stem: chain_of(leg, kinked((1.98, -20), 2e-3)) for stem, leg in legs.items()}
    mended = mend_sweep(tmp_path, CIRCUIT, REFERENCE, legs, results, (400, 600))
    assert mended == [(1.98, -15), (1.98, -20), (1.98, -25)]
    assert ops_of(fake, "mend_leg_1p98_down_1")[1:] == list(range(-11, -26, -1))
    assert results["leg_1p98_down"].points[8:11, 0] == pytest.approx(
        [flat(1.98, 16, temp) for temp in (-15, -20, -25)])


@pytest.mark.parametrize("place", [(1.62, 25), (1.62, 125), (1.62, -40)])
def test_mend_sweep_at_either_end_and_the_shared_point(tmp_path, monkeypatch, place):
    fake = FakeSpice(flat)
    monkeypatch.setattr(trimmed, "run_ngspice", fake)
    legs = leg_steps(1.62, 16)
    results = {stem: chain_of(leg, kinked(place, -0.8e-3)) for stem, leg in legs.items()}
    assert mend_sweep(tmp_path, CIRCUIT, REFERENCE, legs, results, (400, 600)) == [place]
    temps, points = join_legs(legs, results)[1.62]
    assert points[:, 0] == pytest.approx([flat(1.62, 16, temp) for temp in temps])
    runs = [stem for stem, _ in fake.runs]
    assert runs == (["mend_leg_1p62_down_1", "mend_leg_1p62_up_1"] if place[1] == 25 else
                    [f"mend_leg_1p62_{'up' if place[1] > 25 else 'down'}_1"])


def test_mend_sweep_stops_on_the_circuit_own_point(tmp_path, monkeypatch):
    kink = kinked((1.98, -25), 0.8e-3)
    fake = FakeSpice(kink)
    monkeypatch.setattr(trimmed, "run_ngspice", fake)
    legs = leg_steps(1.98, 16)
    results = {stem: chain_of(leg, kink) for stem, leg in legs.items()}
    assert mend_sweep(tmp_path, CIRCUIT, REFERENCE, legs, results, (400, 600)) == [(1.98, -25)]
    assert [stem for stem, _ in fake.runs] == ["mend_leg_1p98_down_1"]
    assert results["leg_1p98_down"].points[10, 0] == pytest.approx(kink(1.98, 16, -25))


def test_mend_sweep_gives_up_after_its_rounds(tmp_path, monkeypatch):
    # every run lands the point somewhere else, so it is never confirmed
    count = iter(range(100))
    def moving(supply, code, temp):
        return 0.5 + 1e-6 * temp + (0.8e-3 + 1e-5 * next(count) if temp == 60 else 0.0)
    fake = FakeSpice(moving)
    monkeypatch.setattr(trimmed, "run_ngspice", fake)
    legs = leg_steps(1.8, 16)
    results = {stem: chain_of(leg, kinked((1.8, 60), 0.7e-3)) for stem, leg in legs.items()}
    assert mend_sweep(tmp_path, CIRCUIT, REFERENCE, legs, results, (400, 600)) == [(1.8, 60)]
    assert len(fake.runs) == ROUNDS


def test_mend_sweep_leaves_a_clean_sweep(tmp_path, monkeypatch):
    fake = FakeSpice(flat)
    monkeypatch.setattr(trimmed, "run_ngspice", fake)
    legs = leg_steps(1.8, 16)
    results = {stem: chain_of(leg, flat) for stem, leg in legs.items()}
    assert mend_sweep(tmp_path, CIRCUIT, REFERENCE, legs, results, (400, 600)) == []
    assert fake.runs == []


def test_run_legs_runs_a_failed_leg_again_in_fine_steps(tmp_path, monkeypatch):
    tries = []
    def fails(supply, code, temp):
        tries.append(temp)
        return temp == 95 and tries.count(95) == 1
    fake = FakeSpice(flat, fails)
    monkeypatch.setattr(trimmed, "run_ngspice", fake)
    legs = leg_steps(1.8, 16)
    results, mended = run_legs(tmp_path, CIRCUIT, REFERENCE, legs)
    assert [stem for stem, _ in fake.runs] == ["leg_1p80_down", "leg_1p80_up",
                                               "mend_leg_1p80_up_again"]
    assert mended == [(1.8, temp) for temp in range(25, 126, 5)]
    assert results["leg_1p80_up"].points[:, 0] == pytest.approx(
        [flat(1.8, 16, temp) for temp in range(25, 126, 5)])

    monkeypatch.setattr(trimmed, "run_ngspice", FakeSpice(flat, lambda supply, code, temp: temp == 95))
    with pytest.raises(BenchError, match="mend_leg_1p80_up_again"):
        run_legs(tmp_path, CIRCUIT, REFERENCE, legs)


def test_write_mended(tmp_path):
    write_mended(tmp_path, [(1.98, -20), (1.62, 2.5)])
    assert (tmp_path / "mended_points.txt").read_text() == "1.98 V -20 C\n1.62 V 2.5 C\n"
    write_mended(tmp_path, [])
    assert (tmp_path / "mended_points.txt").read_text() == ""


# ----------------------------------------------------------------------
# Whole sample on the stand-in
# ----------------------------------------------------------------------
@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """The sample's inputs, with ngspice replaced by a FakeSpice."""
    def install(vref_of, fails=lambda supply, code, temp: False):
        fake = FakeSpice(vref_of, fails)
        setup = (tmp_path, tmp_path / "header_tc.spice", tmp_path / "core.spice", [],
                 tmp_path / "top.spice")
        monkeypatch.setattr(trimmed, "bench_setup", lambda: setup)
        monkeypatch.setattr(trimmed, "run_ngspice", fake)
        monkeypatch.chdir(ROOT)
        if not (ROOT / trimmed.TABLE).is_file():
            pytest.fail(f"{trimmed.TABLE} is missing; run make all")
        return fake
    return install


def trimmed_curve(reading_v):
    """A sample reading reading_v untrimmed, about 500 mV once trimmed."""
    table = trimmed.load_table(ROOT / trimmed.TABLE)
    def vref_of(supply, code, temp):
        gain = table[code] / table[16]
        return reading_v * gain + 2e-6 * (temp - 27) - 4e-8 * (temp - 27) ** 2 + 1e-3 * (supply - 1.8)
    return vref_of


def test_sample_known_answer(stand_in, tmp_path):
    fake = stand_in(trimmed_curve(0.5071))
    values = trimmed.sample()
    code = trimmed.choose_code(507.1, trimmed.load_table(ROOT / trimmed.TABLE))
    assert values["code"] == code and values["reading_mv"] == pytest.approx(507.1)
    vref_of = trimmed_curve(0.5071)
    every = [vref_of(supply, code, temp) * 1e3 for supply in SUPPLIES for temp in TEMPS_C]
    assert values["vout_min_mv"] == pytest.approx(min(every), abs=1e-6)
    assert values["vout_max_mv"] == pytest.approx(max(every), abs=1e-6)
    assert [stem for stem, _ in fake.runs] == ["reading"] + \
        [f"leg_{tag}_{leg}" for tag in ("1p62", "1p80", "1p98") for leg in ("down", "up")]
    assert (tmp_path / "mended_points.txt").read_text() == ""


def test_sample_fails_on_a_kink_it_cannot_mend(stand_in, tmp_path):
    base = trimmed_curve(0.5)
    fake = stand_in(lambda supply, code, temp: base(supply, code, temp) +
                    (1.5e-3 if supply == 1.98 and temp <= -25 else 0.0))
    with pytest.raises(BenchError, match="1.98 V, -2[05] C: vref .* off the curve"):
        trimmed.sample()
    assert (tmp_path / "mended_points.txt").read_text() == "1.98 V -20 C\n1.98 V -25 C\n"
    assert [stem for stem, _ in fake.runs][-1] == "mend_leg_1p98_down_1"


def test_sample_fails_when_the_reading_is_off(stand_in):
    stand_in(trimmed_curve(0.45))
    with pytest.raises(BenchError, match="reading at 27 C"):
        trimmed.sample()


# ----------------------------------------------------------------------
# Resistor copy
# ----------------------------------------------------------------------
def test_bench_setup_fails_without_the_resistor_include(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER_CORNER)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.chdir(ROOT)
    with pytest.raises(BenchError, match="resistor copy: .*found 0 times"):
        bench_setup()


def test_bench_setup_names_the_copy(tmp_path, monkeypatch):
    kit = tmp_path / "kit/continuous"
    kit.mkdir(parents=True)
    (kit / "models_resistors.spice").write_text(
        (ROOT / "tests/cases/restc_resistors.spice").read_text())
    header = tmp_path / "header.spice"
    header.write_text(HEADER_CORNER + f".include {kit}/models_resistors.spice\n")
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt pheref_core a\n.ends\n")
    for name, value in (("SPICE_USERINIT_DIR", tmp_path), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.chdir(ROOT)
    if not (ROOT / "build/netlist/pheref_trim.spice").is_file():
        pytest.fail("build/netlist is missing; run make all")

    folder, copied, core, leaves, top = bench_setup()
    assert copied == tmp_path / "header_tc.spice" and core == netlist
    assert f".include {(tmp_path / 'models_resistors_tc.spice').resolve()}\n" in copied.read_text()
    assert [leaf.name for leaf in leaves] == [f"{cell}.spice" for cell in (
        "pheref_ptat_amp", "pheref_ctat_amp", "pheref_mirror", "pheref_start", "pheref_trim",
        "pheref_uvlo")]


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def test_main_outside_signoff_fails_without_figures(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trimmed.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err


# ----------------------------------------------------------------------
# Tolerated ngspice error
# ----------------------------------------------------------------------
def test_only_the_overflow_line_is_tolerated():
    from pheref.trimtable import ngspice_error
    overflow = "Note: Starting source stepping\nError: 3.70841e+179, 2 out of range for ^\n"
    assert ngspice_error(trimmed.OVERFLOW_LINE.sub("", overflow)) is None
    assert ngspice_error(overflow) is not None
    other = overflow + "Error: no such vector v(vref)\n"
    assert ngspice_error(trimmed.OVERFLOW_LINE.sub("", other)) is not None
    shifted = "Error: 3.7e+179, 3 out of range for ^\n"
    assert ngspice_error(trimmed.OVERFLOW_LINE.sub("", shifted)) is not None


# ----------------------------------------------------------------------
# Points off the curve
# ----------------------------------------------------------------------
CURVE_TEMPS = list(range(-40, 126, 5))


def bowed(temp):
    return 0.5 - 4e-8 * (temp - 40) ** 2


def test_smooth_bow_has_no_outlier():
    vref = [bowed(temp) for temp in CURVE_TEMPS]
    assert trimmed.outlier_points(CURVE_TEMPS, vref) == []


@pytest.mark.parametrize("index", [0, 1, 13, len(CURVE_TEMPS) - 1])
@pytest.mark.parametrize("offset", [0.8e-3, -0.8e-3])
def test_outlier_found_in_either_sign(index, offset):
    vref = [bowed(temp) for temp in CURVE_TEMPS]
    vref[index] += offset
    assert index in trimmed.outlier_points(CURVE_TEMPS, vref)


def test_small_step_is_no_outlier():
    vref = [bowed(temp) for temp in CURVE_TEMPS]
    vref[13] += 0.3e-3
    assert trimmed.outlier_points(CURVE_TEMPS, vref) == []


def test_outlier_skips_failed_points():
    vref = [bowed(temp) for temp in CURVE_TEMPS]
    vref[13] = 0.195
    assert trimmed.outlier_points(CURVE_TEMPS, vref, skip=[13]) == []
    assert 12 in trimmed.outlier_points(CURVE_TEMPS, vref)


def test_outlier_needs_three_points():
    with pytest.raises(trimmed.BenchError, match="at least 3"):
        trimmed.outlier_points([0, 5, 10], [0.5, 0.5, 0.5], skip=[1])


def test_check_smooth_names_the_point():
    vref = [bowed(temp) for temp in CURVE_TEMPS]
    vref[5] += 2e-3
    labels = [f"{temp} C" for temp in CURVE_TEMPS]
    with pytest.raises(trimmed.BenchError, match="-15 C: vref"):
        trimmed.check_smooth(CURVE_TEMPS, vref, labels)


# ----------------------------------------------------------------------
# Numbers that signoff passes in the environment
# ----------------------------------------------------------------------
def test_corner_number_known_answer(monkeypatch):
    monkeypatch.setenv("SIGNOFF_X", "-39.5")
    assert trimmed.corner_number("SIGNOFF_X", "a temperature", -60, 160) == -39.5


@pytest.mark.parametrize("text", ["-60", "160", "1e3", "nan", "", "27 C"])
def test_corner_number_rejects(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_X", text)
    with pytest.raises(trimmed.BenchError, match="SIGNOFF_X"):
        trimmed.corner_number("SIGNOFF_X", "a temperature", -60, 160)


def test_corner_number_unset(monkeypatch):
    monkeypatch.delenv("SIGNOFF_X", raising=False)
    with pytest.raises(trimmed.BenchError, match="SIGNOFF_X"):
        trimmed.corner_number("SIGNOFF_X", "a temperature", -60, 160)
