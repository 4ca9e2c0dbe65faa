# ----------------------------------------------------------------------
# pheref_ctat_amp.py    A2, two-stage Miller amplifier of the converter
# ----------------------------------------------------------------------
from schgen import mim, mos, wire, xhigh

TITLE = "A2 without its input pair: tail, load, second stage, compensation"

PINS = ["vdd", "vss", "tail", "drain_p", "drain_n", "out", "tail_bias", "load_bias",
        "floor_gate"]


def devices():
    parts = [
        mos("MT", "pfet_01v8", "tail", "tail_bias", "vdd", "vdd", 4, 8, 1,
            "tail, half a mirror unit, 0.5 uA keeps the input gm low"),
        mos("MTF", "pfet_01v8", "tail", "floor_gate", "vdd", "vdd", 0.5, 20, 1,
            "tail floor, about 0.6 uA while the start-up sense is low, carries the "
            "first stage through a dip of the core current, off in the zero state"),
        mos("ML1", "nfet_01v8_lvt", "drain_n", "drain_n", "vss", "vss", 4, 2, 1,
            "load diode, lvt for headroom at ff and 125 C, small so the mirror "
            "pole stays near 10 MHz, the A2 offset reaches vref only x0.4"),
        mos("ML2", "nfet_01v8_lvt", "drain_p", "drain_n", "vss", "vss", 4, 2, 1,
            "load, matches ML1"),
        mos("MS", "nfet_01v8_lvt", "out", "drain_p", "vss", "vss", 60, 3, 1,
            "second stage, about 4 uA, pushes the ctat_gate pole past 3 MHz"),
        mos("MSL", "pfet_01v8", "out", "load_bias", "vdd", "vdd", 32, 8, 1,
            "second-stage load, 4 units of pbias, 4 uA"),
        xhigh("RZ", "comp", "drain_p", "vss", "0p35", 2.2,
              "nulling resistor, 15 kOhm, just above 1/gm of MS"),
    ]
    for index in range(4):
        parts.append(mim(f"CC{index + 1}", "out", "comp", 30, 30,
                         "Miller capacitor, 4 x 1.9 pF, local loop gain gm3 R2 near 7"
                         if index == 0 else ""))
    for index in range(4):
        parts.append(mim(f"CF{index + 1}", "drain_n", "vdd", 30, 30,
                         "supply feed-forward, equal to the Miller capacitance"
                         if index == 0 else ""))
    parts += [
        wire("CW_comp", "comp", "20f"),
        wire("CW_out", "out", "20f"),
        wire("CW_tail", "tail", "10f"),
    ]
    return parts
