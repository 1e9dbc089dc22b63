#!/usr/bin/env python3
# ==============================================================================
# plot_training.py    generates training_trace.png from a logic bench run
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import training_trace  # noqa: E402

FIGURE = Path(__file__).resolve().with_name("training_trace.png")
TRACE  = "mission_trace.csv"
SHOWN_STATES = (1, 2, 3, 4, 5)


def state_spans(trace):
    """(state, first cycle, last cycle) of every run of one state in the trace."""
    spans = []
    for index, state in enumerate(trace.states):
        if spans and spans[-1][0] == state:
            spans[-1][2] = trace.cycles[index]
        else:
            if spans:
                spans[-1][2] = trace.cycles[index]
            spans.append([state, trace.cycles[index], trace.cycles[index]])
    return spans


def main():
    parser = argparse.ArgumentParser(description="Trim codes and taps against training cycles.")
    parser.add_argument("run_folder", type=Path, help="run folder of the logic bench")
    parser.add_argument("--output", type=Path, default=FIGURE)
    arguments = parser.parse_args()
    try:
        trace = training_trace.read(arguments.run_folder / TRACE)
    except training_trace.TraceError as problem:
        raise SystemExit(f"plot_training: {problem}") from None

    figure, (codes, ctle, taps) = plt.subplots(3, 1, figsize=(7, 6.5), dpi=90, sharex=True,
                                               gridspec_kw={"height_ratios": [3, 1.3, 2]})
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, training_trace.COMPARATORS))

    # comparator trims, one colour a comparator
    for index in range(training_trace.SLICES):
        for comparator in range(training_trace.COMPARATORS):
            codes.step(trace.cycles, trace.comparators[:, index, comparator], where="post",
                       color=colours[comparator], linewidth=0.8,
                       label=f"comparator {comparator + 1}" if index == 0 else None)
    codes.set_ylabel("comparator trim")
    codes.set_ylim(-33, 33)
    codes.legend(fontsize=7, ncol=4, loc="lower right")

    # CTLE trim
    ctle.step(trace.cycles, trace.ctle, where="post", color="tab:red", linewidth=1.0)
    ctle.set_ylabel("CTLE trim")
    ctle.set_ylim(-16, 16)

    # taps
    for tap in range(training_trace.TAPS):
        taps.plot(trace.cycles, trace.taps[:, tap], linewidth=1.0, label=f"h{tap}")
    taps.set_ylabel("tap (taps_q LSB)")
    taps.set_xlabel("clk_logic cycles after reset")
    taps.legend(fontsize=7, ncol=4, loc="center left")

    # training states
    for axes in (codes, ctle, taps):
        axes.grid(True, alpha=0.3)
        for state, first, last in state_spans(trace):
            if state in SHOWN_STATES and state % 2:
                axes.axvspan(first, last, color="0.92", zorder=0)
    for state, first, last in state_spans(trace):
        if state in SHOWN_STATES:
            codes.annotate(training_trace.STATE_NAMES[state], ((first + last) / 2, 1.0),
                           xycoords=("data", "axes fraction"), xytext=(0, 2),
                           textcoords="offset points", ha="center", va="bottom", fontsize=7)
    codes.set_xlim(trace.cycles[0], trace.cycles[-1])
    figure.suptitle("lane_logic training, mission case of the logic bench on the link model\n"
                    f"signoff sim signoff/lane.toml logic --corner tt, {TRACE}", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)
    final = ", ".join(f"{tap:.1f}" for tap in trace.taps[-1])
    print(f"wrote {arguments.output}: {trace.cycles.size} rows to cycle {trace.cycles[-1]}, "
          f"CTLE trim {trace.ctle[-1]}, taps {final}")


if __name__ == "__main__":
    main()
