# ----------------------------------------------------------------------
# test_yieldsweep.py    Mismatch, judging and inputs of the yield sweep
# ----------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from pheref import yieldsweep
from pheref.trimmed import SUPPLIES, TEMPS_C
from pheref.yieldsweep import (MID_CODE, YieldError, code_histogram, covariance, curves_mv,
                               draw, judge, mismatch, model_parameters, read_card,
                               read_tc_run, read_window, readings_mv, trim_nodes,
                               worst_sample)

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TC    = CASES / "yield_tc"
CARD  = CASES / "yield_model_card.spice"
OSDI  = ROOT / "build" / "model" / "pheref.osdi"

LOW, HIGH = 492.5, 507.5

# The four case samples hold offsets of +3, -3, +1, -1 mV and tilts of
# +2, -2, -2, +2 uV/K about a mean of 504 mV and 20 uV/K.
OFFSET_VAR = 20 / 3 * 1e-6
TILT_VAR   = 16 / 3 * 1e-12
CROSS      = 8 / 3 * 1e-9


@pytest.fixture
def tc_copy(tmp_path):
    folder = tmp_path / "tc"
    shutil.copytree(TC, folder)
    return folder


def sample_log(folder, index):
    return folder / "spec" / "tc" / f"tt_sample_{index}" / "command.log"


# ----------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------
def test_case_samples_read_in_order():
    values, seeds = read_tc_run(TC, count=4)
    assert seeds == [1, 2, 3, 4]
    assert values[0] == pytest.approx([507.0, 505.526, 509.156])
    assert values[3] == pytest.approx([503.0, 501.526, 505.156])


def test_offsets_and_tilts_about_the_mean():
    values, _ = read_tc_run(TC, count=4)
    offsets, tilts = mismatch(values)
    assert offsets == pytest.approx([3e-3, -3e-3, 1e-3, -1e-3], abs=1e-9)
    assert tilts == pytest.approx([2e-6, -2e-6, -2e-6, 2e-6], abs=1e-11)


def test_covariance_of_known_samples():
    values, _ = read_tc_run(TC, count=4)
    matrix = covariance(*mismatch(values))
    assert matrix[0, 0] == pytest.approx(OFFSET_VAR, rel=1e-6)
    assert matrix[1, 1] == pytest.approx(TILT_VAR, rel=1e-6)
    assert matrix[0, 1] == pytest.approx(CROSS, rel=1e-6)
    assert matrix[1, 0] == pytest.approx(CROSS, rel=1e-6)


def test_covariance_sign_follows_the_tilt():
    values, _ = read_tc_run(TC, count=4)
    offsets, tilts = mismatch(values)
    matrix = covariance(offsets, -tilts)
    assert matrix[0, 1] == pytest.approx(-CROSS, rel=1e-6)
    assert matrix[1, 1] == pytest.approx(TILT_VAR, rel=1e-6)


def test_draw_repeats_and_keeps_the_covariance():
    matrix = np.array([[OFFSET_VAR, CROSS], [CROSS, TILT_VAR]])
    first  = draw(matrix, 20000, seed=5)
    assert np.array_equal(first, draw(matrix, 20000, seed=5))
    assert not np.array_equal(first, draw(matrix, 20000, seed=6))
    found = np.cov(first.T)
    assert found[0, 0] == pytest.approx(OFFSET_VAR, rel=0.05)
    assert found[1, 1] == pytest.approx(TILT_VAR, rel=0.05)
    assert found[0, 1] == pytest.approx(CROSS, rel=0.1)


def test_draw_refuses_samples_without_spread():
    with pytest.raises(YieldError, match="positive definite"):
        draw(np.zeros((2, 2)), 10, seed=1)


# ----------------------------------------------------------------------
# Missing or garbled tc values
# ----------------------------------------------------------------------
def test_missing_log_fails(tc_copy):
    sample_log(tc_copy, 3).unlink()
    with pytest.raises(YieldError, match="missing"):
        read_tc_run(tc_copy, count=4)


def test_missing_sample_fails(tc_copy):
    shutil.rmtree(sample_log(tc_copy, 2).parent)
    with pytest.raises(YieldError, match="tt_sample_2"):
        read_tc_run(tc_copy, count=4)


