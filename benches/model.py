"""Model bench: block simulations at the corner, the real-number model built from them, its
linearity sweeps, and its 128-clock count at +0.6 V against the transistors' from the same
starting state."""

import argparse
import os
import subprocess
import sys

import conv_post
import lin_post
import trim
from integrator import MeasureError
from model_figures import (dnl_lsb, inl_lsb, parameter_text, parameters, parse_count, parse_sweep)
from trim_search import parse_offsets

ROOT = os.getcwd()
SWEEP = os.path.join(ROOT, "build", "sim", "model_sweep.vvp")
COSIM = {128: os.path.join(ROOT, "build", "sim", "alkor_ctrl_cosim.vvp"),
         1024: os.path.join(ROOT, "build", "sim", "alkor_ctrl_cosim_1024.vvp")}
AGREEMENT_VIND = 0.6
AGREEMENT_CLOCKS = 128

# the check of the model level by level on 1024-clock conversions, outside ci
CHECK_LEVELS = (-0.85, -0.6, 0.0, 0.6, 0.85)
CHECK_CLOCKS = 1024

# inl: 129 levels over +-0.85 V, each the mean of 8 conversions after one dropped; dnl:
# 4096 levels alike with none dropped, since the 0.4 mV steps leave the state where it was
INL_LEVELS = 129
DNL_LEVELS = 4096
CONVERSIONS = 8
SPAN = 0.85


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError("%s is not set" % name)
    return value


def deck_body(path):
    """A bench deck without its title line, for a deck of this bench's own."""
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read().split("\n", 1)[1]


def swing_deck():
    # open loop with the input resistors carrying no current, so the virtual grounds
    # follow the inputs and the outputs go to their limits in each direction
    return """
Vdd vdd 0 {vdd}
Vdiff diff 0 0
Binp inp_src 0 v = {vref/2} + v(diff)/2
Binn inn_src 0 v = {vref/2} - v(diff)/2
Vhalf half 0 {vref/2}
Xbias ibias_p ibias_n vcm vdd 0 alkor_bias
Rt4 vdd trim4 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k
Xota vgp vgn outp outn outp outn vcm ibias_p ibias_n trim4 trim3 trim2 trim1 trim0 vdd 0 alkor_ota
xrnet inp_src inn_src half half vgp vgn outp outn 0 vdd 0 alkor_rnet
.control
set num_threads=1
dc vdiff -0.04 0.04 0.08
let vod = v(outn) - v(outp)
let low = vod[0]
let high = vod[1]
echo "swing_low = $&low"
echo "swing_high = $&high"
.endc
.end
"""


def conv_deck(vind, clocks):
    body = deck_body("benches/conv_body.sp")
    if body.count(".param vind=0\n") != 1:
        raise MeasureError("conv_body.sp no longer sets vind in one line")
    body = body.replace(".param vind=0\n", ".param vind=%g\n" % vind)
    return "\n".join([
        ".include %s/spice/alkor_mod.spice" % ROOT,
        ".include %s/spice/alkor_top.spice" % ROOT,
        '.model alkor_ctrl_model d_cosim simulation="ivlng" sim_args=["%s"]' % COSIM[clocks],
        ".param clocks=%d" % clocks,
        body,
        "* the integrator starts discharged, so that the count starts after the shortest wait; the",
        "* model starts from the state at which the transistors decided their first counted bit",
        ".ic v(outp)={vdd/2} v(outn)={vdd/2} v(xtop.xmod.vgp)={vref/2} v(xtop.xmod.vgn)={vref/2}",
        ".end",
        "",
    ])


def start(folder, name, title, body, header, netlist):
    """Write a deck in a folder of its own and start ngspice on it."""
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, name + ".sp"), "w") as handle:
        handle.write("%s\n.include %s\n.include %s\n%s" % (title, header, netlist, body))
    # stderr apart, because its notes would split the echoed lines where the two meet
    log = open(os.path.join(path, name + ".log"), "w")
    errors = open(os.path.join(path, name + ".err"), "w")
    process = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=path, stdout=log, stderr=errors)
    return {"name": name, "path": path, "process": process, "log": log, "errors": errors}


