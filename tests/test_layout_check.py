import dataclasses
import sys
from pathlib import Path

import klayout.db as db
import pytest

from nitlay import block, cells, comparator, layout_check, spec, trim_ladder
from nitlay.layout_check import Claim, Gate, Ring, check_block, check_cell, closest_ring, compare, differences, main
from nitlay.spec import Device, Structure

ROOT = Path(__file__).parent.parent

CASE_N = Structure(
    name="case_n",
    ring="ptap",
    devices=(Device("a", "nfet_g5v0d10v5", 1.0, 0.5, fingers=2), Device("b", "nfet_03v3_nvt", 2.0, 0.6)),
)
CASE_P = Structure(name="case_p", ring="ntap", devices=(Device("c", "pfet_g5v0d10v5", 2.0, 0.8),))
MATCHED = [(CASE_N, (("a", "b"),)), (CASE_P, (("c",),))]

CASE_SWITCH = Structure(
    name="case_switch", ring="ptap", switch=True, dummies=0, devices=(Device("s", "nfet_g5v0d10v5", 2.0, 0.5),)
)
SWITCH = [(CASE_SWITCH, (("s",),))]


CASE_ISOLATED = Structure(
    name="case_isolated", ring="ptap", switch=True, dummies=0, isolated=True, devices=(Device("s", "nfet_g5v0d10v5", 2.0, 0.5),)
)
ISOLATED = [(CASE_ISOLATED, (("s",),))]


def run(cases, case, plan):
    return check_cell(cases / f"{case}.gds", case, plan)


def gate(w, l=500, polarity="n", x=0):
    return Gate(w, l, polarity, x, 0)


# Cases drawn by make_cases.py

def test_closed_rings_pass(cases):
    assert run(cases, "closed", MATCHED) == []


def test_rotated_fingers_are_read_with_their_length_along_the_diffusion(cases):
    gates, _ = layout_check.read_layout(cases / "closed.gds", "closed")
    assert sorted(gate.size for gate in gates if gate.polarity == "p") == [(2000, 800, "p")] * 3


def test_gap_of_one_grid_step_opens_the_ring(cases):
    layout = db.Layout()
    layout.read(str(cases / "open.gds"))
    tap = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(65, 44)))
    assert all(polygon.holes() == 0 for polygon in tap.sized(2).merged().each() if polygon.bbox().bottom < 0)
    assert any(polygon.holes() == 1 for polygon in tap.sized(3).merged().each() if polygon.bbox().bottom < 0)

    problems = run(cases, "open", MATCHED)
    assert "open: the guard ring of case_n is open" in problems
    assert any("5 gates lie outside every closed guard ring" in problem for problem in problems)


def test_missing_dummy_fails(cases):
    assert run(cases, "missing_dummy", MATCHED) == [
        "missing_dummy: case_n lacks 1 of its 2 nfet gates of W = 2 um, L = 0.6 um, a dummy or finger is missing"
    ]


def test_gate_outside_every_ring_fails(cases):
    assert run(cases, "stray_gate", MATCHED) == ["stray_gate: 1 gate lies outside every closed guard ring, the first at (12.75, 0.5) um"]


def test_structure_without_a_ring_fails(cases):
    other = Structure(name="other", ring="ptap", devices=(Device("d", "nfet_g5v0d10v5", 3.0, 1.0),))
    problems = run(cases, "closed", [(other, (("d",),)), (CASE_P, (("c",),))])
    assert "closed: no guard ring holds the devices of other" in problems
    assert "closed: 5 gates sit in a closed guard ring that belongs to no structure, the first at (0.75, 0.5) um" in problems


def test_ring_of_the_wrong_tap_fails(cases):
    wrong = Structure(name="case_p", ring="ptap", devices=CASE_P.devices)
    assert run(cases, "closed", [(CASE_N, (("a", "b"),)), (wrong, (("c",),))]) == ["closed: the guard ring of case_p is ntap, the spec asks for ptap"]


def test_switch_with_half_size_dummies_passes(cases):
    assert run(cases, "switch", SWITCH) == []


@pytest.mark.parametrize("case", ["switch_narrow_first", "switch_wide_first"])
def test_switch_dummies_of_the_wrong_width_fail_in_either_order(case, cases):
    assert run(cases, case, SWITCH) == [
        f"{case}: case_switch.s has 2 switch dummies of the wrong width, "
        "the narrowest 0.9 um and the widest 1.2 um where W/2 = 1 um"
    ]


@pytest.mark.parametrize("order", [1, -1])
def test_wrong_switch_dummy_is_charged_to_the_nearest_half_width_in_either_order(order):
    devices = (Device("s", "nfet_g5v0d10v5", 2.0, 0.5), Device("t", "nfet_g5v0d10v5", 4.0, 0.5))[::order]
    structure = Structure(name="pair", ring="ptap", switch=True, dummies=0, devices=devices)
    widths = [2000, 4000, 1000, 1100, 2000, 1900]
    gates = tuple(gate(w, x=index) for index, w in enumerate(widths))
    assert sorted(differences("pair", structure, layout_check.expected_gates(structure, (("s", "t"),)), gates)) == [
        "pair: pair.s has a switch dummy of the wrong width, 1.1 um where W/2 = 1 um",
        "pair: pair.t has a switch dummy of the wrong width, 1.9 um where W/2 = 2 um",
    ]


def test_shape_that_cannot_be_classified_fails(cases):
    assert run(cases, "unclassified", [(CASE_N, (("a", "b"),))]) == [
        "unclassified: cannot classify the gate at (2.5, 0) um, diffusion does not continue on both sides in one direction"
    ]


