# ----------------------------------------------------------------------
# test_uvlo.py    Threshold, current and delay figures of pheref_uvlo
# ----------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pheref import uvlo
from pheref.benchpost import BenchError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
DECK  = ROOT / "benches/uvlo.sp"
VDD   = 1.98


# ----------------------------------------------------------------------
# Synthetic comparator
# ----------------------------------------------------------------------
def sample_times():
    slow = np.arange(0, uvlo.DROP_START_S, 0.5e-6)
    fast = np.arange(uvlo.DROP_START_S, uvlo.END_S + 0.5e-9, 1e-9)
    return np.concatenate([slow, fast])


def crossing(start, stop, level, vdd=VDD):
    """Time inside the linear supply segment [start, stop] where it passes level."""
    low, high = uvlo.supply(np.array([start, stop]), vdd)
    return start + (level - low) / (high - low) * (stop - start)


def comparator(v_rise, v_fall, delay=0.3e-6, idd=0.5e-6, vdd=VDD):
    """Waveforms of an ideal lockout: rst follows vdd while asserted."""
    time = sample_times()
    supply = uvlo.supply(time, vdd)
    release = crossing(0, uvlo.RISE_END_S, v_rise, vdd)
    assert_slow = crossing(uvlo.HOLD_END_S, uvlo.FALL_END_S, v_fall, vdd)
    release_again = crossing(uvlo.FALL_END_S, uvlo.RETURN_S, v_rise, vdd)
    assert_fast = crossing(uvlo.DROP_START_S, uvlo.DROP_END_S, v_fall, vdd) + delay
    asserted = ((time < release) | ((time >= assert_slow) & (time < release_again))
                | (time >= assert_fast))
    rst = np.where(asserted, supply, 0.0)
    return {"time": time, "vdd": supply, "rst": rst, "rstb": supply - rst,
            "isup": np.full(time.shape, -idd)}


def write(folder, waves):
    time = waves["time"]
    columns = []
    for name in uvlo.NODES:
        columns += [time, waves[name]]
    np.savetxt(Path(folder) / uvlo.SOURCE, np.column_stack(columns), fmt="% .8e",
               newline=" \n")


def measured(folder, waves, vdd=VDD):
    write(folder, waves)
    return uvlo.figures(folder, vdd)


# ----------------------------------------------------------------------
# Known thresholds
# ----------------------------------------------------------------------
@pytest.mark.parametrize("v_rise, v_fall", [(1.52, 1.49), (1.45, 1.30)])
def test_thresholds(tmp_path, v_rise, v_fall):
    figures = measured(tmp_path, comparator(v_rise, v_fall))
    assert figures["v_rise_v"] == pytest.approx(v_rise, abs=1e-3)
    assert figures["v_fall_v"] == pytest.approx(v_fall, abs=1e-3)
    assert figures["hyst_mv"] == pytest.approx((v_rise - v_fall) * 1e3, abs=1.0)


def test_edges_judged_at_half_supply(tmp_path):
    # rst leaves vdd over 40 us of the slow rise, 40 mV of supply, centred on
    # 1.52 V, so only a comparison with vdd / 2 finds 1.52 V
    waves = comparator(1.52, 1.49)
    centre = crossing(0, uvlo.RISE_END_S, 1.52)
    share = np.clip(0.5 - (waves["time"] - centre) / 40e-6, 0, 1)
    rising = waves["time"] < uvlo.RISE_END_S
    waves["rst"] = np.where(rising, waves["vdd"] * share, waves["rst"])
    assert measured(tmp_path, waves)["v_rise_v"] == pytest.approx(1.52, abs=1e-3)


def test_edges_read_from_their_own_ramps(tmp_path):
    # a lockout that releases low and asserts high shows negative hysteresis
    figures = measured(tmp_path, comparator(1.40, 1.50))
    assert figures["v_rise_v"] == pytest.approx(1.40, abs=1e-3)
    assert figures["v_fall_v"] == pytest.approx(1.50, abs=1e-3)
    assert figures["hyst_mv"] == pytest.approx(-100, abs=1.0)


@pytest.mark.parametrize("delay", [0.2e-6, 0.45e-6])
def test_delay(tmp_path, delay):
    figures = measured(tmp_path, comparator(1.52, 1.49, delay=delay))
    assert figures["delay_us"] == pytest.approx(delay * 1e6, abs=0.005)


@pytest.mark.parametrize("idd", [0.4e-6, 0.8e-6])
def test_supply_current(tmp_path, idd):
    figures = measured(tmp_path, comparator(1.52, 1.49, idd=idd))
    assert figures["idd_ua"] == pytest.approx(idd * 1e6, rel=1e-6)


def test_current_window_only(tmp_path):
    waves = comparator(1.52, 1.49)
    # the first 100 us at the top of the rise are left to settle
    waves["isup"] = np.where(waves["time"] < 2.1e-3, -5e-6, -0.5e-6)
    assert measured(tmp_path, waves)["idd_ua"] == pytest.approx(0.5, rel=1e-3)


def test_low_supply_levels(tmp_path):
    waves = comparator(1.52, 1.49)
    low = (waves["time"] < uvlo.RISE_END_S) & (waves["vdd"] >= 0.8) & (waves["vdd"] <= 1.49)
    waves["rst"] = np.where(low, waves["vdd"] - 0.06, waves["rst"])
    waves["rstb"] = np.where(low, 0.02, waves["rstb"])

    # between v_fall and v_rise rst may sag further, it is not judged there
    above = (waves["time"] < uvlo.RISE_END_S) & (waves["vdd"] > 1.495) & (waves["vdd"] < 1.515)
    waves["rst"] = np.where(above, waves["vdd"] - 0.3, waves["rst"])
    figures = measured(tmp_path, waves)
    assert figures["rst_sag_mv"] == pytest.approx(60, abs=0.5)
    assert figures["rstb_peak_mv"] == pytest.approx(20, abs=0.5)


