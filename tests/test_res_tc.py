# ----------------------------------------------------------------------
# test_res_tc.py    Poly resistor temperature drift, kit and copy
# ----------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pheref.restc import write_header

CURRENT = 1e-6

# body TC of the kit's .model resbody line at the tt sheet resistance
SHEET_TT = 2000.0
TC1      = -1.47e-3 - 5e-7 * SHEET_TT
TC2      = 2.7e-6
TNOM     = 25.0

MODEL_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]

SWITCHES = """.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
"""

# The kit scales sizes in microns and needs the HSPICE-compatible mode
SPICEINIT = """set ngbehavior=hsa
set num_threads=1
"""

BENCH = f"""i1   0  a  dc {CURRENT}
x1   a  0  0  sky130_fd_pr__res_xhigh_po_2p85 l=3.4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc temp -40 125 1
wrdata sweep.txt v(a) v(x1.x0.t1) v(x1.x0.t2)
.endc
.end
"""


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------
def model_includes():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; cannot find the sky130A models")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    paths = [combined / name for name in MODEL_FILES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"sky130A model files missing: {missing}")
    return "".join(f".include {path}\n" for path in paths)


def run_sweep(folder, models):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH; the resistor TC check cannot run")

    deck = "* res_xhigh_po_2p85 temperature sweep\n" + models + BENCH
    (folder / "res_tc.cir").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    result = subprocess.run([ngspice, "-b", "res_tc.cir"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    output = folder / "sweep.txt"
    assert output.is_file(), f"ngspice wrote no sweep data:\n{log}"

    with output.open() as handle:
        header = handle.readline().split()
    assert header == ["temp-sweep", "v(a)", "v(x1.x0.t1)", "v(x1.x0.t2)"], header
    data = np.loadtxt(output, skiprows=1, ndmin=2)
    assert data.shape == (166, 4), data.shape
    assert np.all(np.isfinite(data))
    return data


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    return run_sweep(tmp_path_factory.mktemp("res_tc"), SWITCHES + model_includes())


@pytest.fixture(scope="module")
def sweep_copy(tmp_path_factory):
    folder = tmp_path_factory.mktemp("res_tc_copy")
    header = folder / "header.spice"
    header.write_text(SWITCHES + model_includes())
    return run_sweep(folder, f".include {write_header(header, folder)}\n")


def resistance_at(data, column, temp, base=None):
    row = np.flatnonzero(np.abs(data[:, 0] - temp) < 1e-6)
    assert row.size == 1, f"no sweep point at {temp} C"
    volts = data[row[0], column] - (0.0 if base is None else data[row[0], base])
    return volts / CURRENT


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------
def test_body_tc_dropped(sweep):
    body = {temp: resistance_at(sweep, 2, temp, base=3) for temp in (-40.0, 27.0, 125.0)}
    unit = {temp: resistance_at(sweep, 1, temp) for temp in (-40.0, 27.0, 125.0)}

    body_hot  = body[125.0] / body[27.0]
    body_cold = body[-40.0] / body[27.0]
    unit_hot  = unit[125.0] / unit[27.0]
    unit_cold = unit[-40.0] / unit[27.0]
    print(f"body R(27 C) {body[27.0]:.2f} Ohm  R(125)/R(27) {body_hot:.6f}  R(-40)/R(27) {body_cold:.6f}")
    print(f"unit R(27 C) {unit[27.0]:.2f} Ohm  R(125)/R(27) {unit_hot:.6f}  R(-40)/R(27) {unit_cold:.6f}")

    assert 1.5e3 < body[27.0] < 3.5e3

    # The kit's TC (tc1 -2.47e-3 at the typical sheet resistance, tc2 2.7e-6)
    # would put R(125)/R(27) near 0.78. The design is centred on that TC,
    # which the tc, trimmed, model and tcdeck benches restore through a copy;
    # if ngspice starts to apply it, this fails and those benches must drop
    # the copy.
    assert body_hot == pytest.approx(1.0, abs=0.005)
    assert body_cold == pytest.approx(1.0, abs=0.005)


def kit_ratio(temp):
    """R(temp) / R(27 C) of the body by the kit's TC formula."""
    def factor(value):
        return 1 + TC1 * (value - TNOM) + TC2 * (value - TNOM) ** 2
    return factor(temp) / factor(27.0)


def test_kit_ratio_known_answers():
    assert TC1 == pytest.approx(-2.47e-3)
    assert kit_ratio(27.0) == 1.0
    assert kit_ratio(125.0) == pytest.approx(0.78 / (1 - 2 * 2.47e-3 + 4 * 2.7e-6), rel=1e-12)


def test_body_tc_of_the_copy(sweep_copy):
    body = {temp: resistance_at(sweep_copy, 2, temp, base=3) for temp in (-40.0, 27.0, 125.0)}
    hot  = body[125.0] / body[27.0]
    cold = body[-40.0] / body[27.0]
    print(f"copy body R(27 C) {body[27.0]:.2f} Ohm  R(125)/R(27) {hot:.6f}  "
          f"R(-40)/R(27) {cold:.6f}")

    assert 1.5e3 < body[27.0] < 3.5e3
    assert hot  == pytest.approx(kit_ratio(125.0), abs=0.005)
    assert cold == pytest.approx(kit_ratio(-40.0), abs=0.005)


def test_copy_leaves_the_body_at_27c(sweep, sweep_copy):
    # ngspice ignores tnom on the instance, so the TC is taken about 27 C
    kit  = resistance_at(sweep, 2, 27.0, base=3)
    copy = resistance_at(sweep_copy, 2, 27.0, base=3)
    assert copy == pytest.approx(kit, rel=1e-6)


def test_heads_follow_temperature(sweep):
    # Heads are plain model resistors; their drift shows the sweep is live
    head = {temp: resistance_at(sweep, 1, temp, base=2) for temp in (27.0, 125.0)}
    assert head[125.0] / head[27.0] < 0.95
