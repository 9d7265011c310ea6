"""Calibration of the front end: the trim code of each compare voltage."""

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

CODES = 32
HALF_WINDOW_V = 0.5

# Errors that differ by less than this are a tie. The bench prints six
# significant digits, 10 uV at the upper tap.
TIE_V = 1e-9

TREES = ("upper", "lower")


class CalibrationError(ValueError):
    pass


@dataclass(frozen=True)
class TrimPick:
    tree: str
    code: int
    compare_v: float
    dv_v: float

    @property
    def error_mv(self):
        """Signed distance of the picked half-window from 0.5 V."""
        return (self.dv_v - HALF_WINDOW_V) * 1000


def half_window(tree, compare_v, vref):
    """dV of one compare voltage: above VREF for the upper tree, below it for the lower."""
    if tree == "upper":
        return compare_v - vref
    if tree == "lower":
        return vref - compare_v
    raise CalibrationError(f"unknown tree {tree!r}, give one of {', '.join(TREES)}")


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CalibrationError(f"{what} = {value!r} is not a number")
    if not math.isfinite(value):
        raise CalibrationError(f"{what} = {value!r} is not finite")
    return float(value)


def checked_sweep(sweep, tree):
    """The compare voltage of each code 0 to 31, from (code, volts) pairs that hold every code once."""
    voltages = {}
    extra = []
    for code, value in sweep:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            extra.append(code)
            continue
        if code in voltages:
            raise CalibrationError(f"{tree} tree: code {code} appears twice in the sweep")
        voltages[code] = number(value, f"{tree} tree code {code}")
    if extra:
        raise CalibrationError(f"{tree} tree: the sweep holds codes outside 0 to {CODES - 1}: {', '.join(map(repr, extra))}")
    missing = [code for code in range(CODES) if code not in voltages]
    if missing:
        raise CalibrationError(
            f"{tree} tree: the sweep holds {len(voltages)} of {CODES} codes, "
            f"missing {', '.join(map(str, missing))}")
    return voltages


def pick_code(sweep, vref, tree):
    """The code whose dV lies nearest 0.5 V.

    Where two codes lie equally near, the one with the smaller dV is taken,
    on either tree. The narrower window keeps OUT farther from the ends of
    the inverter's range, where its gain falls, and kicks the idle
    comparator's plate a little less at each reset.
    """
    vref = number(vref, "VREF")
    voltages = checked_sweep(sweep, tree)

    dv = {code: half_window(tree, volts, vref) for code, volts in voltages.items()}
    error = {code: abs(value - HALF_WINDOW_V) for code, value in dv.items()}
    least = min(error.values())
    code = min((code for code in dv if error[code] - least < TIE_V), key=lambda code: (dv[code], code))
    return TrimPick(tree, code, voltages[code], dv[code])


def trim(sweeps, vref):
    """The pick of each tree, from {tree: [(code, volts), ...]}."""
    missing = [tree for tree in TREES if tree not in sweeps]
    if missing:
        raise CalibrationError(f"no sweep of the {' or '.join(missing)} tree")
    return {tree: pick_code(sweeps[tree], vref, tree) for tree in TREES}


def worst_error_mv(picks):
    """The larger |dV - 0.5 V| of the picks, in mV."""
    if not picks:
        raise CalibrationError("no trim pick to judge")
    return max(abs(pick.error_mv) for pick in picks.values())


def write(path, picks, vref, conditions):
    """The picks as JSON for the datasheet, with the run's conditions."""
    record = {
        "conditions": dict(conditions),
        "vref_v": vref,
        "trees": {tree: {**asdict(pick), "error_mv": pick.error_mv} for tree, pick in picks.items()},
        "dv_error_mv": worst_error_mv(picks),
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=2) + "\n")
    return path
