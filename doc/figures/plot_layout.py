#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py    generates layout.png of the routed lane_logic
# ==============================================================================

import argparse
import io
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import klayout.db as kdb  # noqa: E402
import klayout.lay as klay  # noqa: E402
import matplotlib.patches as mpatches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import asap7_platform, flow_reports  # noqa: E402

FIGURE          = Path(__file__).resolve().with_name("layout.png")
DATABASE        = "build/flow/final/lane_logic.odb"
MACROS          = "build/flow/final/macros.txt"
FOLDER          = "build/flow_layout"
PIXELS          = 900
PALETTE_COLOURS = 48
LARGEST_PNG     = 200_000

# layer       colour      label
LAYERS = (
    ("OUTLINE", "#e6e6e6", "die"),
    ("M2",      "#3a5fd9", "M2"),
    ("M3",      "#d94a3a", "M3"),
    ("M4",      "#2e9e4a", "M4"),
    ("M5",      "#d9a520", "M5"),
    ("M6",      "#9a4fc0", "M6"),
    ("M7",      "#1f9fa8", "M7"),
)


def project_path(text):
    path = Path(text)
    return path if path.is_absolute() else ROOT / path


def write_def(database, folder):
    """DEF of the final database, written by openroad into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    layout = folder / f"{database.stem}.def"
    script = folder / "write_def.tcl"
    script.write_text(f"read_db {{{database}}}\nwrite_def {{{layout}}}\n")
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=1800)
    if run.returncode != 0 or not layout.is_file():
        raise SystemExit(f"plot_layout: openroad wrote no DEF:\n{run.stdout[-1500:]}{run.stderr}")
    return layout


def load(layout, lef_files):
    options = kdb.LoadLayoutOptions()
    options.lefdef_config.lef_files = [str(path) for path in lef_files]
    options.lefdef_config.read_lef_with_def = False
    loaded = kdb.Layout()
    loaded.read(str(layout), options)
    return loaded


def render(loaded):
    """Pixels of the routing layers, the top cell's name and its box in um."""
    name = loaded.top_cell().name
    box = loaded.top_cell().dbbox()
    view = klay.LayoutView()
    view.show_layout(loaded, False)
    view.max_hier()
    for key, value in (("background-color", "#ffffff"), ("text-visible", "false"),
                       ("grid-visible", "false")):
        view.set_config(key, value)
    indexes = {loaded.get_info(index).name: index for index in loaded.layer_indexes()}
    missing = [layer for layer in ("OUTLINE", "M2") if layer not in indexes]
    if missing:
        raise SystemExit(f"plot_layout: the layout has no {' or '.join(missing)} shapes")

    # klayout draws the first node of the list on top, so the upper metals go first
    view.clear_layers()
    for layer, colour, _ in reversed(LAYERS):
        if layer not in indexes:
            continue
        info = loaded.get_info(indexes[layer])
        node = klay.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@1"
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 0
        view.insert_layer(view.begin_layers(), node)
    view.zoom_fit()
    scale = PIXELS / max(box.width(), box.height())
    pixels = view.get_pixels_with_options(round(box.width() * scale), round(box.height() * scale),
                                          0, 2, 0, box)
    return plt.imread(io.BytesIO(pixels.to_png_data())), name, box


def main():
    parser = argparse.ArgumentParser(description="Routed lane_logic from the final database.")
    parser.add_argument("--run", required=True, help="name of the flow run, written in the caption")
    parser.add_argument("--odb", default=DATABASE)
    parser.add_argument("--macros", default=MACROS)
    parser.add_argument("--folder", default=FOLDER, help="folder for the DEF")
    parser.add_argument("--output", type=Path, default=FIGURE)
    arguments = parser.parse_args()

    database = project_path(arguments.odb)
    listing = project_path(arguments.macros)
    for path in (database, listing):
        if not path.is_file():
            raise SystemExit(f"plot_layout: {path} is missing")
    try:
        lef_files = [path for paths in asap7_platform.files("TECH_LEF", "SC_LEF").values()
                     for path in paths]
        macros = flow_reports.macro_views(listing.read_text())
    except (asap7_platform.PlatformError, flow_reports.ReportError) as problem:
        raise SystemExit(f"plot_layout: {problem}") from None
    lef_files += [project_path(macro.lef) for macro in macros]
    for path in lef_files:
        if not path.is_file():
            raise SystemExit(f"plot_layout: LEF {path} is missing")

    loaded = load(write_def(database, project_path(arguments.folder)), lef_files)
    image, name, box = render(loaded)

    figure, axes = plt.subplots(figsize=(6.4, 7.0), dpi=100)
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="none")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(handles=[mpatches.Patch(color=colour, label=label) for _, colour, label in LAYERS],
                loc="upper center", bbox_to_anchor=(0.5, -0.09), ncol=len(LAYERS), fontsize=8,
                frameon=False)
    caption = f"{name} routed, {box.width():.1f} x {box.height():.1f} um, run {arguments.run}"
    axes.set_title(caption, fontsize=9)
    figure.tight_layout()
    # a palette of few colours keeps a dense layout's PNG small
    drawn = io.BytesIO()
    figure.savefig(drawn, format="png")
    plt.close(figure)
    text = PngImagePlugin.PngInfo()
    text.add_text("Title", caption)
    text.add_text("Description", f"run {arguments.run}")
    picture = Image.open(drawn).convert("RGB").quantize(colors=PALETTE_COLOURS)
    picture.save(arguments.output, optimize=True, pnginfo=text)

    size = arguments.output.stat().st_size
    if size > LARGEST_PNG:
        raise SystemExit(f"plot_layout: {arguments.output} holds {size} bytes, over {LARGEST_PNG}")
    print(f"{arguments.output}: {size} bytes")


if __name__ == "__main__":
    main()
