"""Integrator waveforms with known charge, in the wrdata form that lin.sp and conv.sp write."""

import math
import os
import subprocess
import sys

CLOCK = 500e-9
STEP = 10e-9
DAC_DELAY = 2e-9
MIDDLE = 0.45


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for index, time in enumerate(columns[names[0]].times):
            values = [time] + [columns[name].values[index] for name in names]
            handle.write(" ".join("%.9e" % value for value in values) + "\n")


class Wave:
    def __init__(self, times, values):
        self.times = times
        self.values = values


def integrator(bits, density, charge, drift=0.0, vdd=1.2, start=0.0, ground=0.0, extra=()):
    """Columns of an ideal integrator over len(bits) clocks.

    Each clock moves the state by charge * (density - bit) plus drift, spread evenly over
    the clock, and the bit of a clock switches DAC_DELAY after its falling edge. ground is
    a differential offset of the virtual grounds, which the state must see through.
    extra adds columns by name, each a function of time.
    """
    times = [index * STEP for index in range(int(round(len(bits) * CLOCK / STEP)) + 1)]
    state, states = start, [start]
    for bit in bits:
        state += charge * (density - bit) + drift
        states.append(state)

    columns = {"outp": [], "outn": [], "vgp": [], "vgn": [], "bit": []}
    for time in times:
        clock = min(int(time / CLOCK), len(bits) - 1)
        fraction = (time - clock * CLOCK) / CLOCK
        value = states[clock] + fraction * (states[clock + 1] - states[clock])
        vgp, vgn = MIDDLE + ground / 2, MIDDLE - ground / 2
        # state = (outn - vgp) - (outp - vgn)
        columns["outn"].append(0.6 + value / 2 + vgp - MIDDLE)
        columns["outp"].append(0.6 - value / 2 + vgn - MIDDLE)
        columns["vgp"].append(vgp)
        columns["vgn"].append(vgn)
        driven = clock if time - clock * CLOCK >= DAC_DELAY or clock == 0 else clock - 1
        columns["bit"].append(vdd * bits[driven])
    for name, function in extra:
        columns[name] = [function(time) for time in times]
    return {name: Wave(times, values) for name, values in columns.items()}


def pattern(period, minority, clocks):
    """The loop's periodic bits: one minority bit at the start of each period, after a
    first clock that holds the majority bit."""
    majority = 1 - minority
    bits = [majority]
    while len(bits) < clocks:
        bits.append(minority if (len(bits) - 1) % period == 0 else majority)
    return bits


def lin_clocks(period):
    return (math.ceil(4 / period) + math.ceil(8 / period)) * period


def run_post(script, folder, environment):
    """Run a bench's post script on folder as signoff does, and return its exit code, output
    and figures. Supply variables missing from environment are removed."""
    env = dict(os.environ, SIGNOFF_DIR=folder, **environment)
    for name in ("SIGNOFF_VDD", "SIGNOFF_VREF"):
        if name not in environment:
            env.pop(name, None)
    result = subprocess.run([sys.executable, script], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, result.stdout + result.stderr, figures
