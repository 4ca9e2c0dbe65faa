# ----------------------------------------------------------------------
# tc.py    Output over temperature on the kit's resistor TC
# ----------------------------------------------------------------------
import os
import sys

import numpy as np

from pheref.benchpost import VREF_WINDOW_V, tc_figures
from pheref.measure import MeasureError
from pheref.trim import MID_CODE
from pheref.trimmed import (TEMPS_C as SWEEP_TEMPS_C, TRIM_TEMP_C, VREF, BenchError, Chain,
                            Leg, Reference, STATE, Step, bench_setup, check_points, check_repeat,
                            check_smooth, circuit_text, corner_number, join_legs, mend_leg,
                            mend_sweep, run_bench, run_chain, sweep_legs, write_mended)

TEMPS_C   = tuple(sorted({*SWEEP_TEMPS_C, TRIM_TEMP_C}))
WINDOW_MV = tuple(volts * 1e3 for volts in VREF_WINDOW_V)
POINTS    = "tc_points.dat"
STEM      = "tc"
COLD_STEM = "tc_cold"


def corner_supply():
    return corner_number("SIGNOFF_VDD", "a supply voltage", 0, 5)


def point_labels(supply):
    return [f"{supply:g} V, {temp} C" for temp in TEMPS_C]


def temperature_sweep(folder, circuit, supply, window_mv):
    """Points over TEMPS_C at mid-code and one supply, and the (supply,
    temperature) of every point that was run again."""
    # run 1: the reference op at 27 C, then a chain of ops down to -40 C
    _, down = sweep_legs()[0]
    cold = run_chain(folder, COLD_STEM, circuit,
                     Leg([Step(supply, MID_CODE, temp) for temp in down]), supply=supply)
    check_points([cold.reference], supply, window_mv, [f"{supply:g} V, {TRIM_TEMP_C} C"],
                 [TRIM_TEMP_C])
    reference = Reference(TRIM_TEMP_C, supply, window_mv, float(cold.reference[VREF]))

    # run 2: one op a temperature from -40 C up, each from the one before, so
    # that tc.log and the points file hold the whole curve in order. A run
    # that fails is run again in fine steps. Its op at 27 C must repeat the
    # reference op.
    leg  = Leg([Step(supply, MID_CODE, temp) for temp in TEMPS_C],
               dict(zip(STATE, cold.states[-1])))
    legs = {STEM: leg}
    try:
        results = {STEM: run_chain(folder, STEM, circuit, leg, supply=supply,
                                   with_reference=False, data=POINTS)}
        again = []
    except BenchError:
        points, states = mend_leg(folder, circuit, reference, STEM, leg, None,
                                  0, len(leg.steps) - 1, "again")
        results = {STEM: Chain(None, points, states)}
        again = [(supply, temp) for temp in TEMPS_C]
    check_repeat(reference.vref_v, float(results[STEM].points[TEMPS_C.index(TRIM_TEMP_C), VREF]))

    # points off: run again in fine steps from the point before
    mended = list(dict.fromkeys(again + mend_sweep(folder, circuit, reference, legs, results,
                                                   window_mv, scaled=True)))
    write_mended(folder, mended)
    temps, points = join_legs(legs, results)[supply]
    if temps != TEMPS_C:
        raise BenchError(f"sweep holds {list(temps)} C")
    return np.asarray(points), mended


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
    points, mended = temperature_sweep(folder, circuit, supply, WINDOW_MV)
    return figures(points, supply, len(mended))


if __name__ == "__main__":
    sys.exit(run_bench("tc", sweep, (MeasureError,)))
