"""Channel loss and coupling plot."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from pulse_check import AC_FILE, CheckError, column, read_table

DEFAULT_FOLDER = "build/signoff/lane.sim.channel/spec/channel/tt"
OUTPUT = "doc/channel_loss.png"
STROBE = 1.28e9
LIMIT = 5e9


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", DEFAULT_FOLDER)
    path = os.path.join(folder, AC_FILE)

    # Read the sweep
    try:
        names, data = read_table(path)
        freq = column(names, data, "frequency", path).real
        curves = {name: column(names, data, name, path) for name in ("s21_long", "s21_short", "next_long", "next_short")}
    except CheckError as problem:
        sys.exit(f"plot_loss: {problem}")
    keep = freq <= LIMIT
    print(f"read {keep.sum()} points to {LIMIT / 1e9:.0f} GHz from {path}")

    # Draw loss and NEXT side by side
    figure, (loss_axis, next_axis) = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100)
    for route, style in (("long", "-"), ("short", "--")):
        loss = -20 * np.log10(np.abs(curves[f"s21_{route}"][keep]))
        coupling = 20 * np.log10(np.abs(curves[f"next_{route}"][keep]))
        loss_axis.plot(freq[keep] / 1e9, loss, style, color="tab:blue", label=f"{route} route")
        next_axis.plot(freq[keep] / 1e9, coupling, style, color="tab:red", label=f"{route} route")
    for axis, title, label in (
        (loss_axis, "Insertion loss", "loss (dB)"),
        (next_axis, "Near-end coupling (NEXT)", "NEXT (dB)"),
    ):
        axis.axvline(STROBE / 1e9, color="grey", linewidth=0.8, linestyle=":")
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
        axis.set_xlim(0, LIMIT / 1e9)
        axis.grid(True, linewidth=0.4)
        axis.legend(fontsize=8)

    # Label the source of the figure
    figure.suptitle("Interposer channel model, 50 ohm ports, bump to bump", fontsize=11)
    figure.text(0.99, 0.01, "made by channel/plot_loss.py from the channel bench (tt)", ha="right", fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT} ({os.path.getsize(OUTPUT) // 1024} kB)")


if __name__ == "__main__":
    main()
