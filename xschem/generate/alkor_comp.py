from schgen import Sheet, save

PORTS = [("ipin", "inp"), ("ipin", "inn"), ("ipin", "clk"), ("opin", "q"), ("opin", "qb"),
         ("iopin", "vdd"), ("iopin", "vss")]

# kind, name, x, y, w, l, drain, gate, source, bulk, reason for the size
DEVICES = [
    # strongarm core
    ("n", "M0", 0, 450, "2u", "0.13u", "tail", "clk", "vss", "vss", "tail 2u, off while clk is low, so no static current"),
    ("n", "M1", -200, 300, "2u", "0.2u", "drainp", "inp", "tail", "vss",
     "input pair 2u/0.2u, 2.5 to 5.5 fF at each input"),
    ("n", "M2", 200, 300, "2u", "0.2u", "drainn", "inn", "tail", "vss", None),
    ("n", "M3", -200, 150, "1u", "0.13u", "decp", "decn", "drainp", "vss", "latch 1u, minimum length for fast regeneration"),
    ("n", "M4", 200, 150, "1u", "0.13u", "decn", "decp", "drainn", "vss", None),
    ("p", "M5", -200, 0, "1u", "0.13u", "decp", "decn", "vdd", "vdd", "latch 1u, as strong as the nmos half"),
    ("p", "M6", 200, 0, "1u", "0.13u", "decn", "decp", "vdd", "vdd", None),
    ("p", "M7", -500, 0, "0.5u", "0.13u", "decp", "clk", "vdd", "vdd", "reset 0.5u, precharges well inside the 250 ns low phase"),
    ("p", "M8", 500, 0, "0.5u", "0.13u", "decn", "clk", "vdd", "vdd", None),
    ("p", "M9", -500, 150, "0.5u", "0.13u", "drainp", "clk", "vdd", "vdd",
     "reset 0.5u, clears the pair drains too"),
    ("p", "M10", 500, 150, "0.5u", "0.13u", "drainn", "clk", "vdd", "vdd", None),

    # decision buffers
    ("p", "M11", 800, 0, "0.6u", "0.13u", "setp", "decp", "vdd", "vdd",
     "inverters 0.6u/0.3u load decp and decn equally in either latch state"),
    ("n", "M12", 800, 150, "0.3u", "0.13u", "setp", "decp", "vss", "vss", None),
    ("p", "M13", 1000, 0, "0.6u", "0.13u", "setn", "decn", "vdd", "vdd", None),
    ("n", "M14", 1000, 150, "0.3u", "0.13u", "setn", "decn", "vss", "vss", None),

    # nor latch
    ("p", "M15", 1300, 0, "0.6u", "0.13u", "stackq", "qb", "vdd", "vdd",
     "nor latch 0.6u/0.3u, holds while clk is low"),
    ("p", "M16", 1300, 150, "0.6u", "0.13u", "q", "setn", "stackq", "vdd", None),
    ("n", "M17", 1300, 300, "0.3u", "0.13u", "q", "setn", "vss", "vss", None),
    ("n", "M18", 1500, 300, "0.3u", "0.13u", "q", "qb", "vss", "vss", None),
    ("p", "M19", 1800, 0, "0.6u", "0.13u", "stackqb", "q", "vdd", "vdd", None),
    ("p", "M20", 1800, 150, "0.6u", "0.13u", "qb", "setp", "stackqb", "vdd", None),
    ("n", "M21", 1800, 300, "0.3u", "0.13u", "qb", "setp", "vss", "vss", None),
    ("n", "M22", 2000, 300, "0.3u", "0.13u", "qb", "q", "vss", "vss", None),
]


def build():
    sheet = Sheet()
    for index, (kind, net) in enumerate(PORTS):
        sheet.port(kind, -700, -300 + 40 * index, net, index + 1)
    sheet.text(-700, -400, "StrongARM comparator with NOR latch")

    for kind, name, x, y, w, l, drain, gate, source, bulk, note in DEVICES:
        sheet.mos(kind, name, x, y, w, l, drain, gate, source, bulk, note=note)
    return sheet


if __name__ == "__main__":
    save(build(), "alkor_comp", -700, -460)
