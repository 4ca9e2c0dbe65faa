# ----------------------------------------------------------------------
# test_curves.py    Readers and scales of the datasheet curves
# ----------------------------------------------------------------------
import struct
import zlib

import numpy as np
import pytest

from doc import curves
from doc.curves import Axis, CurveError, bode, decade_ticks, linear_ticks, rejection_db
from pheref.tc import POINTS, TEMPS_C
from pheref.trimmed import VECTORS, BenchError

# vref, vdd, ptat_top, q2_emitter, unit_emitter, ctat_top, ptat_gate, ctat_gate
NODES = [0.5, 1.7998, 0.81, 0.7678, 0.81, 0.8115, 0.543, 0.49]


def vref_of(temp):
    return 0.504 + 2e-6 * temp + 1e-8 * temp ** 2


# ----------------------------------------------------------------------
# tc run folder
# ----------------------------------------------------------------------
def tc_folder(path, temps=TEMPS_C, mended="", rows=None):
    log = "".join(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n" for temp in temps)
    (path / "tc.log").write_text(log)
    (path / "mended_points.txt").write_text(mended)
    blocks = []
    for index, temp in enumerate(TEMPS_C):
        values = [vref_of(temp), *NODES[1:]]
        row = " ".join(f"{value:.10e}" for value in [values[0], *values])
        blocks.append(f" {'vref' if index == 0 else 'supply'}  {'  '.join(VECTORS)}\n {row}\n")
    if rows is not None:
        blocks = rows(blocks)
    (path / POINTS).write_text("".join(blocks))
    return path


def test_tc_curve_known_answer(tmp_path):
    temps, vref = curves.tc_curve(tc_folder(tmp_path))
    assert temps.tolist() == list(TEMPS_C)
    assert vref == pytest.approx([vref_of(temp) for temp in TEMPS_C], abs=1e-12)
    assert vref[TEMPS_C.index(125)] - vref[0] == pytest.approx(165 * 2e-6 + 1e-8 * (125**2 - 40**2))


@pytest.mark.parametrize("fault", ["missing", "garbled", "short", "mended", "order"])
def test_tc_curve_refuses(tmp_path, fault):
    if fault == "missing":
        tc_folder(tmp_path)
        (tmp_path / POINTS).unlink()
    elif fault == "garbled":
        tc_folder(tmp_path, rows=lambda blocks: blocks[:3] + [blocks[3].replace("1.7998000", "1.79980O0")]
                  + blocks[4:])
    elif fault == "short":
        tc_folder(tmp_path, rows=lambda blocks: blocks[:-1])
    elif fault == "mended":
        tc_folder(tmp_path, mended="1.8 V 25 C\n")
    else:
        swapped = list(TEMPS_C)
        swapped[0], swapped[1] = swapped[1], swapped[0]
        tc_folder(tmp_path, temps=swapped)
    with pytest.raises((CurveError, BenchError)):
        curves.tc_curve(tmp_path)


# ----------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------
def test_temperature_runs(tmp_path):
    for name in ["ss_cold_temp_-40.0_vdd_1.62", "ss_cold_temp_125.0_vdd_1.62", "tt_temp_-40.0_vdd_1.62", "ss_cold"]:
        (tmp_path / "spec/startup" / name).mkdir(parents=True)
    runs = curves.temperature_runs(tmp_path, "startup", "ss_cold")
    assert sorted(runs) == [-40.0, 125.0]
    assert runs[-40.0] == (tmp_path / "spec/startup/ss_cold_temp_-40.0_vdd_1.62", 1.62)
    with pytest.raises(CurveError):
        curves.temperature_runs(tmp_path, "startup", "ff_hot")
    with pytest.raises(CurveError):
        curves.run_folder(tmp_path, "startup", "ff_hot")


# ----------------------------------------------------------------------
# Scaling
# ----------------------------------------------------------------------
def test_rejection_db():
    vdd = np.array([1.0, 2.0, 1j])
    assert rejection_db(vdd * 0.01, vdd) == pytest.approx([40.0, 40.0, 40.0])
    assert rejection_db([0.5, 0.001j], [1.0, 1.0]) == pytest.approx([6.0206, 60.0], abs=1e-4)
    for vref, supply in [([0.0], [1.0]), ([0.1, 0.1], [1.0])]:
        with pytest.raises(CurveError):
            rejection_db(vref, supply)


def test_bode_unwraps_past_minus_180():
    pole = 1e3
    freq = np.logspace(1, 7, 121)
    gain = 1e3 / (1 + 1j * freq / pole) ** 3
    db, deg = bode(gain)
    assert db[0] == pytest.approx(60.0, abs=1e-2)
    at_pole = np.argmin(abs(freq - pole))
    assert db[at_pole] == pytest.approx(60 - 3 * 10 * np.log10(2), abs=1e-6)
    assert deg[at_pole] == pytest.approx(-135.0)
    assert deg[-1] == pytest.approx(-270.0, abs=0.1)
    assert np.all(np.diff(deg) < 0)
    with pytest.raises(CurveError):
        bode([1.0, 0.0])


def test_ticks_and_axes():
    assert linear_ticks(503.6, 505.2) == [503.5, 504.0, 504.5, 505.0, 505.5]
    assert linear_ticks(-40, 125, step=20)[0] == -40 and linear_ticks(-40, 125, step=20)[-1] == 140
    assert decade_ticks(10, 1e7) == [10.0 ** power for power in range(1, 8)]
    assert curves.si_label(1e3) == "1k" and curves.si_label(1e8) == "100M"

    axis = Axis([503.5, 504.0, 504.5], 400, 100)
    assert axis.texts == ["503.5", "504.0", "504.5"]
    assert axis([503.5, 504.0, 504.5]).tolist() == [400, 250, 100]
    limited = Axis(linear_ticks(-40, 125, step=20), 0, 165, limits=(-40, 125))
    assert limited.ticks[-1] == 120 and limited.texts[0] == "\u221240"
    assert float(limited(27)) == pytest.approx(67)
    assert Axis([10, 100, 1000], 0, 200, log=True)([10, 100, 1000]).tolist() == [0, 100, 200]
    with pytest.raises(CurveError):
        Axis([1.0, 1.0], 0, 100)


def test_png_comment():
    header = b"\x89PNG\r\n\x1a\n" + struct.pack(">I", 13) + b"IHDR" + bytes(17)
    image = curves.with_comment(header + b"IEND", "Generated by doc/curves.py")
    length, = struct.unpack(">I", image[33:37])
    payload = image[41:41 + length]
    assert image[37:41] == b"tEXt" and payload == b"Comment\0Generated by doc/curves.py"
    assert struct.unpack(">I", image[41 + length:45 + length])[0] == zlib.crc32(b"tEXt" + payload)
    with pytest.raises(CurveError):
        curves.with_comment(b"GIF89a" + bytes(40), "text")
