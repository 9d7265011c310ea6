import pytest

from nitlay import spec
from nitlay.cells import Wells, plan
from nitlay.layout import CellLayout, paint_isolation, paint_ring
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


def test_floor_plan_may_give_a_structure_a_rail_of_its_own():
    inverter = plan("trim_inverter")
    layout = CellLayout(inverter.name, inverter.ports, inverter.structures, inverter.nets, "no_devices", inverter.wells, inverter.rails)
    assert layout.ring_net(spec.TRIM_INVERTER_P) == "DVDD"
    assert layout.ring_net(spec.TRIM_INVERTER_N) == "VSS"


def test_lower_tree_switch_has_vss_between_a_and_b():
    switch = plan("compensated_switch_n")
    assert switch.ports == ("A", "VSS", "B", "PHI", "PHIB")
    assert switch.nets["main"] == ("B", "PHI", "A", "PHIB")
