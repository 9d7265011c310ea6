"""Figures computed from what a bench printed, run by signoff after each run of the deck."""

import math
import os
import re
import sys
from pathlib import Path

from nitlay import calibrate

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(ValueError):
    pass


def figures(text, names):
    """The value printed under each name, which must appear once and be a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return found


# The bench holds the output at VREF - dV and VREF + dV through a loop. A run
# whose loop settled elsewhere measured some other point and is refused.
WINDOW_EDGES = {"low": 1.1, "high": 2.1}
EDGE_TOLERANCE_V = 0.005


def window_gain(text):
    """The lesser inverter gain of the two window edges."""
    names = [f"{edge}_{kind}" for edge in WINDOW_EDGES for kind in ("y_v", "gain_db")]
    values = figures(text, names)
    for edge, target in WINDOW_EDGES.items():
        output = values[f"{edge}_y_v"]
        if abs(output - target) > EDGE_TOLERANCE_V:
            raise BenchError(f"the output settled at {output:.4f} V, not at the {edge} window edge {target} V")
    return min(values["low_gain_db"], values["high_gain_db"])


# A ramp that left the window over its fit ran with the inverter's gain
# falling away, so its slope is refused rather than judged. The benches take
# OUT's extremes over the fit alone, since the kick of S3 closing may carry
# OUT past a window edge for a moment.
def out_inside_window(values, run):
    low, high = values[f"out_low_{run}"], values[f"out_high_{run}"]
    if low < WINDOW_EDGES["low"] or high > WINDOW_EDGES["high"]:
        raise BenchError(f"run {run}: OUT spanned {low:.4f} V to {high:.4f} V, "
                         f"outside the window {WINDOW_EDGES['low']} V to {WINDOW_EDGES['high']} V")


def capacitance(values, name):
    if values[name] <= 0:
        raise BenchError(f"{name} = {values[name]:g} is not a capacitance")
    return values[name]


# Runs of the integrate bench: input current in amperes, named by polarity
# and size. The 600 fF runs are judged, the 60 fF runs only characterised.
FULL_RANGE_RUNS = {
    "p100p": 100e-12, "n100p": -100e-12,
    "p3n": 3e-9, "n3n": -3e-9,
    "p100n": 100e-9, "n100n": -100e-9,
    "p300n": 300e-9, "n300n": -300e-9,
}
LOW_RANGE_RUNS = {"p30n_60f": 30e-9, "n30n_60f": -30e-9}
LOWEST_CURRENT_RUNS = ("p100p", "n100p")
RUN_FIGURES = ("slope", "out_start_mv", "out_held_mv", "in_error_mv", "g_step_mv", "out_low", "out_high", "c_ref", "c_ref60")
HALF_WINDOW_MV = 500


def slope_error_pct(slope, capacitance, current):
    """Deviation of the ramp from I/C in percent. Current into IN makes OUT fall."""
    return abs(-slope * capacitance / current - 1) * 100


def lag_pct(starts):
    """The tracking lag that a line through 3 nA and 300 nA leaves unexplained at 100 nA, worse polarity.

    starts maps each run to OUT's fitted line at the PHI3 edge, in mV. Its rise
    over the 100 pA run of the same polarity is the lag, and the lag charge
    Cf*delta over C_ref*0.5 V is taken with Cf = C_ref, so it reduces to mV.
    """
    worst = 0.0
    for sign in "pn":
        lag = {size: starts[f"{sign}{size}"] - starts[f"{sign}100p"] for size in ("3n", "100n", "300n")}
        line = lag["3n"] + (lag["300n"] - lag["3n"]) * (100 - 3) / (300 - 3)
        worst = max(worst, abs(lag["100n"] - line) / HALF_WINDOW_MV * 100)
    return worst


def integrate(text):
    """Figures of the integrate bench.

    The start offset is read at the lowest current, where the lag is
    negligible. OUT is held at VREF when S1 opens, so the step that S1 leaves
    is read on G, as g_step_mv. The 60 fF runs are characterised only: where
    the charge steps carry OUT out of the window over the fit, their slope is
    not given and range60_outside_window says so.
    """
    runs = {**FULL_RANGE_RUNS, **LOW_RANGE_RUNS}
    values = figures(text, [f"{name}_{run}" for run in runs for name in RUN_FIGURES])
    for run in FULL_RANGE_RUNS:
        out_inside_window(values, run)
    starts = {run: values[f"out_start_mv_{run}"] for run in runs}
    results = {
        "slope_error_pct": max(slope_error_pct(values[f"slope_{run}"], capacitance(values, f"c_ref_{run}"), current)
                               for run, current in FULL_RANGE_RUNS.items()),
        "start_offset_mv": max(abs(starts[run]) for run in LOWEST_CURRENT_RUNS),
        "g_step_mv": max((values[f"g_step_mv_{run}"] for run in FULL_RANGE_RUNS), key=abs),
        "lag_pct": lag_pct(starts),
        "in_error_mv": max(abs(values[f"in_error_mv_{run}"]) for run in runs),
    }
    try:
        for run in LOW_RANGE_RUNS:
            out_inside_window(values, run)
    except BenchError:
        results["range60_outside_window"] = 1
    else:
        results["slope_error_60_pct"] = max(
            slope_error_pct(values[f"slope_{run}"], capacitance(values, f"c_ref60_{run}"), current)
            for run, current in LOW_RANGE_RUNS.items())
    return results


# Drawn Cf60, one 5.33 um unit by the kit formula. A constant here, never read
# from the primitive spec, so that a fault patched into the spec cannot move it.
CF60_FF = 60.06


def leakage(text):
    """Input leakage in pA from OUT's drift on the 60 fF range, positive into IN as an input current would be."""
    values = figures(text, ["leak_slope", "out_low_leak", "out_high_leak"])
    out_inside_window(values, "leak")
    return {"leak_pa": -CF60_FF * 1e-15 * values["leak_slope"] * 1e12}


