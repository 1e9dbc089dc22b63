#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py    generates layout.png from the routed lane_logic GDS
# ==============================================================================

import argparse
import io
import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import klayout.db as kdb  # noqa: E402
import matplotlib.patches as mpatches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.colors import to_rgb  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT   = Path(__file__).resolve().parents[2]
FIGURE = Path(__file__).resolve().with_name("layout.png")
LAYOUT = "build/flow/final/lane_logic.gds"
TOP    = "lane_logic"
UNIT   = "viterbi_unit"

# GDS layers of the asap7 stream
DIE_AREA     = (235, 0)
CELL_OUTLINE = (100, 0)
SPARE_CELLS  = ("FILLER", "DECAP", "TAPCELL")

# layer   GDS       colour
ROUTING = (
    ("M2", (20, 0), "#4a74e8"),
    ("M3", (30, 0), "#e8604a"),
    ("M4", (40, 0), "#3fae5c"),
    ("M5", (50, 0), "#e0b030"),
    ("M6", (60, 0), "#a867d0"),
    ("M7", (70, 0), "#2fb3bd"),
)
UNIT_FILL  = "#efe9dc"
LOGIC_FILL = "#8c8c8c"

# panels and picture
WEST_END       = 380.0      # um shown in the enlarged panel
WEST_PIXEL     = 0.2        # um
DIE_PIXEL      = 0.5        # um
ROUTING_ALPHA  = 0.55
LOGIC_ALPHA    = 0.6
DENSITY_GAIN   = 2.0
PALETTE        = 64
LARGEST_PNG    = 400_000

# The top's instance names, where the GDS keeps them, read "...unit[7]..." with
# or without DEF escapes.
UNIT_NAME = re.compile(r"unit\\?\[(\d+)\\?\]")


class LayoutError(Exception):
    pass


@dataclass
class Unit:
    box: kdb.DBox
    mirrored: bool
    origin: kdb.DPoint
    name: str = ""
    index: int = -1


@dataclass
class Floorplan:
    layout: kdb.Layout
    top: kdb.Cell
    die: kdb.DBox
    units: list
    order: str
    logic: kdb.Region
    logic_cells: int
    routing: list


# ------------------------------------------------------------------------------
# Reading the GDS
# ------------------------------------------------------------------------------
def project_path(text):
    path = Path(text)
    return path if path.is_absolute() else ROOT / path


def outline(layout, cell):
    """Die area shapes of the cell itself in um, or its bounding box."""
    index = layout.find_layer(*DIE_AREA)
    if index is not None and not cell.shapes(index).is_empty():
        return cell.dbbox_per_layer(index)
    return cell.dbbox()


def name_index(name):
    found = UNIT_NAME.search(name)
    return int(found.group(1)) if found else None


def unit_rows(units):
    """Units grouped into rows, from the bottom, each row west to east."""
    rows = []
    for unit in sorted(units, key=lambda unit: (unit.box.bottom, unit.box.left)):
        if rows and unit.box.bottom - rows[-1][0].box.bottom < 0.5 * unit.box.height():
            rows[-1].append(unit)
        else:
            rows.append([unit])
    return [sorted(row, key=lambda unit: unit.box.left) for row in rows]


def along_rows(units):
    """Units along the chain: bottom row west to east, the next row east to west."""
    ordered = []
    for number, row in enumerate(unit_rows(units)):
        ordered += row[::-1] if number % 2 else row
    return ordered


def chain(units):
    """Units in chain order and where the order came from."""
    numbers = [name_index(unit.name) for unit in units]
    if None not in numbers and sorted(numbers) == list(range(len(units))):
        ordered = [unit for _, unit in sorted(zip(numbers, units), key=lambda pair: pair[0])]
        source = "instance names"
    else:
        ordered = along_rows(units)
        source = "placement"
    for index, unit in enumerate(ordered):
        unit.index = index
    return ordered, source


def instance_name(instance):
    texts = [value for value in instance.properties().values() if isinstance(value, str)]
    return next((text for text in texts if UNIT_NAME.search(text)), texts[0] if texts else "")


