from schgen import Sheet, save

PORTS = [("ipin", "d"), ("ipin", "db"), ("ipin", "clk"), ("opin", "bit"), ("opin", "dacp"), ("opin", "dacn"),
         ("iopin", "vref"), ("iopin", "vdd"), ("iopin", "vss")]


def inverter(sheet, name, x, y, a, z, wn, wp, supply="vdd", note=None):
    sheet.mos("p", name + "P", x, y, wp, "0.13u", z, a, supply, supply, note=note)
    sheet.mos("n", name + "N", x, y + 120, wn, "0.13u", z, a, "vss", "vss")


def tgate(sheet, name, x, y, a, z, gn, gp, wn, wp, note=None):
    sheet.mos("n", name + "N", x, y, wn, "0.13u", z, gn, a, "vss", note=note)
    sheet.mos("p", name + "P", x, y + 120, wp, "0.13u", a, gp, z, "vdd")


def tristate(sheet, name, x, y, a, z, en, enb, stack, wn, wp, note=None):
    # stack + "p" and stack + "n" name the nodes between the series devices
    sheet.mos("p", name + "P", x, y, wp, "0.13u", stack + "p", a, "vdd", "vdd", note=note)
    sheet.mos("p", name + "PE", x, y + 100, wp, "0.13u", z, enb, stack + "p", "vdd")
    sheet.mos("n", name + "NE", x, y + 200, wn, "0.13u", z, en, stack + "n", "vss")
    sheet.mos("n", name + "N", x, y + 300, wn, "0.13u", stack + "n", a, "vss", "vss")


def build():
    sheet = Sheet()
    for index, (kind, net) in enumerate(PORTS):
        sheet.port(kind, -800, -300 + 40 * index, net, index + 1)
    sheet.text(-800, -400, "falling-edge flip-flop and DAC drivers")

    # local clock
    inverter(sheet, "M0", -400, 0, "clk", "clkb", "0.3u", "0.6u", note="clock inverters 0.6u/0.3u, about 10 fF on clkb and clkd as drawn")
    inverter(sheet, "M1", -400, 300, "clkb", "clkd", "0.3u", "0.6u")

    # master, open while clk is high
    tgate(sheet, "M2", 0, 0, "d", "master", "clkd", "clkb", "0.5u", "0.5u",
          note="d and db are both written, so either pattern sets the pair")
    tgate(sheet, "M3", 0, 300, "db", "masterb", "clkd", "clkb", "0.5u", "0.5u")
    tristate(sheet, "M4", 300, 0, "master", "masterb", "clkb", "clkd", "holdm1", "0.3u", "0.5u",
             note="clocked cross-coupled pair, 0.5u/0.3u")
    tristate(sheet, "M5", 300, 450, "masterb", "master", "clkb", "clkd", "holdm2", "0.3u", "0.5u")

    # master buffers
    inverter(sheet, "M15", 550, 0, "masterb", "transfer", "0.3u", "0.6u",
             note="buffers 0.6u/0.3u stop the slave keeper writing back into the master at the falling edge")
    inverter(sheet, "M16", 550, 300, "master", "transferb", "0.3u", "0.6u")

    # slave, open while clk is low
    tgate(sheet, "M6", 750, 0, "transfer", "slave", "clkb", "clkd", "0.5u", "0.5u",
          note="transmission gates 0.5u, charge a few fF well inside a clock phase")
    tgate(sheet, "M7", 750, 300, "transferb", "slaveb", "clkb", "clkd", "0.5u", "0.5u")
    tristate(sheet, "M8", 1000, 0, "slave", "slaveb", "clkd", "clkb", "holds1", "0.3u", "0.5u",
             note="slave pair sized as the master")
    tristate(sheet, "M9", 1000, 450, "slaveb", "slave", "clkd", "clkb", "holds2", "0.3u", "0.5u")

    # output and driver inputs
    inverter(sheet, "M10", 1400, 0, "slaveb", "bit", "0.5u", "1u", note="bit output 1u/0.5u, drives one kit gate")
    inverter(sheet, "M11", 1400, 300, "slaveb", "drivep", "0.5u", "1u", note="predrivers 1u/0.5u, switched together")
    inverter(sheet, "M12", 1400, 600, "slave", "driven", "0.5u", "1u")

    # drivers from vref
    inverter(sheet, "M13", 1800, 0, "drivep", "dacp", "4u", "16u", supply="vref",
             note="drivers 4u/16u, 150 to 230 ohm on either level against 800 kohm")
    inverter(sheet, "M14", 1800, 300, "driven", "dacn", "4u", "16u", supply="vref")

    return sheet


if __name__ == "__main__":
    save(build(), "alkor_dac", -800, -460)
