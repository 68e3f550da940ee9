"""Eye plot of the lane"""

import argparse
import sys

import numpy as np
from matplotlib.figure import Figure

from . import MeasureError
from .errors import DATA_BITS, EDGE_BITS, WORD_CLOCK, compare, read_words
from .eye import DATA_CLOCKS, label_edges, measure_eye, sampling_instants, traces
from .prbs import PERIOD, read_bits
from .waves import read_waves, run_figures

COLOURS = {"ck0": "tab:blue", "ck90": "tab:orange", "ck180": "tab:green", "ck270": "tab:red"}
BIT_COLOURS = {0: "tab:purple", 1: "tab:olive"}
WORD_COLUMNS = (WORD_CLOCK, *DATA_BITS, *EDGE_BITS)


def plot_eye(waves, ui, vdd, start, out, title, stop=None, labels=None, aperture=0.0):
    """Draw the four folded phases into a small PNG, with their openings when labelled.

    Traces are folded on each clock pin crossing plus the sampler's aperture delay.
    """
    figure = Figure(figsize=(6.4, 4.0), dpi=90)
    axes = figure.subplots()
    vref_mean = float(np.mean(waves["vref"]))
    eye = None if labels is None else measure_eye(waves, labels, ui, start, stop)

    # Overlay every trace
    for clock in DATA_CLOCKS:
        instants = sampling_instants(waves, clock, vdd, ui, start, stop) + aperture
        colours = np.full(instants.size, COLOURS[clock])
        if labels is not None:
            kept = np.isin(labels.instants[clock], instants)
            instants = labels.instants[clock][kept]
            colours = np.array([BIT_COLOURS[int(bit)] for bit in labels.bits[clock][kept]])
        if instants.size == 0:
            continue
        tau, values, _ = traces(waves, instants, ui)
        for colour in np.unique(colours):
            axes.plot(tau * 1e12, values[colours == colour].T * 1e3, color=colour,
                      linewidth=0.5, alpha=0.35)

    # Draw each opening
    for phase in [] if eye is None else eye.phases:
        colour = COLOURS[phase.clock]
        axes.plot([], [], color=colour, linewidth=2.5, label=_label(phase, ui))
        if phase.closed:
            continue
        axes.plot([phase.left * 1e12, phase.right * 1e12], [vref_mean * 1e3] * 2,
                  color=colour, linewidth=2.5)
        axes.plot([0, 0], [(vref_mean + phase.low) * 1e3, (vref_mean + phase.high) * 1e3],
                  color=colour, linewidth=2.5)
    if eye is None:
        for clock in DATA_CLOCKS:
            axes.plot([], [], color=COLOURS[clock], label=f"{clock}, bits not labelled")
    else:
        for bit, colour in BIT_COLOURS.items():
            axes.plot([], [], color=colour, label=f"sent {bit}")

    axes.axhline(vref_mean * 1e3, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlim(-ui * 1e12, ui * 1e12)
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("sampler input (mV)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, format="png")
    return eye


def _label(phase, ui):
    if phase.closed:
        return f"{phase.clock} closed, {phase.height * 1e3:.0f} mV"
    return f"{phase.clock} {phase.height * 1e3:.0f} mV, {phase.width / ui:.2f} UI"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.plot_eye",
                                     description="Plot the folded eye of a lane run.")
    parser.add_argument("--waves", required=True)
    parser.add_argument("--ui", type=float, required=True)
    parser.add_argument("--start", type=float, default=None)
    parser.add_argument("--stop", type=float, default=None)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True,
                        help="names the run, the schematic-level transistor lane and the corner")
    parser.add_argument("--sent", default=None,
                        help="bits sent; without it the traces are drawn unlabelled and unmeasured")
    parser.add_argument("--min-bits", type=int, default=127,
                        help="fewest compared bits that fix the latency")
    parser.add_argument("--aperture", type=float, default=None,
                        help="sampler aperture delay after the clock pin crossing, seconds")
    parser.add_argument("--run-log", default=None,
                        help="the lane bench's log, which gives vdd_v, start_s and aperture_ps")
    arguments = parser.parse_args(argv)
    try:
        if arguments.run_log is not None:
            if any(value is not None for value in (arguments.vdd, arguments.start, arguments.aperture)):
                raise MeasureError("--run-log gives vdd, start and aperture, so none of them may be typed")
            run = run_figures(arguments.run_log, ("vdd_v", "start_s", "aperture_ps"))
            arguments.vdd, arguments.start = run["vdd_v"], run["start_s"]
            arguments.aperture = run["aperture_ps"] * 1e-12
        elif arguments.vdd is None or arguments.start is None:
            raise MeasureError("give --vdd and --start, or --run-log")
        if arguments.aperture is None:
            arguments.aperture = 0.0
        required = ("rx_in", "vref", *DATA_CLOCKS)
        if arguments.sent is not None:
            required += WORD_COLUMNS
        waves = read_waves(arguments.waves, required=required)
        labels = None
        if arguments.sent is not None:
            sent = read_bits(arguments.sent)
            words = read_words(waves, arguments.vdd, arguments.start, arguments.stop)
            result = compare(words.bits, sent, PERIOD - 1, arguments.min_bits)
            labels = label_edges(waves, words, sent, result.latency, arguments.vdd,
                                 aperture=arguments.aperture)
        plot_eye(waves, arguments.ui, arguments.vdd, arguments.start, arguments.out,
                 arguments.title, arguments.stop, labels, arguments.aperture)
    except (MeasureError, OSError) as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