def read_layout(path, top=TOP, unit=UNIT):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise LayoutError(f"{path} is not a readable layout: {problem}") from None
    top_cell = layout.cell(top)
    if top_cell is None:
        raise LayoutError(f"{path} has no cell {top}")
    dbu = layout.dbu

    # decoder units
    unit_cell = layout.cell(unit)
    unit_index = unit_cell.cell_index() if unit_cell is not None else None
    units = []
    if unit_cell is not None:
        unit_box = outline(layout, unit_cell)
        for parent in unit_cell.each_parent_inst():
            if parent.parent_cell_index() != top_cell.cell_index():
                continue
            instance = parent.child_inst()
            for placement in instance.cell_inst.each_cplx_trans():
                placed = placement.to_itrans(dbu)
                units.append(Unit(box=unit_box.transformed(placed), mirrored=placed.is_mirror(),
                                  origin=placed * kdb.DPoint(0, 0), name=instance_name(instance)))
    if not units:
        raise LayoutError(f"{path} has no {unit} instances in {top}")
    units, order = chain(units)

    # the top's own standard cells, without fillers, decaps and taps
    outline_layer = layout.find_layer(*CELL_OUTLINE)
    logic_cells = []
    if outline_layer is not None:
        for child in top_cell.each_child_cell():
            cell = layout.cell(child)
            if (child != unit_index and not cell.name.startswith(SPARE_CELLS)
                    and not cell.shapes(outline_layer).is_empty()):
                logic_cells.append(child)
    logic = kdb.Region()
    if logic_cells:
        shapes = top_cell.begin_shapes_rec(outline_layer)
        shapes.max_depth = 1
        shapes.unselect_all_cells()
        shapes.select_cells(logic_cells)
        logic = kdb.Region(shapes)
    logic_count = logic.count()

    # top-level routing with its vias, outside the units and the cells
    leaves = [child for child in top_cell.each_child_cell()
              if not layout.cell(child).name.startswith("VIA")]
    routing = []
    for name, numbers, colour in ROUTING:
        index = layout.find_layer(*numbers)
        region = kdb.Region()
        if index is not None:
            shapes = top_cell.begin_shapes_rec(index)
            shapes.unselect_cells(leaves)
            region = kdb.Region(shapes)
        routing.append((name, region, colour))

    return Floorplan(layout=layout, top=top_cell, die=outline(layout, top_cell), units=units,
                     order=order, logic=logic, logic_cells=logic_count, routing=routing)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def density(region, window, pixel, dbu):
    """Covered fraction of each pixel of window (um), rows from the bottom."""
    step = max(1, round(pixel / dbu))
    columns = max(1, math.ceil(window.width() / pixel))
    rows = max(1, math.ceil(window.height() / pixel))
    if region.is_empty():
        return np.zeros((rows, columns))
    origin = kdb.Point(round(window.left / dbu), round(window.bottom / dbu))
    return np.array(region.rasterize(origin, kdb.Vector(step, step), columns, rows)) / step**2


def picture(plan, window, pixel):
    """RGB image of window: units, standard cells and the routing layers."""
    dbu = plan.layout.dbu
    units = kdb.Region([unit.box.to_itype(dbu) for unit in plan.units])
    layers = [(units, UNIT_FILL, 1.0, 1.0), (plan.logic, LOGIC_FILL, LOGIC_ALPHA, 1.0)]
    layers += [(region, colour, ROUTING_ALPHA, DENSITY_GAIN) for _, region, colour in plan.routing]
    image = None
    for region, colour, strength, gain in layers:
        cover = density(region, window, pixel, dbu)
        if image is None:
            image = np.ones(cover.shape + (3,))
        alpha = (np.clip(cover * gain, 0.0, 1.0) * strength)[..., None]
        image = image * (1.0 - alpha) + np.array(to_rgb(colour)) * alpha
    return image


def draw(axes, plan, window, pixel, large):
    image = picture(plan, window, pixel)
    right = window.left + image.shape[1] * pixel
    top = window.bottom + image.shape[0] * pixel
    axes.imshow(image, origin="lower", extent=(window.left, right, window.bottom, top),
                interpolation="antialiased")
    die = plan.die
    axes.add_patch(mpatches.Rectangle((die.left, die.bottom), die.width(), die.height(),
                                      fill=False, edgecolor="black", linewidth=1.0))
    for unit in plan.units:
        box = unit.box
        if box.right < window.left or box.left > window.right:
            continue
        axes.add_patch(mpatches.Rectangle((box.left, box.bottom), box.width(), box.height(),
                                          fill=False, edgecolor="#5a4a30", linewidth=0.8))
        axes.plot(unit.origin.x, unit.origin.y, marker="o", color="#5a4a30",
                  markersize=4 if large else 2, clip_on=True)
        label = f"unit {unit.index}\nmirrored" if large and unit.mirrored else \
            f"unit {unit.index}" if large else str(unit.index)
        axes.text(box.center().x, box.center().y, label, ha="center", va="center",
                  fontsize=9 if large else 6.5, color="#3a2e1a", clip_on=True)
    axes.set_xlim(window.left, window.right)
    axes.set_ylim(window.bottom, window.top)
    axes.set_aspect("equal")
    axes.tick_params(labelsize=7)


