# ==============================================================================
# test_plot_layout.py    layout figure script on small hand-made GDS files
# ==============================================================================

import importlib.util
from pathlib import Path

import klayout.db as kdb
import pytest
from PIL import Image

SCRIPT = Path(__file__).resolve().parents[1] / "doc/figures/plot_layout.py"


@pytest.fixture(scope="module")
def script():
    spec = importlib.util.spec_from_file_location("plot_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Hand-made layouts
# ------------------------------------------------------------------------------
# Three 10 um units on a 50 x 30 um die, inserted out of chain order: the lower
# row holds units 0 (west) and 1 (east), and unit 2 sits mirrored above unit 1.
# Each entry is the transformation in nm and the instance name.
PLACEMENTS = (
    (kdb.Trans(24000, 2000),                 "decoder/unit\\[1\\].decoder"),
    (kdb.Trans(kdb.Trans.M90, 34000, 16000), "decoder/unit\\[2\\].decoder"),
    (kdb.Trans(12000, 2000),                 "decoder/unit\\[0\\].decoder"),
)


def write_gds(path, top="lane_logic", units=PLACEMENTS, names=False):
    layout = kdb.Layout()
    layout.dbu = 0.001
    die, outline = layout.layer(235, 0), layout.layer(100, 0)
    metal2, pin = layout.layer(20, 0), layout.layer(20, 251)

    # pins reach past the die areas, which set the outlines
    unit = layout.create_cell("viterbi_unit")
    unit.shapes(die).insert(kdb.Box(0, 0, 10000, 10000))
    unit.shapes(metal2).insert(kdb.Box(1000, 1000, 9000, 1100))
    unit.shapes(pin).insert(kdb.Box(-100, 5000, 100, 5050))
    logic = layout.create_cell("AND2x2_ASAP7_75t_R")
    logic.shapes(outline).insert(kdb.Box(0, 0, 361, 270))
    filler = layout.create_cell("FILLERxp5_ASAP7_75t_R")
    filler.shapes(outline).insert(kdb.Box(0, 0, 102, 270))

    cell = layout.create_cell(top)
    cell.shapes(die).insert(kdb.Box(0, 0, 50000, 30000))
    cell.shapes(metal2).insert(kdb.Box(1000, 28000, 40000, 28100))
    cell.shapes(pin).insert(kdb.Box(-200, 15000, 200, 15050))
    for transformation, name in units:
        placed = cell.insert(kdb.CellInstArray(unit.cell_index(), transformation))
        if names:
            placed.set_property(1, name)
    for x in (1000, 2000):
        cell.insert(kdb.CellInstArray(logic.cell_index(), kdb.Trans(x, 5000)))
    for x in (1000, 2000, 3000):
        cell.insert(kdb.CellInstArray(filler.cell_index(), kdb.Trans(x, 8000)))
    layout.write(str(path))
    return path


def run(script, monkeypatch, *arguments):
    monkeypatch.setattr("sys.argv", ["plot_layout.py", *map(str, arguments)])
    script.main()


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def test_units_in_chain_order_by_placement(script, tmp_path):
    plan = script.read_layout(write_gds(tmp_path / "lane_logic.gds"))
    assert plan.order == "placement"
    assert [unit.index for unit in plan.units] == [0, 1, 2]
    corners = [(unit.box.left, unit.box.bottom, unit.box.right, unit.box.top)
               for unit in plan.units]
    assert corners == [(12, 2, 22, 12), (24, 2, 34, 12), (24, 16, 34, 26)]
    assert [unit.mirrored for unit in plan.units] == [False, False, True]

    # the mirrored unit's own origin lands on its east edge
    assert (plan.units[2].origin.x, plan.units[2].origin.y) == (34, 16)
    assert (plan.units[0].origin.x, plan.units[0].origin.y) == (12, 2)


def test_die_cells_and_routing(script, tmp_path):
    plan = script.read_layout(write_gds(tmp_path / "lane_logic.gds"))
    assert (plan.die.left, plan.die.bottom, plan.die.right, plan.die.top) == (0, 0, 50, 30)
    assert plan.logic_cells == 2
    routing = {name: region for name, region, _ in plan.routing}
    assert routing["M2"].count() == 1 and routing["M3"].is_empty()


def test_instance_names_set_the_order(script, tmp_path):
    plan = script.read_layout(write_gds(tmp_path / "lane_logic.gds", names=True))
    assert plan.order == "instance names"
    assert [script.name_index(unit.name) for unit in plan.units] == [0, 1, 2]
    assert [unit.box.left for unit in plan.units] == [12, 24, 24]

    # numbers that differ from the placement win over it
    swapped = [(transformation, f"unit[{number}]")
               for (transformation, _), number in zip(PLACEMENTS, (2, 1, 0))]
    plan = script.read_layout(write_gds(tmp_path / "swapped.gds", units=swapped, names=True))
    assert [(unit.box.left, unit.box.bottom) for unit in plan.units] == [(12, 2), (24, 16), (24, 2)]


def test_rows_run_east_then_back_west(script):
    def unit(left, bottom):
        return script.Unit(box=kdb.DBox(left, bottom, left + 10, bottom + 10), mirrored=False,
                           origin=kdb.DPoint(left, bottom))

    # the upper row sits 0.3 um off its neighbour and still counts as one row
    units = [unit(30, 20.3), unit(0, 0), unit(45, 20), unit(15, 0), unit(30, 0)]
    ordered, source = script.chain(units)
    assert source == "placement"
    assert [(member.box.left, member.box.bottom) for member in ordered] == \
        [(0, 0), (15, 0), (30, 0), (45, 20), (30, 20.3)]
    assert [len(row) for row in script.unit_rows(units)] == [3, 2]

    # a repeated number in the names leaves the order to the placement
    for member, name in zip(units, ("unit[0]", "unit[1]", "unit[1]", "unit[3]", "unit[4]")):
        member.name = name
    assert script.chain(units)[1] == "placement"


# ------------------------------------------------------------------------------
# Figure and failures
# ------------------------------------------------------------------------------
def test_figure_names_the_run(script, tmp_path, monkeypatch, capsys):
    output = tmp_path / "layout.png"
    run(script, monkeypatch, write_gds(tmp_path / "lane_logic.gds"), "--run", "hand-made GDS",
        "--output", output)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < script.LARGEST_PNG
    title = Image.open(output).text["Title"]
    assert "routed layout, final database" in title and "hand-made GDS" in title
    assert "3 units in rows of 2, 1, 1 mirrored" in capsys.readouterr().out


@pytest.mark.parametrize("case, message", [
    ("missing",  "is missing"),
    ("garbled",  "not a readable layout"),
    ("no top",   "has no cell lane_logic"),
    ("no units", "no viterbi_unit instances"),
])
def test_bad_layout_fails(script, tmp_path, monkeypatch, case, message):
    layout = tmp_path / "lane_logic.gds"
    if case == "garbled":
        layout.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    elif case == "no top":
        write_gds(layout, top="viterbi_top")
    elif case == "no units":
        write_gds(layout, units=())
    output = tmp_path / "layout.png"
    with pytest.raises(SystemExit, match=message):
        run(script, monkeypatch, layout, "--run", "hand-made GDS", "--output", output)
    assert not output.exists()


def test_empty_run_name_fails(script, tmp_path, monkeypatch):
    output = tmp_path / "layout.png"
    with pytest.raises(SystemExit, match="must name the flow run"):
        run(script, monkeypatch, write_gds(tmp_path / "lane_logic.gds"), "--run", " ",
            "--output", output)
    assert not output.exists()
