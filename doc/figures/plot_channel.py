#!/usr/bin/env python3
# ==============================================================================
# plot_channel.py    generates channel_loss.png from an ngspice AC run
# ==============================================================================

import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import channel  # noqa: E402

FIGURE = Path(__file__).resolve().with_name("channel_loss.png")
MARK = 8e9


def main():
    with tempfile.TemporaryDirectory(prefix="channel_loss_") as folder:
        freq, s21 = channel.simulate_s21(folder, stop=25e9, spacing=25e6)
    loss = [channel.insertion_loss_db(freq, s21, at) for at in freq]
    marked = channel.insertion_loss_db(freq, s21, MARK)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(freq / 1e9, loss, color="tab:blue")
    axes.plot(MARK / 1e9, marked, "o", color="tab:red")
    axes.annotate(f"{marked:.2f} dB at {MARK / 1e9:g} GHz", (MARK / 1e9, marked), xytext=(8, 4),
                  textcoords="offset points", va="bottom", ha="right")
    axes.set_xlim(0, 25)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_title("Channel insertion loss, pads included, 50 ohm per side\n"
                   "ngspice AC run of benches/lib/channel.sp", fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(FIGURE)
    print(f"wrote {FIGURE}: loss_8ghz_db = {marked:.3f}")


if __name__ == "__main__":
    main()
