import dataclasses

import pytest

from nitlay import spec
from nitlay.spec import Device, SpecError, Structure


def nfet_structure(*devices, ring="ptap", **options):
    return Structure(name="trial", devices=devices, ring=ring, **options)


def test_the_spec_of_the_project_is_accepted():
    assert spec.check_all()


@pytest.mark.parametrize("length", [0.5, 0.908])
def test_native_length_inside_the_model_bins(length):
    nfet_structure(Device("m", "nfet_03v3_nvt", 1.0, length)).check()


@pytest.mark.parametrize("length", [0.499, 0.909])
def test_native_length_just_past_the_model_bins(length):
    with pytest.raises(SpecError, match="outside the model bins 0.5 to 0.908"):
        nfet_structure(Device("m", "nfet_03v3_nvt", 1.0, length)).check()


def test_thick_oxide_width_at_and_below_the_smallest_bin():
    nfet_structure(Device("m", "nfet_g5v0d10v5", 0.42, 0.5)).check()
    with pytest.raises(SpecError, match="W = 0.419 um is outside"):
        nfet_structure(Device("m", "nfet_g5v0d10v5", 0.419, 0.5)).check()


def test_switch_width_allows_half_size_dummies():
    nfet_structure(Device("s", "nfet_g5v0d10v5", 0.84, 0.5), switch=True).check()
    with pytest.raises(SpecError, match="half-size dummies of 0.4195 um"):
        nfet_structure(Device("s", "nfet_g5v0d10v5", 0.839, 0.5), switch=True).check()


def test_unknown_device_is_refused():
    with pytest.raises(SpecError, match="unknown device 'nokit'"):
        nfet_structure(Device("m", "nokit", 1.0, 1.0)).check()


@pytest.mark.parametrize("fingers", [0, -1, 1.5])
def test_fingers_must_be_a_whole_positive_count(fingers):
    with pytest.raises(SpecError, match="fingers must be a whole number"):
        nfet_structure(Device("m", "nfet_g5v0d10v5", 1.0, 1.0, fingers=fingers)).check()


def test_one_finger_is_enough():
    nfet_structure(Device("m", "nfet_g5v0d10v5", 1.0, 1.0, fingers=1)).check()


@pytest.mark.parametrize("ring", [None, ""])
def test_missing_ring_type_is_refused(ring):
    with pytest.raises(SpecError, match="ring type missing"):
        nfet_structure(Device("m", "nfet_g5v0d10v5", 1.0, 1.0), ring=ring).check()


def test_unknown_ring_type_is_refused():
    with pytest.raises(SpecError, match="unknown ring type 'nokit'"):
        nfet_structure(Device("m", "nfet_g5v0d10v5", 1.0, 1.0), ring="nokit").check()


def test_device_in_a_ring_of_the_wrong_polarity_is_refused():
    with pytest.raises(SpecError, match="does not belong in a ptap ring"):
        nfet_structure(Device("m", "pfet_g5v0d10v5", 1.0, 1.0)).check()


def test_a_matched_structure_needs_dummies():
    with pytest.raises(SpecError, match="at least one dummy"):
        nfet_structure(Device("m", "nfet_g5v0d10v5", 1.0, 1.0), dummies=0).check()


def test_repeated_device_names_are_refused():
    device = Device("m", "nfet_g5v0d10v5", 1.0, 1.0)
    with pytest.raises(SpecError, match="names repeat"):
        nfet_structure(device, dataclasses.replace(device)).check()


def test_unknown_structure_and_device_are_refused():
    with pytest.raises(SpecError, match="no structure 'nokit'"):
        spec.structure("nokit")
    with pytest.raises(SpecError, match="no device 'nokit'"):
        spec.structure("inverter_p").device("nokit")


def test_inverter_current_source_is_ten_mirror_units():
    inverter = spec.structure("inverter_n")
    mirror = spec.structure("mirror_n")
    assert inverter.device("source").fingers == 10 * mirror.device("reference").fingers
    assert inverter.device("source").w == mirror.device("reference").w
    assert inverter.device("source").l == mirror.device("reference").l


def test_isolated_p_well_in_a_ptap_ring_is_accepted():
    nfet_structure(Device("s", "nfet_g5v0d10v5", 0.84, 0.5), switch=True, dummies=0, isolated=True).check()


def test_isolated_p_well_in_an_ntap_ring_is_refused():
    with pytest.raises(SpecError, match="an isolated p-well needs a ptap ring, not ntap"):
        nfet_structure(Device("s", "pfet_g5v0d10v5", 0.84, 0.5), ring="ntap", switch=True, dummies=0, isolated=True).check()


@pytest.mark.parametrize("isolated", [1, "yes", None])
def test_isolated_must_be_true_or_false(isolated):
    with pytest.raises(SpecError, match="isolated must be true or false"):
        nfet_structure(Device("m", "nfet_g5v0d10v5", 1.0, 1.0), isolated=isolated).check()


def test_clamp_switch_stands_in_its_own_p_well():
    clamp = spec.structure("switch_pwell")
    assert clamp.isolated and clamp.switch and clamp.ring == "ptap"
    assert [(device.model, device.w, device.l) for device in clamp.drawn_devices()] == [
        ("nfet_g5v0d10v5", 2.0, 0.5),
        ("nfet_g5v0d10v5", 1.0, 0.5),
    ]


def ladder(w=2.85, **section):
    options = {"name": "fine", "length": 10.0, "strips": 4, "taps": "T"} | section
    return spec.ResistorString("trial", "res_xhigh_po", w, (spec.ResistorSection(**options),))


