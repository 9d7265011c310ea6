"""Primitive spec: the device, size, fingers, dummies and ring of every matched structure.

The layout generators read nothing else. A bad entry is refused here with a
clear message, before any layout or netlist is written.
"""

from dataclasses import dataclass


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class ModelRange:
    w_min: float
    w_max: float
    l_min: float
    l_max: float
    polarity: str


# Model bins of the sky130A kit in micrometres, read from its ngspice models.
# A size outside them stops ngspice with "could not find a valid modelname".
KIT_DEVICES = {
    "pfet_g5v0d10v5": ModelRange(0.42, 1010.0, 0.5, 20.2, "p"),
    "nfet_g5v0d10v5": ModelRange(0.42, 1010.0, 0.5, 20.2, "n"),
    "nfet_03v3_nvt": ModelRange(0.42, 101.0, 0.5, 0.908, "n"),
}

RING_TYPES = {"ptap": "n", "ntap": "p"}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    fingers: int = 1

    def check(self, where):
        if self.model not in KIT_DEVICES:
            raise SpecError(f"{where}: unknown device {self.model!r}, the kit offers {', '.join(sorted(KIT_DEVICES))}")
        bins = KIT_DEVICES[self.model]
        if not bins.w_min <= self.w <= bins.w_max:
            raise SpecError(f"{where}: {self.model} W = {self.w:g} um is outside the model bins {bins.w_min:g} to {bins.w_max:g} um")
        if not bins.l_min <= self.l <= bins.l_max:
            raise SpecError(f"{where}: {self.model} L = {self.l:g} um is outside the model bins {bins.l_min:g} to {bins.l_max:g} um")
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise SpecError(f"{where}: fingers must be a whole number of at least 1, not {self.fingers!r}")

    @property
    def polarity(self):
        return KIT_DEVICES[self.model].polarity


@dataclass(frozen=True)
class Structure:
    """Devices that sit in one guard ring, with dummy fingers at both ends of each row."""

    name: str
    devices: tuple
    ring: str | None
    dummies: int = 1
    switch: bool = False
    isolated: bool = False

    def check(self):
        if not self.devices:
            raise SpecError(f"{self.name}: a structure needs at least one device")
        if self.ring is None or self.ring == "":
            raise SpecError(f"{self.name}: ring type missing, give one of {', '.join(RING_TYPES)}")
        if self.ring not in RING_TYPES:
            raise SpecError(f"{self.name}: unknown ring type {self.ring!r}, give one of {', '.join(RING_TYPES)}")
        # An isolated p-well is the hole of an n-well ring over a deep n-well,
        # so only a p-tap ring of nfets can stand in one.
        if not isinstance(self.isolated, bool):
            raise SpecError(f"{self.name}: isolated must be true or false, not {self.isolated!r}")
        if self.isolated and self.ring != "ptap":
            raise SpecError(f"{self.name}: an isolated p-well needs a ptap ring, not {self.ring}")
        fewest = 0 if self.switch else 1
        if not isinstance(self.dummies, int) or self.dummies < fewest:
            raise SpecError(f"{self.name}: a matched structure needs at least one dummy at each row end, not {self.dummies!r}")
        for device in self.devices:
            device.check(f"{self.name}.{device.name}")
            if device.polarity != RING_TYPES[self.ring]:
                raise SpecError(f"{self.name}.{device.name}: a {device.model} does not belong in a {self.ring} ring")
            if self.switch and device.w < 2 * KIT_DEVICES[device.model].w_min:
                raise SpecError(
                    f"{self.name}.{device.name}: a switch of W = {device.w:g} um would need half-size dummies of "
                    f"{device.w / 2:g} um, below the model bins ({KIT_DEVICES[device.model].w_min:g} um)")
        names = [device.name for device in self.devices]
        if len(set(names)) != len(names):
            raise SpecError(f"{self.name}: device names repeat")
        return self

    def half_dummy(self, device):
        """The half-size dummy beside each terminal of a switch."""
        return Device(f"{device.name}_dummy", device.model, device.w / 2, device.l)

    def drawn_devices(self):
        """Every device size the layout places, with a switch's half-size dummies."""
        devices = list(self.devices)
        if self.switch:
            devices += [self.half_dummy(device) for device in self.devices]
        return devices

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise SpecError(f"{self.name}: no device {name!r}")