def test_missing_gds_fails(tmp_path):
    assert check_cell(tmp_path / "closed.gds", "closed", MATCHED) == [f"closed: no GDS at {tmp_path / 'closed.gds'}, run `make layout` first"]


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "closed.gds"
    garbled.write_text("closed ring around case_n\n")
    [problem] = check_cell(garbled, "closed", MATCHED)
    assert problem.startswith(f"closed: KLayout cannot read {garbled}")


# The same structure twice in one cell, and blocks of instances

ROW = (("a", "b"),)
LEFT = (-2000, -2000, 14000, 3000)
RIGHT = (14000, -2000, 32000, 3000)
TWICE = [Claim("left/case_n", CASE_N, ROW, LEFT), Claim("right/case_n", CASE_N, ROW, RIGHT)]


def test_same_structure_twice_in_closed_rings_passes(cases):
    assert run(cases, "twice", TWICE) == []


@pytest.mark.parametrize("side, first", [("left", "0.75"), ("right", "16.75")])
def test_same_structure_twice_with_one_ring_open_names_that_ring(cases, side, first):
    case = f"twice_{side}_open"
    assert run(cases, case, TWICE) == [
        f"{case}: the guard ring of {side}/case_n is open",
        f"{case}: 5 gates lie outside every closed guard ring, the first at ({first}, 0.5) um",
    ]


@pytest.mark.parametrize("side", ["left", "right"])
def test_same_structure_twice_without_regions_still_finds_the_open_ring(cases, side):
    case = f"twice_{side}_open"
    problems = run(cases, case, [(CASE_N, ROW), (CASE_N, ROW)])
    assert f"{case}: the guard ring of case_n is open" in problems
    assert not any("belongs to no structure" in problem for problem in problems)


def run_block(cases, case, expected, plans, arrays=None):
    return check_block(cases / f"{case}.gds", case, expected, plans, arrays or {})


def test_block_of_two_instances_of_one_structure_passes(cases):
    assert run_block(cases, "pair", {"first": "pair_row", "second": "pair_row"}, {"pair_row": [(CASE_N, ROW)]}) == []


def test_block_with_one_instance_ring_open_names_that_instance(cases):
    plans = {"pair_open_row": [(CASE_N, ROW)], "pair_open_row_open": [(CASE_N, ROW)]}
    assert run_block(cases, "pair_open", {"first": "pair_open_row", "second": "pair_open_row_open"}, plans) == [
        "pair_open: the guard ring of second/case_n is open",
        "pair_open: 5 gates lie outside every closed guard ring, the first at (16.75, 0.5) um",
    ]


def test_block_instances_against_the_plan(cases):
    plans = {"pair_row": [(CASE_N, ROW)]}
    assert run_block(cases, "pair", {"first": "pair_row", "third": "pair_row"}, plans) == [
        "pair: the instance third of pair_row is missing",
        "pair: the instance second of pair_row is not in the block's plan",
    ]
    assert run_block(cases, "pair", {"first": "pair_row", "second": "other_row"}, plans) == [
        "pair: the instance second is a pair_row, the block's plan has a other_row",
    ]
    assert run_block(cases, "pair", {"first": "pair_row", "second": "pair_row"}, {}) == [
        "pair: the instance first is a pair_row, which the spec does not know",
        "pair: the instance second is a pair_row, which the spec does not know",
        "pair: 10 gates sit in a closed guard ring that belongs to no structure, the first at (0.75, 0.5) um",
    ]


def test_block_instance_without_a_name_fails(cases):
    assert run_block(cases, "pair_unnamed", {"first": "pair_unnamed_row"}, {"pair_unnamed_row": [(CASE_N, ROW)]}) == [
        "pair_unnamed: the instance of pair_unnamed_row at (14.9, -1.3) um has no name",
    ]


def test_block_instance_array_fails(cases):
    assert run_block(cases, "pair_arrayed", {}, {"pair_arrayed_row": [(CASE_N, ROW)]}) == [
        "pair_arrayed: the instance array of pair_arrayed_row at (-1.1, -1.3) um cannot be checked",
    ]


@pytest.mark.parametrize("corner, holds", [((14000, 3000), True), ((14001, 3000), False), ((14000, 3001), False), ((-2000, -2000), True), ((-2001, -2000), False)])
def test_ring_corner_on_the_edge_of_a_region_is_inside_it(corner, holds):
    assert Claim("left/case_n", CASE_N, ROW, LEFT).holds(Ring(True, "ptap", (), *corner)) is holds


def test_block_mim_array_is_checked_in_its_instance(cases):
    plans = {"mim_block_row": [(CASE_N, ROW)]}
    assert run_block(cases, "mim_block", {"array": "mim_block_array", "row": "mim_block_row"}, plans,
                     {"mim_block_array": (MIM_PATTERN, MIM_UNITS)}) == []
    plans = {"mim_block_open_row": [(CASE_N, ROW)]}
    assert run_block(cases, "mim_block_open", {"array": "mim_block_open_array", "row": "mim_block_open_row"}, plans,
                     {"mim_block_open_array": (MIM_PATTERN, MIM_UNITS)}) == ["mim_block_open: the guard ring of array is open"]


