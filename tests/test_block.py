import math
import shutil
from pathlib import Path

import pytest

from nitlay import block
from nitlay.block import HeadstageLayout, Instance, PlanError, port_column
from nitlay.magic import Box, read_cell, steps

ROOT = Path(__file__).parent.parent
BUILT = ROOT / "build" / "mag"

CELL = """magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect 0 0 100 2000
rect 0 2000 300 2100
rect 400 0 500 1000
<< metal4 >>
rect 400 0 500 1000
use child  first
timestamp 0
transform -1 0 1000 0 1 -200
box 0 0 100 100
<< labels >>
flabel metal3 0 0 100 100 0 FreeSans 160 0 0 0 A
port 1 nsew
rlabel metal3 400 0 500 100 0 inner
<< end >>
"""


@pytest.fixture
def built():
    cells = [instance.cell for instance in block.INSTANCES]
    absent = [cell for cell in cells if not (BUILT / f"{cell}.mag").is_file()]
    if absent:
        pytest.fail(f"no saved layout of {', '.join(absent)} in {BUILT}, run `make layout` first")
    return BUILT


# Reading saved cells

def test_labels_ports_and_subcells_are_read(tmp_path):
    path = tmp_path / "cell.mag"
    path.write_text(CELL)
    cell = read_cell(path)
    assert [(label.text, label.layer, label.port) for label in cell.labels] == [("A", "metal3", 1), ("inner", "metal3", None)]
    assert [label.text for label in cell.ports()] == ["A"]
    assert cell.uses[0].cell == "child"
    assert cell.uses[0].box == Box(900, -200, 1000, -100)
    assert cell.outline == Box(0, -200, 1000, 2100)


def test_port_column_runs_through_the_label(tmp_path):
    path = tmp_path / "cell.mag"
    path.write_text(CELL)
    cell = read_cell(path)
    assert port_column(cell, cell.layers, "A") == ("metal3", Box(0, 0, 100, 2100), Box(0, 0, 100, 100))
    with pytest.raises(PlanError, match="0 port labels B"):
        port_column(cell, cell.layers, "B")


@pytest.mark.parametrize("line, message", [
    ("flabel metal3 0 0 FreeSans 160 0 0 0 A", "unreadable label"),
    ("transform -1 0 1000 0 1", "unreadable transform"),
])
def test_garbled_lines_fail(tmp_path, line, message):
    path = tmp_path / "cell.mag"
    old = "flabel metal3 0 0 100 100 0 FreeSans 160 0 0 0 A" if "label" in message else "transform -1 0 1000 0 1 -200"
    path.write_text(CELL.replace(old, line))
    with pytest.raises(ValueError, match=message):
        read_cell(path)


def test_port_line_without_a_label_fails(tmp_path):
    path = tmp_path / "cell.mag"
    path.write_text(CELL.replace("<< labels >>\n", "<< labels >>\nport 3 nsew\n"))
    with pytest.raises(ValueError, match="port line without a label"):
        read_cell(path)


# The built floor plan

def test_g_is_the_shortest_signal_wire_and_in_the_next(built):
    layout = HeadstageLayout(built)
    layout.build()
    signals = {net: length for net, length in layout.lengths().items() if net not in ("AVDD", "VSS")}
    assert sorted(signals, key=signals.get)[:2] == ["G", "IN"]


def nearest_phase(layout):
    quiet = [wire for wire in layout.wires if wire.net in block.QUIET_NETS]
    return min(
        math.hypot(max(0, b.x1 - a.x2, a.x1 - b.x2), max(0, b.y1 - a.y2, a.y1 - b.y2))
        for wire in layout.wires if wire.net in block.PHASES
        for a, b in ((wire.box, other.box) for other in quiet))


def test_phase_wire_just_inside_the_clearance_of_g_or_in_is_refused(built, monkeypatch):
    layout = HeadstageLayout(built)
    layout.build()
    nearest = math.floor(nearest_phase(layout))
    monkeypatch.setattr(block, "PHASE_CLEARANCE", nearest)
    HeadstageLayout(built).build()
    monkeypatch.setattr(block, "PHASE_CLEARANCE", nearest + 1)
    with pytest.raises(PlanError, match="runs within"):
        HeadstageLayout(built).build()