# Bias mirror. IBIAS feeds a self-cascoded diode: the nfet_g5v0d10v5 sets the
# current and the nfet_03v3_nvt above it, on the same gate, is its cascode.
MIRROR_N = Structure(
    name="mirror_n",
    ring="ptap",
    devices=(
        Device("reference_cascode", "nfet_03v3_nvt", 1.0, 0.9),
        Device("reference", "nfet_g5v0d10v5", 1.0, 4.0),
        Device("cascode_bias_cascode", "nfet_03v3_nvt", 1.0, 0.9),
        Device("cascode_bias", "nfet_g5v0d10v5", 1.0, 4.0),
    ),
)

MIRROR_P = Structure(
    name="mirror_p",
    ring="ntap",
    devices=(
        Device("cascode_bias_top", "pfet_g5v0d10v5", 0.5, 8.0),
        Device("cascode_bias_diode", "pfet_g5v0d10v5", 2.0, 1.0),
    ),
)

# Integrator inverter. Ten current-source units carry 2.5 uA against the
# mirror's single 250 nA unit.
INVERTER_P = Structure(
    name="inverter_p",
    ring="ntap",
    devices=(
        Device("input", "pfet_g5v0d10v5", 10.0, 1.0, fingers=4),
        Device("cascode", "pfet_g5v0d10v5", 10.0, 1.0, fingers=2),
    ),
)

INVERTER_N = Structure(
    name="inverter_n",
    ring="ptap",
    devices=(
        Device("source_cascode", "nfet_03v3_nvt", 1.0, 0.9, fingers=10),
        Device("source", "nfet_g5v0d10v5", 1.0, 4.0, fingers=10),
    ),
)

# Compensated switches. Each main device has a dummy of half its width beside
# each terminal, with source and drain shorted and its gate in antiphase. The
# smallest main width is 0.84 um, so that the dummies stay in the model bins.
def switch(name, ring, device, isolated=False):
    return Structure(name=name, ring=ring, switch=True, dummies=0, devices=(device,), isolated=isolated)


SWITCH_P = switch("switch_p", "ntap", Device("main", "pfet_g5v0d10v5", 0.84, 0.5))
SWITCH_TG_P = switch("switch_tg_p", "ntap", Device("main_p", "pfet_g5v0d10v5", 0.84, 0.5))
SWITCH_TG_N = switch("switch_tg_n", "ptap", Device("main_n", "nfet_g5v0d10v5", 0.84, 0.5))

# The lower trim tree passes taps near 1.1 V, where an nfet alone conducts well.
SWITCH_N = switch("switch_n", "ptap", Device("main", "nfet_g5v0d10v5", 0.84, 0.5))

# S2a clamps IN to VCMD in a p-well of its own, tied to VCMD inside a deep
# n-well. Its width is sized in the design note "Compensated switch", section
# "S2a in an isolated p-well".
SWITCH_PWELL = switch("switch_pwell", "ptap", Device("main", "nfet_g5v0d10v5", 2.0, 0.5), isolated=True)

# Inverters of the static trim bits, on DVDD.
TRIM_INVERTER_P = Structure(name="trim_inverter_p", ring="ntap", devices=(Device("pull_up", "pfet_g5v0d10v5", 0.84, 0.5),))
TRIM_INVERTER_N = Structure(name="trim_inverter_n", ring="ptap", devices=(Device("pull_down", "nfet_g5v0d10v5", 0.42, 0.5),))


# Pfet T-switch of the comparator's auto-zero. Two pfets in series through the
# inner net M, and an nfet that pulls M to VSS while they are open. Its one
# dummy stands beside the gate-node terminal of the inner pfet, and its width
# was sized on the offset bench instead of being half the inner width
# (changes to the plan, section "Comparator auto-zero switches").
T_SWITCH_DUMMY_WIDTH = 0.62


