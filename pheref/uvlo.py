# ----------------------------------------------------------------------
# uvlo.py    Thresholds, current and delay of pheref_uvlo
# ----------------------------------------------------------------------
"""Run after benches/uvlo.sp as `python3 -m pheref.uvlo`, in the project
root with SIGNOFF_DIR and SIGNOFF_VDD set."""

import sys
from pathlib import Path

import numpy as np

from pheref import measure
from pheref.benchpost import BenchError, check_supply, read_wrdata, run_environment

# ----------------------------------------------------------------------
# Supply waveform of uvlo.sp
# ----------------------------------------------------------------------
RISE_END_S   = 2.0e-3       # slow rise from 0 to vdd
HOLD_END_S   = 2.2e-3       # held at vdd
FALL_END_S   = 4.2e-3       # slow fall to FALL_LOW_V
RETURN_S     = 4.21e-3      # back to vdd
DROP_START_S = 4.23e-3
DROP_END_S   = 4.231e-3     # fast fall to DROP_LOW_V
END_S        = 4.24e-3
FALL_LOW_V   = 0.8
DROP_LOW_V   = 0.9

IDD_WINDOW_S = (2.1e-3, 2.2e-3)
LOW_CHECK_V  = 0.8          # rst and rstb are judged from here up to v_fall
SUPPLY_TOL_V = 0.005        # vdd against the waveform, 10 Ohm drop included
FIRST_STEP_S = 1e-6

NODES = ["vdd", "rst", "rstb", "isup"]
SOURCE = "uvlo.dat"


# ----------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------
def supply(time, vdd):
    """The supply of uvlo.sp for a corner supply vdd."""
    times = [0, RISE_END_S, HOLD_END_S, FALL_END_S, RETURN_S,
             DROP_START_S, DROP_END_S, END_S]
    levels = [0, vdd, vdd, FALL_LOW_V, vdd, vdd, DROP_LOW_V, DROP_LOW_V]
    return np.interp(time, times, levels)


def crossings(time, value):
    """Times where value changes sign, interpolated, with the direction of
    each (+1 upwards, -1 downwards). A sample exactly at zero takes the sign
    of the sample before it."""
    sign = np.sign(value)
    for index in range(1, sign.size):
        if sign[index] == 0:
            sign[index] = sign[index - 1]
    change = np.nonzero(sign[1:] * sign[:-1] < 0)[0]
    found = []
    for index in change:
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        found.append((t0 + (0 - v0) * (t1 - t0) / (v1 - v0), int(np.sign(v1 - v0))))
    return found


def single_edge(time, value, direction, what):
    """The one crossing of value in the given direction, and no other."""
    found = crossings(time, value)
    if not found:
        raise BenchError(f"rst never toggles {what}")
    if len(found) > 1:
        listed = ", ".join(f"{t * 1e6:.2f} us" for t, _ in found)
        raise BenchError(f"rst toggles {len(found)} times {what}, at {listed}")
    moment, sign = found[0]
    if sign != direction:
        turn = "falls" if sign < 0 else "rises"
        raise BenchError(f"rst {turn} {what}, the wrong way")
    return moment


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def figures(folder, vdd):
    data = read_wrdata(Path(folder) / SOURCE, NODES)
    time = data["scale"]
    if not 0 <= time[0] < FIRST_STEP_S or time[-1] < END_S - 1e-12:
        raise BenchError(f"{SOURCE} runs from {time[0] * 1e6:.2f} to {time[-1] * 1e6:.2f} us, "
                         f"not from 0 to {END_S * 1e6:.0f} us")
    check_supply(time, data["vdd"], supply(time, vdd), SUPPLY_TOL_V, SOURCE)
    supply_v, rst, rstb = data["vdd"], data["rst"], data["rstb"]
    margin = rst - supply_v / 2

    # thresholds on the slow ramps
    rising = (time <= RISE_END_S) & (supply_v >= LOW_CHECK_V)
    falling = (time >= HOLD_END_S) & (time <= FALL_END_S)
    t_rise = single_edge(time[rising], margin[rising], -1, "on the slow rise")
    t_fall = single_edge(time[falling], margin[falling], +1, "on the slow fall")
    v_rise = float(np.interp(t_rise, time, supply_v))
    v_fall = float(np.interp(t_fall, time, supply_v))

    # rst and rstb at low supply on the way up
    low = rising & (supply_v <= v_fall)
    if not np.any(low):
        raise BenchError(f"no sample on the rise between {LOW_CHECK_V} V and v_fall")
    rst_sag = float(np.max(supply_v[low] - rst[low]))
    rstb_peak = float(np.max(rstb[low]))

    # static current, drawn from the source
    idd = -measure.time_average(time, data["isup"], *IDD_WINDOW_S)

    # assert delay on the fast fall
    if margin[np.searchsorted(time, DROP_START_S)] >= 0:
        raise BenchError("rst is not released before the fast fall")
    fast = time >= DROP_START_S
    vdd_edges = crossings(time[fast], supply_v[fast] - v_fall)
    if not vdd_edges:
        raise BenchError(f"vdd never falls through v_fall = {v_fall:.4f} V on the fast fall")
    t_vdd = vdd_edges[0][0]
    asserted = [t for t, sign in crossings(time[fast], margin[fast]) if sign > 0]
    if not asserted:
        raise BenchError("rst never toggles on the fast fall")

    return {
        "v_rise_v":     v_rise,
        "v_fall_v":     v_fall,
        "hyst_mv":      (v_rise - v_fall) * 1e3,
        "idd_ua":       idd * 1e6,
        "delay_us":     (asserted[0] - t_vdd) * 1e6,
        "rst_sag_mv":   rst_sag * 1e3,
        "rstb_peak_mv": rstb_peak * 1e3,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m pheref.uvlo", file=sys.stderr)
        return 2
    environment = run_environment("uvlo")
    if environment is None:
        return 2
    folder, level = environment
    try:
        results = figures(folder, level)
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"uvlo: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
