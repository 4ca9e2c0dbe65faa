# ----------------------------------------------------------------------
# pheref_core.py    Matched devices: pnp array, resistors, input pairs
# ----------------------------------------------------------------------
from schgen import mos, pnp, xhigh

TITLE = "bandgap core, every matched device"

PINS = ["vss", "unit_emitter", "ptat_top", "ctat_top", "vref",
        "rout_b4", "rout_b3", "rout_b2", "rout_b1", "rout_b0",
        "a1_tail", "a1_drain_p", "a1_drain_n",
        "a2_tail", "a2_drain_p", "a2_drain_n"]

# ---------------------------------------------------------------- resistor unit
# One res_xhigh_po unit (2.85 x 3.4 um, about 2.44 kOhm) builds every
# resistor, so the sheet resistance drops out of the output.

UNIT_WIDTH = "2p85"
UNIT_LENGTH = 3.4
R1_UNITS = 11
R2_UNITS = 54
RFIX_UNITS = 79


def string(prefix, top, bottom, count, note):
    devices = []
    for index in range(count):
        upper = top if index == 0 else f"{prefix.lower()}_{index}"
        lower = bottom if index == count - 1 else f"{prefix.lower()}_{index + 1}"
        devices.append(xhigh(f"{prefix}{index + 1}", upper, lower, "vss",
                             UNIT_WIDTH, UNIT_LENGTH, note if index == 0 else ""))
    return devices


def devices():
    parts = []

    # pnp array, 1:8
    parts.append(pnp("Q1", "unit_emitter", "vss", "vss",
                     "Q1, unit pnp, centre of the 3 x 3 array"))
    for index in range(8):
        parts.append(pnp(f"Q2_{index + 1}", "q2_emitter", "vss", "vss",
                         "Q2, eight units around Q1" if index == 0 else ""))

    # PTAT, CTAT and output resistors
    parts += string("R1_", "ptat_top", "q2_emitter", R1_UNITS,
                    f"R1, {R1_UNITS} units, dVBE / R1 = 2.0 uA")
    parts += string("R2_", "ctat_top", "vss", R2_UNITS,
                    f"R2, {R2_UNITS} units, zero TC with the kit's body TC restored")
    parts += string("RF_", "vref", "rfix_half", RFIX_UNITS,
                    f"ROUT fixed part, {RFIX_UNITS} units plus half a unit")
    parts.append(xhigh("RF_HA", "rfix_half", "rout_b4", "vss", UNIT_WIDTH,
                       UNIT_LENGTH, "half unit, two in parallel, centres mid-code"))
    parts.append(xhigh("RF_HB", "rfix_half", "rout_b4", "vss", UNIT_WIDTH,
                       UNIT_LENGTH))

    # trim segments, binary in LSB = half a unit
    parts += string("RT4_", "rout_b4", "rout_b3", 8, "bit 4 segment, 16 LSB")
    parts += string("RT3_", "rout_b3", "rout_b2", 4, "bit 3 segment, 8 LSB")
    parts += string("RT2_", "rout_b2", "rout_b1", 2, "bit 2 segment, 4 LSB")
    parts.append(xhigh("RT1_1", "rout_b1", "rout_b0", "vss", UNIT_WIDTH,
                       UNIT_LENGTH, "bit 1 segment, 2 LSB"))
    parts.append(xhigh("RT0_A", "rout_b0", "vss", "vss", UNIT_WIDTH, UNIT_LENGTH,
                       "bit 0 segment, LSB = two units in parallel"))
    parts.append(xhigh("RT0_B", "rout_b0", "vss", "vss", UNIT_WIDTH, UNIT_LENGTH))

    # A1 input pair
    parts.append(mos("MA1P", "pfet_01v8_lvt", "a1_drain_p", "ptat_top", "a1_tail",
                     "a1_tail", 108, 2.7, 4,
                     "A1 (+), 292 um2 for the 5 mV untrimmed sigma, bulk on source"))
    parts.append(mos("MA1N", "pfet_01v8_lvt", "a1_drain_n", "unit_emitter",
                     "a1_tail", "a1_tail", 108, 2.7, 4, "A1 (-), matches MA1P"))
    parts.append(mos("MA1D1", "pfet_01v8_lvt", "a1_tail", "a1_tail", "a1_tail",
                     "a1_tail", 27, 2.7, 1, "A1 pair end dummies"))
    parts.append(mos("MA1D2", "pfet_01v8_lvt", "a1_tail", "a1_tail", "a1_tail",
                     "a1_tail", 27, 2.7, 1))

    # A2 input pair
    parts.append(mos("MA2P", "pfet_01v8_lvt", "a2_drain_p", "ctat_top", "a2_tail",
                     "a2_tail", 20, 1, 2,
                     "A2 (+), offset reaches vref x0.4 only, small to unload ctat_top"))
    parts.append(mos("MA2N", "pfet_01v8_lvt", "a2_drain_n", "unit_emitter",
                     "a2_tail", "a2_tail", 20, 1, 2, "A2 (-), matches MA2P"))
    parts.append(mos("MA2D1", "pfet_01v8_lvt", "a2_tail", "a2_tail", "a2_tail",
                     "a2_tail", 10, 1, 1, "A2 pair end dummies"))
    parts.append(mos("MA2D2", "pfet_01v8_lvt", "a2_tail", "a2_tail", "a2_tail",
                     "a2_tail", 10, 1, 1))

    return parts