@dataclass(frozen=True)
class TSwitch(Structure):
    """One ring of a T-switch, without row-end dummies; gate_dummy names the device whose source takes the dummy."""

    gate_dummy: str | None = None
    dummy_width: float = T_SWITCH_DUMMY_WIDTH

    def check(self):
        if self.ring not in RING_TYPES:
            raise SpecError(f"{self.name}: unknown ring type {self.ring!r}, give one of {', '.join(RING_TYPES)}")
        if self.dummies != 0 or self.switch or self.isolated:
            raise SpecError(f"{self.name}: a T-switch has no row-end or half-size dummies and stands in no isolated p-well")
        if not self.devices:
            raise SpecError(f"{self.name}: a structure needs at least one device")
        for device in self.devices:
            device.check(f"{self.name}.{device.name}")
            if device.polarity != RING_TYPES[self.ring]:
                raise SpecError(f"{self.name}.{device.name}: a {device.model} does not belong in a {self.ring} ring")
        names = [device.name for device in self.devices]
        if len(set(names)) != len(names):
            raise SpecError(f"{self.name}: device names repeat")
        if self.gate_dummy is not None:
            if self.gate_dummy not in names:
                raise SpecError(f"{self.name}: the gate-side dummy belongs to {self.gate_dummy!r}, which is no device of the structure")
            self.dummy().check(f"{self.name}.{self.gate_dummy} dummy")
        return self

    def dummy(self):
        """The bench-sized dummy beside the gate-node terminal, at the L of its device."""
        device = self.device(self.gate_dummy)
        return Device(f"{device.name}_dummy", device.model, self.dummy_width, device.l)

    def drawn_devices(self):
        return list(self.devices) + ([self.dummy()] if self.gate_dummy else [])


T_SWITCH_P = TSwitch(
    name="t_switch_p",
    ring="ntap",
    dummies=0,
    gate_dummy="inner",
    devices=(Device("inner", "pfet_g5v0d10v5", 0.84, 0.5), Device("outer", "pfet_g5v0d10v5", 0.84, 0.5)),
)
T_SWITCH_N = TSwitch(name="t_switch_n", ring="ptap", dummies=0, devices=(Device("shunt", "nfet_g5v0d10v5", 0.84, 0.5),))

# Level shifter from a DVDD phase to an AVDD swing. The input inverter stands
# on DVDD, and the cross-coupled pfets are long, so that the pull-down nfets
# overcome them at the lowest DVDD.
SHIFTER_INPUT_P = Structure(name="shifter_input_p", ring="ntap", devices=(Device("input_pull_up", "pfet_g5v0d10v5", 0.84, 0.5),))
SHIFTER_N = Structure(
    name="shifter_n",
    ring="ptap",
    devices=(
        Device("pull_down", "nfet_g5v0d10v5", 0.84, 0.5),
        Device("pull_down_complement", "nfet_g5v0d10v5", 0.84, 0.5),
        Device("input_pull_down", "nfet_g5v0d10v5", 0.42, 0.5),
    ),
)
SHIFTER_P = Structure(
    name="shifter_p",
    ring="ntap",
    devices=(Device("pull_up", "pfet_g5v0d10v5", 0.42, 1.0), Device("pull_up_complement", "pfet_g5v0d10v5", 0.42, 1.0)),
)

COMPARATOR_SWITCH_STRUCTURES = (T_SWITCH_P, T_SWITCH_N, SHIFTER_INPUT_P, SHIFTER_N, SHIFTER_P)

