# ----------------------------------------------------------------------
# test_trimmed.py    Checks and figures of the trimmed bench
# ----------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from pheref import trimmed
from pheref.trimmed import (MAX_RETRIES, POWER_UP_S, NODES, SUPPLIES, TEMPS_C, VECTORS, BenchError,
                            Reference, bench_setup, check_header, power_up,
                            check_points, check_repeat, check_temperatures, circuit_text, control_point,
                            control_start, control_sweep, core_current, deck_text, figures,
                            control_power_up, failed_points, format_figures, input_file,
                            join_legs, missing_cells, read_power_up,
                            read_points, read_sweep, signed_worst, sweep_files, sweep_legs,
                            trim_levels)

ROOT = Path(__file__).resolve().parents[1]

# vref, vdd, ptat_top, q2_emitter, unit_emitter, ctat_top, ptat_gate, ctat_gate
GOOD = [0.5, 1.7998, 0.6975, 0.6439, 0.6974, 0.6973, 0.60, 0.58]


def point(**changes):
    values = list(GOOD)
    for node, volts in changes.items():
        values[NODES.index(node.replace("__", "."))] = volts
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
def block(values, header=None):
    header = header or " vref " + " ".join(VECTORS)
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
                                        "pheref_start", "pheref_trim"]
    every = "".join(f".SUBCKT {name} a\n.ends\n" for name in
                    ["pheref_core", "pheref_ptat_amp", "pheref_ctat_amp", "pheref_mirror",
                     "pheref_start", "pheref_trim"])
    assert missing_cells(top, every) == []


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
def test_runs_share_the_circuit_and_the_reading(tmp_path):
    circuit = circuit_text("title", tmp_path / "h", tmp_path / "n", [tmp_path / "l"], tmp_path / "t")
    first   = deck_text(circuit, control_start("same.dat"))
    second  = deck_text(circuit, control_start("same.dat") + control_sweep(14))
    assert second.startswith(first.removesuffix(".endc\n.end\n"))
    assert "set num_threads=1" in first
    assert ".param supply_v=1.8 trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=0 trim_bit4=1" \
        in circuit
    assert "Vtrim4 drive4 0 {supply_v*trim_bit4}" in circuit
    assert "Vsup  supply 0 {supply_v}" in circuit
    assert ".option gminsteps=0 reltol=1e-06" in circuit
    assert "v(xdut.ptat_gate)={supply_v-1.32}" in circuit and "v(xdut.rout_b4)=0.04" in circuit


def test_point_from_the_guess():
    lines = control_point(1.98, -40, "point.dat", 18)
    assert lines == ["alterparam supply_v=1.98"] + \
        [f"alterparam trim_bit{bit}={level}" for bit, level in enumerate([0, 1, 0, 0, 1])] + \
        ["reset", "option temp=-40", "op", f"wrdata point.dat {' '.join(VECTORS)}", "destroy all"]
    assert control_point(1.62, 27, "point.dat")[:2] == ["alterparam supply_v=1.62", "reset"]


def test_sweep_applies_the_code_at_every_supply():
    lines = control_sweep(14)
    for supply in SUPPLIES:
        start = lines.index(f"alter vsup dc = {supply:g}")
        alters = lines[start + 1:start + 6]
        assert alters == [f"alter vtrim{bit} dc = {level:g}"
                          for bit, level in enumerate([0, supply, supply, supply, 0])]
    sweeps = [line.split()[2:] for line in lines if line.startswith("dc temp")]
    assert sweeps == [["25", "-40", "-5"], ["25", "125", "5"]] * len(SUPPLIES)
    assert TEMPS_C[0] == -40 and TEMPS_C[-1] == 125 and len(TEMPS_C) == 34


