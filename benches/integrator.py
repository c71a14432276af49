"""Integrator state at the clock edges, read from an ngspice wrdata table."""

import math
import os
import sys

CLOCK = 500e-9
STATE = ("outp", "outn", "vgp", "vgn", "bit")


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Return the columns of a wrdata file (wr_singlescale, wr_vecnames) by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError("%s: %s" % (path, error.strerror))

    positions = {}
    for name in ["time"] + list(names):
        if name not in header:
            raise MeasureError("%s: no column %s" % (path, name))
        positions[name] = header.index(name)
    columns = {name: [] for name in positions}
    try:
        for row in rows:
            if len(row) != len(header):
                raise ValueError
            for name, position in positions.items():
                columns[name].append(float(row[position]))
    except ValueError:
        raise MeasureError("%s: unreadable row" % path)

    times = columns["time"]
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("%s: time does not rise" % path)
    return columns


def at(times, values, time):
    """Linear interpolation of values at time, inside the table only."""
    if time < times[0] or time > times[-1]:
        raise MeasureError("no sample at %.4g s" % time)
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    weight = (time - times[low]) / span
    return values[low] + weight * (values[high] - values[low])


def edge_states(columns, vdd, first, last):
    """Integrator state at the falling edges first to last, and the bit of each clock
    between them.

    The state is the differential voltage across the integrating capacitors, (outn - vgp)
    - (outp - vgn), which holds the charge exactly while the virtual grounds move. The
    dac follows the flip-flop a few ns after the falling edge, so the state read at the
    edge itself closes one clock's charge, and the bit is read at mid-clock.
    """
    times = columns["time"]
    state = [(outn - vgp) - (outp - vgn) for outp, outn, vgp, vgn
             in zip(columns["outp"], columns["outn"], columns["vgp"], columns["vgn"])]
    edges = [at(times, state, index * CLOCK) for index in range(first, last + 1)]
    bits = []
    for index in range(first, last):
        level = at(times, columns["bit"], (index + 0.5) * CLOCK)
        bits.append(1 if level > vdd / 2 else 0)
    return edges, bits


def count_charge(edges, bits):
    """Change of state that one count makes: the mean step of a zero clock less that of
    a one clock."""
    steps = [later - earlier for earlier, later in zip(edges, edges[1:])]
    zeros = [step for step, bit in zip(steps, bits) if bit == 0]
    ones = [step for step, bit in zip(steps, bits) if bit == 1]
    if not zeros or not ones:
        raise MeasureError("the count charge needs clocks of both bit values")
    charge = sum(zeros) / len(zeros) - sum(ones) / len(ones)
    if charge <= 0:
        raise MeasureError("a one clock does not lower the integrator state")
    return charge


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasureError("%s is not set" % name)
    try:
        return float(value)
    except ValueError:
        raise MeasureError("%s is not a number" % name)


def main(measure):
    """Run a measurement that prints figures, and exit non-zero on any failure."""
    try:
        figures = measure()
    except MeasureError as error:
        sys.exit("error: %s" % error)
    for name, value in figures:
        if not math.isfinite(value):
            sys.exit("error: %s is not finite" % name)
        print("%s = %.6g" % (name, value))
