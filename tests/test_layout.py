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