# The kick bench keeps the plates off both outputs for half a microsecond
# before the reset. An output that moved by more than a tenth of the kick row
# over that time had not settled, or rang without its load, and its run is
# refused rather than judged.
KICK_SIDES = ("upper", "lower")
SETTLED_MV = 0.05


def kick(text):
    """The worse kick error of the two followers, and their quiescent current together."""
    names = [f"{kind}_{side}_{unit}" for side in KICK_SIDES
             for kind, unit in (("kick", "mv"), ("offset", "mv"), ("drift", "mv"), ("follower", "ua"))]
    values = figures(text, names)
    for side in KICK_SIDES:
        drift = values[f"drift_{side}_mv"]
        if abs(drift) > SETTLED_MV:
            raise BenchError(f"the {side} output moved {drift:.4f} mV in the 0.5 us before the kick, "
                             f"more than {SETTLED_MV} mV, so it had not settled")
        current = values[f"follower_{side}_ua"]
        if current <= 0:
            raise BenchError(f"the {side} follower draws {current:g} uA from AVDD, which is no quiescent current")
    return {
        "kick_mv": max(abs(values[f"kick_{side}_mv"]) for side in KICK_SIDES),
        "follower_ua": sum(values[f"follower_{side}_ua"] for side in KICK_SIDES),
    }


# Trim bench. Each compare voltage is printed once per code, as vthp_CODE for
# the upper tree and vthn_CODE for the lower.
SWEEPS = {"upper": "vthp", "lower": "vthn"}
SWEEP_LINE = re.compile(r"^\s*(vthp|vthn)_(\S*?)\s*=\s*(\S+)\s*$")
TRIM_RECORDS = Path("build/calibration/trim")


def sweeps(text):
    """(code, volts) pairs of each tree as printed, for the calibration to judge."""
    found = {tree: [] for tree in SWEEPS}
    trees = {prefix: tree for tree, prefix in SWEEPS.items()}
    for line in text.splitlines():
        match = SWEEP_LINE.match(line)
        if not match:
            continue
        prefix, code, value = match.groups()
        if not code.isdigit():
            raise BenchError(f"{prefix}_{code} names no code")
        try:
            volts = float(value)
        except ValueError:
            raise BenchError(f"{prefix}_{code} = {value} is not a number") from None
        found[trees[prefix]].append((int(code), volts))
    return found


# Files of a command bench, which a record need not name
NOT_CONDITIONS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


def conditions(environment):
    return {key[len("SIGNOFF_"):].lower(): value for key, value in sorted(environment.items())
            if key.startswith("SIGNOFF_") and key not in NOT_CONDITIONS}


