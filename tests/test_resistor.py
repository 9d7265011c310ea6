import re
from pathlib import Path

import pytest

from nitlay import ladder, resistor, spec
from nitlay.resistor import LadderLayout
from nitlay.spec import ResistorSection, ResistorString, SpecError

ROOT = Path(__file__).resolve().parents[1]


def string(*sections):
    return ResistorString("trial", "res_xhigh_po", 2.85, sections)


COARSE = ResistorSection("coarse_low", 60.0, 3)
FINE = ResistorSection("fine_low", 10.0, 3, taps="T")
TOP = ResistorSection("coarse_high", 60.0, 3)


def test_ports_are_the_rails_then_the_upper_and_lower_taps():
    ports = resistor.ports()
    assert ports[:2] == ("AVDD", "VSS")
    assert ports[2:] == tuple(f"UP{i}" for i in range(32)) + tuple(f"LO{i}" for i in range(32))


def test_symbol_pins_in_the_order_of_the_ports():
    text = (ROOT / "xschem/res_ladder.sym").read_text()
    assert tuple(re.findall(r"^B 5 .*\{name=(\w+) ", text, re.M)) == resistor.ports()


def test_junctions_of_the_ladder_are_named_by_its_taps():
    nodes = LadderLayout(ROOT).nodes()
    assert nodes == {
        "coarse_low": ["VSS", "LO0"],
        "fine_low": ["LO0", "LO31"],
        "coarse_middle": ["LO31", "UP0"],
        "fine_high": ["UP0", "UP31"],
        "coarse_high": ["UP31", "AVDD"],
    }


def test_every_junction_leaves_its_section_on_the_channel_or_down_a_gap():
    ends = LadderLayout(ROOT).ends()
    # an odd first section starts at its far end so that it leaves on the channel
    assert ends["coarse_low"] == ("top", "bottom")
    assert ends["fine_low"] == ("top", "bottom")
    assert ends["coarse_middle"] == ("bottom", "bottom")


def test_sections_that_follow_each_other_in_one_row_are_refused():
    layout = LadderLayout(ROOT, string(COARSE, FINE, TOP), rows=(("fine_low",), ("coarse_low", "coarse_high")))
    layout.check_plan()
    with pytest.raises(SpecError, match="coarse_low and fine_low follow each other in one row"):
        LadderLayout(ROOT, string(COARSE, FINE, TOP), rows=(("coarse_low", "fine_low"), ("coarse_high",))).check_plan()


def test_tapped_section_in_the_upper_row_is_refused():
    with pytest.raises(SpecError, match="the tapped section fine_low must stand in the lower row"):
        LadderLayout(ROOT, string(COARSE, FINE, TOP), rows=(("coarse_low", "coarse_high"), ("fine_low",))).check_plan()


def test_section_left_out_of_the_floor_plan_is_refused():
    with pytest.raises(SpecError, match="must place every section of trial once"):
        LadderLayout(ROOT, string(COARSE, FINE, TOP), rows=(("fine_low",), ("coarse_low",))).check_plan()


def test_junction_of_two_untapped_sections_is_refused():
    with pytest.raises(SpecError, match="the junction of coarse_low and coarse_high has no tap to name it"):
        LadderLayout(ROOT, string(COARSE, TOP)).nodes()


def test_strip_cells_use_the_kit_generator_without_its_guard_ring():
    cells = resistor.strip_cells()
    assert cells["nitlay_res_xhigh_po_w2p85_l10p47"] == {"w": "2.85", "l": "10.47", "m": 1, "nx": 1, "guard": 0}
    assert len(cells) == len({section.length for section in spec.LADDER.sections})


# Tap table

def test_strip_resistance_by_hand():
    # 2000 ohm/sq over (10 - 0.0592) / (2.85 - 0.056) squares and two heads of 188.2 / (2.794 + 1.41)
    assert ladder.strip_ohms(10.0, 2.85) == pytest.approx(2000 * 9.9408 / 2.794 + 2 * 188.2 / 4.204, rel=1e-9)


def test_body_falls_as_its_upper_terminal_rises():
    assert ladder.substrate_factor(0.0) == pytest.approx(1.0, abs=1e-12)
    assert 0.9980 < ladder.substrate_factor(3.3) < 0.9985


def test_taps_rise_in_order_and_scale_with_avdd():
    low, high = ladder.tap_voltages(3.135), ladder.tap_voltages(3.465)
    names = [f"LO{i}" for i in range(32)] + [f"UP{i}" for i in range(32)]
    values = [ladder.tap_voltages(3.3)[name] for name in names]
    assert values == sorted(values) and 0 < values[0] and values[-1] < 3.3
    for name in names:
        assert low[name] / 3.135 == pytest.approx(high[name] / 3.465, rel=1e-3)


def test_string_current_follows_the_sheet_resistance():
    typical = ladder.string_current(3.3, res="typical", temp=25)
    assert ladder.string_current(3.3, res="low", temp=25) == pytest.approx(typical * 2000 / 1700, rel=0.01)
    assert ladder.string_current(3.3, res="high", temp=25) == pytest.approx(typical * 2000 / 2300, rel=0.01)


def test_tap_sigma_near_the_plan():
    sigmas = [ladder.tap_sigma(tap=tap) for tap in ("LO0", "LO31", "UP0", "UP31")]
    assert all(0.5e-3 < sigma < 1.0e-3 for sigma in sigmas)