# Gain stages of the comparator, the integrator inverter's topology at a
# fifth and a tenth of its current. The first stage has two current-source
# units (0.5 uA) and the second one (0.25 uA).
FIRST_STAGE_P = Structure(
    name="first_stage_p",
    ring="ntap",
    devices=(
        Device("input", "pfet_g5v0d10v5", 2.0, 1.0),
        Device("cascode", "pfet_g5v0d10v5", 2.0, 1.0),
    ),
)
FIRST_STAGE_N = Structure(
    name="first_stage_n",
    ring="ptap",
    devices=(
        Device("source_cascode", "nfet_03v3_nvt", 1.0, 0.9, fingers=2),
        Device("source", "nfet_g5v0d10v5", 1.0, 4.0, fingers=2),
    ),
)
SECOND_STAGE_P = Structure(
    name="second_stage_p",
    ring="ntap",
    devices=(
        Device("input", "pfet_g5v0d10v5", 1.0, 1.0),
        Device("cascode", "pfet_g5v0d10v5", 1.0, 1.0),
    ),
)
SECOND_STAGE_N = Structure(
    name="second_stage_n",
    ring="ptap",
    devices=(
        Device("source_cascode", "nfet_03v3_nvt", 1.0, 0.9),
        Device("source", "nfet_g5v0d10v5", 1.0, 4.0),
    ),
)


# Latches of the comparator on DVDD. Each gate is a NAND2, a NOR2 or an
# inverter of single fingers, and the devices of one kind and size share a row.
def logic(model, w, gates, role):
    return tuple(Device(f"{gate}_{role}", model, w, 0.5) for gate in gates)


NAND_LATCH = ("q_set", "q_feedback", "qb_clear", "qb_feedback")
RISING_GATES = ("set_in", "set_blank") + NAND_LATCH
FALLING_INPUT = ("blank", "set_in", "set_blank", "setb")

LATCH_RISING_P = Structure(name="latch_rising_p", ring="ntap", devices=logic("pfet_g5v0d10v5", 0.84, RISING_GATES, "pull_up"))
LATCH_RISING_N = Structure(name="latch_rising_n", ring="ptap", devices=logic("nfet_g5v0d10v5", 0.84, RISING_GATES, "pull_down"))

# The NOR2 and the two inverters of the falling latch have nfets of half the
# NAND nfets' width, so its nfets stand in two rows.
LATCH_FALLING_P = Structure(
    name="latch_falling_p",
    ring="ntap",
    devices=logic("pfet_g5v0d10v5", 0.84, FALLING_INPUT + NAND_LATCH, "pull_up"),
)
LATCH_FALLING_N = Structure(
    name="latch_falling_n",
    ring="ptap",
    devices=logic("nfet_g5v0d10v5", 0.42, FALLING_INPUT, "pull_down") + logic("nfet_g5v0d10v5", 0.84, NAND_LATCH, "pull_down"),
)

COMPARATOR_STRUCTURES = (
    FIRST_STAGE_P, FIRST_STAGE_N, SECOND_STAGE_P, SECOND_STAGE_N,
    LATCH_RISING_P, LATCH_RISING_N, LATCH_FALLING_P, LATCH_FALLING_N,
)


# Compare-voltage followers. Each output is a native source follower whose
# gate G comes from a slow loop around a smaller replica, so that the kick of
# a comparator plate never reaches the loop. The hold capacitors on G are MOS
# gates, and the amplifiers are large and slow, since their offset is the
# follower's. The units of every ratio are repeated fingers of one size,
# because the kit's models do not scale with width from one bin to the next.
# Every structure holds one or two short rows, which keeps each diffusion
# within 15 um of its ring.
def matched(name, ring, *devices):
    return Structure(name=name, ring=ring, devices=devices)


UPPER_LOAD = matched(
    "upper_load", "ntap",
    Device("load_diode", "pfet_g5v0d10v5", 4.0, 20.0),
    Device("load", "pfet_g5v0d10v5", 4.0, 20.0),
)
UPPER_NATIVE = matched(
    "upper_native", "ptap",
    Device("output", "nfet_03v3_nvt", 7.0, 0.9, fingers=6),
    Device("replica", "nfet_03v3_nvt", 7.0, 0.9, fingers=2),
)
UPPER_SENSE = matched(
    "upper_sense", "ptap",
    Device("sense", "nfet_g5v0d10v5", 5.0, 8.0, fingers=2),
    Device("sense_replica", "nfet_g5v0d10v5", 5.0, 8.0, fingers=2),
)
UPPER_SINK = matched(
    "upper_sink", "ptap",
    Device("output_sink", "nfet_g5v0d10v5", 1.0, 16.0, fingers=3),
    Device("replica_sink", "nfet_g5v0d10v5", 1.0, 16.0),
    Device("tail", "nfet_g5v0d10v5", 0.42, 20.0),
)
UPPER_HOLD = matched("upper_hold", "ptap", Device("hold", "nfet_g5v0d10v5", 10.0, 5.0, fingers=4))

