"""Integrator waveforms of two conversion runs side by side, over a few clocks.

usage: plot_integrator.py OUT.png TITLE=RUN_FOLDER [TITLE=RUN_FOLDER ...]

Each run folder holds the conv.dat that benches/conv.sp writes.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
from integrator import STATE, read_table  # noqa: E402

START = 40e-6
STOP = 44e-6


def window(columns):
    keep = [index for index, time in enumerate(columns["time"]) if START <= time <= STOP]
    return {name: [values[index] for index in keep] for name, values in columns.items()}


def main():
    out, runs = sys.argv[1], [argument.split("=", 1) for argument in sys.argv[2:]]
    figure, axes = plt.subplots(3, len(runs), sharex=True, sharey="row", figsize=(4 * len(runs), 6),
                                squeeze=False)
    for column, (title, folder) in enumerate(runs):
        data = window(read_table(os.path.join(folder, "conv.dat"), STATE))
        time = [1e6 * value for value in data["time"]]
        state = [1e3 * ((outn - vgp) - (outp - vgn)) for outp, outn, vgp, vgn
                 in zip(data["outp"], data["outn"], data["vgp"], data["vgn"])]
        differential = [1e3 * (vgp - vgn) for vgp, vgn in zip(data["vgp"], data["vgn"])]
        common = [1e3 * ((vgp + vgn) / 2) for vgp, vgn in zip(data["vgp"], data["vgn"])]

        axes[0][column].plot(time, state, color="tab:blue")
        axes[0][column].set_title(title, fontsize=9)
        axes[1][column].plot(time, differential, color="tab:red")
        axes[2][column].plot(time, common, color="tab:green")
        bit = [max(common) + 5 * value for value in data["bit"]]
        axes[2][column].plot(time, bit, color="grey", linewidth=0.8)
        axes[2][column].set_xlabel("time (us)")

    axes[0][0].set_ylabel("integrator state (mV)")
    axes[1][0].set_ylabel("vgp - vgn (mV)")
    axes[2][0].set_ylabel("(vgp + vgn)/2 (mV), bit")
    for row in axes:
        for axis in row:
            axis.grid(True, linewidth=0.3)
            axis.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    main()
