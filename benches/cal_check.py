"""Last decisions of the offset search on transistors: corrected counts with cal high at the
code that the DC trim search chooses and at its two neighbours, on one mismatch sample."""

import os
import sys

import draw
import trim
from integrator import CLOCK, STATE, MeasureError, count_charge, edge_states, read_table
from model import environment, finish, start
from trim_search import CODES, mean_step, parse_offsets, search

SETTLE = 32
COUNTED = 512
CHOOSE_TEMP = 27.0
TIE = 0.1


def cal_deck(code, cal=True, probe=()):
    trims = []
    for bit in range(5):
        level = "{vdd}" if code >> bit & 1 else "0"
        trims += ["vtrim%d trimsrc%d 0 %s" % (bit, bit, level), "rtrim%d trimsrc%d trim%d 1k" % (bit, bit, bit)]
    stop = (SETTLE + COUNTED + 1) * CLOCK + 10e-9
    return """
.include {root}/spice/alkor_mod.spice

vsupply vdds 0 {{vdd}}
rsupply vdds vdd 1
csupply vdd 0 100n
vrefsrc vrefs 0 {{vref}}
rrefsrc vrefs vref 10
crefsrc vref 0 100n

* input shorted at vref/2 through its source resistance; cal opens the switches anyway
vins ins 0 {{vref/2}}
rinp ins vinp 1k
rinn ins vinn 1k

* the modulator is the first instance, so that its ota has the trim deck's mismatch draw
xmod vinp vinn outp outn bit clkm cal trim4 trim3 trim2 trim1 trim0 vref vdd 0 alkor_mod

vclk clks 0 pulse(0 {{vdd}} 250n 2n 2n 248n 500n)
rclk clks clk 200
cclk clk 0 1p
xclkbuf clkm clk vdd 0 sg13g2_buf_2

* cal and the trim code held, each through 1 kohm
vcal cals 0 {cal}
rcal cals cal 1k
{trims}

.ic v(outp)={{vdd/2}} v(outn)={{vdd/2}} v(xmod.vgp)={{vref/2}} v(xmod.vgn)={{vref/2}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{probe}
* the time step can fall below what ten digits resolve at 250 us
set numdgt=15
save v(outp) v(outn) v(xmod.vgp) v(xmod.vgn) v(bit)
tran 2n {stop}
let outp = v(outp)
let outn = v(outn)
let vgp = v(xmod.vgp)
let vgn = v(xmod.vgn)
let bit = v(bit)
wrdata cal.dat outp outn vgp vgn bit
.endc
.end
""".format(root=os.getcwd(), stop="%.9g" % stop, trims="\n".join(trims), cal="{vdd}" if cal else "0",
           probe="\n".join(probe))


def corrected_offset(path, vdd, vref, gain=1):
    """Offset at the OTA input from the corrected count of a shorted input: with cal high it
    counts once, in conversion twice."""
    columns = read_table(os.path.join(path, "cal.dat"), STATE)
    edges, bits = edge_states(columns, vdd, SETTLE, SETTLE + COUNTED)
    corrected = sum(bits) + (edges[-1] - edges[0]) / count_charge(edges, bits)
    return (corrected / COUNTED - 0.5) * 2 * vref / gain


def samples_to_check():
    """Mismatch samples named by ALKOR_CAL_SAMPLES, a comma-separated list of numbers."""
    text = environment("ALKOR_CAL_SAMPLES")
    try:
        samples = [int(word) for word in text.split(",")]
    except ValueError:
        raise MeasureError("ALKOR_CAL_SAMPLES is not a list of sample numbers: %r" % text)
    if any(sample < 1 for sample in samples) or len(set(samples)) != len(samples):
        raise MeasureError("ALKOR_CAL_SAMPLES names a sample twice or below 1: %r" % text)
    return samples


def measure():
    samples = samples_to_check()
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    vref = float(environment("SIGNOFF_VREF"))
    with open(netlist) as handle:
        devices = draw.ota_devices(handle.read())

    # the dc search at 27 c, as the trim bench makes it, and the ota's draw in that deck
    body = trim.deck(header, netlist, vdd, vref, [CHOOSE_TEMP]).split("\n", 3)[3]
    body = body.replace("\n.endc\n", "\n%s\n.endc\n" % "\n".join(draw.probe("xota", devices)), 1)
    dc = start(folder, "dc", "alkor calibration check, dc offset of the trim codes", body, header, netlist)
    text = finish(dc)
    try:
        table = parse_offsets(text, [CHOOSE_TEMP])[CHOOSE_TEMP]
    except ValueError as error:
        raise MeasureError("dc: %s" % error)
    dc_draw = draw.parse(text, devices)
    code = search(table)
    step = mean_step(table)
    figures = [("code_dc", code), ("step_mv", 1e3 * step), ("residual_dc_mv", 1e3 * table[code]),
               ("untrimmed_dc_mv", 1e3 * table[16])]

    # the transients run on the named samples only, 0 being the corner without mismatch
    if int(os.environ.get("SIGNOFF_SEED") or "0") not in samples:
        return figures + [("checked", 0)]
    codes = [other for other in (code - 1, code, code + 1) if 0 <= other < CODES]

    probe = draw.probe("xmod.xota", devices)
    runs = {}
    for other in codes:
        runs[other] = start(folder, "code%02d" % other, "alkor calibration check, cal high at code %d" % other,
                            cal_deck(other, probe=probe), header, netlist)
    # the same code in conversion with the input shorted at its pins, for the offset that
    # the loop adds to the OTA's in either mode
    conversion = start(folder, "conv%02d" % code, "alkor calibration check, conversion at code %d" % code,
                       cal_deck(code, cal=False, probe=probe), header, netlist)
    offsets = {}
    for other in codes + [None]:
        run = conversion if other is None else runs[other]
        changed = draw.differences(dc_draw, draw.parse(finish(run), devices))
        if changed:
            raise MeasureError("%s draws another ota than the dc table (%s %s differs)"
                               % ((run["name"],) + changed[0]))
        if other is not None:
            offsets[other] = corrected_offset(run["path"], vdd, vref)
    conversion_offset = corrected_offset(conversion["path"], vdd, vref, gain=2)

    chosen = min(codes, key=lambda other: abs(offsets[other]))
    # near the half-step point either neighbour may win
    tie = abs(abs(table[code]) - step / 2) < TIE * step
    allowed = {code}
    if tie:
        allowed.add(code + 1 if table[code] < 0 else code - 1)
    figures += [("checked", 1), ("draw_shared", 1), ("half_step_tie", int(tie))]
    for other in codes:
        figures += [("dc_offset_c%02d_mv" % other, 1e3 * table[other]),
                    ("cal_offset_c%02d_mv" % other, 1e3 * offsets[other])]
    figures += [("conv_offset_c%02d_mv" % code, 1e3 * conversion_offset),
                ("code_transistors", chosen), ("agree", int(chosen in allowed))]
    return figures


def main():
    try:
        figures = measure()
    except (MeasureError, OSError) as error:
        sys.exit("cal_check: %s" % error)
    for name, value in figures:
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    main()
