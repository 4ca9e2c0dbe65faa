# ----------------------------------------------------------------------
# measure.py    Bench figures from simulated waveforms and sweeps
# ----------------------------------------------------------------------
import numpy as np


class MeasureError(ValueError):
    """Input from which a figure cannot be decided."""


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------
def _vector(name, data, kind=float):
    try:
        values = np.asarray(data, dtype=kind)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if values.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {values.shape}")
    if values.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return values


def _scalar(name, value):
    if isinstance(value, (str, bytes, bool)):
        raise MeasureError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def _same_length(*pairs):
    lengths = {name: len(values) for name, values in pairs}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"length mismatch: {lengths}")


def _increasing(name, values):
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} must be strictly increasing")


def _waveform(times, values):
    times  = _vector("times", times)
    values = _vector("values", values)
    _same_length(("times", times), ("values", values))
    if times.size < 2:
        raise MeasureError("waveform needs at least 2 samples")
    _increasing("times", times)
    return times, values


# ----------------------------------------------------------------------
# Temperature coefficient
# ----------------------------------------------------------------------
def box_tc_ppm(temps_c, volts, t_ref=27.0):
    """Box-method TC in ppm/C, normalized to V at t_ref."""
    temps = _vector("temps_c", temps_c)
    volts = _vector("volts", volts)
    _same_length(("temps_c", temps), ("volts", volts))
    if temps.size < 3:
        raise MeasureError("box TC needs at least 3 points")
    _increasing("temps_c", temps)

    t_ref = _scalar("t_ref", t_ref)
    if not temps[0] <= t_ref <= temps[-1]:
        raise MeasureError(f"t_ref {t_ref} C outside the sweep {temps[0]} to {temps[-1]} C")

    v_ref = float(np.interp(t_ref, temps, volts))
    if v_ref == 0:
        raise MeasureError(f"output is zero at t_ref {t_ref} C")

    span = volts.max() - volts.min()
    return float(span / (abs(v_ref) * (temps[-1] - temps[0])) * 1e6)


# ----------------------------------------------------------------------
# Transient figures
# ----------------------------------------------------------------------
def settle_time(times, values, t_start, final, tolerance=0.01):
    """Time from t_start to the last entry into the final-value band."""
    times, values = _waveform(times, values)
    t_start   = _scalar("t_start", t_start)
    final     = _scalar("final", final)
    tolerance = _scalar("tolerance", tolerance)

    band = tolerance * abs(final)
    if band <= 0:
        raise MeasureError("tolerance band is empty; need tolerance > 0 and final != 0")
    if not times[0] <= t_start <= times[-1]:
        raise MeasureError(f"t_start {t_start} outside the waveform {times[0]} to {times[-1]}")

    # Window from t_start, with the value there interpolated
    v_start = np.interp(t_start, times, values)
    keep    = times > t_start
    times   = np.concatenate(([t_start], times[keep]))
    values  = np.concatenate(([v_start], values[keep]))

    outside = np.abs(values - final) > band
    if outside[-1]:
        raise MeasureError("waveform is outside the band at the last sample; never settled")
    if not outside.any():
        return 0.0

    # Entry through the band edge on the side of the last excursion
    last = int(np.flatnonzero(outside)[-1])
    edge = final + band if values[last] > final else final - band
    t0, t1 = times[last], times[last + 1]
    v0, v1 = values[last], values[last + 1]
    t_settle = t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return float(t_settle - t_start)


def time_average(times, values, t_from, t_to):
    """Trapezoidal average over [t_from, t_to] of a sampled waveform."""
    times, values = _waveform(times, values)
    t_from = _scalar("t_from", t_from)
    t_to   = _scalar("t_to", t_to)
    if not times[0] <= t_from < t_to <= times[-1]:
        raise MeasureError(
            f"window {t_from} to {t_to} is not an interval inside {times[0]} to {times[-1]}"
        )

    inside = (times > t_from) & (times < t_to)
    window = np.concatenate(([t_from], times[inside], [t_to]))
    level  = np.interp(window, times, values)
    area   = np.sum((level[1:] + level[:-1]) * np.diff(window)) / 2
    return float(area / (t_to - t_from))