def test_block_missing_or_garbled_gds_fails(tmp_path):
    assert check_block(tmp_path / "pair.gds", "pair", {}, {}, {}) == [f"pair: no GDS at {tmp_path / 'pair.gds'}, run `make layout` first"]
    garbled = tmp_path / "pair.gds"
    garbled.write_text("two instances\n")
    [problem] = check_block(garbled, "pair", {}, {}, {})
    assert problem.startswith(f"pair: KLayout cannot read {garbled}")


# Isolated p-well, drawn by make_cases.py

def run_isolated(folder, case, plan=ISOLATED):
    return check_cell(folder / f"{case}.gds", case, plan)


def test_isolated_p_well_inside_a_closed_ntap_ring_passes(cases):
    assert run_isolated(cases, "isolated") == []
    _, rings = layout_check.read_layout(cases / "isolated.gds", "isolated")
    assert sorted((ring.tap, ring.closed, ring.well) for ring in rings) == [("ntap", True, "across"), ("ptap", True, "isolated")]


def test_isolated_p_well_without_a_deep_nwell_fails(cases):
    assert run_isolated(cases, "isolated_no_deep_nwell") == [
        "isolated_no_deep_nwell: the p-tap ring of case_isolated lies in no deep n-well, the spec asks for an isolated p-well"
    ]


def test_isolated_p_well_in_an_open_ntap_ring_fails(cases):
    assert run_isolated(cases, "isolated_ntap_open") == [
        "isolated_ntap_open: no closed n-tap ring encloses the deep n-well of case_isolated"
    ]


def test_switch_on_the_substrate_found_in_a_deep_nwell_fails(cases):
    plain = Structure(name="case_isolated", ring="ptap", switch=True, dummies=0, devices=CASE_ISOLATED.devices)
    assert run_isolated(cases, "isolated", [(plain, (("s",),))]) == [
        "isolated: the p-tap ring of case_isolated lies in a deep n-well, the spec asks for the substrate"
    ]


def test_isolated_switch_with_dummies_just_past_half_width_fails(cases):
    assert run_isolated(cases, "isolated_wide_dummies") == [
        "isolated_wide_dummies: case_isolated.s has 2 switch dummies of the wrong width, "
        "the narrowest 1.006 um and the widest 1.006 um where W/2 = 1 um"
    ]


def box_region(x1, y1, x2, y2):
    return db.Region(db.Box(x1, y1, x2, y2))


def filled_ring(x1, y1, x2, y2, width=500):
    ring = box_region(x1, y1, x2, y2) - box_region(x1 + width, y1 + width, x2 - width, y2 - width)
    [polygon] = list(ring.each())
    return layout_check.hull(polygon)


@pytest.mark.parametrize("edge, well", [(0, "isolated"), (1, "across")])
def test_tap_ring_one_unit_past_the_deep_nwell_edge_is_across(edge, well):
    deep = box_region(0, 0, 10000, 10000)
    closure = filled_ring(-250, -250, 10250, 10250)
    assert layout_check.well_of(box_region(2000, 2000, 10000 + edge, 8000), deep, [closure]) == well


@pytest.mark.parametrize("edge, well", [(0, "isolated"), (1, "unclosed")])
def test_deep_nwell_one_unit_past_its_ntap_ring_is_unclosed(edge, well):
    deep = box_region(0, 0, 10000 + edge, 10000)
    closure = filled_ring(-250, -250, 10000, 10250)
    assert layout_check.well_of(box_region(2000, 2000, 8000, 8000), deep, [closure]) == well


def test_tap_ring_outside_every_deep_nwell_is_on_the_substrate():
    assert layout_check.well_of(box_region(0, 0, 100, 100), db.Region(), []) == "substrate"
    assert layout_check.well_of(box_region(0, 0, 100, 100), box_region(100, 0, 200, 100), []) == "substrate"


@pytest.mark.parametrize("order", [1, -1])
def test_closest_ring_prefers_the_asked_tap_among_equals_in_either_order(order):
    expected = [(1000, 500, "n")]
    inner = Ring(False, "ptap", (gate(1000, x=0),), 0, 0, "isolated")
    outer = Ring(True, "ntap", (gate(1000, x=0),), 0, 0, "across")
    rings = [inner, outer][::order]
    assert rings[closest_ring(expected, rings, set(), "ptap")] is inner
    assert rings[closest_ring(expected, rings, set(), "ntap")] is outer


# Size comparison and ring choice

@pytest.mark.parametrize("offset", [5, -5])
def test_sizes_within_five_nanometres_match(offset):
    assert compare([(1000, 500, "n")], [gate(1000 + offset, 500 + offset)]) == ([], [])


@pytest.mark.parametrize("offset", [6, -6])
def test_sizes_six_nanometres_apart_do_not_match(offset):
    assert compare([(1000, 500, "n")], [gate(1000 + offset)]) == ([(1000, 500, "n")], [gate(1000 + offset)])
    assert compare([(1000, 500, "n")], [gate(1000, 500 + offset)]) == ([(1000, 500, "n")], [gate(1000, 500 + offset)])


@pytest.mark.parametrize("order", [1, -1])
def test_each_size_takes_the_nearest_gate_in_either_order(order):
    found = [gate(998, x=0), gate(1004, x=1)][::order]
    assert compare([(1000, 500, "n"), (1009, 500, "n")], found) == ([], [])


def test_polarity_must_match():
    assert compare([(1000, 500, "n")], [gate(1000, polarity="p")]) == ([(1000, 500, "n")], [gate(1000, polarity="p")])


