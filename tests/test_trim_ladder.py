import shutil
from pathlib import Path

import pytest

from nitlay import trim_ladder
from nitlay.block import PlanError
from nitlay.magic import steps
from nitlay.trim_ladder import BITS, LOWER, TAPS, UPPER, TrimLadderLayout

ROOT = Path(__file__).parent.parent
BUILT = ROOT / "build" / "mag"
OWN_CELLS = ("compensated_switch_p", "compensated_switch_n", "trim_inverter")


def cell(ports, outline, extra=""):
    """A cell with an outline on the comment layer and a metal3 stub for each port, given in um as (name, x, y)."""
    x1, y1, x2, y2 = (steps(value) for value in outline)
    rects = "".join(f"rect {steps(x)} {steps(y) - 100} {steps(x) + 100} {steps(y)}\n" for _, x, y in ports)
    labels = "".join(f"flabel metal3 {steps(x)} {steps(y) - 100} {steps(x) + 100} {steps(y)} 0 FreeSans 160 0 0 0 {name}\nport {number} nsew\n"
                     for number, (name, x, y) in enumerate(ports, 1))
    return (f"magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< comment >>\nrect {x1} {y1} {x2} {y2}\n"
            f"<< metal3 >>\n{rects}{extra}<< labels >>\n{labels}<< end >>\n")


OWN_CELLS = ("compensated_switch_p", "compensated_switch_n", "trim_inverter", "res_ladder")


def follower(label_layer="metal3", y=-9.0):
    """A follower of the planned ports, each on a metal3 stub in the middle of its height."""
    ports = [(name, 20 + 1.2 * index, y) for index, name in enumerate(["AVDD", "VSS", "IN", "OUT", "VBN", "VCP"])]
    text = cell(ports, (0, -20, 28, 0))
    return text.replace("flabel metal3 4480", f"flabel {label_layer} 4480")


@pytest.fixture
def folder(tmp_path):
    absent = [name for name in OWN_CELLS if not (BUILT / f"{name}.mag").is_file()]
    if absent:
        pytest.fail(f"no saved layout of {', '.join(absent)} in {BUILT}, run `make layout` first")
    for path in BUILT.glob("nitlay_*.mag"):
        shutil.copy(path, tmp_path)
    for name in OWN_CELLS:
        shutil.copy(BUILT / f"{name}.mag", tmp_path)
    for name in ("follower_upper", "follower_lower"):
        (tmp_path / f"{name}.mag").write_text(follower())
    return tmp_path


def built(folder):
    layout = TrimLadderLayout(folder)
    layout.build()
    return layout


# The plan

@pytest.mark.parametrize("tree", [UPPER, LOWER])
def test_each_tap_feeds_a_first_level_switch_and_the_last_pair_the_follower(tree):
    switches = {instance.name: instance for instance in trim_ladder.switch_instances(tree)}
    assert len(switches) == 2 * TAPS - 2
    assert [switches[tree.switch_name(0, tap)].pins["A"] for tap in range(TAPS)] == [f"{tree.section}{tap}" for tap in range(TAPS)]
    assert {switches[tree.switch_name(BITS - 1, index)].pins["B"] for index in (0, 1)} == {f"{tree.section}_SELECTED"}
    assert trim_ladder.follower_instance(tree).pins["IN"] == f"{tree.section}_SELECTED"


@pytest.mark.parametrize("tree", [UPPER, LOWER])
def test_each_pair_drives_the_input_of_one_switch_of_the_next_level(tree):
    switches = {instance.name: instance for instance in trim_ladder.switch_instances(tree)}
    for level in range(1, BITS):
        for index in range(TAPS >> level):
            outputs = {switches[tree.switch_name(level - 1, 2 * index + side)].pins["B"] for side in (0, 1)}
            assert outputs == {switches[tree.switch_name(level, index)].pins["A"]}


def test_instance_names_are_unique():
    names = [instance.name for instance in trim_ladder.INSTANCES]
    assert len(names) == len(set(names)) == 1 + 2 * (2 * TAPS - 2 + BITS + 1)


# The built floor plan

def test_every_tap_line_runs_from_its_column_to_its_switch(folder):
    layout = built(folder)
    for tree in (UPPER, LOWER):
        for tap in range(TAPS):
            net = f"{tree.section}{tap}"
            column = layout.port("ladder", net).column
            switch = layout.placed[tree.switch_name(0, tap)].port("A").column
            lines = [wire.box for wire in layout.wires if wire.net == net and wire.layer == "metal4" and wire.box.width > steps(1)]
            assert len(lines) == 1
            assert lines[0].x1 < min(column.center_x, switch.center_x) and lines[0].x2 > max(column.center_x, switch.center_x)


def test_each_tree_stands_beside_its_own_section(folder):
    layout = built(folder)
    ladder = layout.placed["ladder"].outline
    assert min(placed.outline.x1 for name, placed in layout.placed.items() if name.startswith("upper")) > ladder.x2
    assert max(placed.outline.x2 for name, placed in layout.placed.items() if name.startswith("lower")) < ladder.x1


def test_every_port_is_labelled_on_metal(folder):
    layout = built(folder)
    assert set(layout.labels) == set(trim_ladder.PORTS)
    assert {layer for layer, _ in layout.labels.values()} == {"metal4"}


def test_rails_run_through_both_channels(folder):
    layout = built(folder)
    for net in trim_ladder.RAILS:
        ys = {channel.y(net) for channel in layout.channels.values()}
        assert len(ys) == 1
        y = ys.pop()
        assert any(wire.net == net and wire.layer == "metal4" and wire.box.y1 < y < wire.box.y2
                   and wire.box.x1 == layout.left and wire.box.x2 == layout.right for wire in layout.wires)


def test_inner_metal_in_the_way_of_a_port_is_refused(folder):
    # an inner metal3 shape of the follower on the column that OUT runs up to its track
    x, y = steps(20 + 1.2 * 3), steps(-5.0)
    (folder / "follower_upper.mag").write_text(follower().replace("<< labels >>", f"<< metal3 >>\nrect {x} {y} {x + 100} {y + 100}\n<< labels >>"))
    with pytest.raises(PlanError, match="VTHP on metal3 .* is too near an inner net of upper_follower"):
        built(folder)


def test_string_whose_sections_leave_in_the_other_order_is_refused(folder):
    path = folder / "res_ladder.mag"
    text = path.read_text()
    for tap in range(TAPS):
        text = text.replace(f" UP{tap}\n", f" SWAP{tap}\n").replace(f" LO{tap}\n", f" UP{tap}\n").replace(f" SWAP{tap}\n", f" LO{tap}\n")
    path.write_text(text)
    with pytest.raises(PlanError, match="on metal4 are too near"):
        built(folder)


def test_follower_port_below_metal3_inside_its_cell_is_refused(folder):
    (folder / "follower_upper.mag").write_text(follower().replace("flabel metal3 4480", "flabel metal2 4480").replace(
        "<< labels >>", "<< metal2 >>\nrect 4480 -1900 4580 -1800\n<< labels >>"))
    with pytest.raises(PlanError, match="upper_follower.IN is on metal2 away from the top and bottom edges"):
        built(folder)


def test_follower_port_on_local_interconnect_is_refused(folder):
    (folder / "follower_upper.mag").write_text(follower("locali"))
    with pytest.raises(PlanError, match="upper_follower.IN is on locali, which the trim ladder cannot lift"):
        built(folder)


def test_missing_subcell_fails(folder):
    (folder / "res_ladder.mag").unlink()
    with pytest.raises(FileNotFoundError, match="res_ladder"):
        built(folder)
