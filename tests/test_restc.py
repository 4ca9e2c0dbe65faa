# ----------------------------------------------------------------------
# test_restc.py    Resistor copy with the body TC restored
# ----------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from pheref import restc
from pheref.restc import (COPY_NAME, HEADER_NAME, CopyError, body_tc, header_with_copy,
                          kit_include, kit_with_tc, write_header)

CASES   = Path(__file__).resolve().parent / "cases"
KIT     = (CASES / "restc_resistors.spice").read_text()
COPY    = (CASES / "restc_resistors_tc.spice").read_text()
HEADER  = (CASES / "restc_header.spice").read_text()
CARD    = ("rbody t1 t2 resbody r = {rbody*(1+0.1*abs(v(t1,t2)))*\n"
           "+ (1.2+0.04*tanh(v(sub,r1))) / 1.2 }")
MODEL   = ".model resbody r tc1 = {-1.0e-3-5e-7*sheet_rs} tc2 = 3e-6 tnom = 25"
INCLUDE = ".include KIT/continuous/models_resistors.spice"


def kit_folder(folder):
    """A made-up kit under folder holding the case's resistor file."""
    (folder / "kit/continuous").mkdir(parents=True)
    shutil.copy(CASES / "restc_resistors.spice", folder / "kit/continuous/models_resistors.spice")
    return folder / "kit"


# ----------------------------------------------------------------------
# Kit file
# ----------------------------------------------------------------------
def test_copy_known_answer():
    assert kit_with_tc(KIT) == COPY


def test_copy_changes_the_body_card_alone():
    changed = [(old, new) for old, new in zip(KIT.splitlines(), COPY.splitlines()) if old != new]
    assert changed == [("+ (1.2+0.04*tanh(v(sub,r1))) / 1.2 }",
                        "+ (1.2+0.04*tanh(v(sub,r1))) / 1.2 } "
                        "tc1={-1.0e-3-5e-7*sheet_rs} tc2=3e-6 tnom=25")]


def test_body_tc_reads_the_model_line():
    assert body_tc("tc1 = {-1e-3-5e-7*rs} tc2 = 3e-6 tnom = 25") == \
        {"tc1": "{-1e-3-5e-7*rs}", "tc2": "3e-6", "tnom": "25"}
    assert body_tc("tnom=20 TC2=1e-6 tc1=-2e-3") == {"tc1": "-2e-3", "tc2": "1e-6", "tnom": "20"}


@pytest.mark.parametrize("line, message", [
    ("tc1 = -1e-3 tc2 = 3e-6",                "no tnom"),
    ("tc2 = 3e-6 tnom = 25",                  "no tc1"),
    ("tc1 = -1e-3 tc1 = -2e-3 tc2 = 0 tnom = 25", "tc1 is set twice"),
])
def test_body_tc_rejects(line, message):
    with pytest.raises(CopyError, match=message):
        body_tc(line)


@pytest.mark.parametrize("case, message", [
    ("no body",      r"rbody instance .* 0 times"),
    ("two bodies",   r"rbody instance .* 2 times"),
    ("no model",     r"\.model resbody .* 0 times"),
    ("two models",   r"\.model resbody .* 2 times"),
    ("no subckt",    r"\.subckt .* 0 times"),
    ("two subckts",  r"\.subckt .* 2 times"),
    ("tc on card",   "already sets tc1"),
])
def test_copy_rejects(case, message):
    body = KIT[KIT.index(".subckt  sky130_fd_pr__res_xhigh_po"):]
    text = {
        "no body":     KIT.replace(CARD, ""),
        "two bodies":  KIT.replace(CARD, CARD + "\n" + CARD),
        "no model":    KIT.replace(MODEL, ""),
        "two models":  KIT.replace(MODEL, MODEL + "\n" + MODEL),
        "no subckt":   KIT.replace("sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_high_po"),
        "two subckts": KIT + "\n" + body,
        "tc on card":  KIT.replace("/ 1.2 }", "/ 1.2 } tc1=-1e-3"),
    }[case]
    with pytest.raises(CopyError, match=message):
        kit_with_tc(text)


def test_lines_outside_the_body_are_not_read():
    other = ".model rmodel r tc1 = -1e-4 tnom = 25"
    extra = f"{other}\n.model resbody r tc1 = 5 tc2 = 5 tnom = 5\nrbody t1 t2 resbody r = 1"
    assert kit_with_tc(KIT.replace(other, extra)) == COPY.replace(other, extra)


# ----------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------
def test_header_known_answer():
    text = header_with_copy(HEADER, Path("/run/models_resistors_tc.spice"))
    assert text == HEADER.replace(INCLUDE, ".include /run/models_resistors_tc.spice")


def test_header_keeps_quotes():
    quoted = HEADER.replace(INCLUDE, '.include "KIT/continuous/models_resistors.spice"')
    text = header_with_copy(quoted, Path("/run/copy.spice"))
    assert '.include "/run/copy.spice"\n' in text
    assert kit_include(quoted)[1] == Path("KIT/continuous/models_resistors.spice")


@pytest.mark.parametrize("case", ["missing", "twice", "other file", "commented"])
def test_header_rejects(case):
    text = {
        "missing":    HEADER.replace(INCLUDE + "\n", ""),
        "twice":      HEADER.replace(INCLUDE, INCLUDE + "\n" + INCLUDE),
        "other file": HEADER.replace("models_resistors", "models_capacitors"),
        "commented":  HEADER.replace(INCLUDE, "*" + INCLUDE),
    }[case]
    with pytest.raises(CopyError, match=r"\.include of continuous/models_resistors\.spice"):
        header_with_copy(text, Path("/run/copy.spice"))


def test_write_header_into_the_run_folder(tmp_path):
    kit = kit_folder(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace("KIT", str(kit)))
    run = tmp_path / "run"
    run.mkdir()

    written = write_header(header, run)
    assert written == run / HEADER_NAME
    assert (run / COPY_NAME).read_text() == COPY
    assert written.read_text() == header.read_text().replace(
        f"{kit}/continuous/models_resistors.spice", str((run / COPY_NAME).resolve()))


def test_write_header_follows_a_relative_include(tmp_path):
    kit_folder(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace("KIT", "kit"))
    write_header(header, tmp_path)
    assert (tmp_path / COPY_NAME).read_text() == COPY


def test_write_header_without_the_kit_file(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace("KIT", str(tmp_path / "nokit")))
    with pytest.raises(CopyError, match="cannot read the kit file"):
        write_header(header, tmp_path)
    assert not (tmp_path / HEADER_NAME).exists()


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def test_main_fails_without_output(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(INCLUDE + "\n", ""))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert restc.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "found 0 times" in captured.err

    monkeypatch.delenv("SIGNOFF_DIR")
    assert restc.main() == 2
    assert capsys.readouterr().out == ""


def test_main_writes_the_header(tmp_path, monkeypatch, capsys):
    kit = kit_folder(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace("KIT", str(kit)))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert restc.main() == 0
    assert capsys.readouterr().out.strip() == str(tmp_path / HEADER_NAME)