def finish(run):
    """Wait for a run, and return its log, failing on an ngspice error in it or in stderr."""
    status = run["process"].wait()
    run["log"].close()
    run["errors"].close()
    with open(os.path.join(run["path"], run["name"] + ".log")) as handle:
        text = handle.read()
    with open(os.path.join(run["path"], run["name"] + ".err")) as handle:
        error_text = handle.read()
    if status != 0:
        raise MeasureError("%s: ngspice exited with %d" % (run["name"], status))
    # gmin and source stepping report their own failures as warnings and go on
    errors = [line for line in (text + "\n" + error_text).splitlines() if "warning" not in line.lower()
              and (line.lower().startswith("error") or "failed" in line or "no such vector" in line
                   or "aborted" in line or "too small" in line)]
    if errors:
        raise MeasureError("%s: %s" % (run["name"], errors[0].strip()))
    return text


def echoed(text, name):
    values = [line.split("=", 1)[1].strip() for line in text.splitlines() if line.startswith(name + " =")]
    if len(values) != 1:
        raise MeasureError("%s printed %d times" % (name, len(values)))
    try:
        return float(values[0])
    except ValueError:
        raise MeasureError("%s is not a number: %r" % (name, values[0]))


def sweep(folder, name, params, levels, low, high, drop):
    log = open(os.path.join(folder, name + ".log"), "w")
    process = subprocess.Popen(
        ["vvp", "-n", SWEEP, "+params=" + params, "+mode=sweep", "+levels=%d" % levels, "+drop=%d" % drop,
         "+conversions=%d" % CONVERSIONS, "+low=%.12g" % low, "+high=%.12g" % high],
        cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return {"name": name, "process": process, "log": log, "levels": levels}


def sweep_rows(folder, run):
    status = run["process"].wait()
    run["log"].close()
    with open(os.path.join(folder, run["name"] + ".log")) as handle:
        text = handle.read()
    if status != 0:
        raise MeasureError("%s: vvp exited with %d" % (run["name"], status))
    return parse_sweep(text, run["levels"])


def model_count(folder, params, x, state, clocks, name="count"):
    result = subprocess.run(
        ["vvp", "-n", SWEEP, "+params=" + params, "+mode=count", "+x=%.12g" % x,
         "+start=%.12g" % state, "+clocks=%d" % clocks],
        cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError("model count: vvp exited with %d" % result.returncode)
    return parse_count(result.stdout)


def agreement(folder, run, params, model, vind, vref, clocks):
    """Counts of the transistors and of the model, which starts from the transistors' state
    at the decision of their first counted bit; the model decides on its state at the start
    of a clock, the comparator half a clock before the flip-flop applies its bit."""
    finish(run)
    conv = dict(conv_post.measure(run["path"]))
    deck = conv_post.deck_figures(os.path.join(run["path"], "conv_count.txt"))
    state = conv["state_decided_mv"] * 1e-3 / (2 * vref)
    count, last = model_count(folder, params, (1 + vind / vref) / 2, state, clocks, "count_" + run["name"])
    corrected = count + (last - state) / model["step_k"]
    return deck["count"], count, conv["count_corrected"], corrected


def measure(blocks_only, check):
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    vref = float(environment("SIGNOFF_VREF"))
    temp = float(environment("SIGNOFF_TEMP"))
    for path in (SWEEP,) + tuple(COSIM.values()):
        if not os.path.exists(path):
            raise MeasureError("%s is not built (make rtl)" % path)

    # block simulations side by side, the conversion the longest
    runs = {}
    if check:
        for vind in CHECK_LEVELS:
            name = "conv_%s" % lin_post.tag(vind)
            runs[name] = start(folder, name, "alkor model check, %d-clock conversion" % CHECK_CLOCKS,
                               conv_deck(vind, CHECK_CLOCKS), header, netlist)
    elif not blocks_only:
        runs["conv"] = start(folder, "conv", "alkor model bench, conversion at +0.6 V",
                             conv_deck(AGREEMENT_VIND, AGREEMENT_CLOCKS), header, netlist)
    runs["gain"] = start(folder, "gain", "alkor model bench, ota gain", deck_body("benches/ota_ac.sp"), header, netlist)
    runs["swing"] = start(folder, "swing", "alkor model bench, integrator swing", swing_deck(), header, netlist)
    runs["lin"] = start(folder, "lin", "alkor model bench, front-end transfer error", deck_body("benches/lin.sp"),
                        header, netlist)
    offset_deck = trim.deck(header, netlist, vdd, vref, [temp]).split("\n", 3)[3]
    runs["offset"] = start(folder, "offset", "alkor model bench, ota offset of the trim codes", offset_deck,
                           header, netlist)

    gain_db = echoed(finish(runs["gain"]), "gain_db")
    swing_text = finish(runs["swing"])
    swing = min(-echoed(swing_text, "swing_low"), echoed(swing_text, "swing_high"))
    finish(runs["lin"])
    charge, levels = lin_post.transfer(runs["lin"]["path"], vdd, vref)
    try:
        offsets = parse_offsets(finish(runs["offset"]), [temp])[temp]
    except ValueError as error:
        raise MeasureError("offset: %s" % error)

    model = parameters(gain_db, swing, charge, offsets, levels, vref)
    params = os.path.join(folder, "model_params.txt")
    with open(params, "w") as handle:
        handle.write(parameter_text(model))

    figures = [
        ("gain_db", gain_db),
        ("leak_ppm", 1e6 * (1 - model["leak_p"])),
        ("step_k", model["step_k"]),
        ("swing_mv", 1e3 * swing),
        ("offset_mid_mv", 1e3 * offsets[16]),
    ]
    if check:
        worst = 0.0
        for vind in CHECK_LEVELS:
            name = "conv_%s" % lin_post.tag(vind)
            _, _, transistors, corrected = agreement(folder, runs[name], params, model, vind, vref, CHECK_CLOCKS)
            figures += [("corrected_transistors_%s" % lin_post.tag(vind), transistors),
                        ("corrected_model_%s" % lin_post.tag(vind), corrected),
                        ("corrected_difference_%s" % lin_post.tag(vind), corrected - transistors)]
            worst = max(worst, abs(corrected - transistors))
        figures.append(("corrected_difference_worst", worst))
        return figures

    low, high = (1 - SPAN / vref) / 2, (1 + SPAN / vref) / 2
    inl_run = sweep(folder, "inl", params, INL_LEVELS, low, high, drop=1)
    if not blocks_only:
        dnl_run = sweep(folder, "dnl", params, DNL_LEVELS, low, high, drop=0)
    figures.append(("inl_lsb", inl_lsb(sweep_rows(folder, inl_run))))
    if blocks_only:
        return figures
    figures.append(("dnl_lsb", dnl_lsb(sweep_rows(folder, dnl_run))))

    # the model starts from the transistors' state where their first counted bit was decided
    count_transistors, count, corrected_transistors, corrected = agreement(
        folder, runs["conv"], params, model, AGREEMENT_VIND, vref, AGREEMENT_CLOCKS)
    figures += [
        ("count_transistors", count_transistors),
        ("count_model", count),
        ("count_difference", count - count_transistors),
        ("count_corrected_transistors", corrected_transistors),
        ("count_corrected_model", corrected),
        ("count_difference_corrected", corrected - corrected_transistors),
    ]
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks-only", action="store_true",
                        help="only the block simulations and the inl sweep, without the conversion and dnl")
    parser.add_argument("--check-1024", action="store_true",
                        help="corrected 1024-clock conversions at five levels against the model, no sweeps")
    arguments = parser.parse_args()
    try:
        figures = measure(arguments.blocks_only, arguments.check_1024)
    except (MeasureError, OSError) as error:
        sys.exit("model: %s" % error)
    for name, value in figures:
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    main()