def run_name(environment):
    """One record per run, named by its corner, supply and seed; a run with nominal matching has no seed."""
    corner = environment.get("SIGNOFF_CORNER") or "nocorner"
    vdd = environment.get("SIGNOFF_VDD") or "unset"
    seed = environment.get("SIGNOFF_SEED") or "nominal"
    return f"{corner}_vdd{vdd}_seed{seed}.json"


def trim(text, records=None, environment=None):
    """The code of each tree and the worse |dV - 0.5 V| after the pick, in mV."""
    environment = os.environ if environment is None else environment
    vref = figures(text, ["vref_v"])["vref_v"]
    try:
        picks = calibrate.trim(sweeps(text), vref)
    except calibrate.CalibrationError as error:
        raise BenchError(str(error)) from None
    calibrate.write((records or TRIM_RECORDS) / run_name(environment), picks, vref, conditions(environment))
    return {
        "dv_error_mv": calibrate.worst_error_mv(picks),
        "upper_error_mv": picks["upper"].error_mv,
        "lower_error_mv": picks["lower"].error_mv,
        "code_upper": picks["upper"].code,
        "code_lower": picks["lower"].code,
    }


def repeated(text, name, count):
    """The values printed under one name, which a bench prints once for each of count cases, in order."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) != name:
            continue
        try:
            number = float(match.group(2))
        except ValueError:
            raise BenchError(f"{name} = {match.group(2)} is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} = {match.group(2)} is not finite")
        values.append(number)
    if len(values) != count:
        raise BenchError(f"{name} was printed {len(values)} times, not {count}")
    return values


# Offset and droop benches. Each deck holds one comparator of each kind,
# because the level shifters must carry the load of both, as they will in the
# front end. The rising comparator's figures keep the plain names and the
# falling comparator's carry "falling". A latch that is already set when
# blanking has ended, or that is still clear at the end of the ramp, tripped
# outside the ramp, more than 20 mV away, and the deck then prints no offset
# for it. Its trip would be clipped at the ramp's end, so the run is refused
# instead.
COMPARATORS = {"upper": "", "lower": "falling_"}

# The plate steps 0.5 V from the compare voltage to its idle level, down for
# the upper comparator and up for the lower. Through 200 fF against a few
# femtofarads of gate, G1 follows with nearly the full step. Less than half
# of it means that the plate did not reach SIG, and the droop referred
# through that step would mean nothing.
PLATE_STEP_V = {"upper": -0.5, "lower": 0.5}
LEAST_G1_FRACTION = 0.5


def latch_in_ramp(values, name):
    half = values["dvdd_v"] / 2
    if values[f"{name}_q_unblanked_v"] > half:
        raise BenchError(f"the {name} comparator had fired before its ramp reached it "
                         f"(Q = {values[f'{name}_q_unblanked_v']:.3g} V once blanking had ended)")
    if values[f"{name}_q_end_v"] < half:
        raise BenchError(f"the {name} comparator did not fire in its ramp "
                         f"(Q = {values[f'{name}_q_end_v']:.3g} V at the end)")


def g1_followed_plate(values, name):
    step = values[f"{name}_g1_step_v"]
    plate = PLATE_STEP_V[name]
    if step / plate < LEAST_G1_FRACTION:
        raise BenchError(f"G1 of the {name} comparator moved {step:+.4f} V when its plate stepped {plate:+.1f} V")


def offset(text):
    """Offset of each comparator, after both latches are seen to trip in their ramps."""
    values = figures(text, ["dvdd_v"] + [f"{name}_{kind}" for name in COMPARATORS for kind in ("q_unblanked_v", "q_end_v")])
    if values["dvdd_v"] <= 0:
        raise BenchError(f"dvdd_v = {values['dvdd_v']:g} is no supply")
    for name in COMPARATORS:
        latch_in_ramp(values, name)
    return {f"offset_{prefix}mv": repeated(text, f"offset_{name}_mv", 1)[0] for name, prefix in COMPARATORS.items()}


# In the ladder-driven offset bench the falling comparator waits on its idle
# side, blanked, until the rising one has passed its ramp, and its latch must
# still be clear when that blanking ends.
def offset_ladder(text):
    """Offset of each comparator with its compare voltage from the trim ladder."""
    values = figures(text, ["dvdd_v", "lower_q_waiting_v"])
    if values["lower_q_waiting_v"] > values["dvdd_v"] / 2:
        raise BenchError(f"the lower comparator had fired while it waited for its ramp "
                         f"(Q = {values['lower_q_waiting_v']:.3g} V)")
    return offset(text)


def droop(text):
    """Droop of each comparator, after both gate nodes are seen to follow their plates."""
    values = figures(text, [f"{name}_g1_step_v" for name in COMPARATORS])
    for name in COMPARATORS:
        g1_followed_plate(values, name)
    return {f"droop_{prefix}mv": repeated(text, f"droop_{name}_mv", 1)[0] for name, prefix in COMPARATORS.items()}


# The 60 fF range bench runs one integration from a reset for each case. The
# input current decides which latch has to set first: UP for current drawn
# out of IN, DN for current into it, and neither without input.
RANGE60_CASES = {"none": (0.0, None), "p100p": (100e-12, "dn"), "n100p": (-100e-12, "up"),
                 "p3n": (3e-9, "dn"), "n3n": (-3e-9, "up")}
RANGE60_CF = 60.06e-15


def latch_set(values, name):
    value = values[name]
    if value not in (0.0, 1.0):
        raise BenchError(f"{name} = {value:g} is neither 0 nor 1")
    return value == 1.0


def range60(text):
    """Cases in which the wrong latch set, or the right one did not, and OUT's least margin from a
    compare voltage that its current does not drive it to, in mV."""
    names = ["settled_mv_none"]
    for tag in RANGE60_CASES:
        names += [f"{name}_{tag}" for name in ("up_set", "dn_set", "up_us", "dn_us", "vthp_v", "vthn_v",
                                               "vref_v", "peak_above_vthp_mv", "dip_above_vthn_mv")]
    values = figures(text, names)
    misfires, margins, ratios = 0, [], []
    for tag, (current, right) in RANGE60_CASES.items():
        fired = {side: latch_set(values, f"{side}_set_{tag}") for side in ("up", "dn")}
        times = {side: values[f"{side}_us_{tag}"] for side in ("up", "dn")}
        above_vthp = values[f"peak_above_vthp_mv_{tag}"]
        above_vthn = values[f"dip_above_vthn_mv_{tag}"]
        if right is None:
            misfires += fired["up"] or fired["dn"]
            margins += [-above_vthp, above_vthn]
            continue
        wrong = "dn" if right == "up" else "up"
        first = fired[right] and not (fired[wrong] and times[wrong] <= times[right])
        misfires += not first
        margins.append(above_vthn if right == "up" else -above_vthp)
        if first:
            compare = values[f"vthp_v_{tag}"] if right == "up" else values[f"vthn_v_{tag}"]
            half_window = abs(compare - values[f"vref_v_{tag}"])
            ratios.append(abs(current) * times[right] * 1e-6 / (RANGE60_CF * half_window))
    return {"misfires": misfires, "margin_mv": min(margins), "settled_mv": values["settled_mv_none"],
            "charge_ratio": ratios}


# The offset bench on the headstage runs one integration from a reset for
# each comparator, and the latch of the other comparator must stay clear.
HEADSTAGE_RAMPS = (("rising", "UP", "DN", ""), ("falling", "DN", "UP", "falling_"))


def offset_headstage(text):
    """Offset of each comparator against the headstage's OUT, and OUT's greatest distance from its line
    over the fit before each latch's edge, rising first, in mV."""
    names = [f"{name}_{tag}" for tag, *_ in HEADSTAGE_RAMPS
             for name in ("latch_set", "other_set", "offset_mv", "deviation_mv")]
    values = figures(text, names)
    results = {"deviation_mv": []}
    for tag, latch, other, prefix in HEADSTAGE_RAMPS:
        if not latch_set(values, f"latch_set_{tag}"):
            raise BenchError(f"{latch} did not set in the {tag} run")
        if latch_set(values, f"other_set_{tag}"):
            raise BenchError(f"{other} set in the {tag} run")
        results[f"offset_{prefix}mv"] = values[f"offset_mv_{tag}"]
        results["deviation_mv"].append(values[f"deviation_mv_{tag}"])
    return results