# The lower follower's amplifier has a pfet pair, whose tail is three long
# pfets in series on VCP.
LOWER_SENSE = matched(
    "lower_sense", "ntap",
    Device("sense", "pfet_g5v0d10v5", 5.0, 10.0, fingers=2),
    Device("sense_replica", "pfet_g5v0d10v5", 5.0, 10.0, fingers=2),
)
LOWER_TAIL = matched(
    "lower_tail", "ntap",
    Device("tail_top", "pfet_g5v0d10v5", 0.42, 20.0),
    Device("tail_middle", "pfet_g5v0d10v5", 0.42, 20.0),
    Device("tail_bottom", "pfet_g5v0d10v5", 0.42, 20.0),
)
LOWER_HOLD_BOOST = matched("lower_hold_boost", "ntap", Device("hold_boost", "pfet_g5v0d10v5", 10.0, 5.0, fingers=8))

# The lower follower sinks its kick through a pfet boost beside the native
# output. A boost of a quarter of its size, with its drain on VSS as well,
# sits on the replica, and a diode-connected one beside it, on a small second
# replica, sets the boosts' gate. The boosts stand in n-wells on the output
# and on the replica, which keeps their gate above VSS at ss and -40 C.
LOWER_BOOST = matched("lower_boost", "ntap", Device("boost", "pfet_g5v0d10v5", 8.0, 0.6, fingers=4))
LOWER_BOOST_REPLICA = matched(
    "lower_boost_replica", "ntap",
    Device("boost_replica", "pfet_g5v0d10v5", 8.0, 0.6),
    Device("boost_bias", "pfet_g5v0d10v5", 8.0, 0.6),
)
LOWER_NATIVE = matched(
    "lower_native", "ptap",
    Device("output", "nfet_03v3_nvt", 7.0, 0.9, fingers=8),
    Device("replica", "nfet_03v3_nvt", 7.0, 0.9, fingers=2),
    Device("bias_replica", "nfet_03v3_nvt", 7.0, 0.9),
)
LOWER_LOAD = matched(
    "lower_load", "ptap",
    Device("load_diode", "nfet_g5v0d10v5", 4.0, 20.0),
    Device("load", "nfet_g5v0d10v5", 4.0, 20.0),
)
LOWER_SINK = matched(
    "lower_sink", "ptap",
    Device("output_sink", "nfet_g5v0d10v5", 0.5, 16.0, fingers=4),
    Device("replica_sink", "nfet_g5v0d10v5", 0.5, 16.0),
    Device("boost_sink", "nfet_g5v0d10v5", 0.5, 14.0),
)
LOWER_HOLD = matched("lower_hold", "ptap", Device("hold", "nfet_g5v0d10v5", 10.0, 5.0, fingers=4))

FOLLOWER_STRUCTURES = (
    UPPER_LOAD, UPPER_NATIVE, UPPER_SENSE, UPPER_SINK, UPPER_HOLD,
    LOWER_SENSE, LOWER_TAIL, LOWER_HOLD_BOOST, LOWER_BOOST, LOWER_BOOST_REPLICA,
    LOWER_NATIVE, LOWER_LOAD, LOWER_SINK, LOWER_HOLD,
)


@dataclass(frozen=True)
class MimUnit:
    w: float
    l: float

    def check(self, where):
        if not MIM_RANGE[0] <= self.w <= MIM_RANGE[1] or not MIM_RANGE[0] <= self.l <= MIM_RANGE[1]:
            raise SpecError(f"{where}: cap_mim_m3_1 of {self.w:g} x {self.l:g} um is outside {MIM_RANGE[0]:g} to {MIM_RANGE[1]:g} um")
        return self

    def capacitance_ff(self):
        """The kit's nominal capacitance, 2 fF/um2 over the plate grown by 0.15 um."""
        return MIM_AREA_FF * (self.w + MIM_GROWTH) * (self.l + MIM_GROWTH)


