"""Nominal tap voltages of the threshold ladder, from the drawn strips and the kit's res_xhigh_po model."""

import math

from nitlay import spec as specs

# Constants of sky130_fd_pr__res_xhigh_po in the kit's continuous models.
# Each strip is two heads and a body of SHEET_OHMS * (l - LENGTH_LOSS) / (w - WIDTH_LOSS).
SHEET_OHMS = {"low": 1700.0, "typical": 2000.0, "high": 2300.0}
LENGTH_LOSS = 0.0592
WIDTH_LOSS = 0.056
# Strips narrower than 0.69 um lose a further 0.0672 um per um below it.
CROWDING = (0.69, 0.0672)
HEAD_OHM_UM = 188.2
HEAD_WIDTH = 1.41
HEAD_FACTOR = {"low": 0.875, "typical": 1.0, "high": 1.125}
HEAD_TC = (-4.3e-4, -1.3e-5)
BODY_TC2 = 2.7e-6
TNOM = 25.0

# Mismatch of one strip's body, sigma(dR/R) = MISMATCH / sqrt(W * L in um2)
MISMATCH = 4.64e-2

# The body falls by about 0.05 %/V as its upper terminal rises above the
# substrate, which moves the taps by 0.6 mV to 0.7 mV at 3.3 V.
SUBSTRATE = (1.2, 41.26e-3, 8.697e-3, 24.0, 39.86)


def body_tc1(sheet):
    return -1.47e-3 - 5e-7 * sheet


def substrate_factor(upper):
    offset, scale, slope, plateau, centre = SUBSTRATE
    return (offset + scale * math.tanh(slope * (min(-2 * upper, plateau) + centre))) / (offset + scale * math.tanh(slope * centre))


def strip_ohms(length, width, upper=0.0, res="typical", temp=TNOM, body_tc=True):
    """One strip at its upper terminal's voltage; body_tc=False leaves the body as ngspice runs it, without its tc."""
    sheet = SHEET_OHMS[res]
    effective = width - WIDTH_LOSS - CROWDING[1] * max(CROWDING[0] - width, 0.0)
    dt = temp - TNOM
    body = sheet * (length - LENGTH_LOSS) / effective * substrate_factor(upper)
    if body_tc:
        body *= 1 + body_tc1(sheet) * dt + BODY_TC2 * dt * dt
    head = HEAD_OHM_UM / (effective + HEAD_WIDTH) * HEAD_FACTOR[res] * (1 + HEAD_TC[0] * dt + HEAD_TC[1] * dt * dt)
    return body + 2 * head


def strips(string):
    """(section, length) of every strip from VSS upwards."""
    return [(section, section.length) for section in string.sections for _ in range(section.strips)]


def node_voltages(avdd, string=None, **conditions):
    """Voltage at the top of every strip, from VSS upwards, and the string current."""
    string = (string or specs.LADDER).check()
    chain = strips(string)
    tops = [avdd * (index + 1) / len(chain) for index in range(len(chain))]
    for _ in range(20):
        ohms = [strip_ohms(length, string.w, top, **conditions) for (_, length), top in zip(chain, tops)]
        current = avdd / sum(ohms)
        below = 0.0
        previous = tops
        tops = []
        for value in ohms:
            below += value
            tops.append(current * below)
        if max(abs(a - b) for a, b in zip(tops, previous)) < 1e-9:
            return tops, current
    raise ArithmeticError(f"{string.name}: the node voltages did not settle at AVDD = {avdd:g} V")


def tap_voltages(avdd, string=None, **conditions):
    """Nominal voltage of every tap by name, LO0 to UP31."""
    string = (string or specs.LADDER).check()
    tops, _ = node_voltages(avdd, string, **conditions)
    taps = {}
    index = 0
    bottom = 0.0
    for section in string.sections:
        names = section.tap_names()
        if names:
            taps[names[0]] = bottom
        for strip in range(section.strips):
            bottom = tops[index]
            index += 1
            if names:
                taps[names[strip + 1]] = bottom
    return taps


def string_current(avdd, string=None, **conditions):
    return node_voltages(avdd, string, **conditions)[1]


def tap_sigma(string=None, tap=None, avdd=3.3):
    """Standard deviation in volts of one tap, with the kit's body mismatch taken on each whole strip."""
    string = (string or specs.LADDER).check()
    tops, _ = node_voltages(avdd, string)
    chain = strips(string)
    taps = tap_voltages(avdd, string)
    level = taps[tap]
    total = tops[-1]
    variance = 0.0
    bottom = 0.0
    for (section, length), top in zip(chain, tops):
        share = (top - bottom) / total
        spread = MISMATCH / math.sqrt(string.w * length)
        weight = (1 - level / total) if top <= level + 1e-12 else -level / total
        variance += (weight * share * spread * avdd) ** 2
        bottom = top
    return math.sqrt(variance)