# ----------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------
def sweep_text(temps, vref_of):
    header = "temp-sweep " + " ".join(VECTORS)
    rows = []
    for temp in temps:
        values = list(GOOD)
        values[0] = vref_of(temp)
        rows.append(" ".join(f"{value:.10e}" for value in [temp, *values]))
    return "\n".join([header, *rows]) + "\n"


def test_legs_cover_the_range_once_joined():
    (down_tag, down), (up_tag, up) = sweep_legs()
    assert (down_tag, up_tag) == ("down", "up")
    assert down[0] == up[0] == 25 and down[-1] == -40 and up[-1] == 125
    files = sweep_files()[1.8]
    texts = {files["down"]: sweep_text(down, lambda temp: 0.5 + temp * 1e-5),
             files["up"]:   sweep_text(up, lambda temp: 0.5 + temp * 1e-5)}
    points = join_legs(texts, files)
    assert points.shape == (len(TEMPS_C), len(VECTORS))
    assert np.allclose(points[:, 0], [0.5 + temp * 1e-5 for temp in TEMPS_C])


def test_read_sweep_rejects_a_wrong_temperature():
    _, down = sweep_legs()[0]
    text = sweep_text(down, lambda temp: 0.5).replace("-4.0000000000e+01", "-4.5000000000e+01")
    with pytest.raises(BenchError, match="ran at -45"):
        read_sweep(text, down)


@pytest.mark.parametrize("case", ["short", "garbled", "header", "nan"])
def test_read_sweep_rejects(case):
    _, up = sweep_legs()[1]
    text = sweep_text(up, lambda temp: 0.5)
    lines = text.splitlines()
    if case == "short":
        lines = lines[:-1]
    elif case == "garbled":
        lines[3] = lines[3].replace("e-01", "e-0x", 1)
    elif case == "header":
        lines[0] = lines[0].replace("v(vref)", "v(vout)")
    else:
        lines[2] = lines[2].replace(lines[2].split()[1], "nan")
    with pytest.raises(BenchError):
        read_sweep("\n".join(lines), up)


# ----------------------------------------------------------------------
# Power-up retries
# ----------------------------------------------------------------------
def test_failed_points_in_either_order():
    bad = list(GOOD)
    bad[0] = 1.565
    assert failed_points([GOOD, bad, GOOD], 1.8, (400, 600)) == [1]
    assert failed_points([bad, GOOD, GOOD], 1.8, (400, 600)) == [0]
    assert failed_points([GOOD, GOOD], 1.8, (400, 600)) == []


def test_power_up_lines_apply_code_supply_and_temperature():
    lines = control_power_up(14, [(1.62, -25), (1.98, 45)])
    first = lines.index("alter @vsup[pwl] = [ 0 0 10u 1.62 ]")
    assert lines[first + 1:first + 6] == [f"alter @vtrim{bit}[pwl] = [ 0 0 10u {level:g} ]"
                                          for bit, level in enumerate([0, 1.62, 1.62, 1.62, 0])]
    assert "option temp=-25" in lines and "option temp=45" in lines
    trans = [line for line in lines if line.startswith("tran ")]
    assert len(trans) == 2 and all(line.endswith(" uic") for line in trans)
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == \
        ["power_up_1.dat", "power_up_2.dat"]


def power_up_text(vref_of_time, stop=POWER_UP_S, step=0.5e-6):
    times = np.arange(0, stop + step / 2, step)
    rows = []
    for time in times:
        values = list(GOOD)
        values[0] = vref_of_time(time)
        rows.append(" ".join(f"{value:.10e}" for value in [time, *values]))
    return "\n".join(["time " + " ".join(VECTORS), *rows]) + "\n"


def test_read_power_up_takes_the_settled_end():
    text = power_up_text(lambda time: 0.498 * (1 - np.exp(-time / 10e-6)))
    values = read_power_up(text, "case")
    assert values[0] == pytest.approx(0.498, abs=1e-6)
    assert values[1:] == pytest.approx(GOOD[1:])