MIM_RANGE = (2.0, 30.0)
MIM_AREA_FF = 2.0
MIM_GROWTH = 0.15

# Unit geometry of the headstage capacitors. Cs is four units of 250 fF and
# Cf540 two of 270 fF, both above 10 um so that the cap corner's edge growth
# stays small (review finding 6). Cf60 is a single unit.
MIM_UNITS = {
    "cs": MimUnit(11.03, 11.03),
    "cf540": MimUnit(11.47, 11.47),
    "cf60": MimUnit(5.33, 5.33),
    "dummy": MimUnit(11.03, 11.03),
}

# Share of each top plate under its via3 contact, in percent. Magic extracts
# the metal4 over the plate as wiring to the bottom plate, 11.4 fF on a
# 250 fF unit at full cover and 2.6 fF at 10 %, although the plate shields it.
MIM_CONTACT_COVERAGE = 10

# Common-centroid core, surrounded in the layout by a ring of dummy units.
MIM_CORE = (
    ("cs", "dummy", "cs"),
    ("cf540", "cf60", "cf540"),
    ("cs", "dummy", "cs"),
)


def mim_unit(name):
    try:
        return MIM_UNITS[name].check(f"mim unit {name}")
    except KeyError:
        raise SpecError(f"no MiM unit {name!r} in the primitive spec") from None


# Capacitors of a comparator. Cs, about 200 fF, holds the first stage's
# auto-zero charge between the plate and G1, and Cc couples the first stage's
# output Y1 into the second stage's gate G2. Neither is matched to anything.
COMPARATOR_MIM_UNITS = {
    "cs": MimUnit(9.85, 9.85),
    "cc": MimUnit(2.0, 2.0),
}

# Top and bottom plate nets of each comparator capacitor
COMPARATOR_MIM_PLATES = {"cs": ("G1", "PLATE"), "cc": ("G2", "Y1")}


def comparator_mim_unit(name):
    try:
        return COMPARATOR_MIM_UNITS[name].check(f"comparator mim unit {name}")
    except KeyError:
        raise SpecError(f"no comparator MiM unit {name!r} in the primitive spec") from None


# Resistor strings. Each section is a row of equal straight strips of one kit
# width, with dummy strips of its own length at both ends of the row.
RESISTOR_WIDTHS = {
    "res_xhigh_po": (0.35, 0.69, 1.41, 2.85, 5.73),
}
RESISTOR_LENGTH_MIN = 0.5


@dataclass(frozen=True)
class ResistorSection:
    name: str
    length: float
    strips: int
    dummies: int = 1
    taps: str = ""

    def tap_names(self):
        """Names of the nodes from the bottom of its first strip to the top of its last, for a tapped section."""
        return [f"{self.taps}{index}" for index in range(self.strips + 1)] if self.taps else []


@dataclass(frozen=True)
class ResistorString:
    """Sections in series from VSS upwards, all of one width, in one guard ring."""

    name: str
    model: str
    w: float
    sections: tuple
    ring: str = "ptap"

    def check(self):
        if self.model not in RESISTOR_WIDTHS:
            raise SpecError(f"{self.name}: unknown resistor {self.model!r}, the kit offers {', '.join(sorted(RESISTOR_WIDTHS))}")
        widths = RESISTOR_WIDTHS[self.model]
        if not any(abs(self.w - width) < 1e-9 for width in widths):
            raise SpecError(f"{self.name}: {self.model} W = {self.w:g} um is not one of the kit's widths {', '.join(f'{width:g}' for width in widths)} um")
        if self.ring != "ptap":
            raise SpecError(f"{self.name}: a resistor string on the substrate needs a ptap ring, not {self.ring!r}")
        if not self.sections:
            raise SpecError(f"{self.name}: a resistor string needs at least one section")
        for section in self.sections:
            where = f"{self.name}.{section.name}"
            if not isinstance(section.strips, int) or section.strips < 1:
                raise SpecError(f"{where}: strips must be a whole number of at least 1, not {section.strips!r}")
            if not isinstance(section.dummies, int) or section.dummies < 1:
                raise SpecError(f"{where}: a matched section needs at least one dummy strip at each end, not {section.dummies!r}")
            if section.length < RESISTOR_LENGTH_MIN:
                raise SpecError(f"{where}: {self.model} L = {section.length:g} um is below the kit's {RESISTOR_LENGTH_MIN:g} um")
        names = [section.name for section in self.sections]
        if len(set(names)) != len(names):
            raise SpecError(f"{self.name}: section names repeat")
        taps = [tap for section in self.sections for tap in section.tap_names()]
        if len(set(taps)) != len(taps):
            raise SpecError(f"{self.name}: tap names repeat")
        return self

    @property
    def device(self):
        """The kit's cell of this width, as its symbol and its generator name it."""
        return f"{self.model}_{self.w:.2f}".replace(".", "p")

    def section(self, name):
        for section in self.sections:
            if section.name == name:
                return section
        raise SpecError(f"{self.name}: no section {name!r}")


