# ----------------------------------------------------------------------
# pheref_ptat_amp.py    A1, two-stage Miller amplifier of the PTAT loop
# ----------------------------------------------------------------------
from schgen import mim, mos, wire, xhigh

TITLE = "A1 without its input pair: tail, load, second stage, compensation"

PINS = ["vdd", "vss", "tail", "drain_p", "drain_n", "out", "tail_bias", "load_bias",
        "floor_gate"]


def devices():
    return [
        mos("MT", "pfet_01v8", "tail", "tail_bias", "vdd", "vdd", 16, 8, 1,
            "tail, two mirror units, 2 uA PTAT, moves the load mirror pole past 1.5 MHz"),
        mos("MTF", "pfet_01v8", "tail", "floor_gate", "vdd", "vdd", 1, 20, 1,
            "tail floor, about 1.2 uA while the start-up sense is low, carries the "
            "first stage through a dip of the core current, off in the zero state; "
            "half of it left a limit cycle with the supply feed-forward at -40 C, 1.98 V"),
        mos("ML1", "nfet_01v8_lvt", "drain_n", "drain_n", "vss", "vss", 20, 7, 1,
            "load diode, lvt keeps the pair saturated at ff and 125 C, 140 um2"),
        mos("ML2", "nfet_01v8_lvt", "drain_p", "drain_n", "vss", "vss", 20, 7, 1,
            "load, matches ML1"),
        mos("MS", "nfet_01v8_lvt", "out", "drain_p", "vss", "vss", 60, 3, 1,
            "second stage, about 4 uA, pushes the ptat_gate pole past 3 MHz"),
        mos("MSL", "pfet_01v8", "out", "load_bias", "vdd", "vdd", 32, 8, 1,
            "second-stage load, 4 units of pbias, 4 uA"),
        mim("CC1", "out", "comp", 30, 30, "Miller capacitor, 2 x 1.9 pF"),
        mim("CC2", "out", "comp", 30, 30),
        xhigh("RZ", "comp", "drain_p", "vss", "0p35", 8,
              "nulling resistor, 53 kOhm, zero near the crossover wins back "
              "the phase that the supply feed-forward doublet costs"),
        mim("CF1", "drain_n", "vdd", 30, 30,
            "supply feed-forward, equal to the Miller capacitance, so the "
            "mirror gates follow vdd above the loop bandwidth"),
        mim("CF2", "drain_n", "vdd", 30, 30),
        wire("CW_comp", "comp", "10f"),
        wire("CW_out", "out", "20f"),
        wire("CW_tail", "tail", "10f"),
    ]
