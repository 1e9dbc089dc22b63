#!/usr/bin/env python3
# ==============================================================================
# plot_bathtub.py    generates bathtub.png from model bench run folders
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import ber  # noqa: E402

FIGURE  = Path(__file__).resolve().with_name("bathtub.png")
TABLE   = "bathtub.csv"
FLOOR   = -40.0         # log10 BER at the foot of the axis
HALF    = 0.5 / ber.STEPS_PER_UI


def offset_ui(bathtub, phase_ui):
    """Phase in UI from the nominal sampling phase."""
    nominal = bathtub.phase_ui[list(bathtub.offset).index(0)]
    return phase_ui - nominal


def draw(axes, bars, bathtub, colour, row):
    x = bathtub.offset / ber.STEPS_PER_UI
    axes.plot(x, bathtub.log10_ber, "-o", color=colour, markersize=3, label=bathtub.corner)
    if bathtub.rejected.any():
        rejected = bathtub.rejected
        axes.plot(x[rejected], bathtub.log10_ber[rejected], "x", color=colour, markersize=7)

    # ranges, thick with the allowance and thin without
    if bathtub.ends_without_allowance is not None:
        first, last = (offset_ui(bathtub, end) for end in bathtub.ends_without_allowance)
        bars.plot([first - HALF, last + HALF], [row, row], color=colour, linewidth=1.2)
    if bathtub.ends is not None:
        first, last = (offset_ui(bathtub, end) for end in bathtub.ends)
        width = last - first + 2 * HALF
        bars.plot([first - HALF, last + HALF], [row, row], color=colour, linewidth=6,
                  solid_capstyle="butt")
        text = f"{width:.3f} UI"
        if bathtub.ends_without_allowance is not None:
            bare = bathtub.ends_without_allowance
            text += f", {bare[1] - bare[0] + 2 * HALF:.3f} without"
        bars.annotate(text, (0, row), ha="center", va="center", fontsize=8, color="white")
    else:
        bars.annotate("no range", (0, row), ha="center", va="center", fontsize=8)


def main():
    parser = argparse.ArgumentParser(description="Estimated BER over the sampling phase")
    parser.add_argument("folders", nargs="+", type=Path, help="model bench run folders")
    parser.add_argument("--run", required=True, help="name of the run, for the title")
    parser.add_argument("--output", type=Path, default=FIGURE)
    options = parser.parse_args()
    try:
        tables = [ber.read_bathtub(folder / TABLE) for folder in options.folders]
    except ber.BerError as fault:
        raise SystemExit(f"plot_bathtub: {fault}") from None
    allowances = {table.allowance for table in tables}
    if len(allowances) != 1:
        raise SystemExit(f"plot_bathtub: the runs were judged with allowances {sorted(allowances)}")
    allowance = allowances.pop()

    figure, (axes, bars) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100,
                                        gridspec_kw={"height_ratios": [4, 0.4 + 0.35 * len(tables)]})
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for row, table in enumerate(tables):
        draw(axes, bars, table, colours[row % len(colours)], row)

    # target and the judged limit
    target = math.log10(ber.TARGET)
    judged = target - math.log10(allowance)
    axes.axhline(target, color="black", linewidth=0.8)
    axes.axhline(judged, color="black", linewidth=0.8, linestyle="--")
    axes.annotate(f"target 1e{target:.0f}", (0, target), xytext=(0, 2), ha="center",
                  textcoords="offset points", fontsize=8)
    axes.annotate(f"judged line, estimate x {allowance:g} at the target", (0, judged),
                  xytext=(0, -9), ha="center", textcoords="offset points", fontsize=8)

    axes.set_xlim(-0.5, 0.5)
    axes.set_ylim(FLOOR, 0)
    axes.set_ylabel("log10 estimated BER")
    axes.set_title(f"Estimated BER over the sampling phase (model), x rejected\n{options.run}",
                   fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)

    # range panel
    bars.set_ylim(len(tables) - 0.5, -0.5)
    bars.set_yticks(range(len(tables)), [table.corner for table in tables], fontsize=8)
    bars.set_xlabel("sampling phase from nominal (UI)")
    bars.set_title("phase range, thick with the allowance, thin without", fontsize=8)
    bars.grid(True, axis="x", alpha=0.3)
    figure.tight_layout()
    figure.savefig(options.output)
    plt.close(figure)
    print(f"wrote {options.output} from {len(tables)} run folders")


if __name__ == "__main__":
    main()