def test_array_without_a_free_row_gap_for_in_is_refused(built, monkeypatch):
    monkeypatch.setitem(block.SPACING, "metal3", steps(10.0))
    with pytest.raises(PlanError, match="no free metal3 between the IN spine"):
        HeadstageLayout(built).build()


# A p-well switch of the planned size in the S2a slot, ports on metal3 trunks

PWELL = """magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect 0 -4000 5000 0
<< metal3 >>
rect 3800 -3600 3900 -1000
rect 4040 -3800 4140 -1200
rect 4280 -3000 4380 -400
rect 4520 -3200 4620 -200
rect 4760 -3900 4860 -3500
{extra}<< labels >>
flabel metal3 3800 -3600 3900 -3500 0 FreeSans 160 0 0 0 A
port 1 nsew
flabel metal3 4040 -3800 4140 -3700 0 FreeSans 160 0 0 0 B
port 2 nsew
flabel metal3 4280 -3000 4380 -2900 0 FreeSans 160 0 0 0 PHI
port 3 nsew
flabel metal3 4520 -3200 4620 -3100 0 FreeSans 160 0 0 0 PHIB
port 4 nsew
flabel metal3 4760 -3900 4860 -3800 0 FreeSans 160 0 0 0 AVDD
port 5 nsew
<< end >>
"""


def with_pwell(built, folder, extra=""):
    for path in built.glob("*.mag"):
        shutil.copy(path, folder)
    (folder / "pwell_switch.mag").write_text(PWELL.format(extra=extra))
    s2a = Instance("s2a", "pwell_switch", dict(block.S2A.pins))
    return [s2a if instance.name == "s2a" else instance for instance in block.INSTANCES]


def test_switch_of_the_planned_size_drops_into_the_s2a_slot(built, tmp_path):
    layout = HeadstageLayout(tmp_path, with_pwell(built, tmp_path))
    layout.build()
    s2a = layout.placed["s2a"]
    assert (s2a.outline.width, s2a.outline.height) == (steps(25.0), steps(20.0))
    assert layout.s2a_slot == s2a.outline
    b_column = s2a.port("B").column
    assert any(wire.net == "IN" and wire.box.x1 == b_column.x1 and wire.box.y1 == b_column.y2 for wire in layout.wires)
    assert layout.placed["capacitors"].outline.x1 - s2a.outline.x2 >= block.DEEP_NWELL_CLEARANCE


def test_switch_whose_b_column_is_blocked_is_refused(built, tmp_path):
    extra = "rect 4040 -1000 4140 -900\n"
    with pytest.raises(PlanError, match="IN on metal3 .* is too near an inner net of s2a"):
        HeadstageLayout(tmp_path, with_pwell(built, tmp_path, extra)).build()


# Plan rules

@pytest.mark.parametrize("gap, close", [(30, False), (29, True)])
def test_spacing_is_kept_at_exactly_the_rule(gap, close):
    a = Box(0, 0, 100, 100)
    assert block.too_close(a, Box(100 + gap, 0, 200 + gap, 100), 30) is close
    assert block.too_close(a, Box(0, 100 + gap, 100, 200 + gap), 30) is close


def test_corners_apart_by_the_rule_along_the_diagonal_are_not_too_close():
    a = Box(0, 0, 100, 100)
    assert not block.too_close(a, Box(118, 124, 200, 200), 30)
    assert block.too_close(a, Box(117, 123, 200, 200), 30)


@pytest.mark.parametrize("blocked, gap", [
    ([(10, 20), (24, 40)], (40, 100)),
    ([(60, 70), (96, 98)], (0, 60)),
    ([(45, 55)], (55, 100)),
])
def test_widest_free_gap_is_taken_in_either_order(blocked, gap):
    assert block.widest_gap(0, 100, blocked) == gap
    assert block.widest_gap(0, 100, blocked[::-1]) == gap


def test_no_free_gap_gives_none():
    assert block.widest_gap(0, 100, [(-5, 50), (50, 105)]) is None


def test_missing_subcell_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="mim_array"):
        HeadstageLayout(tmp_path).build()


def test_port_label_on_no_metal_fails(tmp_path):
    path = tmp_path / "cell.mag"
    path.write_text(CELL.replace("flabel metal3 0 0 100 100", "flabel metal3 600 0 700 100"))
    cell = read_cell(path)
    with pytest.raises(PlanError, match="sits on no metal3"):
        port_column(cell, cell.layers, "A")
