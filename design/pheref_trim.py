# ----------------------------------------------------------------------
# pheref_trim.py    Trim switches and their static drivers
# ----------------------------------------------------------------------
from schgen import mos, wire

TITLE = "five segment switches, each driven by a static inverter"

PINS = ["vdd", "vss", "trim4", "trim3", "trim2", "trim1", "trim0",
        "rout_b4", "rout_b3", "rout_b2", "rout_b1", "rout_b0"]


def devices():
    parts = []
    for bit in range(4, -1, -1):
        top = f"rout_b{bit}"
        bottom = f"rout_b{bit - 1}" if bit else "vss"
        gate = f"gate{bit}"
        first = bit == 4
        parts += [
            mos(f"MIP{bit}", "pfet_01v8", gate, f"trim{bit}", "vdd", "vdd", 1, 0.15, 1,
                "inverter, a high bit opens the switch" if first else ""),
            mos(f"MIN{bit}", "nfet_01v8", gate, f"trim{bit}", "vss", "vss", 0.5, 0.15, 1),
            mos(f"MSW{bit}", "nfet_01v8", top, gate, bottom, "vss", 160, 0.15, 32,
                "switch, sized at ff, 125 C, 1.62 V with the kit's resistor TC, "
                "where the LSB segment falls 22% and the 01111 to 10000 step "
                "of an 80 um switch reaches 3.01 mV" if first else ""),
            wire(f"CW_{gate}", gate, "5f"),
        ]
    return parts
