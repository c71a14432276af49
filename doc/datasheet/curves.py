"""Curves of the Alkor datasheet, drawn from data that make_datasheet.py has read and checked."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (8, 5)
DPI = 100
COLORS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def transfer(sweeps, path):
    figure = plt.figure(figsize=SIZE)
    grid = figure.add_gridspec(2, 2)
    code = figure.add_subplot(grid[:, 0])
    inl = figure.add_subplot(grid[0, 1])
    dnl = figure.add_subplot(grid[1, 1])
    for corner, sweep in sweeps.items():
        color = COLORS.get(corner)
        code.plot(*zip(*sweep["transfer"]), color=color, label=corner)
        inl.plot(*zip(*sweep["inl"]), color=color, marker=".", markersize=3, linewidth=0.8, label=corner)
        dnl.plot(*zip(*sweep["dnl"]), ".", color=color, markersize=1.5, label=corner)
    code.set_xlabel("differential input (V)")
    code.set_ylabel("mean code")
    code.set_title("transfer")
    code.legend()
    inl.set_xlabel("differential input (V)")
    inl.set_ylabel("INL (LSB)")
    inl.set_title("INL, 129 levels")
    dnl.set_xlabel("code")
    dnl.set_ylabel("DNL (LSB)")
    dnl.set_title("DNL, 4096 levels")
    for axes in (code, inl, dnl):
        axes.grid(True, alpha=0.3)
    save(figure, path)


def offsets(found, limit, path):
    figure, (before, after) = plt.subplots(1, 2, sharey=True, figsize=SIZE)
    for corner, samples in found.items():
        color = COLORS.get(corner)
        numbers = [sample for sample, _, _ in samples]
        before.plot(numbers, [value for _, value, _ in samples], "o", color=color, markersize=4, label=corner)
        after.plot(numbers, [value for _, _, value in samples], "o", color=color, markersize=4, label=corner)
    after.axhline(limit, color="tab:red", linestyle="--", linewidth=1, label="limit")
    before.set_title("before trim (code 10000)")
    after.set_title("after trim")
    before.set_ylabel("OTA offset magnitude (mV)")
    for axes in (before, after):
        axes.set_xlabel("mismatch sample")
        axes.grid(True, alpha=0.3)
        axes.set_ylim(bottom=0)
    after.legend()
    save(figure, path)


def loops(found, path):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner, loop in found.items():
        color = COLORS.get(corner)
        frequency = loop["frequency"]
        for (gain, angle), style, name, crossover in (
                (loop["differential"], "-", "differential", loop["crossovers"][0]),
                (loop["common"], "--", "CMFB", loop["crossovers"][1])):
            magnitude.semilogx(frequency, gain, style, color=color, label="%s %s" % (name, corner))
            phase.semilogx(frequency, angle, style, color=color)
            magnitude.plot([1e6 * crossover], [0], "o", color=color, markersize=4)
    magnitude.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=7, ncol=2)
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    save(figure, path)


def startup(found, path):
    figure, (supply, current) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner, run in found.items():
        color = COLORS.get(corner)
        time = [1e6 * value for value in run["time"]]
        supply.plot(time, run["vdd"], color=color, label=corner)
        current.plot(time, [1e6 * value for value in run["ibias_p"]], "-", color=color, label="ibias_p %s" % corner)
        current.plot(time, [1e6 * value for value in run["ibias_n"]], "--", color=color, label="ibias_n %s" % corner)
        settled = 1e6 * run["reference"] + run["settle_us"]
        current.plot([settled], [0], "o", color=color, markersize=5)
    supply.axhline(1.08, color="black", linewidth=0.6)
    supply.set_ylabel("vdd (V)")
    current.set_ylabel("bias current (uA)")
    current.set_xlabel("time (us)")
    supply.legend(fontsize=8)
    current.legend(fontsize=7, ncol=3)
    for axes in (supply, current):
        axes.grid(True, alpha=0.3)
    save(figure, path)


def conversion(wave, path):
    figure, (outputs, grounds, bit) = plt.subplots(3, 1, sharex=True, figsize=SIZE,
                                                    gridspec_kw={"height_ratios": [3, 3, 1]})
    time = [1e6 * value for value in wave["time"]]
    outputs.plot(time, wave["outp"], label="outp")
    outputs.plot(time, wave["outn"], label="outn")
    grounds.plot(time, [1e3 * value for value in wave["vgp"]], label="vgp")
    grounds.plot(time, [1e3 * value for value in wave["vgn"]], label="vgn")
    bit.plot(time, wave["bit"], color="black")
    outputs.set_ylabel("output (V)")
    grounds.set_ylabel("virtual ground (mV)")
    bit.set_ylabel("bit (V)")
    bit.set_xlabel("time (us)")
    for axes in (outputs, grounds):
        axes.legend(fontsize=8, loc="upper right")
    for axes in (outputs, grounds, bit):
        axes.grid(True, alpha=0.3)
    save(figure, path)