def test_extra_sample_fails(tc_copy):
    shutil.copytree(sample_log(tc_copy, 4).parent, sample_log(tc_copy, 5).parent)
    with pytest.raises(YieldError, match="tt_sample_5"):
        read_tc_run(tc_copy, count=4)


@pytest.mark.parametrize("old, new, message", [
    ("vout_hot_mv = 509.1560", "vout_hot_mv = 5O9.1560", "not a number"),
    ("vout_hot_mv = 509.1560", "vout_hot_mv = nan", "not finite"),
    ("vout_hot_mv = 509.1560\n", "", "no vout_hot_mv"),
    ("vout_27_mv = 507.0000", "vout_27_mv = 507.0000\nvout_27_mv = 507.1", "twice"),
    ("mended_points = 0", "tc: error: no op of the sweep passed its checks", "garbled"),
])
def test_garbled_log_fails(tc_copy, old, new, message):
    path = sample_log(tc_copy, 1)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(YieldError, match=message):
        read_tc_run(tc_copy, count=4)


def test_missing_seed_fails(tc_copy):
    header = sample_log(tc_copy, 2).parent / "header.spice"
    header.write_text(header.read_text().replace(".option seed=2\n", ""))
    with pytest.raises(YieldError, match="seed"):
        read_tc_run(tc_copy, count=4)


def test_missing_run_fails(tmp_path):
    with pytest.raises(YieldError, match="did not finish"):
        read_tc_run(tmp_path / "absent", count=4)


# ----------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------
def flat(value):
    return np.full((len(SUPPLIES), len(TEMPS_C)), value)


def test_window_comes_from_the_limits():
    assert read_window(ROOT / "signoff" / "pheref.limits.toml") == (LOW, HIGH)


def test_curve_on_the_limits_passes():
    curve = flat(500.0)
    curve[0, 0], curve[2, -1] = LOW, HIGH
    passed, _, _, _ = judge(curve, LOW, HIGH)
    assert passed


def test_curve_just_below_fails_at_its_point():
    curve = flat(500.0)
    curve[1, 3] = LOW - 0.01
    assert judge(curve, LOW, HIGH) == (False, 1, 3, pytest.approx(LOW - 0.01))


def test_curve_just_above_fails_at_its_point():
    curve = flat(500.0)
    curve[2, 30] = HIGH + 0.01
    assert judge(curve, LOW, HIGH) == (False, 2, 30, pytest.approx(HIGH + 0.01))


def test_worst_point_is_the_nearest_limit():
    curve = flat(500.0)
    curve[0, 5], curve[2, 7] = 494.0, 506.2
    assert judge(curve, LOW, HIGH)[1:] == (2, 7, pytest.approx(506.2))
    curve[0, 5] = 493.0
    assert judge(curve, LOW, HIGH)[1:] == (0, 5, pytest.approx(493.0))


@pytest.mark.parametrize("below, above, worst", [
    (LOW - 0.01, HIGH + 0.02, "above"),
    (LOW - 0.02, HIGH + 0.01, "below"),
])
def test_worst_sample_in_both_orders(below, above, worst):
    points = {"below": judge(flat(below), LOW, HIGH), "above": judge(flat(above), LOW, HIGH)}
    assert not points["below"][0] and not points["above"][0]
    for order in (["below", "above"], ["above", "below"]):
        index = worst_sample([points[name] for name in order], LOW, HIGH)
        assert order[index] == worst


def test_judge_refuses_a_broken_curve():
    curve = flat(500.0)
    curve[1, 1] = np.nan
    with pytest.raises(YieldError):
        judge(curve, LOW, HIGH)


# ----------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------
def test_code_histogram():
    codes = [16, 17, 16, 31, 0, 16, np.int64(17)]
    assert code_histogram(codes) == {0: 1, 16: 3, 17: 2, 31: 1}
    assert list(code_histogram(codes)) == [0, 16, 17, 31]


@pytest.mark.parametrize("code", [32, -1, 16.0, True])
def test_code_histogram_refuses_bad_codes(code):
    with pytest.raises(YieldError):
        code_histogram([16, code])


def test_trim_pins_follow_the_bits():
    assert trim_nodes(MID_CODE) == ["0", "0", "0", "0", "vdd"]
    assert trim_nodes(27) == ["vdd", "vdd", "0", "vdd", "vdd"]