# Delay bench. The slow ramps are written by the deck as columns of time,
# OUT, UP, DN and BLANKB. Each ramp is the span in which BLANKB is high: the
# first rises through VTHP and is watched on UP, the second falls through
# VTHN and is watched on DN.
SLOW_WAVES = "slow.txt"
SLOW_COLUMNS = ("time", "v(out)", "v(up)", "v(dn)", "v(blankb)")
SLOW_RAMPS = (("UP", "vthp_v", "v(up)", +1), ("DN", "vthn_v", "v(dn)", -1))


def waves(path):
    """Columns of a wrdata file written with a single scale and vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    if not lines:
        raise BenchError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if tuple(names) != SLOW_COLUMNS:
        raise BenchError(f"{path} holds {' '.join(names) or 'no columns'}, not {' '.join(SLOW_COLUMNS)}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numbers: {line.strip()}") from None
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path} line {number} does not hold {len(names)} finite numbers")
        for name, value in zip(names, row):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise BenchError(f"{path} holds no waveform")
    return columns


def crossing(times, values, level, index):
    """Time at which the line between samples index - 1 and index passes level."""
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def spans(values, level):
    """(first, last) sample indices of each stretch in which values stay above level."""
    found = []
    start = None
    for index, value in enumerate(values):
        if value > level and start is None:
            start = index
        elif value <= level and start is not None:
            found.append((start, index - 1))
            start = None
    if start is not None:
        found.append((start, len(values) - 1))
    return found


# At 0.17 mV/us an offset of 1 mV is 6 us, so the first edge of a slow ramp
# may come before OUT's crossing, and its delay is then printed negative.
def slow_ramp(columns, span, name, compare, signal, direction, half):
    """Rising edges of the latch within the span, and the time from OUT's crossing to the first."""
    first, last = span
    times, out, latch = columns["time"], columns["v(out)"], columns[signal]
    if latch[first] > half:
        raise BenchError(f"{name} was already high when its slow ramp began")
    edges = [crossing(times, latch, half, index) for index in range(first + 1, last + 1)
             if latch[index - 1] <= half < latch[index]]
    if not edges:
        raise BenchError(f"{name} did not rise in its slow ramp")
    passed = [crossing(times, out, compare, index) for index in range(first + 1, last + 1)
              if direction * (out[index - 1] - compare) < 0 <= direction * (out[index] - compare)]
    if not passed:
        raise BenchError(f"OUT did not cross {compare:g} V in the slow ramp watched on {name}")
    return len(edges), (edges[0] - passed[0]) * 1e9


