import pytest

from nitlay import spec
from nitlay.cells import Wells, plan
from nitlay.layout import STUB_LENGTH, CellLayout, open_port_stubs, paint_isolation, paint_ring
from nitlay.magic import Box, Script
from nitlay.spec import SpecError


def layout(wells):
    return CellLayout("trial", ("A", "AVDD"), (), {}, "no_devices", wells)


def test_isolated_structure_is_tied_to_its_p_well_net():
    assert layout({"switch_pwell": Wells("A", "AVDD")}).ring_net(spec.SWITCH_PWELL) == "A"


def test_structure_on_the_substrate_is_tied_to_its_rail():
    assert layout({}).ring_net(spec.SWITCH_TG_N) == "VSS"
    assert layout({}).ring_net(spec.SWITCH_TG_P) == "AVDD"


def test_isolated_structure_without_well_nets_is_refused():
    with pytest.raises(SpecError, match="switch_pwell stands in an isolated p-well, but the floor plan gives it no well nets"):
        layout({}).ring_net(spec.SWITCH_PWELL)


def test_well_nets_for_a_structure_on_the_substrate_are_refused():
    with pytest.raises(SpecError, match="gives well nets to switch_tg_n, which is not isolated"):
        layout({"switch_tg_n": Wells("A", "AVDD")}).ring_net(spec.SWITCH_TG_N)


def test_outline_of_an_isolated_structure_is_its_ntap_ring():
    script = Script()
    inner = Box(0, 0, 1000, 800)
    ring = paint_ring(script, inner, "mvpsubdiff", "mvpsubdiffcont")
    assert paint_isolation(script, ring) == CellLayout.outline(spec.SWITCH_PWELL, inner)
    assert sum(line == "paint dnwell" for line in script.lines) == 1


def test_clamp_switch_plan_ties_the_p_well_to_a_and_the_deep_nwell_to_avdd():
    clamp = plan("compensated_switch_pwell")
    assert clamp.ports == ("B", "A", "AVDD", "PHI", "PHIB")
    assert clamp.wells == {"switch_pwell": Wells(pwell="A", deep_nwell="AVDD")}
    assert clamp.nets["main"] == ("B", "PHI", "A", "PHIB")


def test_structure_on_a_well_of_its_own_is_tied_to_that_net():
    trial = CellLayout("trial", ("OUT", "AVDD"), (), {}, "no_devices", {}, {"lower_boost": "OUT"})
    assert trial.ring_net(spec.LOWER_BOOST) == "OUT"
    assert trial.ring_net(spec.LOWER_SENSE) == "AVDD"


def test_well_net_for_a_ptap_structure_is_refused():
    trial = CellLayout("trial", ("OUT", "VSS"), (), {}, "no_devices", {}, {"lower_sink": "OUT"})
    with pytest.raises(SpecError, match="ties the well of lower_sink to OUT, but only an n-well stands apart"):
        trial.ring_net(spec.LOWER_SINK)


def test_open_port_stands_on_a_stub_at_the_foot_of_the_trunks():
    spans = {"AVDD": (-400, 0), "OUT": (-900, -200)}
    assert open_port_stubs("trial", ("AVDD", "OUT", "VCP"), ("VCP",), spans) == {"VCP": (-900, -900 + STUB_LENGTH)}


def test_cell_without_open_ports_adds_no_stub():
    assert open_port_stubs("trial", ("AVDD",), (), {"AVDD": (0, 10)}) == {}


def test_open_port_on_a_device_is_refused():
    with pytest.raises(ValueError, match="the open port VCP is on a device"):
        open_port_stubs("trial", ("AVDD", "VCP"), ("VCP",), {"AVDD": (0, 10), "VCP": (0, 5)})


def test_open_port_that_is_not_a_port_is_refused():
    with pytest.raises(ValueError, match="the open port VCX is not a port of the cell"):
        open_port_stubs("trial", ("AVDD", "VCP"), ("VCX",), {"AVDD": (0, 10)})


def test_upper_follower_leaves_vcp_open_and_the_lower_ties_its_boost_wells():
    assert plan("follower_upper").open_ports == ("VCP",)
    assert plan("follower_lower").open_ports == ()
    assert plan("follower_lower").bodies == {"lower_boost": "OUT", "lower_boost_replica": "R"}


def test_floor_plan_may_give_a_structure_a_rail_of_its_own():
    inverter = plan("trim_inverter")
    layout = CellLayout(inverter.name, inverter.ports, inverter.structures, inverter.nets, "no_devices", inverter.wells, inverter.bodies)
    assert layout.ring_net(spec.TRIM_INVERTER_P) == "DVDD"
    assert layout.ring_net(spec.TRIM_INVERTER_N) == "VSS"