def test_below_check_level_ignored(tmp_path):
    waves = comparator(1.52, 1.49)
    dark = (waves["time"] < uvlo.RISE_END_S) & (waves["vdd"] < 0.7)
    waves["rst"] = np.where(dark, 0.0, waves["rst"])
    figures = measured(tmp_path, waves)
    assert figures["v_rise_v"] == pytest.approx(1.52, abs=1e-3)
    assert figures["rst_sag_mv"] == pytest.approx(0, abs=0.1)


# ----------------------------------------------------------------------
# Rejected runs
# ----------------------------------------------------------------------
def test_missing_file(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        uvlo.figures(tmp_path, VDD)


def test_garbled_file(tmp_path):
    (tmp_path / uvlo.SOURCE).write_text((CASES / "uvlo_garbled.dat").read_text())
    with pytest.raises(BenchError, match="garbled|columns"):
        uvlo.figures(tmp_path, VDD)


def test_cut_short(tmp_path):
    waves = comparator(1.52, 1.49)
    keep = waves["time"] < uvlo.DROP_START_S
    with pytest.raises(BenchError, match="runs from"):
        measured(tmp_path, {name: values[keep] for name, values in waves.items()})


@pytest.mark.parametrize("level", ["high", "low"])
def test_rst_never_toggles(tmp_path, level):
    waves = comparator(1.52, 1.49)
    waves["rst"] = waves["vdd"] if level == "high" else np.zeros_like(waves["vdd"])
    with pytest.raises(BenchError, match="never toggles"):
        measured(tmp_path, waves)


def test_rst_chatter(tmp_path):
    waves = comparator(1.52, 1.49)
    blip = (waves["time"] > 1.8e-3) & (waves["time"] < 1.81e-3)
    waves["rst"] = np.where(blip, waves["vdd"], waves["rst"])
    with pytest.raises(BenchError, match="toggles 3 times"):
        measured(tmp_path, waves)


def test_rst_wrong_polarity(tmp_path):
    waves = comparator(1.52, 1.49)
    waves["rst"] = waves["vdd"] - waves["rst"]
    with pytest.raises(BenchError, match="wrong way|not released"):
        measured(tmp_path, waves)


def test_no_assert_on_fast_fall(tmp_path):
    waves = comparator(1.52, 1.49)
    fast = waves["time"] >= uvlo.DROP_START_S
    waves["rst"] = np.where(fast, 0.0, waves["rst"])
    with pytest.raises(BenchError, match="fast fall"):
        measured(tmp_path, waves)


def test_supply_off_waveform(tmp_path):
    waves = comparator(1.52, 1.49)
    waves["vdd"] = waves["vdd"] * 0.98
    with pytest.raises(BenchError, match="supply waveform"):
        measured(tmp_path, waves)


def test_supply_of_another_corner(tmp_path):
    write(tmp_path, comparator(1.52, 1.49, vdd=1.8))
    with pytest.raises(BenchError, match="supply waveform"):
        uvlo.figures(tmp_path, VDD)


# ----------------------------------------------------------------------
# Deck and command line
# ----------------------------------------------------------------------
def deck_text():
    return re.sub(r"\n\+", " ", DECK.read_text())


def test_deck_columns():
    for line in deck_text().splitlines():
        words = line.split()
        if words[:2] == ["wrdata", uvlo.SOURCE]:
            names = [re.sub(r"^[vi]\((.*)\)$", r"\1", word) for word in words[2:]]
            assert names == ["vdd", "rst", "rstb", "Vsup"]
            return
    raise AssertionError(f"the deck writes no {uvlo.SOURCE}")


def test_deck_waveform():
    match = re.search(r"^Vsup\s+supply\s+0\s+PWL\(([^)]*)\)", deck_text(), re.M)
    assert match, "no PWL supply in the deck"
    words = match[1].split()
    times = [float(word.replace("m", "e-3")) for word in words[0::2]]
    levels = [VDD if word == "{vdd}" else float(word) for word in words[1::2]]
    assert np.allclose(uvlo.supply(np.array(times), VDD), levels)
    assert times[-1] == pytest.approx(uvlo.END_S)
    assert len(times) == 8


def run_main(folder, vdd=str(VDD)):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd}
    return subprocess.run([sys.executable, "-m", "pheref.uvlo"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_main_prints_figures(tmp_path):
    write(tmp_path, comparator(1.52, 1.49))
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups()
                   for line in result.stdout.splitlines())
    assert set(figures) == {"v_rise_v", "v_fall_v", "hyst_mv", "idd_ua", "delay_us",
                            "rst_sag_mv", "rstb_peak_mv"}
    assert float(figures["v_rise_v"]) == pytest.approx(1.52, abs=1e-3)


@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_main_fails_without_figures(tmp_path, case):
    if case == "garbled":
        (tmp_path / uvlo.SOURCE).write_text((CASES / "uvlo_garbled.dat").read_text())
    result = run_main(tmp_path)
    assert result.returncode == 1
    assert "=" not in result.stdout


def test_main_rejects_bad_supply(tmp_path):
    result = run_main(tmp_path, vdd="high")
    assert result.returncode == 2
    assert result.stdout == ""