def delay(text, folder=None):
    """Edges and delay of each slow ramp, once the fast run's figures have been checked."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ".") if folder is None else folder)
    values = figures(text, ["dvdd_v", "vthp_v", "vthn_v", "avdd_ua"])
    for polarity, value in zip(("UP", "DN"), repeated(text, "delay_ns", 2)):
        if value <= 0:
            raise BenchError(f"{polarity} rose {-value:.4g} ns before OUT crossed its compare voltage")
    if values["avdd_ua"] <= 0:
        raise BenchError(f"avdd_ua = {values['avdd_ua']:g} is no supply current")
    half = values["dvdd_v"] / 2
    columns = waves(folder / SLOW_WAVES)
    ramps = spans(columns["v(blankb)"], half)
    if len(ramps) != len(SLOW_RAMPS):
        raise BenchError(f"{folder / SLOW_WAVES} holds {len(ramps)} unblanked spans, not {len(SLOW_RAMPS)}")
    edges, delays = [], []
    for span, (name, compare, signal, direction) in zip(ramps, SLOW_RAMPS):
        count, time = slow_ramp(columns, span, name, values[compare], signal, direction, half)
        edges.append(count)
        delays.append(time)
    return {"slow_edges": edges, "slow_delay_ns": delays}


POSTS = {
    "gain": lambda text: {"window_gain_db": window_gain(text)},
    "integrate": integrate,
    "leakage": leakage,
    "kick": kick,
    "trim": trim,
    "offset": offset,
    "offset_ladder": offset_ladder,
    "droop": droop,
    "delay": delay,
    "range60": range60,
    "offset_headstage": offset_headstage,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m nitlay.post {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("nitlay.post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        results = POSTS[argv[0]](log.read_text())
    except (OSError, BenchError) as error:
        print(f"nitlay.post: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        for each in value if isinstance(value, list) else [value]:
            print(f"{name} = {each:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