@pytest.mark.parametrize("order", [1, -1])
def test_closest_ring_is_the_one_answering_most_sizes_in_either_order(order):
    expected = [(1000, 500, "n")] * 3
    fuller = Ring(True, "ptap", (gate(1000, x=0), gate(1000, x=1), gate(2000, x=2)), 0, 0)
    poorer = Ring(True, "ptap", (gate(1000, x=3),), 0, 0)
    rings = [fuller, poorer][::order]
    assert rings[closest_ring(expected, rings, set())] is fuller


@pytest.mark.parametrize("order", [1, -1])
def test_closest_ring_prefers_fewer_unexpected_gates_in_either_order(order):
    expected = [(1000, 500, "n")] * 2
    clean = Ring(True, "ptap", (gate(1000, x=0),), 0, 0)
    crowded = Ring(True, "ptap", (gate(1000, x=1), gate(3000, x=2)), 0, 0)
    rings = [clean, crowded][::order]
    assert rings[closest_ring(expected, rings, set())] is clean


# Command line and spec

def test_unknown_cell_fails(tmp_path, capsys):
    assert main(["--gds-folder", str(tmp_path), "nocell"]) == 1
    assert "nocell: unknown cell" in capsys.readouterr().out


def test_spec_that_fails_its_check_fails(tmp_path, monkeypatch, capsys):
    broken = Structure(name="mirror_n", ring="", devices=spec.MIRROR_N.devices)
    monkeypatch.setitem(spec.STRUCTURES, "mirror_n", broken)
    assert main(["--gds-folder", str(tmp_path), "mirror"]) == 1
    assert "mirror: mirror_n: ring type missing" in capsys.readouterr().out


def test_spec_that_cannot_be_imported_fails(monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "nitlay.spec", None)
    assert main(["mirror"]) == 1
    assert "layout check: the primitive spec cannot be imported" in capsys.readouterr().out


def test_block_without_its_gds_fails(tmp_path, capsys):
    assert main(["--gds-folder", str(tmp_path), block.CELL]) == 1
    assert f"{block.CELL}: no GDS at {tmp_path / (block.CELL + '.gds')}, run `make layout` first" in capsys.readouterr().out


def test_block_plan_that_cannot_be_imported_fails(monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "nitlay.block", None)
    assert main(["mirror"]) == 1
    assert "layout check: the block plan cannot be imported" in capsys.readouterr().out


def test_built_cells(capsys):
    folder = ROOT / "build" / "gds"
    blocks = layout_check.all_blocks()
    arrays = ("mim_array", "comparator_capacitors")
    absent = [cell for cell in [*spec.CELLS, *arrays, "res_ladder", *blocks] if not (folder / f"{cell}.gds").is_file()]
    if absent:
        pytest.fail(f"no GDS of {', '.join(absent)} in {folder}, run `make layout` first")

    status = main(["--gds-folder", str(folder)])
    out = capsys.readouterr().out
    assert status == 0, out
    # every structure of every instance, each MiM cell as one and each section of a ladder
    def structures_of(cell):
        if cell in spec.CELLS:
            return len(spec.CELLS[cell])
        return len(spec.LADDER.sections) if cell == "res_ladder" else 1

    in_blocks = sum(structures_of(child) for cell in blocks for child in layout_check.leaf_instances(cell, blocks).values())
    structures = sum(map(len, spec.CELLS.values())) + len(arrays) + len(spec.LADDER.sections) + in_blocks
    assert out == f"layout check: {structures} structures in {len(spec.CELLS) + len(arrays) + 1 + len(blocks)} cells, rings closed and dummies in place\n"


def test_trim_ladder_is_checked_switch_by_switch():
    (expected, plans, _, strings), _ = layout_check.load_block(trim_ladder.CELL)
    cells = list(expected.values())
    assert (cells.count("compensated_switch_p"), cells.count("compensated_switch_n"), cells.count("trim_inverter")) == (62, 62, 10)
    assert [structure.name for structure, _ in plans["compensated_switch_n"]] == ["switch_n"]
    assert [structure.name for structure, _ in plans["trim_inverter"]] == ["trim_inverter_p", "trim_inverter_n"]
    assert strings == {"res_ladder": spec.LADDER}


def test_every_block_is_checked():
    assert layout_check.block_names() == [block.CELL, trim_ladder.CELL, *comparator.BLOCKS]


def test_window_comparator_is_checked_through_both_comparators():
    expected = layout_check.leaf_instances(comparator.WINDOW, layout_check.all_blocks())
    assert expected["upper/latch"] == "comparator_latch_rising"
    assert expected["lower/latch"] == "comparator_latch_falling"
    assert expected["lower/capacitors"] == "comparator_capacitors"
    assert len(expected) == 2 * len(comparator.BLOCKS[comparator.RISING])


def test_capacitor_pair_is_checked_as_a_mim_pattern():
    (_, _, arrays, _), _ = layout_check.load_block(comparator.RISING)
    assert arrays == {"comparator_capacitors": ((("cs", "cc"),), spec.COMPARATOR_MIM_UNITS)}


def nested_gds(path, inner_name):
    """A top cell holding a block cell, which holds one leaf cell 2 um to the right of its origin."""
    layout = db.Layout()
    layout.dbu = 0.001
    leaf, middle, top = layout.create_cell("leaf"), layout.create_cell("middle"), layout.create_cell("top")
    leaf.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    child = middle.insert(db.CellInstArray(leaf.cell_index(), db.Trans(2000, 0)))
    if inner_name is not None:
        child.set_property(layout_check.INSTANCE_NAME, inner_name)
    outer = top.insert(db.CellInstArray(middle.cell_index(), db.Trans(db.Trans.M90, 10000, 5000)))
    outer.set_property(layout_check.INSTANCE_NAME, "half")
    layout.write(str(path))


