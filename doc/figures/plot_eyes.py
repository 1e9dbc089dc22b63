#!/usr/bin/env python3
# ==============================================================================
# plot_eyes.py    generates eyes_tt.png from a lane run's folded eyes
# ==============================================================================
# Draws the plain eye at the track-and-hold output, transistors (schematic) beside
# the model, from the eyes.npz that the lane bench leaves in its run folder. The
# committed eyes_tt.png comes from the lane bench at tt of the CI run of commit 9b416d7
# (signoff run on a clean clone, run folder build/signoff/lane/spec/lane/tt):
#     doc/figures/plot_eyes.py build/signoff/lane/spec/lane/tt

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import phase_pulse  # noqa: E402

FIGURE = Path(__file__).resolve().with_name("eyes_tt.png")
EYES   = "eyes.npz"
TITLES = {"transistor": "Transistors (schematic)", "model": "Model (pulse table)"}


def centred(phase_ui, values):
    """The folded UI moved so that the sampling phase sits in the middle.

    Bins more than half a UI before the opening are drawn one UI later, as the scope's fold
    puts them. The two halves are separate traces, because no bin joins them.
    """
    late = phase_ui > -0.5
    return [(phase_ui[late], values[late]), (phase_ui[~late] + 1.0, values[~late])]


def draw(axes, folded, side):
    phase_ui, centre = folded.phase_ui, folded.sampling_bin
    samples, bits = 1e3 * folded.samples[side], folded.bits[side]
    for conversion in range(samples.shape[1]):
        for x, y in centred(phase_ui, samples[:, conversion]):
            axes.plot(x, y, color="tab:blue", linewidth=0.6, alpha=0.3, antialiased=False)

    # inner opening at the sampling phase
    sampled, bit = samples[centre], bits[centre]
    top, bottom = sampled[bit > 0].min(), sampled[bit < 0].max()
    axes.axvline(phase_ui[centre], color="tab:red", linestyle="--", linewidth=1)
    axes.plot([phase_ui[centre]] * 2, [bottom, top], color="tab:red", linewidth=2.5)
    axes.set_title(f"{TITLES[side]}\nheight {1e3 * folded.height_v[side]:.1f} mV, "
                   f"width {folded.width_ui[side]:.3f} UI", fontsize=9)
    axes.set_xlabel("UI from the sampling phase")
    axes.set_xlim(-0.5, 0.5)
    axes.grid(alpha=0.3)


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: plot_eyes.py RUN_FOLDER [PNG]")
    folder = Path(sys.argv[1])
    output = Path(sys.argv[2]) if len(sys.argv) == 3 else FIGURE
    try:
        folded = phase_pulse.load_eyes(folder / EYES)
    except phase_pulse.PhasePulseError as fault:
        raise SystemExit(f"plot_eyes: {fault}") from None

    figure, panels = plt.subplots(1, 2, figsize=(7, 3.2), dpi=80, sharey=True)
    for axes, side in zip(panels, ("transistor", "model")):
        draw(axes, folded, side)
    panels[0].set_ylabel("Held differential value (mV)")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_eyes: wrote {output} from {folder / EYES}")


if __name__ == "__main__":
    main()
