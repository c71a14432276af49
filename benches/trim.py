"""Trim bench: DC offset of alkor_ota over the trim codes, then the controller's search."""

import os
import subprocess
import sys

from trim_search import CHAIN, figures, parse_offsets, temperature_tag

FEEDBACK = 10e6
GROUND = 2e6
STEP = 0.01


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit("trim: %s is not set" % name)
    return value


def deck(header, netlist, vdd, vref, temps):
    # the ground end of the divider sits low by the share of the output common mode
    # that reaches the inputs, so that they sit at vref/2 as in the modulator
    low = vref / 2 - (vdd / 2 - vref / 2) * GROUND / FEEDBACK
    # the ota is the first instance, as in alkor_mod, so that a mismatch sample draws
    # the same ota here as in the loop
    lines = [
        "alkor_ota dc offset at the trim chain codes, closed dc loop",
        ".include %s" % header,
        ".include %s" % netlist,
        "Vdd vdd 0 %g" % vdd,
        "Xota inp inn outp outn outp outn vcm ibias_p ibias_n trim4 trim3 trim2 trim1 trim0 vdd 0 alkor_ota",
        "Xbias ibias_p ibias_n vcm vdd 0 alkor_bias",
    ]

    # sweep point k sets trim bits 0 to k-1, and point 6 adds a step on the feedback.
    # Bits are only ever set along the sweep, because a bit that clears makes Newton
    # fail and costs a whole operating point.
    lines.append("Vsweep sweep 0 0")
    for bit in range(5):
        lines.append("Bt%d tsrc%d 0 v = %g*u(v(sweep) - %g)" % (bit, bit, vdd, bit + 0.5))
        lines.append("Rt%d tsrc%d trim%d 1k" % (bit, bit, bit))
    lines.append("Bstep step low v = %g*u(v(sweep) - %g)" % (STEP, len(CHAIN) - 0.5))

    # resistive feedback holds the inputs near vref/2
    lines += [
        "Vlow low 0 %g" % low,
        "Rgp inp step %g" % GROUND,
        "Rgn inn low %g" % GROUND,
        "Rfp outp inn %g" % FEEDBACK,
        "Rfn outn inp %g" % FEEDBACK,
        ".control",
        "set num_threads=1",
        "save v(inp) v(inn) v(outp) v(outn)",
    ]
    for temp in temps:
        tag = temperature_tag(temp)
        lines += [
            "option temp=%g" % temp,
            "dc vsweep 0 %d 1" % len(CHAIN),
            "let vin = v(inp) - v(inn)",
            "let vout = v(outp) - v(outn)",
        ]
        names = ["c%02d" % code for code in CHAIN] + ["step"]
        for index, name in enumerate(names):
            lines += [
                "let point_in = vin[%d]" % index,
                "let point_out = vout[%d]" % index,
                'echo "vin_t%s_%s = $&point_in"' % (tag, name),
                'echo "vout_t%s_%s = $&point_out"' % (tag, name),
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    vref = float(environment("SIGNOFF_VREF"))
    corner_temp = float(environment("SIGNOFF_TEMP"))

    temps = sorted({27.0, -40.0, 105.0, corner_temp})
    path = os.path.join(folder, "trim.sp")
    with open(path, "w") as handle:
        handle.write(deck(header, netlist, vdd, vref, temps))

    # stderr apart, since the models' warnings would split the echo lines
    log_path = os.path.join(folder, "trim.log")
    error_path = os.path.join(folder, "trim.err")
    with open(log_path, "w") as log, open(error_path, "w") as errors:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=errors)
    with open(log_path) as log:
        text = log.read()
    with open(error_path) as errors:
        error_text = errors.read()
    if result.returncode != 0:
        sys.exit("trim: ngspice exited with %d, see %s" % (result.returncode, log_path))
    failures = [line for line in (text + error_text).splitlines() if "rror" in line or "failed" in line]
    if failures:
        sys.exit("trim: simulation failed: %s" % failures[0])

    try:
        tables = parse_offsets(text, temps)
        values = figures(tables, corner_temp, choose_temp=27.0, cold=-40.0, hot=105.0)
    except ValueError as error:
        sys.exit("trim: %s" % error)
    for name, value in values.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    main()