def test_instances_of_an_inner_block_are_read_in_their_place(tmp_path):
    nested_gds(tmp_path / "top.gds", "unit")
    assert layout_check.read_instances(tmp_path / "top.gds", "top", {"middle"}) == [("half/unit", "leaf", (7000, 5000, 8000, 6000))]
    assert layout_check.read_instances(tmp_path / "top.gds", "top") == [("half", "middle", (7000, 5000, 8000, 6000))]


def test_unnamed_instance_inside_an_inner_block_fails(tmp_path):
    nested_gds(tmp_path / "top.gds", None)
    with pytest.raises(layout_check.CheckError, match="the instance of leaf at .* has no name"):
        layout_check.read_instances(tmp_path / "top.gds", "top", {"middle"})


COMPARATOR_CELLS = ["comparator_first_stage", "comparator_second_stage", "comparator_latch_rising", "comparator_latch_falling"]


def test_comparator_cells_are_checked_structure_by_structure():
    plans, problems = layout_check.load_plans(COMPARATOR_CELLS)
    assert problems == []
    assert {cell: [structure.name for structure, _ in plan] for cell, plan in plans.items()} == {
        cell: list(spec.CELLS[cell]) for cell in COMPARATOR_CELLS}


def falling_latch_rings(drop=None):
    """Closed rings that hold the falling latch's gates, less the one of the given size."""
    plan, _ = layout_check.load_plans(["comparator_latch_falling"])
    rings = []
    for number, (structure, rows) in enumerate(plan["comparator_latch_falling"]):
        sizes = layout_check.expected_gates(structure, rows)
        if drop in sizes:
            sizes.remove(drop)
        gates = tuple(Gate(w, l, polarity, number * 100000 + index * 1000, 0) for index, (w, l, polarity) in enumerate(sizes))
        rings.append(Ring(True, structure.ring, gates, number * 100000, 0))
    return plan["comparator_latch_falling"], [gate for ring in rings for gate in ring.gates], rings


def test_falling_latch_has_a_dummy_at_each_end_of_both_nfet_rows():
    structure = spec.structure("latch_falling_n")
    rows = dict(cells.plan("comparator_latch_falling").structures)["latch_falling_n"]
    sizes = layout_check.expected_gates(structure, rows)
    assert (sizes.count((420, 500, "n")), sizes.count((840, 500, "n"))) == (6, 6)
    assert layout_check.check_rings("comparator_latch_falling", *falling_latch_rings()) == []


@pytest.mark.parametrize("size, count", [((420, 500, "n"), 6), ((840, 500, "n"), 6), ((840, 500, "p"), 10)])
def test_falling_latch_short_of_one_gate_of_a_size_fails(size, count):
    problems = layout_check.check_rings("comparator_latch_falling", *falling_latch_rings(size))
    kind = "latch_falling_n" if size[2] == "n" else "latch_falling_p"
    assert problems == [
        f"comparator_latch_falling: {kind} lacks 1 of its {count} {size[2]}fet gates of W = {size[0] / 1000:g} um, L = 0.5 um, a dummy or finger is missing"]


# MiM arrays, drawn by make_cases.py

MIM_PATTERN = (("dummy", "dummy", "dummy"), ("dummy", "core", "dummy"), ("dummy", "dummy", "dummy"))
MIM_UNITS = {"core": spec.MimUnit(4.0, 4.0), "dummy": spec.MimUnit(3.0, 3.0)}


def run_mim(cases, case):
    return layout_check.check_mim(cases / f"{case}.gds", case, MIM_PATTERN, MIM_UNITS)


def test_mim_array_in_a_closed_ring_passes(cases):
    assert run_mim(cases, "mim_closed") == []


def test_mim_ring_with_a_gap_of_one_grid_step_fails(cases):
    assert run_mim(cases, "mim_open") == ["mim_open: the guard ring of mim_open is open"]


def test_mim_array_without_a_dummy_unit_fails(cases):
    assert run_mim(cases, "mim_missing_dummy") == ["mim_missing_dummy: the dummy unit at row 0, column 2 is missing"]


def test_mim_unit_of_the_wrong_size_fails(cases):
    assert run_mim(cases, "mim_swapped") == ["mim_swapped: row 1, column 1 holds 3 x 3 um where the core unit is 4 x 4 um"]


def test_mim_unit_just_past_the_size_tolerance_fails(cases):
    units = {"core": spec.MimUnit(4.006, 4.0), "dummy": spec.MimUnit(3.0, 3.0)}
    assert layout_check.check_mim(cases / "mim_closed.gds", "mim_closed", MIM_PATTERN, units) == [
        "mim_closed: row 1, column 1 holds 4 x 4 um where the core unit is 4.006 x 4 um"
    ]
    units["core"] = spec.MimUnit(4.005, 4.0)
    assert layout_check.check_mim(cases / "mim_closed.gds", "mim_closed", MIM_PATTERN, units) == []


def test_mim_array_of_the_wrong_shape_fails(cases):
    pattern = MIM_PATTERN + (("dummy", "dummy", "dummy"),)
    assert layout_check.check_mim(cases / "mim_closed.gds", "mim_closed", pattern, MIM_UNITS) == [
        "mim_closed: the MiM units stand in 3 rows and 3 columns, the spec asks for 4 and 3"
    ]