@pytest.mark.parametrize("w", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_resistor_widths_of_the_kit_are_accepted(w):
    ladder(w).check()


@pytest.mark.parametrize("w", [0.36, 1.0, 2.84, 2.86, 6.0])
def test_resistor_width_outside_the_kit_is_refused(w):
    with pytest.raises(SpecError, match="is not one of the kit's widths"):
        ladder(w).check()


def test_resistor_section_without_dummies_is_refused():
    with pytest.raises(SpecError, match="trial.fine: a matched section needs at least one dummy strip"):
        ladder(dummies=0).check()


@pytest.mark.parametrize("length, accepted", [(0.5, True), (0.49, False)])
def test_resistor_strip_at_and_below_the_kit_length(length, accepted):
    if accepted:
        ladder(length=length).check()
    else:
        with pytest.raises(SpecError, match="L = 0.49 um is below the kit's 0.5 um"):
            ladder(length=length).check()


@pytest.mark.parametrize("strips", [0, 2.0])
def test_resistor_strip_count_must_be_whole(strips):
    with pytest.raises(SpecError, match="strips must be a whole number"):
        ladder(strips=strips).check()


def test_unknown_resistor_and_tap_names_that_repeat_are_refused():
    with pytest.raises(SpecError, match="unknown resistor 'res_high_po'"):
        spec.ResistorString("trial", "res_high_po", 2.85, ladder().sections).check()
    twice = ladder().sections * 2
    with pytest.raises(SpecError, match="section names repeat"):
        spec.ResistorString("trial", "res_xhigh_po", 2.85, twice).check()
    other = (ladder().sections[0], spec.ResistorSection("again", 10.0, 2, taps="T"))
    with pytest.raises(SpecError, match="tap names repeat"):
        spec.ResistorString("trial", "res_xhigh_po", 2.85, other).check()


def test_ladder_has_thirty_two_taps_per_fine_section():
    ladder_spec = spec.resistor_string("ladder")
    assert [section.tap_names()[::31] for section in ladder_spec.sections if section.taps] == [["LO0", "LO31"], ["UP0", "UP31"]]
    assert ladder_spec.device == "res_xhigh_po_2p85"


def test_each_coarse_section_has_a_thousand_square_micrometres():
    ladder_spec = spec.resistor_string("ladder")
    for section in ladder_spec.sections:
        if not section.taps:
            assert section.strips * section.length * ladder_spec.w >= 1000


def fingers(structure, name):
    return spec.structure(structure).device(name).fingers


def size(structure, name):
    device = spec.structure(structure).device(name)
    return (device.model, device.w, device.l)


@pytest.mark.parametrize("side, natives, sinks", [("upper", "upper_native", "upper_sink"), ("lower", "lower_native", "lower_sink")])
def test_follower_output_and_replica_scale_alike(side, natives, sinks):
    ratio = fingers(natives, "output") / fingers(natives, "replica")
    assert fingers(sinks, "output_sink") / fingers(sinks, "replica_sink") == ratio
    assert size(natives, "output") == size(natives, "replica")
    assert size(sinks, "output_sink") == size(sinks, "replica_sink")


def test_lower_boost_and_its_replica_scale_as_the_output():
    ratio = fingers("lower_native", "output") / fingers("lower_native", "replica")
    assert fingers("lower_boost", "boost") / fingers("lower_boost_replica", "boost_replica") == ratio
    assert size("lower_boost", "boost") == size("lower_boost_replica", "boost_replica") == size("lower_boost_replica", "boost_bias")
    assert size("lower_native", "bias_replica") == size("lower_native", "replica")


@pytest.mark.parametrize("structure", ["upper_sense", "lower_sense"])
def test_follower_sense_pairs_match(structure):
    assert size(structure, "sense") == size(structure, "sense_replica")
    assert fingers(structure, "sense") == fingers(structure, "sense_replica")


def t_switch(**options):
    fields = dict(name="trial_t", ring="ntap", dummies=0, gate_dummy="inner",
                  devices=(Device("inner", "pfet_g5v0d10v5", 0.84, 0.5), Device("outer", "pfet_g5v0d10v5", 0.84, 0.5)))
    fields.update(options)
    return spec.TSwitch(**fields)


def test_t_switch_dummy_comes_from_the_spec_constant():
    assert t_switch().check().dummy() == Device("inner_dummy", "pfet_g5v0d10v5", spec.T_SWITCH_DUMMY_WIDTH, 0.5)
    assert spec.T_SWITCH_P.dummy().w == spec.T_SWITCH_DUMMY_WIDTH == 0.62


def test_t_switch_dummy_at_and_below_the_smallest_bin():
    t_switch(dummy_width=0.42).check()
    with pytest.raises(SpecError, match="trial_t.inner dummy: pfet_g5v0d10v5 W = 0.419 um is outside"):
        t_switch(dummy_width=0.419).check()


def test_t_switch_dummy_of_no_device_is_refused():
    with pytest.raises(SpecError, match="the gate-side dummy belongs to 'middle'"):
        t_switch(gate_dummy="middle").check()


@pytest.mark.parametrize("options", [{"dummies": 1}, {"switch": True}, {"isolated": True}])
def test_t_switch_takes_no_other_dummies(options):
    with pytest.raises(SpecError, match="a T-switch has no row-end or half-size dummies"):
        t_switch(**options).check()


def test_t_switch_device_in_the_wrong_ring_is_refused():
    with pytest.raises(SpecError, match="a pfet_g5v0d10v5 does not belong in a ptap ring"):
        t_switch(ring="ptap").check()


def test_t_switch_without_a_dummy_draws_its_devices_alone():
    shunt = spec.T_SWITCH_N.check()
    assert shunt.drawn_devices() == list(shunt.devices)
