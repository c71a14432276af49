"""Merge the fingers of each transistor in an extracted netlist, and drop shorted dummies.

usage: merge_fingers.py EXTRACTED.spice MERGED.spice

Magic extracts every finger of a multi-finger transistor as a device of its own, which
makes the extracted OTA five times as many devices as its schematic. Fingers with the
same model, gate, bulk, width and length between the same two nets become one device
with ng fingers and the summed width and junction areas, as the schematic writes it.
Devices whose four terminals share one net carry no voltage and are left out. Every
other line is copied unchanged.
"""

import re
import sys

MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_(?:lv|hv)_[np]mos) (.*)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
MIRRORED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError("unreadable value %r" % text)
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text):
    values = {}
    for item in text.split():
        name, equals, value = item.partition("=")
        if not equals:
            raise MergeError("unreadable parameter %r" % item)
        values[name] = value
    for name in ("w", "l"):
        if name not in values:
            raise MergeError("a transistor has no %s" % name)
    return values


def merge(lines):
    """Return the merged lines and the number of devices before and after."""
    out, groups = [], {}
    before = dropped = 0
    for line in lines:
        if line.startswith("+"):
            raise MergeError("continuation lines are not expected in an extracted netlist")
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        before += 1
        name, drain, gate, source, bulk, model, text = match.groups()
        values = parameters(text)
        if drain == gate == source == bulk:
            dropped += 1
            continue
        if int(number(values.get("ng", "1"))) != 1 or number(values.get("m", "1")) != 1:
            raise MergeError("%s is already merged" % name)

        key = (model, gate, bulk, tuple(sorted((drain, source))), values["w"], values["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "values": values,
                           "sums": dict.fromkeys(SUMMED, 0.0), "count": 0}
            out.append(key)
        group = groups[key]
        swapped = drain != group["drain"]
        for field in SUMMED:
            mirrored = MIRRORED.get(field, field) if swapped else field
            group["sums"][field] += number(values.get(mirrored, "0"))
        group["count"] += 1

    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        group = groups[item]
        values = dict(group["values"])
        for field in SUMMED:
            values[field] = "%.6g" % group["sums"][field]
        values["ng"] = str(group["count"])
        text = " ".join("%s=%s" % pair for pair in values.items())
        merged.append("%s %s %s %s %s %s %s" % (group["name"], group["drain"], item[1],
                                                 group["source"], item[2], item[0], text))
    return merged, before, len(groups), dropped


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[2])
    try:
        with open(sys.argv[1]) as handle:
            lines = handle.read().splitlines()
        merged, before, after, dropped = merge(lines)
        if before == 0:
            raise MergeError("%s holds no transistor" % sys.argv[1])
    except (OSError, MergeError) as error:
        sys.exit("merge_fingers: %s" % error)
    with open(sys.argv[2], "w") as handle:
        handle.write("* fingers merged by layout/merge_fingers.py\n" + "\n".join(merged) + "\n")
    print("merge_fingers: %d transistors, %d after merging, %d shorted dummies left out"
          % (before, after, dropped))


if __name__ == "__main__":
    main()