def test_mim_missing_or_garbled_gds_fails(tmp_path):
    assert layout_check.check_mim(tmp_path / "nokit.gds", "nokit", MIM_PATTERN, MIM_UNITS)[0].startswith("nokit: no GDS at")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert "KLayout cannot read" in layout_check.check_mim(garbled, "garbled", MIM_PATTERN, MIM_UNITS)[0]


def unequal_pair_gds(path):
    """A 4 um plate left of a 3 um plate, inside a closed tap ring."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    plates = top.shapes(layout.layer(*layout_check.CAPM))
    plates.insert(db.Box(0, 0, 4000, 4000))
    plates.insert(db.Box(6000, 500, 9000, 3500))
    ring = db.Region(db.Box(-3000, -3000, 12000, 7000)) - db.Region(db.Box(-2000, -2000, 11000, 6000))
    top.shapes(layout.layer(*layout_check.TAP)).insert(ring)
    layout.write(str(path))


PAIR_UNITS = {"large": spec.MimUnit(4.0, 4.0), "small": spec.MimUnit(3.0, 3.0)}


def test_mirrored_mim_instance_is_read_from_right_to_left(tmp_path):
    unequal_pair_gds(tmp_path / "pair.gds")
    assert layout_check.check_mim(tmp_path / "pair.gds", "pair", (("large", "small"),), PAIR_UNITS) == []
    assert layout_check.check_mim(tmp_path / "pair.gds", "pair", (("small", "large"),), PAIR_UNITS, mirrored=True) == []


@pytest.mark.parametrize("pattern, mirrored", [((("small", "large"),), False), ((("large", "small"),), True)])
def test_mim_pair_in_the_wrong_order_fails(tmp_path, pattern, mirrored):
    unequal_pair_gds(tmp_path / "pair.gds")
    problems = layout_check.check_mim(tmp_path / "pair.gds", "pair", pattern, PAIR_UNITS, mirrored=mirrored)
    assert problems == [
        "pair: row 0, column 0 holds 4 x 4 um where the small unit is 3 x 3 um",
        "pair: row 0, column 1 holds 3 x 3 um where the large unit is 4 x 4 um",
    ]


def test_gds_without_mim_plates_fails(cases):
    assert layout_check.check_mim(cases / "closed.gds", "closed", MIM_PATTERN, MIM_UNITS) == ["closed: no MiM plate in " + str(cases / "closed.gds")]


@pytest.mark.parametrize("values", [[0, 6000, 12000, 200, 12300], [12300, 200, 12000, 6000, 0]])
def test_grid_lines_in_either_order(values):
    index, count = layout_check.grid(values)
    assert count == 3
    assert [index[value] for value in (0, 200, 6000, 12000, 12300)] == [0, 0, 1, 2, 2]


# Resistor strings, drawn by make_cases.py

CASE_LADDER = spec.ResistorString(
    "case_ladder", "res_xhigh_po", 1.41,
    (spec.ResistorSection("coarse", 6.0, 3), spec.ResistorSection("fine", 2.0, 4, taps="T")),
)


def run_ladder(cases, case, string=CASE_LADDER):
    return layout_check.check_ladder(cases / f"{case}.gds", case, string)


def test_ladder_with_its_dummies_in_a_closed_ring_passes(cases):
    assert run_ladder(cases, "ladder") == []


def test_block_string_is_checked_in_its_instance(cases):
    def run(case):
        return check_block(cases / f"{case}.gds", case, {"string": f"{case}_string", "row": f"{case}_row"},
                           {f"{case}_row": [(CASE_N, ROW)]}, {}, {f"{case}_string": CASE_LADDER})
    assert run("ladder_block") == []
    assert run("ladder_block_open") == ["ladder_block_open: the guard ring of case_ladder is open or does not hold all of its strips"]


def test_ladder_section_without_its_right_dummy_fails(cases):
    assert run_ladder(cases, "ladder_missing_dummy") == [
        "ladder_missing_dummy: fine has no dummy strip tied to the ring at its right end",
        "ladder_missing_dummy: fine has 5 strips of W = 1.41 um, L = 2 um in its row, the spec asks for 4 and 1 dummy at each end",
    ]


def test_ladder_dummy_that_floats_fails(cases):
    assert run_ladder(cases, "ladder_floating_dummy") == ["ladder_floating_dummy: coarse has no dummy strip tied to the ring at its left end"]


def test_ladder_dummy_of_another_width_fails(cases):
    assert run_ladder(cases, "ladder_narrow_dummy") == [
        "ladder_narrow_dummy: fine has no dummy strip tied to the ring at its left end",
        "ladder_narrow_dummy: fine has 5 strips of W = 1.41 um, L = 2 um in its row, the spec asks for 4 and 1 dummy at each end",
        "ladder_narrow_dummy: 1 strip of W = 0.69 um, L = 2 um belongs to no section, the first at (12.05, 0) um",
    ]


def test_ladder_ring_with_a_gap_of_one_grid_step_fails(cases):
    assert run_ladder(cases, "ladder_open") == ["ladder_open: the guard ring of case_ladder is open or does not hold all of its strips"]


def test_ladder_ring_that_leaves_a_section_outside_fails(cases):
    problems = run_ladder(cases, "ladder_outside")
    assert problems[0] == "ladder_outside: the guard ring of case_ladder is open or does not hold all of its strips"


def test_bent_resistor_cannot_be_classified(cases):
    assert run_ladder(cases, "ladder_bent") == [
        "ladder_bent: cannot classify the resistor at (25.01, 0) um, it is not a straight strip with a head at each end"
    ]


def test_ladder_with_more_dummies_than_drawn_fails(cases):
    string = spec.ResistorString(
        "case_ladder", "res_xhigh_po", 1.41,
        (spec.ResistorSection("coarse", 6.0, 1, dummies=2), spec.ResistorSection("fine", 2.0, 4, taps="T")),
    )
    assert run_ladder(cases, "ladder", string) == [
        "ladder: coarse has no dummy strip tied to the ring at its left end",
        "ladder: coarse has no dummy strip tied to the ring at its right end",
    ]


def test_ladder_missing_or_garbled_gds_or_no_strips_fails(cases, tmp_path):
    assert run_ladder(tmp_path, "nokit") == [f"nokit: no GDS at {tmp_path / 'nokit.gds'}, run `make layout` first"]
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("a ladder\n")
    assert "KLayout cannot read" in run_ladder(tmp_path, "garbled")[0]
    assert run_ladder(cases, "closed") == [f"closed: no res_xhigh_po strip in {cases / 'closed.gds'}"]


def strip_row(x, count, length=2000, tied_ends=True):
    return [layout_check.Strip(1410, length, x + i * 1910, 0, x + i * 1910 + 1410, length, tied_ends and i in (0, count - 1)) for i in range(count)]


@pytest.mark.parametrize("order", [1, -1])
def test_section_takes_the_row_of_its_count_with_the_short_row_on_either_side(order):
    string = spec.ResistorString("case_ladder", "res_xhigh_po", 1.41, (spec.ResistorSection("fine", 2.0, 4, taps="T"),))
    counts = (5, 6)[::order]
    strips = strip_row(0, counts[0]) + strip_row(20000, counts[1])
    short_row = 0 if order == 1 else 20
    assert layout_check.ladder_problems("pair", string, strips, True) == [
        f"pair: 5 strips of W = 1.41 um, L = 2 um belong to no section, the first at ({short_row}, 0) um"
    ]


def test_strip_tied_inside_its_row_fails():
    string = spec.ResistorString("case_ladder", "res_xhigh_po", 1.41, (spec.ResistorSection("fine", 2.0, 4, taps="T"),))
    strips = strip_row(0, 6)
    strips[2] = layout_check.Strip(1410, 2000, 3820, 0, 5230, 2000, True)
    assert layout_check.ladder_problems("inner", string, strips, True) == [
        "inner: fine has 1 strip tied to the ring inside its row, the first at (3.82, 0) um"
    ]


@pytest.mark.parametrize("gap, rows", [(1000, 1), (1001, 2)])
def test_strips_just_past_the_row_gap_stand_in_two_rows(gap, rows):
    first = layout_check.Strip(1410, 2000, 0, 0, 1410, 2000, True)
    second = layout_check.Strip(1410, 2000, 1410 + gap, 0, 2820 + gap, 2000, True)
    assert len(layout_check.rows_of([second, first])) == rows


def test_ladder_spec_that_cannot_be_read_fails(tmp_path, monkeypatch, capsys):
    broken = spec.ResistorString("ladder", "res_xhigh_po", 2.0, spec.LADDER.sections)
    monkeypatch.setattr(spec, "LADDER", broken)
    monkeypatch.setitem(spec.RESISTOR_STRINGS, "ladder", broken)
    assert main(["--gds-folder", str(tmp_path), "res_ladder"]) == 1
    assert "res_ladder: the resistor string cannot be read from the spec: SpecError" in capsys.readouterr().out


# T-switch dummy, drawn by make_cases.py

CASE_T = spec.TSwitch(
    name="case_t", ring="ntap", dummies=0, gate_dummy="inner", dummy_width=0.6,
    devices=(Device("inner", "pfet_g5v0d10v5", 0.84, 0.5), Device("outer", "pfet_g5v0d10v5", 0.84, 0.5)),
)
T_SWITCH = [(CASE_T, (("inner", "outer"),))]


def test_t_switch_with_its_dummy_at_the_spec_width_passes(cases):
    assert run(cases, "t_switch", T_SWITCH) == []


def test_t_switch_dummy_width_is_read_from_the_spec(cases):
    wider = dataclasses.replace(CASE_T, dummy_width=0.7)
    assert run(cases, "t_switch", [(wider, (("inner", "outer"),))]) == [
        "t_switch: case_t.inner has a gate-side dummy of W = 0.6 um where the spec gives 0.7 um, not half the width"
    ]


def test_t_switch_without_its_dummy_fails(cases):
    assert run(cases, "t_switch_missing_dummy", T_SWITCH) == [
        "t_switch_missing_dummy: case_t.inner has no gate-side dummy, the spec gives one of W = 0.6 um, L = 0.5 um"
    ]


@pytest.mark.parametrize("case, width", [("t_switch_half_dummy", "0.42"), ("t_switch_wide_dummy", "0.606")])
def test_t_switch_dummy_of_another_width_fails(cases, case, width):
    assert run(cases, case, T_SWITCH) == [
        f"{case}: case_t.inner has a gate-side dummy of W = {width} um where the spec gives 0.6 um, not half the width"
    ]


@pytest.mark.parametrize("case, x", [("t_switch_dummy_at_b", "4.75"), ("t_switch_dummy_at_m", "2.75")])
def test_t_switch_dummy_away_from_the_gate_node_end_fails(cases, case, x):
    assert run(cases, case, T_SWITCH) == [
        f"{case}: the gate-side dummy of case_t.inner stands at ({x}, 0.3) um, "
        "not at the left end of its row beside the source of inner"
    ]


@pytest.mark.parametrize("width, problems", [(605, 0), (606, 1), (595, 0), (594, 1)])
def test_t_switch_dummy_just_past_the_size_tolerance(width, problems):
    gates = (gate(width, polarity="p", x=0), gate(840, polarity="p", x=1), gate(840, polarity="p", x=2))
    found = differences("t", CASE_T, layout_check.expected_gates(CASE_T, (("inner", "outer"),)), gates)
    assert len(found) == problems


@pytest.mark.parametrize("order", [1, -1])
def test_t_switch_dummy_nearest_the_spec_width_is_named_in_either_order(order):
    odd = (gate(500, polarity="p", x=2000), gate(650, polarity="p", x=3000))[::order]
    gates = (gate(840, polarity="p", x=0), gate(840, polarity="p", x=1000), *odd)
    assert differences("t", CASE_T, layout_check.expected_gates(CASE_T, (("inner", "outer"),)), gates) == [
        "t: case_t.inner has a gate-side dummy of W = 0.65 um where the spec gives 0.6 um, not half the width",
        "t: case_t has 1 pfet gate of W = 0.5 um, L = 0.5 um that it should not, the first at (2, 0) um",
    ]


@pytest.mark.parametrize("offset, problems", [(-1, 0), (0, 1), (1, 1)])
def test_t_switch_dummy_one_unit_right_of_its_row_start_fails(offset, problems):
    gates = (Gate(600, 500, "p", 1000 + offset, 0), Gate(840, 500, "p", 1000, 0), Gate(840, 500, "p", 3000, 0))
    assert len(layout_check.gate_dummy_side("t", CASE_T, gates)) == problems


@pytest.mark.parametrize("height, problems", [(1000, 1), (1001, 0)])
def test_gate_just_past_the_row_gap_is_in_another_row(height, problems):
    gates = (Gate(600, 500, "p", 2000, 0), Gate(840, 500, "p", 1000, height))
    assert len(layout_check.gate_dummy_side("t", CASE_T, gates)) == problems


def test_t_switch_missing_or_garbled_gds_fails(tmp_path):
    assert check_cell(tmp_path / "t.gds", "t", T_SWITCH) == [f"t: no GDS at {tmp_path / 't.gds'}, run `make layout` first"]
    garbled = tmp_path / "t.gds"
    garbled.write_text("a T-switch\n")
    [problem] = check_cell(garbled, "t", T_SWITCH)
    assert problem.startswith(f"t: KLayout cannot read {garbled}")


def test_t_switch_spec_with_a_dummy_outside_the_model_bins_fails(tmp_path, monkeypatch, capsys):
    broken = dataclasses.replace(spec.T_SWITCH_P, dummy_width=0.41)
    monkeypatch.setitem(spec.STRUCTURES, "t_switch_p", broken)
    assert main(["--gds-folder", str(tmp_path), "compensated_switch_t"]) == 1
    assert "compensated_switch_t: t_switch_p.inner dummy: pfet_g5v0d10v5 W = 0.41 um is outside the model bins" in capsys.readouterr().out


def test_t_switch_spec_with_a_dummy_of_no_device_fails(tmp_path, monkeypatch, capsys):
    broken = dataclasses.replace(spec.T_SWITCH_P, gate_dummy="middle")
    monkeypatch.setitem(spec.STRUCTURES, "t_switch_p", broken)
    assert main(["--gds-folder", str(tmp_path), "compensated_switch_t"]) == 1
    assert "compensated_switch_t: t_switch_p: the gate-side dummy belongs to 'middle'" in capsys.readouterr().out


def test_built_t_switch_and_shifter(capsys):
    folder = ROOT / "build" / "gds"
    absent = [cell for cell in ("compensated_switch_t", "level_shifter") if not (folder / f"{cell}.gds").is_file()]
    if absent:
        pytest.fail(f"no GDS of {', '.join(absent)} in {folder}, run `make layout` first")
    assert main(["--gds-folder", str(folder), "compensated_switch_t", "level_shifter"]) == 0, capsys.readouterr().out
    gates, _ = layout_check.read_layout(folder / "compensated_switch_t.gds", "compensated_switch_t")
    dummy = round(spec.T_SWITCH_DUMMY_WIDTH * 1000)
    assert sorted(gate.size for gate in gates) == sorted([(dummy, 500, "p"), (840, 500, "n"), (840, 500, "p"), (840, 500, "p")])


@pytest.mark.parametrize("mirrored, dummy_x, problems", [(True, 3000, 0), (True, 0, 1), (False, 0, 0), (False, 3000, 1)])
def test_t_switch_dummy_of_a_mirrored_instance_stands_at_the_right_end(mirrored, dummy_x, problems):
    row = [gate(840, polarity="p", x=x) for x in (1000, 2000)] + [gate(600, polarity="p", x=dummy_x)]
    found = layout_check.gate_dummy_side("t", CASE_T, row, mirrored=mirrored)
    assert len(found) == problems
    if found:
        assert f"not at the {'right' if mirrored else 'left'} end of its row" in found[0]


def test_mirrored_instance_inside_an_inner_block_is_named(tmp_path):
    nested_gds(tmp_path / "top.gds", "unit")
    mirrored = set()
    layout_check.read_instances(tmp_path / "top.gds", "top", {"middle"}, mirrored)
    assert mirrored == {"half/unit"}
