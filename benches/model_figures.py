"""Parameters of the real-number model from the block simulations, and its linearity figures.

The model's state is in units of 2 vref and its input is x = (1 + vind / vref) / 2, so one
count moves the state by k, a count charge q in volts gives k = q / (2 vref), and a finite
gain A gives a leak of 2 k / A a clock (the virtual grounds sit Vod / A apart and feed both
resistors of each side).
"""

import math
import re

from integrator import MeasureError

CONVERSION = 1024
CODES = 32
MID = 0b10000
OFFSET_GAIN = 2.0


def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError("%s is not a finite number: %r" % (name, value))
    return float(value)


def parameters(gain_db, swing, charge, offsets, levels, vref):
    """Model parameters from the OTA gain (dB), the integrator swing and count charge (V),
    the offset table of the 32 trim codes (V at the OTA input, positive for more ones)
    and the lin levels (vind, error in counts at 1024 clocks, mean state in V)."""
    gain = 10 ** (finite("gain_db", gain_db) / 20)
    charge = finite("count charge", charge)
    swing = finite("swing", swing)
    vref = finite("vref", vref)
    if charge <= 0 or swing <= 0 or vref <= 0:
        raise MeasureError("count charge, swing and vref must be positive")
    if offsets is None or len(offsets) != CODES:
        raise MeasureError("the offset table needs %d codes" % CODES)
    if len(levels) < 2:
        raise MeasureError("the transfer error needs at least two lin levels")

    step = charge / (2 * vref)
    leak = 1 - 2 * step / gain
    offset = [finite("offset", value) / (2 * vref) for value in offsets]

    # the lin drift holds the leak at its mean state and the offset of code 10000 as well,
    # and the model adds both of its own, so they are taken out of e(x)
    table = []
    for item in sorted(levels, key=lambda item: item["vind"]):
        x = (1 + finite("vind", item["vind"]) / vref) / 2
        drift = finite("error", item["error"]) / CONVERSION * step
        state = finite("state_mean", item["state_mean"]) / (2 * vref)
        table.append((x, drift - step * OFFSET_GAIN * offset[MID] + (1 - leak) * state))
    if any(later[0] <= earlier[0] for earlier, later in zip(table, table[1:])):
        raise MeasureError("two lin levels share one input")

    return {"leak_p": leak, "step_k": step, "swing": swing / (2 * vref), "offset": offset, "levels": table}


def parameter_text(model):
    lines = ["leak_p %.12g" % model["leak_p"], "step_k %.12g" % model["step_k"], "swing %.12g" % model["swing"]]
    lines += ["offset_%d %.12g" % (code, value) for code, value in enumerate(model["offset"])]
    for x, error in model["levels"]:
        lines += ["level_x %.12g" % x, "level_error %.12g" % error]
    return "\n".join(lines) + "\n"


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)"
SWEEP = re.compile(r"level (\d+) x %s mean %s" % (NUMBER, NUMBER))
COUNT = re.compile(r"count (\d+) last %s" % NUMBER)


def parse_sweep(text, levels):
    """(x, mean code) of each level that model_sweep printed, all of them, in order."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("level"):
            continue
        match = SWEEP.fullmatch(line.strip())
        if not match:
            raise MeasureError("unreadable sweep line %r" % line)
        index, x, mean = int(match.group(1)), float(match.group(2)), float(match.group(3))
        if index != len(rows) or not (math.isfinite(x) and math.isfinite(mean)):
            raise MeasureError("sweep line out of order or not finite: %r" % line)
        rows.append((x, mean))
    if len(rows) != levels:
        raise MeasureError("the sweep printed %d levels of %d" % (len(rows), levels))
    return rows


def parse_count(text):
    found = [COUNT.fullmatch(line.strip()) for line in text.splitlines() if line.startswith("count")]
    if len(found) != 1 or found[0] is None:
        raise MeasureError("model count not found once")
    last = float(found[0].group(2))
    if not math.isfinite(last):
        raise MeasureError("model state is not finite")
    return int(found[0].group(1)), last


def inl_lsb(rows):
    """Largest deviation of the mean code from the line through the end levels."""
    if len(rows) < 3:
        raise MeasureError("inl needs at least three levels")
    (x0, m0), (x1, m1) = rows[0], rows[-1]
    if x1 <= x0:
        raise MeasureError("sweep levels do not rise")
    slope = (m1 - m0) / (x1 - x0)
    return max(abs(mean - m0 - slope * (x - x0)) for x, mean in rows)


def transitions(rows):
    """Input at which the mean code first reaches each code less one half, interpolated."""
    found = {}
    for (x0, m0), (x1, m1) in zip(rows, rows[1:]):
        if x1 <= x0:
            raise MeasureError("sweep levels do not rise")
        for code in range(math.floor(m0 + 0.5) + 1, math.floor(m1 + 0.5) + 1):
            if code not in found:
                found[code] = x0 + (code - 0.5 - m0) * (x1 - x0) / (m1 - m0)
    return found


def dnl_lsb(rows):
    """Largest code width error, against the mean width between the first and last
    transitions, over the codes whose both transitions lie inside the sweep."""
    found = transitions(rows)
    codes = sorted(found)
    if len(codes) < 3:
        raise MeasureError("dnl needs at least three transitions")
    width = (found[codes[-1]] - found[codes[0]]) / (codes[-1] - codes[0])
    if width <= 0:
        raise MeasureError("the mean code does not rise")
    errors = [(found[code + 1] - found[code]) / width - 1 for code in codes[:-1] if code + 1 in found]
    missing = codes[-1] - codes[0] + 1 - len(codes)
    if missing:
        raise MeasureError("%d codes have no transition" % missing)
    return max(abs(error) for error in errors)
