#!/usr/bin/env python3
# ==============================================================================
# plot_margins.py    generates margin_scan.png from margin_scan.csv
# ==============================================================================

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
TABLE = HERE / "margin_scan.csv"
FIGURE = HERE / "margin_scan.png"
CORNERS = ("tt", "ss_hot", "ff_cold")
WIRES = ("1", "2")
COLOURS = {"1": "tab:blue", "2": "tab:orange"}
COLUMNS = 4


def read(path=TABLE):
    if not path.is_file():
        sys.exit(f"plot_margins: {path} missing; run doc/margins.py first")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    entries = list(csv.DictReader(lines))
    needed = {"row", "corner", "unit"}
    needed |= {f"{kind}_wire{wire}" for kind in ("margin", "result") for wire in WIRES}
    if not entries or not needed <= set(entries[0]):
        sys.exit(f"plot_margins: {path} lacks its columns")
    rows = {}
    for entry in entries:
        rows.setdefault(entry["row"], []).append(entry)
    return rows


def main():
    rows = read()
    count = len(rows)
    height = math.ceil(count / COLUMNS)
    figure, axes = plt.subplots(height, COLUMNS, figsize=(11, 1.9 * height), dpi=64, squeeze=False)
    for axis, (name, entries) in zip(axes.flat, rows.items()):
        by_corner = {entry["corner"]: entry for entry in entries}
        for position, corner in enumerate(CORNERS):
            entry = by_corner.get(corner)
            for offset, wire in ((-0.2, "1"), (0.2, "2")):
                if entry is None:
                    continue
                margin = entry[f"margin_wire{wire}"]
                if margin == "":
                    # no figure: the result (not run, bench failed) is written in its place
                    axis.text(position + offset, 0, entry[f"result_wire{wire}"], ha="center", va="bottom",
                              fontsize=6, rotation=90, color="grey")
                    continue
                axis.bar(position + offset, float(margin), width=0.4, color=COLOURS[wire])
        axis.axhline(0, color="black", linewidth=0.6)
        axis.set_xlim(-0.6, len(CORNERS) - 0.4)
        axis.set_xticks(range(len(CORNERS)), CORNERS, fontsize=7)
        axis.tick_params(axis="y", labelsize=6)
        axis.set_title(f"{name} ({entries[0]['unit'] or 'no unit'})", fontsize=7)
    for axis in list(axes.flat)[count:]:
        axis.axis("off")
    handles = [plt.Rectangle((0, 0), 1, 1, color=COLOURS[wire]) for wire in WIRES]
    figure.legend(handles, [f"margin at wire = {wire}" for wire in WIRES], loc="upper right", fontsize=7,
                  ncol=2)
    figure.suptitle("Margin to the limit of each row at wire = 1 and 2, in the row's unit (schematic; "
                    "model-bench rows from the link model)\nfrom doc/figures/margin_scan.csv, written by "
                    "doc/margins.py from the runs of make margins", fontsize=8, x=0.01, ha="left")
    figure.tight_layout(rect=(0, 0, 1, 0.97 - 0.1 / height))
    figure.savefig(FIGURE, pil_kwargs={"optimize": True})
    print(f"wrote {FIGURE}: {count} rows")


if __name__ == "__main__":
    main()
