from schgen import Sheet, save

PORTS = [("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"),
         ("ipin", "senp"), ("ipin", "senn"), ("ipin", "vcm"), ("ipin", "ibias_p"), ("ipin", "ibias_n"),
         ("ipin", "trim4"), ("ipin", "trim3"), ("ipin", "trim2"), ("ipin", "trim1"), ("ipin", "trim0"),
         ("iopin", "vdd"), ("iopin", "vss")]

# kind, name, w, l, ng, drain, gate, source, bulk, reason for the size
DEVICES = [
    # bias inputs
    ("n", "MNB", "24u", "6u", 8, "ibias_p", "ibias_p", "vss", "vss",
     "8 fingers of 3u/6u take the 5 uA from ibias_p, 0.625 uA a finger"),
    ("p", "MPB", "12u", "1u", 2, "ibias_n", "ibias_n", "vdd", "vdd",
     "2 fingers of 6u/1u take the 5 uA into ibias_n, 2.5 uA a finger"),

    # input pair
    ("p", "MPT", "48u", "1u", 8, "tail", "ibias_n", "vdd", "vdd",
     "tail 20 uA, 8 fingers, about 60 mV above vdsat at ss 1.08 V -40 C"),
    ("p", "M1", "80u", "1u", 8, "foldn", "inp", "tail", "tail",
     "input pair 80u/1u, long for the drain resistance that the folding node sees, 80 um2 for offset"),
    ("p", "M2", "80u", "1u", 8, "foldp", "inn", "tail", "tail", "as M1"),

    # folding sinks and cascodes
    ("n", "MN1", "81u", "6u", 27, "foldn", "ibias_p", "vss", "vss",
     "folding sink 17 uA, 27 fingers, leaves a 5 uA output branch, 4.5 times the full-scale integrator current"),
    ("n", "MN2", "81u", "6u", 27, "foldp", "ibias_p", "vss", "vss", "as MN1"),
    ("n", "MNC1", "24u", "3u", 1, "outn", "vbn2", "foldn", "vss",
     "nmos cascode 24u/3u, long because this side sets the output resistance"),
    ("n", "MNC2", "24u", "3u", 1, "outp", "vbn2", "foldp", "vss", "as MNC1"),
    ("p", "MPC1", "16u", "1u", 2, "outn", "vbp2", "srcn", "vdd", "pmos cascode 16u/1u"),
    ("p", "MPC2", "16u", "1u", 2, "outp", "vbp2", "srcp", "vdd", "as MPC1"),
    ("p", "MPS1", "32u", "1u", 16, "srcn", "vcmfb", "vdd", "vdd",
     "top source 16 fingers against 8 in MPY, so the dda balances near vcm with a 5 uA branch"),
    ("p", "MPS2", "32u", "1u", 16, "srcp", "vcmfb", "vdd", "vdd", "as MPS1"),

    # cmfb tails
    ("n", "MNT1A", "6u", "6u", 2, "cs1a", "ibias_p", "vss", "vss", "two 0.625 uA fingers for each dda half"),
    ("n", "MNT1B", "6u", "6u", 2, "cs1b", "ibias_p", "vss", "vss", "as MNT1A"),
    ("n", "MNT2A", "6u", "6u", 2, "cs2a", "ibias_p", "vss", "vss", "as MNT1A"),
    ("n", "MNT2B", "6u", "6u", 2, "cs2b", "ibias_p", "vss", "vss", "as MNT1A"),

    # cmfb pairs and loads
    ("n", "MD1A", "10u", "1u", 2, "cmx", "senp", "cs1a", "vss",
     "dda pairs in weak inversion, 10u/1u"),
    ("n", "MD1B", "10u", "1u", 2, "vcmfb", "vcm", "cs1b", "vss", "as MD1A"),
    ("n", "MD2A", "10u", "1u", 2, "cmx", "senn", "cs2a", "vss", "as MD1A"),
    ("n", "MD2B", "10u", "1u", 2, "vcmfb", "vcm", "cs2b", "vss", "as MD1A"),
    ("p", "MPX", "16u", "1u", 8, "cmx", "cmx", "vdd", "vdd", "dummy load, matches MPY"),
    ("p", "MPY", "16u", "1u", 8, "vcmfb", "vcmfb", "vdd", "vdd",
     "cmfb load, its gate drives the top sources; 1 um keeps the vcmfb pole above 10 MHz"),

    # cascode bias
    ("p", "MPB2", "6u", "1u", 1, "vbn2", "ibias_n", "vdd", "vdd", "one 2.5 uA finger of MPB"),
    ("n", "MNB2", "1.5u", "4u", 1, "vbn2", "vbn2", "vss", "vss",
     "diode sets vbn2 so the folding nodes sit 60 to 90 mV above the sinks' saturation voltage from -40 C to 105 C"),
    ("n", "MNB3", "12u", "6u", 4, "vbp2", "ibias_p", "vss", "vss", "4 fingers of MNB, 2.5 uA"),
    ("p", "MPB3", "1u", "2u", 1, "vbp2", "vbp2", "vdd", "vdd", "narrow diode sets vbp2"),

    # trim reference
    ("n", "MNTR", "6u", "6u", 2, "vtrim", "ibias_p", "vss", "vss",
     "trim reference, 2 fingers of MNB give 1.45 uA at tt at this drain voltage"),
    ("p", "MPTR", "18u", "4u", 18, "vtrim", "vtrim", "vdd", "vdd",
     "18 units, one unit 0.08 uA at tt for a 0.73 mV step"),
]