def figure(plan, run):
    die = plan.die
    west = kdb.DBox(die.left, die.bottom, min(die.right, die.left + WEST_END), die.top)
    plot = plt.figure(figsize=(11.5, 6.0), dpi=100)
    grid = plot.add_gridspec(2, 2, width_ratios=[3.4, 1.0], height_ratios=[3.2, 1.2])
    near, key, whole = plot.add_subplot(grid[0, 0]), plot.add_subplot(grid[0, 1]), \
        plot.add_subplot(grid[1, :])
    draw(near, plan, west, WEST_PIXEL, large=True)
    draw(whole, plan, die, DIE_PIXEL, large=False)
    whole.add_patch(mpatches.Rectangle((west.left, west.bottom), west.width(), west.height(),
                                       fill=False, edgecolor="black", linewidth=0.8,
                                       linestyle="--"))

    near.set_title(f"west end, {west.width():.0f} um", fontsize=9)
    near.set_ylabel("y (um)", fontsize=8)
    whole.set_title(f"whole die, chain order from {plan.order}", fontsize=9)
    whole.set_xlabel("x (um)", fontsize=8)
    whole.set_ylabel("y (um)", fontsize=8)

    handles = [mpatches.Patch(facecolor="white", edgecolor="black", label="die"),
               mpatches.Patch(facecolor=UNIT_FILL, edgecolor="#5a4a30",
                              label=f"{UNIT}, dot at its origin"),
               mpatches.Patch(color=LOGIC_FILL, alpha=LOGIC_ALPHA, label=f"{TOP} standard cells")]
    handles += [mpatches.Patch(color=colour, alpha=ROUTING_ALPHA, label=f"{name} top level")
                for name, _, colour in plan.routing]
    key.axis("off")
    key.legend(handles=handles, loc="upper left", fontsize=8, frameon=False)
    title = (f"{plan.top.name} routed layout, final database, "
             f"{die.width():.1f} x {die.height():.1f} um, {len(plan.units)} units\n{run}")
    plot.suptitle(title, fontsize=10)
    plot.tight_layout()
    return plot, title


def save(plot, title, run, output):
    # a palette of few colours keeps the PNG of a dense layout small
    drawn = io.BytesIO()
    plot.savefig(drawn, format="png")
    plt.close(plot)
    text = PngImagePlugin.PngInfo()
    text.add_text("Title", title.replace("\n", ", "))
    text.add_text("Source", f"routed layout, final database, {run}")
    packed = io.BytesIO()
    Image.open(drawn).convert("RGB").quantize(colors=PALETTE).save(packed, format="png",
                                                                   optimize=True, pnginfo=text)
    if packed.tell() > LARGEST_PNG:
        raise LayoutError(f"the figure takes {packed.tell()} bytes, over {LARGEST_PNG}")
    Path(output).write_bytes(packed.getvalue())
    return packed.tell()


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Routed lane_logic from its final GDS.")
    parser.add_argument("layout", nargs="?", default=LAYOUT, help="final GDS of the flow")
    parser.add_argument("--run", required=True, help="name of the flow run, for the title")
    parser.add_argument("--output", type=Path, default=FIGURE)
    options = parser.parse_args()
    if not options.run.strip():
        raise SystemExit("plot_layout: --run must name the flow run")

    started, cpu = time.perf_counter(), time.process_time()
    try:
        plan = read_layout(project_path(options.layout))
        plot, title = figure(plan, options.run)
        size = save(plot, title, options.run, options.output)
    except LayoutError as problem:
        raise SystemExit(f"plot_layout: {problem}") from None

    rows = [len(row) for row in unit_rows(plan.units)]
    mirrored = sum(unit.mirrored for unit in plan.units)
    print(f"plot_layout: {plan.top.name} die {plan.die.width():.2f} x {plan.die.height():.2f} um, "
          f"{len(plan.units)} units in rows of {', '.join(map(str, rows))}, "
          f"{mirrored} mirrored, order from {plan.order}, {plan.logic_cells} standard cells")
    print(f"plot_layout: wrote {options.output}, {size} bytes, "
          f"{time.perf_counter() - started:.1f} s wall, {time.process_time() - cpu:.1f} s CPU")


if __name__ == "__main__":
    main()
