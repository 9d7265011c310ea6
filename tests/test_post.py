import json

import pytest

from nitlay import post

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gain_db = 78.59
low_y_v = {low_y}
low_gain_db = {low}
high_y_v = {high_y}
high_gain_db = {high}
"""


def log(low, high, low_y=1.10001, high_y=2.1):
    return LOG.format(low=low, high=high, low_y=low_y, high_y=high_y)


def test_window_gain_takes_the_lesser_edge_in_either_order():
    assert post.window_gain(log(low=77.4, high=79.2)) == 77.4
    assert post.window_gain(log(low=79.2, high=77.4)) == 77.4


def test_window_gain_just_below_the_row():
    assert post.window_gain(log(low=59.99, high=80.0)) == pytest.approx(59.99)


@pytest.mark.parametrize(
    "text, message",
    [
        ("gain_db = 78.6\n", "printed no low_y_v, low_gain_db, high_y_v, high_gain_db"),
        (log(low=77.4, high="nan"), "not finite"),
        (log(low="77.4dB", high=79.0), "not a number"),
        (log(low=77.4, high=79.0) + "low_gain_db = 70\n", "printed twice"),
        ("", "printed no"),
    ],
)
def test_missing_or_garbled_figures_fail(text, message):
    with pytest.raises(post.BenchError, match=message):
        post.window_gain(text)


def test_command_prints_the_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log(low=76.0, high=75.5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["gain"]) == 0
    assert capsys.readouterr().out == "window_gain_db = 75.5\n"


def test_command_fails_without_a_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["gain"]) == 1


def test_command_fails_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["gain"]) == 1


def test_command_refuses_an_unknown_bench():
    assert post.main(["nokit"]) == 2


@pytest.mark.parametrize("low_y, high_y", [(1.1051, 2.1), (1.1, 2.0949), (0.2, 2.1)])
def test_output_away_from_a_window_edge_fails(low_y, high_y):
    with pytest.raises(post.BenchError, match="not at the"):
        post.window_gain(log(low=77.0, high=79.0, low_y=low_y, high_y=high_y))


def test_output_just_inside_the_edge_tolerance_passes():
    assert post.window_gain(log(low=77.0, high=79.0, low_y=1.1049, high_y=2.0951)) == 77.0


# Integrate bench. The default log is a clean integrator: every ramp at I/C_ref,
# a start that moves 0.2 mV per nA (a lag that is linear in I) and OUT inside
# the window.
DRAWN_CF = 2 * 2.0 * (11.47 + 0.15) ** 2 * 1e-15 + 2.0 * (5.33 + 0.15) ** 2 * 1e-15
DRAWN_CF60 = 2.0 * (5.33 + 0.15) ** 2 * 1e-15
RUNS = {**post.FULL_RANGE_RUNS, **post.LOW_RANGE_RUNS}


def integrate_values(**changes):
    values = {}
    for run, current in RUNS.items():
        cf = DRAWN_CF60 if run in post.LOW_RANGE_RUNS else DRAWN_CF
        values |= {
            f"slope_{run}": -current / cf,
            f"out_start_mv_{run}": -2.0 + 0.2 * current * 1e9,
            f"out_held_mv_{run}": 0.03,
            f"in_error_mv_{run}": current * 1e6,
            f"g_step_mv_{run}": -0.4,
            f"out_low_{run}": 1.2,
            f"out_high_{run}": 2.0,
            f"c_ref_{run}": DRAWN_CF,
            f"c_ref60_{run}": DRAWN_CF60,
        }
    return values | changes


def integrate_log(**changes):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "out_before = 1.60003e+00",
             "out_low              =  1.43138e+00 at=  1.00000e-03"]
    lines += [f"{name} = {value}" for name, value in integrate_values(**changes).items()]
    return "\n".join(lines) + "\n"


def test_a_clean_integrator_reads_without_error():
    figures = post.integrate(integrate_log())
    assert figures["slope_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["slope_error_60_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["lag_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["start_offset_mv"] == pytest.approx(2.02)
    assert figures["g_step_mv"] == pytest.approx(-0.4)
    assert figures["in_error_mv"] == pytest.approx(0.3)


def test_slope_against_the_drawn_cf_by_hand():
    # 100 nA on the drawn 600.2 fF ramps at 166.6 V/ms, falling for a current into IN
    assert DRAWN_CF == pytest.approx(600.2e-15, rel=1e-4)
    assert post.slope_error_pct(-100e-9 / 600.2e-15, 600.2e-15, 100e-9) == pytest.approx(0, abs=1e-9)
    assert post.slope_error_pct(-166.6e3, 600.2e-15, 100e-9) == pytest.approx(0.0068, abs=1e-3)
    assert post.slope_error_pct(+100e-9 / 600.2e-15, 600.2e-15, 100e-9) == pytest.approx(200)
    assert post.slope_error_pct(-2 * 100e-9 / 600.2e-15, 600.2e-15, 100e-9) == pytest.approx(100)
    assert post.slope_error_pct(-100e-9 / 300.1e-15, 600.2e-15, 100e-9) == pytest.approx(100)


def test_slope_error_just_past_the_row():
    slope = -100e-9 / DRAWN_CF * 1.0131
    assert post.integrate(integrate_log(slope_p100n=slope))["slope_error_pct"] == pytest.approx(1.31)


@pytest.mark.parametrize("first, second", [(1.01, 0.995), (0.995, 1.01)])
def test_slope_error_takes_the_worst_run_in_either_order(first, second):
    log = integrate_log(slope_p300n=-300e-9 / DRAWN_CF * first, slope_n3n=3e-9 / DRAWN_CF * second)
    assert post.integrate(log)["slope_error_pct"] == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(1.02, 0.9), (0.9, 1.02)])
def test_low_range_slope_error_takes_the_worse_polarity(first, second):
    log = integrate_log(slope_p30n_60f=-30e-9 / DRAWN_CF60 * first, slope_n30n_60f=30e-9 / DRAWN_CF60 * second)
    assert post.integrate(log)["slope_error_60_pct"] == pytest.approx(10.0)


def test_low_range_slope_is_held_against_its_own_reference():
    assert post.integrate(integrate_log(c_ref60_p30n_60f=DRAWN_CF60 * 1.05))["slope_error_60_pct"] == pytest.approx(5.0)


def test_start_offset_just_past_the_row():
    assert post.integrate(integrate_log(out_start_mv_n100p=-8.01))["start_offset_mv"] == pytest.approx(8.01)


@pytest.mark.parametrize("first, second", [(3.0, -5.0), (-5.0, 3.0)])
def test_start_offset_takes_the_worse_polarity_in_either_order(first, second):
    figures = post.integrate(integrate_log(out_start_mv_p100p=first, out_start_mv_n100p=second))
    assert figures["start_offset_mv"] == 5.0


@pytest.mark.parametrize("first, second", [(-0.3, 0.5), (0.5, -0.3)])
def test_g_step_takes_the_larger_step_with_its_sign_in_either_order(first, second):
    figures = post.integrate(integrate_log(g_step_mv_p3n=first, g_step_mv_n300n=second))
    assert figures["g_step_mv"] == pytest.approx(0.5)


def test_low_range_run_outside_the_window_is_characterised_without_a_slope():
    figures = post.integrate(integrate_log(out_high_n30n_60f=2.1321))
    assert figures["range60_outside_window"] == 1
    assert "slope_error_60_pct" not in figures
    assert figures["slope_error_pct"] == pytest.approx(0, abs=1e-9)


def test_full_range_run_outside_the_window_fails():
    with pytest.raises(post.BenchError, match="run n300n: OUT spanned"):
        post.integrate(integrate_log(out_high_n300n=2.1001))


def test_lag_by_hand():
    # Starts at 100 pA, 3 nA, 100 nA and 300 nA of -2, -1.4, 19.0 and 58.0 mV:
    # the line through 3 nA and 300 nA gives 18.9 mV of lag at 100 nA, 21.0 were seen.
    starts = {"p100p": -2.0, "p3n": -1.4, "p100n": 19.0, "p300n": 58.0,
              "n100p": -2.0, "n3n": -2.6, "n100n": -22.0, "n300n": -62.0}
    line = 0.6 + (60.0 - 0.6) * 97 / 297
    assert post.lag_pct(starts) == pytest.approx(abs(21.0 - line) / 500 * 100)


def test_lag_just_past_the_row():
    # 1.505 mV above the line at +100 nA is 0.301 % of 0.5 V
    log = integrate_log(out_start_mv_p100n=-2.0 + 20.0 + 1.505)
    assert post.integrate(log)["lag_pct"] == pytest.approx(0.301)


@pytest.mark.parametrize("positive, negative", [(1.0, 1.5), (1.5, 1.0)])
def test_lag_takes_the_worse_polarity_in_either_order(positive, negative):
    log = integrate_log(out_start_mv_p100n=18.0 + positive, out_start_mv_n100n=-22.0 - negative)
    assert post.integrate(log)["lag_pct"] == pytest.approx(0.3)


@pytest.mark.parametrize("first, second", [(0.4, -0.6), (-0.6, 0.4)])
def test_input_error_takes_the_largest_in_either_order(first, second):
    log = integrate_log(in_error_mv_p300n=first, in_error_mv_n30n_60f=second)
    assert post.integrate(log)["in_error_mv"] == 0.6


@pytest.mark.parametrize("edge, value", [("low", 1.0999), ("high", 2.1001)])
def test_a_ramp_that_left_the_window_fails(edge, value):
    with pytest.raises(post.BenchError, match="run p300n: OUT spanned"):
        post.integrate(integrate_log(**{f"out_{edge}_p300n": value}))


def test_a_ramp_at_the_window_edges_passes():
    post.integrate(integrate_log(out_low_p300n=1.1, out_high_n300n=2.1))


@pytest.mark.parametrize("value", [0.0, -6e-13])
def test_a_reference_that_is_no_capacitance_fails(value):
    with pytest.raises(post.BenchError, match="is not a capacitance"):
        post.integrate(integrate_log(c_ref_n100n=value))


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "printed no slope_p100p"),
        (integrate_log().replace("slope_n300n =", "slope_n300 ="), "printed no slope_n300n"),
        (integrate_log(out_start_mv_p3n="nan"), "not finite"),
        (integrate_log(slope_p100n="-1.66e5V/s"), "not a number"),
        (integrate_log() + "slope_p100p = -166.6\n", "printed twice"),
        ("Error: no such vector v(out)\n", "printed no"),
    ],
)
def test_missing_or_garbled_integrate_log_fails(text, message):
    with pytest.raises(post.BenchError, match=message):
        post.integrate(text)


# Leakage bench
def leakage_log(slope=-3.58, low=1.57, high=1.80):
    return f"out_low = {low} at= 2.0e-03\nout_low_leak = {low}\nout_high_leak = {high}\nleak_slope = {slope}\n"


def test_leakage_by_hand():
    # 0.2 pA into IN lowers OUT on 60.06 fF at 3.33 V/s
    assert post.leakage(leakage_log(slope=-0.2e-12 / 60.06e-15))["leak_pa"] == pytest.approx(0.2)


def test_a_current_out_of_in_reads_negative():
    assert post.leakage(leakage_log(slope=+0.5e-12 / 60.06e-15))["leak_pa"] == pytest.approx(-0.5)


@pytest.mark.parametrize("leak", [1.001, -1.001])
def test_leakage_just_past_the_row(leak):
    assert post.leakage(leakage_log(slope=-leak * 1e-12 / 60.06e-15))["leak_pa"] == pytest.approx(leak)


def test_leakage_that_left_the_window_fails():
    with pytest.raises(post.BenchError, match="run leak: OUT spanned"):
        post.leakage(leakage_log(low=0.05))


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "printed no leak_slope"),
        ("out_low_leak = 1.5\nout_high_leak = 1.8\nleak_slope = -\n", "not a number"),
        (leakage_log(slope="inf"), "not finite"),
        (leakage_log() + "leak_slope = 1\n", "printed twice"),
    ],
)
def test_missing_or_garbled_leakage_log_fails(text, message):
    with pytest.raises(post.BenchError, match=message):
        post.leakage(text)


@pytest.mark.parametrize("bench", ["integrate", "leakage"])
def test_headstage_commands_fail_without_a_log(bench, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([bench]) == 1


def test_integrate_command_prints_every_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(integrate_log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["integrate"]) == 0
    printed = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert printed == ["slope_error_pct", "start_offset_mv", "g_step_mv", "lag_pct", "in_error_mv", "slope_error_60_pct"]


# Kick bench. The default log is the follower pair at tt on the extracted
# layout, rounded.
KICK = {
    "kick_upper_mv": -0.025, "kick_lower_mv": 0.012,
    "offset_upper_mv": 0.311, "offset_lower_mv": -1.417,
    "drift_upper_mv": 0.0, "drift_lower_mv": 0.0,
    "follower_upper_ua": 0.27028, "follower_lower_ua": 0.47324,
}


def kick_log(**changes):
    values = {**KICK, **changes}
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def test_kick_of_the_pair_by_hand():
    results = post.kick(kick_log())
    assert results["kick_mv"] == pytest.approx(0.025)
    assert results["follower_ua"] == pytest.approx(0.74352)


@pytest.mark.parametrize("upper, lower", [(-0.3, 0.2), (0.2, -0.3), (0.3, -0.2), (-0.2, 0.3)])
def test_kick_takes_the_worse_follower_in_either_order(upper, lower):
    assert post.kick(kick_log(kick_upper_mv=upper, kick_lower_mv=lower))["kick_mv"] == pytest.approx(0.3)


@pytest.mark.parametrize("side", ["upper", "lower"])
def test_kick_just_past_the_row_is_reported_as_it_is(side):
    assert post.kick(kick_log(**{f"kick_{side}_mv": -0.5001}))["kick_mv"] == pytest.approx(0.5001)


@pytest.mark.parametrize("side", ["upper", "lower"])
@pytest.mark.parametrize("drift", [0.0501, -0.0501])
def test_output_that_moved_before_the_kick_fails(side, drift):
    with pytest.raises(post.BenchError, match=f"the {side} output moved .* so it had not settled"):
        post.kick(kick_log(**{f"drift_{side}_mv": drift}))


@pytest.mark.parametrize("drift", [0.0499, -0.0499])
def test_output_that_settled_within_the_limit_passes(drift):
    assert post.kick(kick_log(drift_upper_mv=drift, drift_lower_mv=drift))["kick_mv"] == pytest.approx(0.025)


@pytest.mark.parametrize("side", ["upper", "lower"])
@pytest.mark.parametrize("current", [0.0, -0.3])
def test_follower_without_quiescent_current_fails(side, current):
    with pytest.raises(post.BenchError, match=f"the {side} follower draws"):
        post.kick(kick_log(**{f"follower_{side}_ua": current}))


# Trim bench. The default log is an even ladder of 7.5 mV steps on both trees,
# with VREF at 1.6 V, printed as the bench prints it.
def trim_log(upper_at_16=2.1003, lower_at_16=1.0991, changes=None, vref=1.6):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    changes = changes or {}
    for code in range(32):
        for prefix, centre in (("vthp", upper_at_16), ("vthn", lower_at_16)):
            value = changes.get(f"{prefix}_{code}", centre + (code - 16) * 0.0075)
            lines.append(f"{prefix}_{code} = {value}")
    lines.append(f"vref_v = {vref}")
    return "\n".join(lines) + "\n"


def run_trim(text, tmp_path, **environment):
    return post.trim(text, records=tmp_path, environment={"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3", **environment})


def test_trim_picks_each_tree_and_judges_the_worse(tmp_path):
    figures = run_trim(trim_log(), tmp_path)
    assert (figures["code_upper"], figures["code_lower"]) == (16, 16)
    assert figures["upper_error_mv"] == pytest.approx(0.3)
    assert figures["lower_error_mv"] == pytest.approx(0.9)
    assert figures["dv_error_mv"] == pytest.approx(0.9)


@pytest.mark.parametrize("upper, lower", [(2.1031, 1.0978), (2.0978, 1.0969)])
def test_trim_takes_the_worse_tree_in_either_order(upper, lower, tmp_path):
    assert run_trim(trim_log(upper, lower), tmp_path)["dv_error_mv"] == pytest.approx(3.1)


def test_trim_just_past_the_row(tmp_path):
    # every upper tap 5.01 mV from the nearest half-window, so no code meets it
    log = trim_log(upper_at_16=2.10501, changes={f"vthp_{code}": 2.3 for code in range(32) if code != 16})
    figures = run_trim(log, tmp_path)
    assert figures["code_upper"] == 16
    assert figures["dv_error_mv"] == pytest.approx(5.01)


def test_trim_record_is_written_for_the_datasheet(tmp_path):
    run_trim(trim_log(), tmp_path, SIGNOFF_SEED="7", SIGNOFF_DIR="/elsewhere")
    record = json.loads((tmp_path / "tt_vdd3.3_seed7.json").read_text())
    assert record["trees"]["upper"]["code"] == 16
    assert record["conditions"] == {"corner": "tt", "seed": "7", "vdd": "3.3"}


def test_trim_record_of_nominal_matching_is_named_so(tmp_path):
    run_trim(trim_log(), tmp_path, SIGNOFF_SEED="")
    assert (tmp_path / "tt_vdd3.3_seednominal.json").is_file()


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "printed no kick_upper_mv"),
        (kick_log().replace("offset_lower_mv = -1.417\n", ""), "printed no offset_lower_mv"),
        (kick_log(kick_lower_mv="nan"), "not finite"),
        (kick_log(kick_upper_mv="0.02mV"), "not a number"),
        (kick_log() + "kick_lower_mv = 0.1\n", "printed twice"),
    ],
)
def test_missing_or_garbled_kick_log_fails(text, message):
    with pytest.raises(post.BenchError, match=message):
        post.kick(text)


def test_kick_command_prints_its_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(kick_log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["kick"]) == 0
    assert capsys.readouterr().out == "kick_mv = 0.025\nfollower_ua = 0.74352\n"


def test_kick_command_fails_without_a_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["kick"]) == 1


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "printed no vref_v"),
        (trim_log().replace("vthp_7 = ", "vthp_seven = "), "vthp_seven names no code"),
        (trim_log().replace("vthn_3 = ", "vthn_3 = x"), "vthn_3 = x.* is not a number"),
        (trim_log(changes={"vthp_9": "nan"}), "code 9 = nan is not finite"),
        ("\n".join(line for line in trim_log().splitlines() if not line.startswith("vthn_12 ")), "lower tree: the sweep holds 31 of 32 codes, missing 12"),
        ("\n".join(line for line in trim_log().splitlines() if not line.startswith("vthp_")) + "\n", "upper tree: the sweep holds 0 of 32"),
        (trim_log() + "vthp_4 = 2.0\n", "upper tree: code 4 appears twice"),
        (trim_log() + "vthn_32 = 1.3\n", "lower tree: the sweep holds codes outside 0 to 31: 32"),
        (trim_log(vref="1.6V"), "vref_v = 1.6V is not a number"),
    ],
)
def test_missing_or_garbled_trim_log_fails(text, message, tmp_path):
    with pytest.raises(post.BenchError, match=message):
        run_trim(text, tmp_path)
    assert not list(tmp_path.iterdir())


def test_trim_command_prints_the_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(trim_log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(tmp_path)
    assert post.main(["trim"]) == 0
    printed = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert printed == ["dv_error_mv", "upper_error_mv", "lower_error_mv", "code_upper", "code_lower"]
    assert len(list((tmp_path / "build" / "calibration" / "trim").iterdir())) == 1


# Offset and droop benches. The default logs are the decks', with both
# comparators and the measure lines of ngspice among the figures.
OFFSET = {
    "dvdd_v": 3.3,
    "upper_q_unblanked_v": -6.4e-05, "upper_q_end_v": 3.2997,
    "lower_q_unblanked_v": 2.1e-05, "lower_q_end_v": 3.3,
    "offset_upper_mv": 0.412, "offset_lower_mv": -0.386,
}
DROOP = {
    "upper_g1_step_v": -0.4842, "lower_g1_step_v": 0.4863,
    "droop_upper_mv": 0.251, "droop_lower_mv": 0.173,
}
PREFIX = {"upper": "", "lower": "falling_"}


def bench_log(defaults, drop=(), **changes):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "upper_q_end          =  3.299660e+00"]
    lines += [f"{name} = {value}" for name, value in {**defaults, **changes}.items() if name not in drop]
    lines += ["upper_trip           =  2.100412e+00"]
    return "\n".join(lines) + "\n"


def offset_log(drop=(), **changes):
    return bench_log(OFFSET, drop, **changes)


def droop_log(drop=(), **changes):
    return bench_log(DROOP, drop, **changes)


@pytest.mark.parametrize("first, second", [(0.9, -1.3), (-1.3, 0.9)])
def test_offsets_are_named_for_their_comparators(first, second):
    assert post.offset(offset_log(offset_upper_mv=first, offset_lower_mv=second)) == {
        "offset_mv": first, "offset_falling_mv": second}


@pytest.mark.parametrize("first, second", [(0.9, 0.3), (0.3, 0.9)])
def test_droops_are_named_for_their_comparators(first, second):
    assert post.droop(droop_log(droop_upper_mv=first, droop_lower_mv=second)) == {
        "droop_mv": first, "droop_falling_mv": second}


@pytest.mark.parametrize("side", ["upper", "lower"])
def test_comparator_that_fired_before_its_ramp_fails(side):
    log = offset_log(drop=(f"offset_{side}_mv",), **{f"{side}_q_unblanked_v": 1.6501})
    with pytest.raises(post.BenchError, match=f"the {side} comparator had fired before its ramp"):
        post.offset(log)


@pytest.mark.parametrize("side", ["upper", "lower"])
def test_comparator_that_never_fired_fails(side):
    log = offset_log(drop=(f"offset_{side}_mv",), **{f"{side}_q_end_v": 1.6499})
    with pytest.raises(post.BenchError, match=f"the {side} comparator did not fire in its ramp"):
        post.offset(log)


@pytest.mark.parametrize("side", ["upper", "lower"])
def test_latch_just_inside_the_logic_threshold_reads(side):
    log = offset_log(**{f"{side}_q_unblanked_v": 1.6499, f"{side}_q_end_v": 1.6501})
    assert post.offset(log)[f"offset_{PREFIX[side]}mv"] == OFFSET[f"offset_{side}_mv"]


def test_latch_threshold_follows_dvdd():
    with pytest.raises(post.BenchError, match="the upper comparator had fired"):
        post.offset(offset_log(dvdd_v=3.135, upper_q_unblanked_v=1.5676))


@pytest.mark.parametrize("side, step", [("upper", -0.2499), ("lower", 0.2499), ("upper", 0.48), ("lower", -0.48)])
def test_g1_that_did_not_follow_its_plate_fails(side, step):
    with pytest.raises(post.BenchError, match=f"G1 of the {side} comparator moved"):
        post.droop(droop_log(**{f"{side}_g1_step_v": step}))


@pytest.mark.parametrize("side, step", [("upper", -0.2501), ("lower", 0.2501)])
def test_g1_just_past_half_the_plate_step_reads(side, step):
    assert post.droop(droop_log(**{f"{side}_g1_step_v": step}))[f"droop_{PREFIX[side]}mv"] == DROOP[f"droop_{side}_mv"]


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "printed no dvdd_v"),
        (offset_log(drop=("offset_lower_mv",)), "offset_lower_mv was printed 0 times, not 1"),
        (offset_log() + "offset_upper_mv = 0.1\n", "offset_upper_mv was printed 2 times, not 1"),
        (offset_log(offset_upper_mv="nan"), "not finite"),
        (offset_log(upper_q_end_v="-"), "not a number"),
        (offset_log(dvdd_v=0), "no supply"),
        (offset_log().replace("lower_q_end_v", "lower_q_endv"), "printed no lower_q_end_v"),
    ],
)
def test_missing_or_garbled_offset_log_fails(text, message):
    with pytest.raises(post.BenchError, match=message):
        post.offset(text)


def offset_ladder_log(drop=(), **changes):
    return bench_log({**OFFSET, "lower_q_waiting_v": 3.1e-05}, drop, **changes)


def test_ladder_offsets_are_named_for_their_comparators():
    assert post.offset_ladder(offset_ladder_log()) == {"offset_mv": 0.412, "offset_falling_mv": -0.386}


def test_falling_comparator_that_fired_while_it_waited_fails():
    log = offset_ladder_log(drop=("offset_lower_mv",), lower_q_waiting_v=1.6501)
    with pytest.raises(post.BenchError, match="the lower comparator had fired while it waited"):
        post.offset_ladder(log)


def test_falling_comparator_just_clear_after_its_wait_reads():
    assert post.offset_ladder(offset_ladder_log(lower_q_waiting_v=1.6499))["offset_falling_mv"] == -0.386


@pytest.mark.parametrize(
    "text, message",
    [
        (offset_ladder_log(drop=("lower_q_waiting_v",)), "printed no lower_q_waiting_v"),
        (offset_ladder_log(lower_q_waiting_v="x"), "not a number"),
        (offset_ladder_log(upper_q_end_v=1.6499), "the upper comparator did not fire"),
    ],
)
def test_missing_or_garbled_ladder_offset_log_fails(text, message):
    with pytest.raises(post.BenchError, match=message):
        post.offset_ladder(text)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "printed no upper_g1_step_v"),
        (droop_log(drop=("droop_upper_mv",)), "droop_upper_mv was printed 0 times, not 1"),
        (droop_log(droop_lower_mv="0.1mV"), "not a number"),
        (droop_log().replace("lower_g1_step_v", "lower_g1_stepv"), "printed no lower_g1_step_v"),
    ],
)
def test_missing_or_garbled_droop_log_fails(text, message):
    with pytest.raises(post.BenchError, match=message):
        post.droop(text)


@pytest.mark.parametrize("bench, log, printed", [
    ("offset", offset_log(), "offset_mv = 0.412\noffset_falling_mv = -0.386\n"),
    ("offset_ladder", offset_ladder_log(), "offset_mv = 0.412\noffset_falling_mv = -0.386\n"),
    ("droop", droop_log(), "droop_mv = 0.251\ndroop_falling_mv = 0.173\n"),
])
def test_offset_and_droop_commands(bench, log, printed, tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([bench]) == 0
    assert capsys.readouterr().out == printed


# Delay bench. The default waves are two slow ramps of 5 mV in 30 us, each
# after a reset of 400 ns, sampled every 10 ns: OUT passes VTHP at 12.4 us and
# VTHN at 43.65 us, and UP and DN each rise once, between two samples.
STEP = 10e-9
SLOW_PERIOD = 31.25e-6
DELAY = {"dvdd_v": 3.3, "vthp_v": 1.95, "vthn_v": 1.25, "avdd_ua": 1.1389}


def delay_log(delays=(66.6, 126.3), **changes):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "up_crossing          =  9.510000e-07"]
    lines += [f"{name} = {value}" for name, value in {**DELAY, **changes}.items()]
    lines += [f"delay_ns = {value}" for value in delays]
    return "\n".join(lines) + "\n"


def high(time, pulses):
    return 3.3 if any(start <= time < end for start, end in pulses) else 0.0


def slow_waves(up=((15.005e-6, 62.5e-6),), dn=((46.005e-6, 62.5e-6),), columns="time v(OUT) v(UP) v(DN) v(BLANKB)"):
    rows = [columns]
    for index in range(6251):
        time = index * STEP
        period, local = divmod(time, SLOW_PERIOD)
        if period == 0:
            out = 1.948 + max(0.0, local - 0.4e-6) * 5e-3 / 30e-6
        else:
            out = 1.252 - max(0.0, local - 0.4e-6) * 5e-3 / 30e-6
        blankb = 3.3 if local >= 0.4e-6 else 0.0
        rows.append(f"{time:.8e} {out:.8e} {high(time, up):.8e} {high(time, dn):.8e} {blankb:.8e}")
    return "\n".join(rows) + "\n"


def run_delay(tmp_path, log=None, waves=None):
    (tmp_path / "slow.txt").write_text(slow_waves() if waves is None else waves)
    return post.delay(delay_log() if log is None else log, tmp_path)


def test_slow_ramps_by_hand(tmp_path):
    # UP is high from the sample at 15.01 us, so it crosses 1.65 V at 15.005 us,
    # 2.605 us after OUT passes 1.95 V at 12.4 us; DN likewise at 46.005 us
    # against 43.65 us.
    figures = run_delay(tmp_path)
    assert figures["slow_edges"] == [1, 1]
    assert figures["slow_delay_ns"] == pytest.approx([2605, 2355], abs=0.5)


@pytest.mark.parametrize("up, dn, edges", [
    (((15e-6, 16e-6), (17e-6, 62.5e-6)), ((46e-6, 62.5e-6),), [2, 1]),
    (((15e-6, 62.5e-6),), ((46e-6, 47e-6), (48e-6, 49e-6), (50e-6, 62.5e-6)), [1, 3]),
])
def test_slow_edges_are_counted_for_each_polarity(tmp_path, up, dn, edges):
    assert run_delay(tmp_path, waves=slow_waves(up=up, dn=dn))["slow_edges"] == edges


def test_edge_before_the_crossing_reads_as_a_negative_delay(tmp_path):
    figures = run_delay(tmp_path, waves=slow_waves(up=((1.005e-6, 62.5e-6),)))
    assert figures["slow_delay_ns"][0] == pytest.approx(-11395, abs=0.5)


def test_edges_of_the_other_ramp_are_not_counted(tmp_path):
    figures = run_delay(tmp_path, waves=slow_waves(up=((15e-6, 16e-6), (40e-6, 41e-6)), dn=((46e-6, 47e-6),)))
    assert figures["slow_edges"] == [1, 1]


@pytest.mark.parametrize("up, dn, message", [
    ((), ((46e-6, 62.5e-6),), "UP did not rise in its slow ramp"),
    (((15e-6, 62.5e-6),), (), "DN did not rise in its slow ramp"),
    (((0, 62.5e-6),), ((46e-6, 62.5e-6),), "UP was already high when its slow ramp began"),
    (((15e-6, 62.5e-6),), ((31e-6, 62.5e-6),), "DN was already high when its slow ramp began"),
])
def test_slow_ramp_without_a_clean_start_and_edge_fails(tmp_path, up, dn, message):
    with pytest.raises(post.BenchError, match=message):
        run_delay(tmp_path, waves=slow_waves(up=up, dn=dn))


@pytest.mark.parametrize("polarity, delays", [("UP", (-0.001, 126.3)), ("DN", (66.6, 0.0))])
def test_latch_edge_before_the_crossing_fails(tmp_path, polarity, delays):
    with pytest.raises(post.BenchError, match=f"{polarity} rose .* before OUT crossed"):
        run_delay(tmp_path, log=delay_log(delays=delays))


def test_delay_just_after_the_crossing_reads(tmp_path):
    assert run_delay(tmp_path, log=delay_log(delays=(0.001, 0.001)))["slow_edges"] == [1, 1]


def test_compare_voltage_that_out_never_crossed_fails(tmp_path):
    with pytest.raises(post.BenchError, match="OUT did not cross 1.96 V in the slow ramp watched on UP"):
        run_delay(tmp_path, log=delay_log(vthp_v=1.96))


@pytest.mark.parametrize(
    "log, waves, message",
    [
        (delay_log(delays=(66.6,)), None, "delay_ns was printed 1 times, not 2"),
        (delay_log(delays=(66.6, "inf")), None, "not finite"),
        (delay_log(avdd_ua=0), None, "no supply current"),
        (delay_log().replace("vthn_v", "vthn"), None, "printed no vthn_v"),
        (None, "", "is empty"),
        (None, slow_waves(columns="time v(OUT) v(UP) v(DN)"), "not time v\\(out\\)"),
        (None, slow_waves().replace("\n1.00000000e-08", "\n1.0e-08x"), "line 3 is not numbers"),
        (None, slow_waves() + "6.26e-05 1.9 0.0\n", "does not hold 5 finite numbers"),
        (None, slow_waves() + "6.26e-05 nan 0 0 3.3\n", "does not hold 5 finite numbers"),
        (None, slow_waves().splitlines()[0] + "\n", "holds no waveform"),
        (None, slow_waves(up=((15e-6, 62.5e-6),)).replace(" 3.30000000e+00\n", " 0.00000000e+00\n"), "0 unblanked spans"),
    ],
)
def test_missing_or_garbled_delay_output_fails(tmp_path, log, waves, message):
    with pytest.raises(post.BenchError, match=message):
        run_delay(tmp_path, log=log, waves=waves)


def test_delay_fails_without_its_waves(tmp_path):
    with pytest.raises(post.BenchError, match="slow.txt: No such file"):
        post.delay(delay_log(), tmp_path)


def test_delay_command_prints_both_polarities(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(delay_log())
    (tmp_path / "slow.txt").write_text(slow_waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["delay"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in printed] == ["slow_edges", "slow_edges", "slow_delay_ns", "slow_delay_ns"]


# 60 fF range bench. The default log is a run in which every case behaves:
# nothing sets without input, DN sets first for current into IN and UP for
# current drawn out of it.
RANGE60 = {
    "none": {"up_set": 0, "dn_set": 0, "up_us": 98.0, "dn_us": 98.0,
             "peak_above_vthp_mv": -302.6, "dip_above_vthn_mv": 602.1},
    "p100p": {"up_set": 0, "dn_set": 1, "up_us": 640.0, "dn_us": 640.0,
              "peak_above_vthp_mv": -301.9, "dip_above_vthn_mv": -4.1},
    "n100p": {"up_set": 1, "dn_set": 0, "up_us": 160.0, "dn_us": 160.0,
              "peak_above_vthp_mv": 1.2, "dip_above_vthn_mv": 603.0},
    "p3n": {"up_set": 0, "dn_set": 1, "up_us": 20.0, "dn_us": 20.0,
            "peak_above_vthp_mv": -300.5, "dip_above_vthn_mv": -20.2},
    "n3n": {"up_set": 1, "dn_set": 0, "up_us": 10.0, "dn_us": 10.0,
            "peak_above_vthp_mv": 25.0, "dip_above_vthn_mv": 598.7},
}


def tagged_log(head, cases, drop, changes):
    """A bench log that prints each figure of each case as NAME_TAG, with some dropped or changed."""
    printed = {f"{name}_{tag}": value for tag, values in cases.items() for name, value in values.items()}
    unknown = set(changes) - set(printed)
    assert not unknown, f"no such figure in the default log: {sorted(unknown)}"
    lines = head + [f"{key} = {changes.get(key, value)}" for key, value in printed.items() if key not in drop]
    return "\n".join(lines) + "\n"


def range60_log(drop=(), **changes):
    cases = {tag: {"vthp_v": 2.1, "vthn_v": 1.1, "vref_v": 1.6, **values} for tag, values in RANGE60.items()}
    head = ["Doing analysis at TEMP = 85.000000 and TNOM = 27.000000", "settled_mv_none = 195.1"]
    return tagged_log(head, cases, drop, changes)


def test_range60_figures():
    figures = post.range60(range60_log())
    assert figures["misfires"] == 0
    assert figures["margin_mv"] == pytest.approx(300.5)
    assert figures["settled_mv"] == 195.1
    assert len(figures["charge_ratio"]) == 4


def test_range60_charge_ratio_by_hand():
    # 3 nA for 10 us is 30 fC, and 60.06 fF times the 0.5 V from VREF to VTHP is 30.03 fC
    assert post.range60(range60_log())["charge_ratio"][3] == pytest.approx(0.999, abs=0.001)


@pytest.mark.parametrize("peak, margin", [(-0.01, 0.01), (0.01, -0.01)])
def test_range60_margin_either_side_of_the_compare_voltage(peak, margin):
    assert post.range60(range60_log(peak_above_vthp_mv_none=peak))["margin_mv"] == pytest.approx(margin)


@pytest.mark.parametrize("changes, least", [
    ({"peak_above_vthp_mv_p100p": -50.0, "dip_above_vthn_mv_n3n": 60.0}, 50.0),
    ({"peak_above_vthp_mv_p100p": -60.0, "dip_above_vthn_mv_n3n": 50.0}, 50.0),
])
def test_range60_takes_the_least_margin_in_either_order(changes, least):
    assert post.range60(range60_log(**changes))["margin_mv"] == least


def test_range60_margin_ignores_the_threshold_that_the_current_drives_to():
    assert post.range60(range60_log(dip_above_vthn_mv_p3n=-400.0))["margin_mv"] == pytest.approx(300.5)


@pytest.mark.parametrize("changes, misfires", [
    ({"up_set_none": 1}, 1),
    ({"dn_set_p100p": 0}, 1),
    ({"up_set_p3n": 1, "up_us_p3n": 19.9}, 1),
    ({"up_set_p3n": 1, "up_us_p3n": 20.1}, 0),
    ({"dn_set_n3n": 1, "dn_us_n3n": 9.9}, 1),
    ({"dn_set_n3n": 1, "dn_us_n3n": 10.1}, 0),
    ({"up_set_none": 1, "dn_set_n100p": 1, "dn_us_n100p": 1.0}, 2),
])
def test_range60_counts_cases_in_which_the_wrong_latch_set_first(changes, misfires):
    assert post.range60(range60_log(**changes))["misfires"] == misfires


@pytest.mark.parametrize("text, message", [
    ("", "printed no settled_mv_none"),
    (range60_log(drop=("dip_above_vthn_mv_p3n",)), "printed no dip_above_vthn_mv_p3n"),
    (range60_log(up_set_n100p=0.5), "up_set_n100p = 0.5 is neither 0 nor 1"),
    (range60_log(up_us_n3n="nan"), "not finite"),
    (range60_log(vthp_v_n3n="2.1V"), "not a number"),
])
def test_missing_or_garbled_range60_log_fails(text, message):
    with pytest.raises(post.BenchError, match=message):
        post.range60(text)


# Offset bench on the headstage. The default log has each latch set in its
# own run and the other clear.
HEADSTAGE_OFFSET = {
    "rising": {"latch_set": 1, "other_set": 0, "offset_mv": -2.93, "deviation_mv": 0.14},
    "falling": {"latch_set": 1, "other_set": 0, "offset_mv": -1.21, "deviation_mv": 0.34},
}


def offset_headstage_log(drop=(), **changes):
    head = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "edge                 =  1.611400e-04"]
    return tagged_log(head, HEADSTAGE_OFFSET, drop, changes)


def test_headstage_offsets_are_named_for_their_comparators():
    assert post.offset_headstage(offset_headstage_log()) == {
        "offset_mv": -2.93, "offset_falling_mv": -1.21, "deviation_mv": [0.14, 0.34]}


@pytest.mark.parametrize("rising, falling", [(2.01, 1.99), (1.99, 2.01)])
def test_headstage_deviations_keep_their_order(rising, falling):
    log = offset_headstage_log(deviation_mv_rising=rising, deviation_mv_falling=falling)
    assert post.offset_headstage(log)["deviation_mv"] == [rising, falling]


@pytest.mark.parametrize("text, message", [
    ("", "printed no latch_set_rising"),
    (offset_headstage_log(latch_set_falling=0), "DN did not set in the falling run"),
    (offset_headstage_log(other_set_rising=1), "DN set in the rising run"),
    (offset_headstage_log(other_set_falling=1), "UP set in the falling run"),
    (offset_headstage_log(latch_set_rising=3.3), "latch_set_rising = 3.3 is neither 0 nor 1"),
    (offset_headstage_log(drop=("offset_mv_falling",)), "printed no offset_mv_falling"),
    (offset_headstage_log(deviation_mv_rising="-"), "not a number"),
])
def test_missing_or_garbled_headstage_offset_log_fails(text, message):
    with pytest.raises(post.BenchError, match=message):
        post.offset_headstage(text)


@pytest.mark.parametrize("bench, log, printed", [
    ("range60", range60_log(), "misfires = 0\nmargin_mv = 300.5\nsettled_mv = 195.1\n"),
    ("offset_headstage", offset_headstage_log(),
     "deviation_mv = 0.14\ndeviation_mv = 0.34\noffset_mv = -2.93\noffset_falling_mv = -1.21\n"),
])
def test_front_end_bench_commands(bench, log, printed, tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([bench]) == 0
    assert capsys.readouterr().out.startswith(printed)
