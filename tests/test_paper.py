"""Figures of the paper recomputed by nitlay.paper and held against the paper.

These are comparisons with "An Integrated Patch-Clamp Amplifier in
Silicon-on-Sapphire CMOS" (equation (1), equation (4), Tables I and II), not
targets for our circuit. `pytest -s` prints each figure next to the paper's.
"""

import math

import pytest

from nitlay import paper

# Table I of the paper, evaluated at 10 kHz.
TABLE_I_SHOT_A2 = 3.84e-24
TABLE_I_RESET_A2 = 5.84e-26


def show(name, ours, theirs):
    print(f"\n  {name}: nitlay {ours:.6g}, paper {theirs}")


def test_equation_1_at_3_na_is_10_khz():
    f = paper.pulse_frequency(3e-9, 600e-15, 0.5)
    show("f at 3 nA, 600 fF, dV 0.5 V [Hz]", f, "about 10 kHz (section III-B)")
    assert f == pytest.approx(10e3, rel=1e-9)


def test_equation_1_at_300_na_is_1_mhz():
    f = paper.pulse_frequency(300e-9, 600e-15, 0.5)
    show("f at 300 nA, 600 fF, dV 0.5 V [Hz]", f, "1 MHz by equation (1)")
    assert f == pytest.approx(1e6, rel=1e-9)


def test_defaults_are_the_600_ff_operating_point():
    assert paper.pulse_frequency(3e-9) == pytest.approx(10e3, rel=1e-9)


def test_doubled_cf_would_be_caught():
    # A factor-of-2 error in Cf halves the rate, far outside the 1e-9 tolerance
    # that the 10 kHz test uses.
    right = paper.pulse_frequency(3e-9, 600e-15, 0.5)
    wrong = paper.pulse_frequency(3e-9, 1200e-15, 0.5)
    show("f with Cf doubled [Hz]", wrong, "10 kHz would be expected")
    assert wrong == pytest.approx(right / 2, rel=1e-12)
    assert wrong != pytest.approx(10e3, rel=1e-9)


def test_shot_term_against_table_i():
    shot = paper.shot_noise_a2(10e3)
    show("shot 8*I_d*q*f [A^2]", shot, TABLE_I_SHOT_A2)
    assert shot == pytest.approx(TABLE_I_SHOT_A2, rel=0.01)


def test_reset_term_against_table_i():
    reset = paper.reset_noise_a2(10e3)
    show("reset kT/C_in*(2*pi*f*Cf)^2 [A^2]", reset, TABLE_I_RESET_A2)
    assert reset == pytest.approx(TABLE_I_RESET_A2, rel=0.01)


def test_thermal_term_as_printed_is_negligible():
    thermal = paper.thermal_noise_a2(10e3)
    show("thermal 4kT*g_m*f*(2*pi*f*Cf)^2 [A^2]", thermal, "not in Table I")
    assert 0 < thermal < 1e-3 * paper.input_noise_a2(10e3)


def test_total_noise_at_10_khz():
    # The sum is about 1.976 pA rms. The paper prints 1.9 pA, which matches 1.97
    # only loosely (truncated rather than rounded), so the test holds the total
    # within 0.5 % of 1.974 pA and only brackets it between 1.9 and 2.0 pA.
    total = paper.input_noise_rms(10e3)
    show("total, equation (4) [A rms]", total, "1.9 pA rms (section IV-B)")
    assert total == pytest.approx(1.974e-12, rel=0.005)
    assert 1.9e-12 <= total <= 2.0e-12
    expected = math.sqrt(
        paper.shot_noise_a2(10e3)
        + paper.thermal_noise_a2(10e3)
        + paper.reset_noise_a2(10e3)
    )
    assert total == pytest.approx(expected, rel=1e-12)


def test_figures_prints_every_figure():
    figs = paper.figures()
    print()
    for name, value in figs.items():
        print(f"  {name}: {value:.6g}")
    assert len(figs) == 6
    assert all(math.isfinite(v) and v > 0 for v in figs.values())


SMALLEST_NEGATIVE = -math.ulp(0.0)


@pytest.mark.parametrize("bad", [0.0, SMALLEST_NEGATIVE, -3e-9])
def test_non_positive_current_raises(bad):
    with pytest.raises(ValueError):
        paper.pulse_frequency(bad, 600e-15, 0.5)


@pytest.mark.parametrize("bad", [0.0, SMALLEST_NEGATIVE, -600e-15])
def test_non_positive_capacitance_raises(bad):
    with pytest.raises(ValueError):
        paper.pulse_frequency(3e-9, bad, 0.5)
    with pytest.raises(ValueError):
        paper.reset_noise_a2(10e3, c_in=bad)
    with pytest.raises(ValueError):
        paper.reset_noise_a2(10e3, c_f=bad)
    with pytest.raises(ValueError):
        paper.thermal_noise_a2(10e3, c_f=bad)


@pytest.mark.parametrize("bad", [0.0, SMALLEST_NEGATIVE, -0.5])
def test_non_positive_swing_raises(bad):
    with pytest.raises(ValueError):
        paper.pulse_frequency(3e-9, 600e-15, bad)


@pytest.mark.parametrize("bad", [0.0, SMALLEST_NEGATIVE, -300e-12])
def test_non_positive_drain_current_raises(bad):
    with pytest.raises(ValueError):
        paper.shot_noise_a2(10e3, i_d=bad)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_non_finite_inputs_raise(bad):
    with pytest.raises(ValueError):
        paper.pulse_frequency(bad, 600e-15, 0.5)
    with pytest.raises(ValueError):
        paper.pulse_frequency(3e-9, bad, 0.5)
    with pytest.raises(ValueError):
        paper.pulse_frequency(3e-9, 600e-15, bad)


def test_just_inside_the_guards_passes():
    # Small but positive values are accepted.
    assert paper.pulse_frequency(1e-15, 1e-18, 1e-3) == pytest.approx(1e6, rel=1e-9)
