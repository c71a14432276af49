"""Mismatch draw of the OTA's transistors, as ngspice expanded them in one deck.

A mismatch sample draws each device as ngspice expands the netlist, so two decks with the
same seed hold the same OTA only if they expand the same devices before it. Each deck that
compares offsets of one sample echoes the drawn width, length, threshold shift and mobility
factor of every OTA transistor, and the figures of two decks are compared only where these
agree.
"""

import math
import re

from integrator import MeasureError

PARAMETERS = ("w", "l", "delvto", "factuo")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
ECHOED = re.compile(r"^draw_(\w+?)_(w|l|delvto|factuo) = (\S+)\s*$")
TOLERANCE = 1e-5


def ota_devices(netlist):
    """Transistors of the alkor_ota subcircuit in a cells netlist, as (instance, model)."""
    devices, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == "alkor_ota"
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            models = [word for word in words[1:] if word in MODELS]
            if models:
                devices.append((head, models[0]))
    if not devices:
        raise MeasureError("the netlist holds no transistor of alkor_ota")
    return devices


def probe(prefix, devices):
    """Control lines that echo the drawn parameters of each OTA transistor under prefix."""
    lines = []
    for name, model in devices:
        device = "n.%s.%s.n%s" % (prefix, name, model)
        for parameter in PARAMETERS:
            lines.append("let draw = @%s[%s]" % (device, parameter))
            lines.append('echo "draw_%s_%s = $&draw"' % (name, parameter))
    return lines


def parse(text, devices):
    """Drawn parameters echoed by probe, each exactly once, by (instance, parameter)."""
    found = {}
    for line in text.splitlines():
        match = ECHOED.match(line.strip())
        if not match:
            continue
        key = (match.group(1), match.group(2))
        if key in found:
            raise MeasureError("draw of %s %s echoed twice" % key)
        try:
            value = float(match.group(3))
        except ValueError:
            raise MeasureError("draw of %s %s is not a number: %r" % (key + (match.group(3),)))
        if not math.isfinite(value):
            raise MeasureError("draw of %s %s is not finite" % key)
        found[key] = value
    expected = {(name, parameter) for name, _ in devices for parameter in PARAMETERS}
    missing = sorted(expected - set(found))
    if missing:
        raise MeasureError("no draw echoed for %s %s" % missing[0])
    return {key: found[key] for key in expected}


def differences(first, second):
    """Keys whose drawn values differ between two parsed decks."""
    if set(first) != set(second):
        raise MeasureError("the two decks echo different devices")
    return sorted(key for key in first
                  if abs(first[key] - second[key]) > TOLERANCE * max(abs(first[key]), abs(second[key]), 1e-30))