# ----------------------------------------------------------------------
# Model card
# ----------------------------------------------------------------------
KNOWN = model_parameters(ROOT / "model" / "pheref.va")


def test_case_card_reads_without_the_mismatch():
    name, pairs = read_card(CARD, KNOWN)
    keys = [key for key, _ in pairs]
    assert name == "nominal"
    assert len(keys) == len(KNOWN) - 2
    assert "offset" not in keys and "tilt" not in keys
    assert ("rfix", "194e3") in pairs


@pytest.mark.parametrize("old, new, message", [
    ("rfix=194e3", "rfix=19x4e3", "garbled"),
    ("rfix=194e3", "rfixed=194e3", "no parameter"),
    ("offset=0", "offset=1m", "nominal card"),
    ("+ )", "", "garbled card"),
    ("pheref_model (", "bsim4 (", "not a pheref_model"),
])
def test_bad_card_fails(tmp_path, old, new, message):
    text = CARD.read_text()
    assert old in text
    card = tmp_path / "card.spice"
    card.write_text(text.replace(old, new))
    with pytest.raises(YieldError, match=message):
        read_card(card, KNOWN)


def test_missing_card_fails(tmp_path):
    with pytest.raises(YieldError, match="missing"):
        read_card(tmp_path / "model_card.spice", KNOWN)


# ----------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------
def test_offset_and_tilt_reach_the_output(tmp_path):
    assert OSDI.is_file(), "run make model first"
    _, pairs = read_card(CARD, KNOWN)
    samples  = np.array([[0.0, 0.0], [10e-3, 0.0], [0.0, 100e-6]])
    readings = readings_mv(tmp_path, OSDI, pairs, samples)
    assert readings[1] - readings[0] == pytest.approx(10.0, abs=1e-3)
    assert readings[2] - readings[0] == pytest.approx(0.0, abs=1e-3)

    curves = curves_mv(tmp_path, OSDI, pairs, samples, [MID_CODE] * 3)
    assert curves.shape == (3, len(SUPPLIES), len(TEMPS_C))
    tilted = curves[2] - curves[0]
    assert tilted[1, -1] == pytest.approx(100e-3 * (TEMPS_C[-1] - 27), abs=1e-3)
    assert tilted[1, 0] == pytest.approx(100e-3 * (TEMPS_C[0] - 27), abs=1e-3)
    assert curves[1] - curves[0] == pytest.approx(np.full(curves[0].shape, 10.0), abs=1e-2)


def sweep_arguments(out, card=CARD):
    return ["--tc", str(TC), "--tc-samples", "4", "--count", "6", "--card", str(card),
            "--seed", "3", "--out", str(out)]


def test_sweep_writes_the_summary(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(yieldsweep, "git_commit", lambda: "0123abc")
    assert yieldsweep.main(sweep_arguments(tmp_path)) == 0
    text = (tmp_path / "summary.txt").read_text()
    assert text == capsys.readouterr().out
    assert "numpy seed    3\n" in text
    assert "tc seeds      1 2 3 4\n" in text
    assert "commit        0123abc\n" in text
    assert " of 6\n" in text
    counts = [int(line.split()[1]) for line in text.split("code  count\n")[1].splitlines()]
    assert sum(counts) == 6


def test_reading_outside_the_trim_range_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(yieldsweep, "git_commit", lambda: "0123abc")
    card = tmp_path / "card.spice"
    card.write_text(CARD.read_text().replace("n_ptat=0.5", "n_ptat=0.7"))
    assert yieldsweep.main(sweep_arguments(tmp_path, card)) == 1
    assert "trim rejects the reading" in capsys.readouterr().err
    assert not (tmp_path / "summary.txt").exists()


# ---------------------------------------------------------------- output range
def test_output_range_over_every_sample():
    first = np.array([[499.0, 500.0], [501.0, 506.0]])
    second = np.array([[493.5, 500.0], [500.0, 502.0]])
    for curves in ([first, second], [second, first]):
        assert yieldsweep.output_range(curves) == (493.5, 506.0)


def test_output_range_refuses_garbled_curves():
    with pytest.raises(yieldsweep.YieldError):
        yieldsweep.output_range([np.array([[500.0, np.nan]])])
    with pytest.raises(yieldsweep.YieldError):
        yieldsweep.output_range([])
