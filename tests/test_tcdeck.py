# ----------------------------------------------------------------------
# test_tcdeck.py    Bench deck run on the kit's resistor TC
# ----------------------------------------------------------------------
from pathlib import Path

import pytest

from pheref import tcdeck
from pheref.tcdeck import BenchError, corner_temperature, deck_body, run_text, with_passives

CASES  = Path(__file__).resolve().parent / "cases"
HEADER = (CASES / "tcdeck_header.spice").read_text()


# ----------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------
def test_passives_low_known_answer():
    changed = [(old, new) for old, new in
               zip(HEADER.splitlines(), with_passives(HEADER, "low").splitlines()) if old != new]
    assert changed == [
        (".include KIT/continuous/parameters_res_high.spice",
         ".include KIT/continuous/parameters_res_low.spice"),
        (".include KIT/continuous/parameters_cap_high.spice",
         ".include KIT/continuous/parameters_cap_low.spice"),
        (".include KIT/rescap/res_high__cap_high.spice",
         ".include KIT/rescap/res_low__cap_low.spice"),
        (".include KIT/rescap/res_high__cap_high__lin.spice",
         ".include KIT/rescap/res_low__cap_low__lin.spice"),
    ]


def test_passives_leave_transistors_and_drop_the_word_parameter():
    text = with_passives(HEADER, "low")
    assert "parameters_fet_ss.spice" in text and "corners/ss.spice" in text
    assert ".param passives" not in text
    assert with_passives(with_passives(HEADER, "low"), "high") == with_passives(HEADER, "high")


@pytest.mark.parametrize("level", ["typical", "", "LOW"])
def test_passives_unknown_level_fails(level):
    with pytest.raises(BenchError, match="is not one of"):
        with_passives(HEADER, level)


@pytest.mark.parametrize("line", [".include KIT/rescap/res_high__cap_high__lin.spice\n",
                                  ".include KIT/continuous/parameters_cap_high.spice\n"])
def test_passives_header_without_a_corner_file_fails(line):
    with pytest.raises(BenchError, match="header holds"):
        with_passives(HEADER.replace(line, ""), "low")


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
def test_deck_body_resolves_root():
    title, body = deck_body("pheref x: a bench\n.include $ROOT/spice/pheref.spice\n.end\n",
                            Path("/project"))
    assert title == "pheref x: a bench"
    assert body == ".include /project/spice/pheref.spice\n.end"


@pytest.mark.parametrize("text", ["", "* no title\n.end\n", ".include x\n", "\n.end\n"])
def test_deck_without_title_fails(text):
    with pytest.raises(BenchError, match="title line"):
        deck_body(text, Path("/project"))


def test_run_text_sets_temperature_supply_and_cells():
    text = run_text("t", Path("/h.spice"), Path("/n.spice"), [Path("/a.spice")], "X1 a b c\n.end",
                    125.0, 1.62)
    assert text.splitlines()[:6] == ["t", '.include "/h.spice"', ".temp 125", ".param vdd=1.62",
                                     '.include "/n.spice"', '.include "/a.spice"']


@pytest.mark.parametrize("value", ["", "hot", "1.9e", "200"])
def test_garbled_temperature_fails(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_TEMP", value)
    with pytest.raises(BenchError):
        corner_temperature()


@pytest.mark.parametrize("value, expected", [("-40", -40.0), ("125.0", 125.0)])
def test_temperature_known_answer(monkeypatch, value, expected):
    monkeypatch.setenv("SIGNOFF_TEMP", value)
    assert corner_temperature() == expected


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def test_main_needs_a_deck_and_a_post(capsys):
    assert tcdeck.main(["benches/uvlo.sp"]) == 2
    assert "usage" in capsys.readouterr().err


def test_main_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    assert tcdeck.main(["benches/uvlo.sp", "pheref.uvlo"]) == 1
    assert "through signoff" in capsys.readouterr().err
