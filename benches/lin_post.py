"""Count error of the front end at each lin level, from the integrator drift per period."""

import glob
import math
import os
import re

from integrator import CLOCK, STATE, MeasureError, count_charge, edge_states, environment, main, read_table

CONVERSION = 1024
SETTLE_CLOCKS = 4


def level(path, period, vdd):
    columns = read_table(path, STATE)
    clocks = int(columns["time"][-1] / CLOCK + 1e-6)
    settle = period * math.ceil(SETTLE_CLOCKS / period)
    periods = (clocks - settle) // period
    if periods < 1:
        raise MeasureError("%s: no whole period after %d settling clocks" % (path, settle))
    last = settle + periods * period
    edges, bits = edge_states(columns, vdd, settle, last)

    # peak virtual-ground excursions over the measured periods
    times = columns["time"]
    window = [index for index, time in enumerate(times) if settle * CLOCK <= time <= last * CLOCK]
    differential = [columns["vgp"][index] - columns["vgn"][index] for index in window]
    common = [(columns["vgp"][index] + columns["vgn"][index]) / 2 for index in window]
    middle = sorted(common)[len(common) // 2]
    return {
        "period": period,
        "density": sum(bits) / len(bits),
        "drift": (edges[-1] - edges[0]) / periods,
        "edges": edges,
        "bits": bits,
        "vg_differential": max(abs(value) for value in differential),
        "vg_common": max(abs(value - middle) for value in common),
        "swing": max(abs(value) for value in edges),
        "state_mean": sum(edges[:-1]) / (len(edges) - 1),
    }


def transfer(folder, vdd, vref):
    """Count charge and the levels, each with its ones density, input and count error."""
    levels = []
    for path in glob.glob(os.path.join(folder, "lin_*.dat")):
        match = re.fullmatch(r"lin_(\d+)_(\d+)\.dat", os.path.basename(path))
        if not match:
            raise MeasureError("%s: unexpected name" % path)
        levels.append(level(path, int(match.group(2)), vdd))
    if len(levels) < 3:
        raise MeasureError("lin needs at least three levels, found %d" % len(levels))
    levels.sort(key=lambda item: item["density"])

    # each level's minority bit must recur once a period, as the loop would make it
    for item in levels:
        ones = round(item["density"] * item["period"])
        if ones not in (1, item["period"] - 1) or abs(item["density"] * item["period"] - ones) > 1e-9:
            raise MeasureError("a level of period %d has ones density %.4f" % (item["period"], item["density"]))

    middle = [item for item in levels if item["period"] == 2]
    if len(middle) != 1:
        raise MeasureError("lin needs exactly one level of period 2 for the count charge")
    charge = count_charge(middle[0]["edges"], middle[0]["bits"])

    for item in levels:
        item["vind"] = vref * (2 * item["density"] - 1)
        item["error"] = item["drift"] / charge * CONVERSION / item["period"]
    return charge, levels


def measure(folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR", ".")
    vdd = environment("SIGNOFF_VDD")
    vref = environment("SIGNOFF_VREF")
    charge, levels = transfer(folder, vdd, vref)

    figures = [("count_charge_mv", 1e3 * charge)]
    for item in levels:
        figures.append(("err_%s_lsb" % tag(item["vind"]), item["error"]))

    # straight line through the end levels
    low, high = levels[0], levels[-1]
    slope = (high["error"] - low["error"]) / (high["vind"] - low["vind"])
    inl = max(abs(item["error"] - low["error"] - slope * (item["vind"] - low["vind"])) for item in levels)
    figures.append(("lin_inl_lsb", inl))

    # even part of each pair of levels symmetric about zero
    for item in levels:
        if item["vind"] > 1e-9:
            mirror = [other for other in levels if abs(other["vind"] + item["vind"]) < 1e-6]
            if mirror:
                figures.append(("even_%s_lsb" % tag(item["vind"]), (item["error"] + mirror[0]["error"]) / 2))

    figures.append(("vg_diff_peak_mv", 1e3 * max(item["vg_differential"] for item in levels)))
    figures.append(("vg_cm_peak_mv", 1e3 * max(item["vg_common"] for item in levels)))
    figures.append(("out_diff_peak_mv", 1e3 * max(item["swing"] for item in levels)))
    return figures


def tag(vind):
    millivolts = int(round(1e3 * vind))
    if millivolts < 0:
        return "m%d" % -millivolts
    if millivolts > 0:
        return "p%d" % millivolts
    return "0"


if __name__ == "__main__":
    main(measure)
