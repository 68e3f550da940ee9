"""Eye plot of the lane"""

import argparse
import sys

import numpy as np
from matplotlib.figure import Figure

from . import MeasureError
from .eye import DATA_CLOCKS, measure_eye, sampling_instants, traces
from .waves import read_waves

COLOURS = {"ck0": "tab:blue", "ck90": "tab:orange", "ck180": "tab:green", "ck270": "tab:red"}


def plot_eye(waves, ui, vdd, start, out, title, stop=None):
    """Draw the four folded phases and their openings into a small PNG."""
    eye = measure_eye(waves, ui, vdd, start, stop)
    figure = Figure(figsize=(6.4, 4.0), dpi=90)
    axes = figure.subplots()
    vref_mean = float(np.mean(waves["vref"]))

    # Overlay every trace
    for phase in eye.phases:
        instants = sampling_instants(waves, phase.clock, vdd, ui, start, stop)
        if instants.size == 0:
            continue
        tau, values, _ = traces(waves, instants, ui)
        axes.plot(tau * 1e12, values.T * 1e3, color=COLOURS[phase.clock], linewidth=0.5,
                  alpha=0.35)
        axes.plot([], [], color=COLOURS[phase.clock], label=_label(phase, ui))

    # Draw each opening
    for phase in eye.phases:
        if phase.closed:
            continue
        colour = COLOURS[phase.clock]
        axes.plot([phase.left * 1e12, phase.right * 1e12], [vref_mean * 1e3] * 2,
                  color=colour, linewidth=2.5)
        axes.plot([0, 0], [(vref_mean + phase.low) * 1e3, (vref_mean + phase.high) * 1e3],
                  color=colour, linewidth=2.5)

    axes.axhline(vref_mean * 1e3, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlim(-ui * 1e12, ui * 1e12)
    axes.set_xlabel("time from sampling edge (ps)")
    axes.set_ylabel("sampler input (mV)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, format="png")
    return eye


def _label(phase, ui):
    if phase.closed:
        return f"{phase.clock} closed"
    return f"{phase.clock} {phase.height * 1e3:.0f} mV, {phase.width / ui:.2f} UI"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.plot_eye",
                                     description="Plot the folded eye of a lane run.")
    parser.add_argument("--waves", required=True)
    parser.add_argument("--ui", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, default=None)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True,
                        help="names the run, the schematic-level transistor lane and the corner")
    arguments = parser.parse_args(argv)
    try:
        waves = read_waves(arguments.waves, required=("rx_in", "vref", *DATA_CLOCKS))
        plot_eye(waves, arguments.ui, arguments.vdd, arguments.start, arguments.out,
                 arguments.title, arguments.stop)
    except (MeasureError, OSError) as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
