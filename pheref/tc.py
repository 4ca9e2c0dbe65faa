# ----------------------------------------------------------------------
# tc.py    Output over temperature on the kit's resistor TC
# ----------------------------------------------------------------------
import os
import sys

from pheref.benchpost import VREF_WINDOW_V, tc_figures
from pheref.measure import MeasureError
from pheref.trim import MID_CODE
from pheref.trimmed import (RUN_TIMEOUT, TEMPS_C as SWEEP_TEMPS_C, VREF, BenchError,
                            Reference, bench_setup, check_points, check_smooth,
                            check_temperatures, circuit_text, control_point, control_start, deck_text,
                            mend_points, read_points, run_ngspice, run_bench, suspect_points)

TEMPS_C   = tuple(sorted({*SWEEP_TEMPS_C, 27}))
WINDOW_MV = tuple(volts * 1e3 for volts in VREF_WINDOW_V)
POINTS    = "tc_points.dat"


def corner_supply():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        supply = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {text!r} is not a supply voltage") from None
    if not 0 < supply < 5:
        raise BenchError(f"SIGNOFF_VDD {text!r} is not a supply voltage")
    return supply


def control_ops(temps, supply):
    """One op a temperature from the guess, each appended to the points file."""
    lines = ["set appendwrite", *control_start(POINTS, temps[0]), "destroy all"]
    for temp in temps[1:]:
        lines += control_point(supply, temp, POINTS)
    return lines


def reference_point(points, failed, supply):
    """The op nearest 27 C that passed its checks, to repeat before every retry."""
    passed = [index for index in range(len(TEMPS_C)) if index not in failed]
    if not passed:
        raise BenchError("no op of the sweep passed its checks")
    index = min(passed, key=lambda index: abs(TEMPS_C[index] - 27))
    return Reference(TEMPS_C[index], supply, WINDOW_MV, float(points[index, VREF]))


def point_labels(supply):
    return [f"{supply:g} V, {temp} C" for temp in TEMPS_C]


def figures(points, supply, mended):
    """Figures of the sweep once every point has passed its checks."""
    check_points(points, supply, WINDOW_MV, point_labels(supply), TEMPS_C)
    check_smooth(TEMPS_C, points[:, VREF], point_labels(supply))
    values = tc_figures(TEMPS_C, points[:, VREF])
    values["mended_points"] = mended
    return values


def sweep():
    folder, header, netlist, leaves, top = bench_setup()
    supply  = corner_supply()
    corner  = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    circuit = circuit_text(f"pheref tc at {corner}", header, netlist, leaves, top, supply)

    # one op a point
    log, texts = run_ngspice(folder, "tc", deck_text(circuit, control_ops(TEMPS_C, supply)),
                             [POINTS], RUN_TIMEOUT, overflow_ok=True)
    check_temperatures(log, TEMPS_C)
    points = read_points(texts[POINTS], len(TEMPS_C))

    # points off: an op from the guess, then a power-up
    sweeps    = {supply: points}
    suspects  = suspect_points(points, supply, WINDOW_MV, TEMPS_C, scaled=True)
    reference = reference_point(points, suspects, supply)
    mended    = mend_points(folder, circuit, MID_CODE, sweeps, WINDOW_MV, reference,
                            scaled=True, temps_c=TEMPS_C)
    return figures(sweeps[supply], supply, len(mended))


if __name__ == "__main__":
    sys.exit(run_bench("tc", sweep, (MeasureError,)))