# ----------------------------------------------------------------------
# Loop stability
# ----------------------------------------------------------------------
def phase_margin(freq_hz, loop_gain):
    """Worst phase margin over all unity-gain crossings of return ratio T."""
    freq = _vector("freq_hz", freq_hz)
    gain = _vector("loop_gain", loop_gain, kind=complex)
    _same_length(("freq_hz", freq), ("loop_gain", gain))
    if freq.size < 2:
        raise MeasureError("loop gain needs at least 2 frequencies")
    if freq[0] <= 0:
        raise MeasureError("frequencies must be above zero")
    _increasing("freq_hz", freq)

    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is exactly zero at some frequency")
    gain_db = 20 * np.log10(magnitude)
    phase   = np.degrees(np.unwrap(np.angle(gain)))

    if gain_db[0] <= 0:
        raise MeasureError(f"|T| is {magnitude[0]:.4g} at the lowest frequency, not above 1")

    # A negative-feedback return ratio starts near 0 deg; near 180 deg means
    # the probe or the sign is reversed, and the margin would read 360 deg.
    if abs(phase[0]) > 90:
        raise MeasureError(
            f"phase is {phase[0]:.1f} deg at the lowest frequency; T is not a "
            "negative-feedback return ratio there"
        )

    above    = gain_db > 0
    crossing = np.flatnonzero(above[:-1] != above[1:])
    if crossing.size == 0:
        raise MeasureError("|T| never crosses 1 in the sweep")

    log_freq = np.log10(freq)
    margins  = []
    for i in crossing:
        share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
        ugf   = 10 ** (log_freq[i] + share * (log_freq[i + 1] - log_freq[i]))
        angle = phase[i] + share * (phase[i + 1] - phase[i])
        margins.append((180.0 + angle, ugf))

    pm_deg, ugf_hz = min(margins)
    return {
        "pm_deg":     float(pm_deg),
        "ugf_hz":     float(ugf_hz),
        "dc_gain_db": float(gain_db[0]),
    }


def tian_return_ratio(vx_run1, iprobe_run1, vx_run2, iprobe_run2):
    """Return ratio T(f) from the two AC runs of a Tian probe.

    Probe at the break between driver-side node x and load-side node y:
        Vinj  x  y  DC 0  AC 1 (run 1) / AC 0 (run 2)
        Iinj  0  x  DC 0  AC 0 (run 1) / AC 1 (run 2)
    Iinj pushes current into x. Save v(x) and i(Vinj) from each run;
    i(Vinj) is the SPICE branch current, from x through Vinj into y.
    In ngspice, `alter vinj acmag=0` and `alter iinj acmag=1` between
    the two `ac` commands turn run 1 into run 2.

    With the rest of the circuit as a two-port y-matrix at (x, y),
    currents into the network, the runs give
        S = 2*(i1*v2 - v1*i2) + v1 + i2 = (y12 + y21) / sum(y),
    and T = S / (1 - S) = (y12 + y21) / (y11 + y22). For a loop with
    no reverse path through the break this is A*ZL/(Zo + ZL). T is
    positive at low frequency for negative feedback.
    """
    v1 = _vector("vx_run1", vx_run1, kind=complex)
    i1 = _vector("iprobe_run1", iprobe_run1, kind=complex)
    v2 = _vector("vx_run2", vx_run2, kind=complex)
    i2 = _vector("iprobe_run2", iprobe_run2, kind=complex)
    _same_length(("vx_run1", v1), ("iprobe_run1", i1),
                 ("vx_run2", v2), ("iprobe_run2", i2))

    s = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    denominator = 1 - s
    if np.any(np.abs(denominator) <= 1e-12 * np.maximum(1.0, np.abs(s))):
        raise MeasureError("probe data give 1 - S = 0; T is undefined there")
    return s / denominator


# ----------------------------------------------------------------------
# Deviation from a level
# ----------------------------------------------------------------------
def largest_deviation(times, values, level):
    """The deviation from level of largest magnitude, with its sign.

    Taken over the samples, so the waveform must be sampled finely enough
    to hold its extremes. Where a rise and a fall are equally large, the
    first one is returned."""
    times, values = _waveform(times, values)
    level = _scalar("level", level)
    deviation = values - level
    return float(deviation[int(np.argmax(np.abs(deviation)))])
