"""Conversion count corrected by the integrator state at the ends of the counted window."""

import os
import re

from integrator import CLOCK, STATE, MeasureError, at, count_charge, edge_states, environment, main, read_table

FIRST_RISE = 250e-9


def deck_figures(path):
    """The count, the ideal count and the start of the flip-flop that the deck wrote."""
    figures = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
                if not match:
                    raise MeasureError("%s: unreadable line %r" % (path, line.strip()))
                figures[match.group(1)] = float(match.group(2))
    except OSError as error:
        raise MeasureError("%s: %s" % (path, error.strerror))
    except ValueError:
        raise MeasureError("%s: a figure is not a number" % path)
    for name in ("clocks", "count", "count_ideal", "held", "start_bit"):
        if name not in figures:
            raise MeasureError("%s: no %s" % (path, name))
    if abs(figures["start_bit"] - figures["held"]) > 0.1:
        raise MeasureError("%s: the flip-flop started at %g of vdd, not at the held bit %g"
                           % (path, figures["start_bit"], figures["held"]))
    return figures


def valid_rise(columns, vdd):
    times, valid = columns["time"], columns["valid"]
    for index in range(1, len(times)):
        if valid[index - 1] < vdd / 2 <= valid[index]:
            return times[index]
    raise MeasureError("valid never rises")


def measure(folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR", ".")
    vdd = environment("SIGNOFF_VDD")
    deck = deck_figures(os.path.join(folder, "conv_count.txt"))
    columns = read_table(os.path.join(folder, "conv.dat"), STATE + ("valid",))

    # alkor_ctrl counts the bit at each rising edge, and valid follows the last counted edge;
    # the bit counted at a rising edge drives the dac for the clock around it
    clocks = int(deck["clocks"])
    last = int((valid_rise(columns, vdd) - FIRST_RISE) // CLOCK)
    first = last - clocks + 1
    if clocks < 2 or first < 0:
        raise MeasureError("valid rises before %d clocks have passed" % clocks)
    edges, bits = edge_states(columns, vdd, first, last + 1)

    ones = sum(bits)
    if ones != deck["count"]:
        raise MeasureError("the bit waveform holds %d ones where the controller counted %g"
                           % (ones, deck["count"]))
    charge = count_charge(edges, bits)
    corrected = ones + (edges[-1] - edges[0]) / charge

    # the comparator decides the first counted bit at the rising edge half a clock earlier
    times = columns["time"]
    state = [(outn - vgp) - (outp - vgn) for outp, outn, vgp, vgn
             in zip(columns["outp"], columns["outn"], columns["vgp"], columns["vgn"])]
    decided = at(times, state, (first - 0.5) * CLOCK)
    return [
        ("state_start_mv", 1e3 * state[0]),
        ("first_counted_clock", first),
        ("state_decided_mv", 1e3 * decided),
        ("state_first_mv", 1e3 * edges[0]),
        ("state_last_mv", 1e3 * edges[-1]),
        ("count_charge_mv", 1e3 * charge),
        ("count_corrected", corrected),
        ("count_error_corrected", corrected - deck["count_ideal"]),
    ]


if __name__ == "__main__":
    main(measure)
