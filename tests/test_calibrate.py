import json
import math

import pytest

from nitlay import calibrate
from nitlay.calibrate import CalibrationError, TrimPick, pick_code

VREF = 1.6
STEP = 0.0075


def upper_sweep(dv_of_code_16):
    """An upper tree whose taps rise by 7.5 mV per code."""
    return [(code, VREF + dv_of_code_16 + (code - 16) * STEP) for code in range(32)]


def lower_sweep(dv_of_code_16):
    """A lower tree, whose dV falls as the code rises."""
    return [(code, VREF - dv_of_code_16 + (code - 16) * STEP) for code in range(32)]


def with_codes(sweep, values):
    replaced = dict(sweep)
    replaced.update(values)
    return list(replaced.items())


# The pick

def test_nearest_code_of_an_even_ladder():
    pick = pick_code(upper_sweep(0.5 - 0.0376), VREF, "upper")
    assert pick.code == 21
    assert pick.error_mv == pytest.approx(-0.1)


def test_lower_tree_counts_dv_below_vref():
    pick = pick_code(lower_sweep(0.5 + 0.0151), VREF, "lower")
    assert pick.code == 18
    assert pick.dv_v == pytest.approx(0.5001)


@pytest.mark.parametrize("dv, error", [(0.50499, 4.99), (0.50501, 5.01), (0.49499, -5.01)])
def test_best_code_just_inside_and_just_past_the_row(dv, error):
    # every tap is far off except code 31, whose dV is given
    sweep = with_codes(upper_sweep(0.2), {31: VREF + dv})
    pick = pick_code(sweep, VREF, "upper")
    assert pick.code == 31
    assert pick.error_mv == pytest.approx(error)
    assert calibrate.worst_error_mv({"upper": pick}) == pytest.approx(abs(error))


@pytest.mark.parametrize("first, second, code", [(0.4990, 0.5015, 10), (0.4985, 0.5010, 11)])
def test_unequal_candidates_take_the_nearer_in_either_order(first, second, code):
    sweep = with_codes(upper_sweep(0.3), {10: VREF + first, 11: VREF + second})
    assert pick_code(sweep, VREF, "upper").code == code
    assert pick_code(sweep[::-1], VREF, "upper").code == code


@pytest.mark.parametrize("order", [1, -1])
def test_tie_goes_to_the_smaller_dv_on_either_tree(order):
    upper = with_codes(upper_sweep(0.3), {12: VREF + 0.49625, 13: VREF + 0.50375})
    assert pick_code(upper[::order], VREF, "upper").code == 12
    lower = with_codes(lower_sweep(0.3), {12: VREF - 0.50375, 13: VREF - 0.49625})
    assert pick_code(lower[::order], VREF, "lower").code == 13


def test_errors_a_tenth_of_a_microvolt_apart_are_no_tie():
    sweep = with_codes(upper_sweep(0.3), {12: VREF + 0.49625, 13: VREF + 0.5037499})
    assert pick_code(sweep, VREF, "upper").code == 13


# Sweeps that must be refused

@pytest.mark.parametrize("sweep, message", [
    (upper_sweep(0.5)[:31], "holds 31 of 32 codes, missing 31"),
    (upper_sweep(0.5)[:5], "holds 5 of 32 codes"),
    ([], "holds 0 of 32 codes"),
    (upper_sweep(0.5)[:7] + upper_sweep(0.5)[8:], "missing 7"),
    (upper_sweep(0.5) + [(3, 2.0)], "code 3 appears twice"),
    (upper_sweep(0.5)[:31] + [(30, 2.0)], "code 30 appears twice"),
    (upper_sweep(0.5) + [(32, 2.2)], "codes outside 0 to 31: 32"),
    (upper_sweep(0.5)[1:] + [(-1, 2.0)], "codes outside 0 to 31: -1"),
    (upper_sweep(0.5)[1:] + [("0", 2.0)], "codes outside 0 to 31: '0'"),
    (with_codes(upper_sweep(0.5), {4: "2.1V"}), "code 4 = '2.1V' is not a number"),
    (with_codes(upper_sweep(0.5), {4: None}), "is not a number"),
    (with_codes(upper_sweep(0.5), {4: True}), "is not a number"),
    (with_codes(upper_sweep(0.5), {4: math.nan}), "is not finite"),
])
def test_missing_short_repeated_extra_or_garbled_sweep_fails(sweep, message):
    with pytest.raises(CalibrationError, match=message):
        pick_code(sweep, VREF, "upper")


def test_unknown_tree_and_garbled_vref_fail():
    with pytest.raises(CalibrationError, match="unknown tree 'middle'"):
        pick_code(upper_sweep(0.5), VREF, "middle")
    with pytest.raises(CalibrationError, match="VREF = 'x' is not a number"):
        pick_code(upper_sweep(0.5), "x", "upper")


def test_trim_needs_both_trees():
    with pytest.raises(CalibrationError, match="no sweep of the lower tree"):
        calibrate.trim({"upper": upper_sweep(0.5)}, VREF)


# The worse tree and the record

@pytest.mark.parametrize("upper, lower", [(0.5031, 0.4978), (0.4978, 0.5031)])
def test_worst_error_takes_the_worse_tree_in_either_order(upper, lower):
    picks = {
        "upper": TrimPick("upper", 3, VREF + upper, upper),
        "lower": TrimPick("lower", 4, VREF - lower, lower),
    }
    assert calibrate.worst_error_mv(picks) == pytest.approx(3.1)


def test_no_pick_fails():
    with pytest.raises(CalibrationError, match="no trim pick"):
        calibrate.worst_error_mv({})


def test_record_holds_the_codes_and_the_worse_error(tmp_path):
    picks = calibrate.trim({"upper": upper_sweep(0.5012), "lower": lower_sweep(0.4995)}, VREF)
    path = calibrate.write(tmp_path / "trim" / "tt.json", picks, VREF, {"corner": "tt", "seed": "0"})
    record = json.loads(path.read_text())
    assert record["trees"]["upper"]["code"] == 16
    assert record["trees"]["lower"]["code"] == 16
    assert record["dv_error_mv"] == pytest.approx(1.2)
    assert record["conditions"] == {"corner": "tt", "seed": "0"}