# Threshold ladder, about 1 uA from AVDD at 3.3 V. The fine sections give the
# compare voltages in 7.5 mV steps, centred on 1.1028 V and 2.1053 V at 3.3 V
# (changes to the plan, section "Threshold trim"). Every section is 2.85 um
# wide, so that each coarse section has 3000 um2 or more of body.
LADDER = ResistorString(
    name="ladder",
    model="res_xhigh_po",
    w=2.85,
    sections=(
        ResistorSection("coarse_low", 65.9, 21),
        ResistorSection("fine_low", 10.47, 31, taps="LO"),
        ResistorSection("coarse_middle", 67.55, 16),
        ResistorSection("fine_high", 10.47, 31, taps="UP"),
        ResistorSection("coarse_high", 65.86, 23),
    ),
)

RESISTOR_STRINGS = {LADDER.name: LADDER}


def resistor_string(name):
    try:
        return RESISTOR_STRINGS[name].check()
    except KeyError:
        raise SpecError(f"no resistor string {name!r} in the primitive spec") from None


STRUCTURES = {
    s.name: s for s in (
        MIRROR_N, MIRROR_P, INVERTER_P, INVERTER_N, SWITCH_P, SWITCH_TG_P, SWITCH_TG_N, SWITCH_N, SWITCH_PWELL,
        TRIM_INVERTER_P, TRIM_INVERTER_N,
    ) + FOLLOWER_STRUCTURES + COMPARATOR_SWITCH_STRUCTURES + COMPARATOR_STRUCTURES
}

CELLS = {
    "mirror": ("mirror_n", "mirror_p"),
    "cascode_inverter": ("inverter_p", "inverter_n"),
    "compensated_switch_p": ("switch_p",),
    "compensated_switch_tg": ("switch_tg_p", "switch_tg_n"),
    "compensated_switch_n": ("switch_n",),
    "compensated_switch_pwell": ("switch_pwell",),
    "trim_inverter": ("trim_inverter_p", "trim_inverter_n"),
    "follower_upper": ("upper_load", "upper_native", "upper_sense", "upper_sink", "upper_hold"),
    "follower_lower": (
        "lower_sense", "lower_tail", "lower_hold_boost", "lower_boost", "lower_boost_replica",
        "lower_native", "lower_load", "lower_sink", "lower_hold",
    ),
    "compensated_switch_t": ("t_switch_p", "t_switch_n"),
    "level_shifter": ("shifter_input_p", "shifter_n", "shifter_p"),
    "comparator_first_stage": ("first_stage_p", "first_stage_n"),
    "comparator_second_stage": ("second_stage_p", "second_stage_n"),
    "comparator_latch_rising": ("latch_rising_p", "latch_rising_n"),
    "comparator_latch_falling": ("latch_falling_p", "latch_falling_n"),
}


def check_all(structures=None):
    for structure in (structures or STRUCTURES).values():
        structure.check()
    return True


def structure(name):
    try:
        return STRUCTURES[name].check()
    except KeyError:
        raise SpecError(f"no structure {name!r} in the primitive spec") from None
