"""Mismatch samples for the calibration check, picked from a run of the trim bench.

usage: cal_pick.py TRIM_RUN_FOLDER

The folder is the trim bench's folder of one corner's mismatch run, with a subfolder
CORNER_sample_N for each sample holding its trim.log. Three samples are printed as a
comma-separated list: the largest positive untrimmed offset, the largest negative one,
and of the rest the one whose DC residual at 27 C lies nearest half a trim step.
"""

import os
import re
import sys

from trim_search import MID, mean_step, parse_offsets, search

CHOOSE_TEMP = 27.0
FOLDER = re.compile(r"^\w+_sample_(\d+)$")


def pick(tables):
    """Samples by role from the 27 C tables of each sample, in volts."""
    if len(tables) < 3:
        raise ValueError("three samples are needed, %d given" % len(tables))
    order = sorted(tables)
    positive = max(order, key=lambda sample: tables[sample][MID])
    negative = min(order, key=lambda sample: tables[sample][MID])
    if tables[positive][MID] <= 0 or tables[negative][MID] >= 0:
        raise ValueError("the untrimmed offsets do not take both signs")

    def distance(sample):
        table = tables[sample]
        return abs(abs(table[search(table)]) - mean_step(table) / 2)

    rest = [sample for sample in order if sample not in (positive, negative)]
    half_step = min(rest, key=distance)
    return {"positive": positive, "negative": negative, "half_step": half_step}


def read_tables(folder):
    tables = {}
    try:
        names = os.listdir(folder)
    except OSError as error:
        raise ValueError("%s: %s" % (folder, error.strerror))
    for name in names:
        match = FOLDER.match(name)
        if not match:
            continue
        path = os.path.join(folder, name, "trim.log")
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise ValueError("%s: %s" % (path, error.strerror))
        try:
            tables[int(match.group(1))] = parse_offsets(text, [CHOOSE_TEMP])[CHOOSE_TEMP]
        except ValueError as error:
            raise ValueError("%s: %s" % (path, error))
    return tables


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip().splitlines()[2])
    try:
        tables = read_tables(sys.argv[1])
        roles = pick(tables)
    except ValueError as error:
        sys.exit("cal_pick: %s" % error)
    for role, sample in roles.items():
        table = tables[sample]
        print("cal_pick: sample %d (%s), untrimmed %+.3f mV, code %d, residual %+.3f mV, step %.3f mV"
              % (sample, role.replace("_", " "), 1e3 * table[MID], search(table),
                 1e3 * table[search(table)], 1e3 * mean_step(table)), file=sys.stderr)
    print(",".join(str(sample) for sample in roles.values()))


if __name__ == "__main__":
    main()