def test_lower_tree_switch_has_vss_between_a_and_b():
    switch = plan("compensated_switch_n")
    assert switch.ports == ("A", "VSS", "B", "PHI", "PHIB")
    assert switch.nets["main"] == ("B", "PHI", "A", "PHIB")


@pytest.mark.parametrize("cell, units", [("comparator_first_stage", 2), ("comparator_second_stage", 1)])
def test_comparator_stage_is_the_cascode_inverter_with_its_own_units(cell, units):
    stage = plan(cell)
    assert stage.ports == plan("cascode_inverter").ports
    assert stage.ports.index("VSS") == stage.ports.index("G") + 1 == stage.ports.index("Y") - 1
    assert stage.nets == plan("cascode_inverter").nets
    p, n = (spec.structure(name) for name, _ in stage.structures)
    assert [device.fingers for device in n.devices] == [units, units]
    assert [(device.w, device.l) for device in p.devices] == [(1.0 * units, 1.0)] * 2


@pytest.mark.parametrize("cell", ["comparator_latch_rising", "comparator_latch_falling"])
def test_latch_pfets_stand_in_a_well_on_dvdd(cell):
    latch = plan(cell)
    assert latch.ports == ("IN", "BLANKB", "CLRB", "Q", "DVDD", "VSS")
    layout = CellLayout(latch.name, latch.ports, latch.structures, latch.nets, "no_devices", latch.wells, latch.bodies)
    p, n = (spec.structure(name) for name, _ in latch.structures)
    assert layout.ring_net(p) == "DVDD"
    assert layout.ring_net(n) == "VSS"
    assert "AVDD" not in {net for nets in latch.nets.values() for net in nets}


@pytest.mark.parametrize("cell", ["comparator_latch_rising", "comparator_latch_falling"])
def test_latch_rows_hold_one_device_size_each(cell):
    for name, rows in plan(cell).structures:
        structure = spec.structure(name)
        for row in rows:
            assert len({(structure.device(device).w, structure.device(device).l) for device in row}) == 1


def evaluate(nets, inputs):
    """Values of the nets of a static gate plan at switch level, with some nets held by inputs.

    An input of None stands at mid-rail, where both of the devices on it conduct.
    """
    values = {"DVDD": True, "VSS": False, **inputs}
    free = {net for drain, _, source in nets.values() for net in (drain, source)} - set(values)

    def reached(rail):
        found, frontier = {rail}, [rail]
        while frontier:
            here = frontier.pop()
            for name, (drain, gate, source) in nets.items():
                conducts = gate in values and values[gate] in (None, not name.endswith("pull_up"))
                for near, far in ((drain, source), (source, drain)):
                    if conducts and near == here and far not in found:
                        found.add(far)
                        frontier.append(far)
        return found

    for _ in range(len(nets)):
        high, low = reached("DVDD"), reached("VSS")
        assert not high & low & free, f"{sorted(high & low & free)} fight"
        values.update({net: net in high for net in free & (high | low)})
    return values


@pytest.mark.parametrize("cell, fire", [("comparator_latch_rising", True), ("comparator_latch_falling", False)])
def test_latch_sets_on_its_edge_only_when_not_blanked(cell, fire):
    nets = plan(cell).nets
    fired = evaluate(nets, {"IN": fire, "BLANKB": True, "CLRB": True, "QB": True})
    assert (fired["SETB"], fired["Q"]) == (False, True)
    blanked = evaluate(nets, {"IN": fire, "BLANKB": False, "CLRB": True, "QB": True})
    assert (blanked["SETB"], blanked["Q"]) == (True, False)
    idle = evaluate(nets, {"IN": not fire, "BLANKB": True, "CLRB": True, "QB": True})
    assert (idle["SETB"], idle["Q"]) == (True, False)
    cleared = evaluate(nets, {"IN": fire, "BLANKB": False, "CLRB": False, "Q": False})
    assert cleared["QB"] is True


@pytest.mark.parametrize("cell", ["comparator_latch_rising", "comparator_latch_falling"])
def test_blanked_latch_holds_idle_with_its_input_at_mid_rail(cell):
    idle = evaluate(plan(cell).nets, {"IN": None, "BLANKB": False, "CLRB": True, "QB": True})
    assert (idle["SETB"], idle["Q"]) == (True, False)


def test_mid_rail_input_of_an_open_gate_is_a_fight():
    with pytest.raises(AssertionError, match="fight"):
        evaluate(plan("comparator_latch_rising").nets, {"IN": None, "BLANKB": True, "CLRB": True, "QB": True})