@pytest.mark.parametrize("case", ["ringing", "short", "garbled", "header"])
def test_read_power_up_rejects(case):
    if case == "ringing":
        text = power_up_text(lambda time: 0.4 + 0.2 * np.sin(2 * np.pi * time / 3.5e-6))
    elif case == "short":
        text = power_up_text(lambda time: 0.5, stop=POWER_UP_S - 20e-6)
    elif case == "garbled":
        text = power_up_text(lambda time: 0.5).replace("e-01", "e-0x", 1)
    else:
        text = power_up_text(lambda time: 0.5).replace("v(vref)", "v(vout)")
    with pytest.raises(BenchError):
        read_power_up(text, "case")


def fake_power_up_run(repeat_vref, settled_vref, calls):
    def run_ngspice(folder, stem, text, outputs, timeout, overflow_ok=False):
        calls.append(text)
        temps = [line.split("=")[1] for line in text.splitlines()
                 if line.startswith("option temp=")]
        log = "".join(f"Doing analysis at TEMP = {temp} and TNOM = 27\n" for temp in temps)
        texts = {outputs[0]: block(point(vref=repeat_vref))}
        texts.update({name: power_up_text(lambda time: settled_vref) for name in outputs[1:]})
        return log, texts
    return run_ngspice


def test_power_up_replaces_with_the_settled_end(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(trimmed, "run_ngspice", fake_power_up_run(0.5, 0.497, calls))
    reference = Reference(27, 1.8, (460, 540), 0.5)
    rows = power_up(tmp_path, "circuit\n", 14, [(1.62, -25), (1.98, 45)], reference)
    assert len(rows) == 2 and all(row[0] == pytest.approx(0.497) for row in rows)
    assert (tmp_path / "power_up_points.txt").read_text() == "1.62 V -25 C\n1.98 V 45 C\n"
    assert calls[0].startswith("circuit\n")
    assert "alter @vtrim1[pwl] = [ 0 0 10u 1.62 ]" in calls[0]


def test_power_up_repeats_the_reference_at_its_temperature(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(trimmed, "run_ngspice", fake_power_up_run(0.5, 0.5, calls))
    power_up(tmp_path, "c\n", 16, [(1.8, 125)], Reference(30, 1.8, (460, 540), 0.5))
    temps = [line for line in calls[0].splitlines() if line.startswith("option temp=")]
    assert temps == ["option temp=30", "option temp=125"]


def test_power_up_fails_on_another_draw(tmp_path, monkeypatch):
    monkeypatch.setattr(trimmed, "run_ngspice", fake_power_up_run(0.50002, 0.5, []))
    with pytest.raises(BenchError, match="a later run"):
        power_up(tmp_path, "c\n", 14, [(1.8, 0)], Reference(27, 1.8, (460, 540), 0.5))


def test_power_up_limits_the_retries(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(trimmed, "run_ngspice", fake_power_up_run(0.5, 0.5, calls))
    with pytest.raises(BenchError, match="more than"):
        power_up(tmp_path, "c\n", 14, [(1.8, 0)] * (MAX_RETRIES + 1),
                 Reference(27, 1.8, (460, 540), 0.5))
    assert calls == []


def test_check_points_refers_current_to_27c():
    hot = point(xdut__xcore__q2_emitter=GOOD[2] - 4.5e-6 * 26.8e3)
    check_points([hot], 1.8, (460, 540), ["hot"], [125])
    with pytest.raises(BenchError, match="core current"):
        check_points([hot], 1.8, (460, 540), ["hot"])
    with pytest.raises(BenchError, match="core current"):
        check_points([hot], 1.8, (460, 540), ["cold"], [-40])
    with pytest.raises(BenchError, match="temperatures"):
        check_points([hot], 1.8, (460, 540), ["hot"], [125, 27])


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
        "pheref_ptat_amp", "pheref_ctat_amp", "pheref_mirror", "pheref_start", "pheref_trim")]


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