RESISTORS = [
    # name, w, l, plus, minus, body, reason
    ("RD1", "1u", "100u", "cs1a", "cs1b", "vss",
     "dda degeneration 137 kohm rhigh, steers fully at about +-0.24 V a side"),
    ("RD2", "1u", "100u", "cs2a", "cs2b", "vss", "as RD1"),
]


def trim_devices(bit):
    units = 2 ** bit
    return [
        ("p", "MPU%d" % bit, "%gu" % units, "4u", units, "tsrc%d" % bit, "vtrim", "vdd", "vdd",
         "%d trim units, steered by trim%d" % (units, bit)),
        ("n", "MSA%d" % bit, "0.5u", "0.13u", 1, "tsrc%d" % bit, "trim%d" % bit, "foldn", "vss",
         "a set bit steers to foldn, which lowers outp - outn"),
        ("n", "MSB%d" % bit, "0.5u", "0.13u", 1, "tsrc%d" % bit, "trimb%d" % bit, "foldp", "vss",
         "as MSA%d" % bit),
        ("n", "MIN%d" % bit, "0.3u", "0.13u", 1, "trimb%d" % bit, "trim%d" % bit, "vss", "vss",
         "minimum inverter for the complement"),
        ("p", "MIP%d" % bit, "0.6u", "0.13u", 1, "trimb%d" % bit, "trim%d" % bit, "vdd", "vdd",
         "as MIN%d" % bit),
    ]


CAPACITORS = [
    # name, w, l, top, bottom, reason
    ("CLP", "20u", "20u", "outp", "vss", "0.6 pF to ground, the common-mode load"),
    ("CLN", "20u", "20u", "outn", "vss", "as CLP"),
    ("CLD", "22u", "22u", "outp", "outn",
     "0.73 pF across the outputs loads the differential loop alone, so the cmfb loop crosses over above the clock"),
]

COLUMNS = 8
PITCH_X = 320
PITCH_Y = 260


def place(index):
    return index % COLUMNS * PITCH_X, index // COLUMNS * PITCH_Y


def add_mos(sheet, index, row):
    kind, name, w, l, ng, drain, gate, source, bulk, note = row
    x, y = place(index)
    sheet.mos(kind, name, x, y, w, l, drain, gate, source, bulk, ng=ng, note=note)


# schgen has no kit resistor or mim capacitor
def add_resistor(sheet, index, row):
    name, w, l, plus, minus, body, note = row
    x, y = place(index)
    sheet.lines.append("C {sg13g2_pr/rhigh.sym} %d %d 0 0 {name=%s w=%s l=%s model=rhigh body=%s "
                       "spiceprefix=X b=0 m=1}" % (x, y, name, w, l, body))
    sheet.lab(x, y - 30, plus, False)
    sheet.lab(x, y + 30, minus, False)
    sheet.text(x + 40, y + 40, note)


def add_capacitor(sheet, index, row):
    name, w, l, top, bottom, note = row
    x, y = place(index)
    sheet.lines.append("C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 "
                       "spiceprefix=X}" % (x, y, name, w, l))
    sheet.lab(x, y - 30, top, False)
    sheet.lab(x, y + 30, bottom, False)
    sheet.text(x + 40, y + 40, note)


def build():
    sheet = Sheet()
    for number, (kind, net) in enumerate(PORTS):
        sheet.port(kind, -400, 40 * number, net, number + 1)

    index = 0
    for row in DEVICES:
        add_mos(sheet, index, row)
        index += 1
    for bit in range(5):
        for row in trim_devices(bit):
            add_mos(sheet, index, row)
            index += 1
    for row in RESISTORS:
        add_resistor(sheet, index, row)
        index += 1
    for row in CAPACITORS:
        add_capacitor(sheet, index, row)
        index += 1

    _, bottom = place(index + COLUMNS)
    return sheet, bottom


if __name__ == "__main__":
    sheet, bottom = build()
    save(sheet, "alkor_ota", -400, bottom)
