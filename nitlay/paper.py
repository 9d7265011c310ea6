"""Figures recomputed from the paper, as comparisons only.

Source: F. Laiwalla, K. G. Klemic, F. J. Sigworth and E. Culurciello,
"An Integrated Patch-Clamp Amplifier in Silicon-on-Sapphire CMOS",
section II (equation (1)) and section IV (equation (4), Tables I and II).

These numbers check that we read the paper correctly. They are not targets
for our circuit:

- Table II evaluates the noise with Cf = 60 fF, while the 10 kHz point at
  3 nA (section III-B) uses Cf = 600 fF with dV = 0.5 V.
- Equation (4) has no source capacitance at the input. Our bench has 5 pF
  there, which multiplies the inverter's voltage noise by 2*pi*f*C.

Equation (4) is reproduced as printed. Its middle term, 4kT*g_m*f*(2*pi*f*Cf)^2,
is about 1e-39 A^2 with Table II; read as 4kT/g_m it would be about 5e-27 A^2.
Either way it is below 0.2 % of the total, so the total depends on the shot
and reset terms only.
"""

import math

# Table II of the paper (SI units). k is the paper's rounded value.
K_BOLTZMANN = 1.38e-23  # J/K
Q_ELECTRON = 1.602176634e-19  # C (the paper gives no value; CODATA, exact)
G_M = 4.51e-7  # S, input transistor
T = 298.0  # K
I_D = 300e-12  # A, drain current of the input transistor
C_F_NOISE = 60e-15  # F, Cf used for Table I
C_IN = 1e-12  # F, CDS capacitor at the input

# Operating point of section III-B: 3 nA on 600 fF with dV = 0.5 V is 10 kHz.
C_F = 600e-15  # F
DELTA_V = 0.5  # V
F_NOISE = 10e3  # Hz, the frequency at which Table I and the 1.9 pA are given


def _positive(name, value):
    """Return value as float, or raise ValueError unless it is finite and > 0."""
    value = float(value)
    if not (math.isfinite(value) and value > 0.0):
        raise ValueError(f"{name} must be finite and positive, got {value!r}")
    return value


def pulse_frequency(current, c_f=C_F, delta_v=DELTA_V):
    """Equation (1) solved for the pulse rate: f = I / (Cf * dV), in Hz.

    current is the magnitude of the input current in A, c_f in F, delta_v in V.
    """
    current = _positive("current", current)
    c_f = _positive("c_f", c_f)
    delta_v = _positive("delta_v", delta_v)
    charge = c_f * delta_v
    if charge == 0.0:  # product underflowed
        raise ValueError("c_f * delta_v underflows to zero")
    return current / charge


def shot_noise_a2(f, i_d=I_D):
    """Shot term of equation (4), 8*I_d*q*f, in A^2 (Table I: 3.84e-24 at 10 kHz)."""
    f = _positive("f", f)
    i_d = _positive("i_d", i_d)
    return 8.0 * i_d * Q_ELECTRON * f


def _cf_gain2(f, c_f):
    """(2*pi*f*Cf)^2, the factor that turns input voltage noise into current."""
    return (2.0 * math.pi * f * c_f) ** 2


def thermal_noise_a2(f, g_m=G_M, temp=T, c_f=C_F_NOISE):
    """Middle term of equation (4) as printed, 4kT*g_m*f*(2*pi*f*Cf)^2, in A^2."""
    f = _positive("f", f)
    g_m = _positive("g_m", g_m)
    temp = _positive("temp", temp)
    c_f = _positive("c_f", c_f)
    return 4.0 * K_BOLTZMANN * temp * g_m * f * _cf_gain2(f, c_f)


def reset_noise_a2(f, c_in=C_IN, temp=T, c_f=C_F_NOISE):
    """Reset term of equation (4), kT/C_in*(2*pi*f*Cf)^2, in A^2 (Table I: 5.84e-26)."""
    f = _positive("f", f)
    c_in = _positive("c_in", c_in)
    temp = _positive("temp", temp)
    c_f = _positive("c_f", c_f)
    return K_BOLTZMANN * temp / c_in * _cf_gain2(f, c_f)


def input_noise_a2(f=F_NOISE, i_d=I_D, g_m=G_M, temp=T, c_f=C_F_NOISE, c_in=C_IN):
    """Equation (4): total input-referred current noise, in A^2."""
    return (
        shot_noise_a2(f, i_d)
        + thermal_noise_a2(f, g_m, temp, c_f)
        + reset_noise_a2(f, c_in, temp, c_f)
    )


def input_noise_rms(f=F_NOISE, i_d=I_D, g_m=G_M, temp=T, c_f=C_F_NOISE, c_in=C_IN):
    """Equation (4) as an rms current in A (about 1.97 pA at 10 kHz; the paper says 1.9 pA)."""
    return math.sqrt(input_noise_a2(f, i_d, g_m, temp, c_f, c_in))


def figures():
    """The recomputed figures, by name, for printing next to the paper's."""
    return {
        "f(3 nA, 600 fF, 0.5 V) [Hz]": pulse_frequency(3e-9),
        "f(300 nA, 600 fF, 0.5 V) [Hz]": pulse_frequency(300e-9),
        "shot 8*I_d*q*f [A^2]": shot_noise_a2(F_NOISE),
        "thermal as printed [A^2]": thermal_noise_a2(F_NOISE),
        "reset kT/C_in*(2*pi*f*Cf)^2 [A^2]": reset_noise_a2(F_NOISE),
        "total, eq. (4) [A rms]": input_noise_rms(F_NOISE),
    }
