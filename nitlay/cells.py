"""Floor plans of the primitives: port order, structures from top to bottom, and the nets of each device."""

from dataclasses import dataclass, field

from nitlay import spec as specs


@dataclass(frozen=True)
class Wells:
    """Nets of an isolated p-well and of the deep n-well around it."""

    pwell: str
    deep_nwell: str


@dataclass(frozen=True)
class CellPlan:
    name: str
    ports: tuple
    structures: tuple
    nets: dict
    wells: dict = field(default_factory=dict)
    # net of each n-well that is not tied to AVDD, by structure
    bodies: dict = field(default_factory=dict)
    # ports that join no device, labelled on a stub of their trunk
    open_ports: tuple = ()


MIRROR = CellPlan(
    name="mirror",
    ports=("AVDD", "VSS", "IBIAS", "VCP"),
    structures=(
        ("mirror_p", (("cascode_bias_top", "cascode_bias_diode"),)),
        ("mirror_n", (("reference_cascode", "cascode_bias_cascode"), ("reference", "cascode_bias"))),
    ),
    nets={
        # drain, gate, source
        "cascode_bias_top": ("cascode_bias_mid", "VCP", "AVDD"),
        "cascode_bias_diode": ("VCP", "VCP", "cascode_bias_mid"),
        "reference_cascode": ("IBIAS", "IBIAS", "reference_mid"),
        "reference": ("reference_mid", "IBIAS", "VSS"),
        "cascode_bias_cascode": ("VCP", "IBIAS", "cascode_sink_mid"),
        "cascode_bias": ("cascode_sink_mid", "IBIAS", "VSS"),
    },
)

# The ports give the order of the metal3 trunks. VSS stands between G and Y,
# because any capacitance from Y to G acts as feedback capacitance, multiplied
# by the capacitance at IN over Cs.
CASCODE_INVERTER = CellPlan(
    name="cascode_inverter",
    ports=("AVDD", "G", "VSS", "Y", "VBN", "VCP"),
    structures=(
        ("inverter_p", (("cascode", "input", "cascode"),)),
        ("inverter_n", (("source_cascode",), ("source",))),
    ),
    nets={
        "input": ("P1", "G", "AVDD"),
        "cascode": ("Y", "VCP", "P1"),
        "source_cascode": ("Y", "VBN", "N1"),
        "source": ("N1", "VBN", "VSS"),
    },
)

# A switch device's nets are drain, gate, source and the gate of its dummies.
# The pfet conducts while PHIB is low, the nfet while PHI is high. AVDD
# stands between the trunks of S1, which are G and Y in the headstage.
COMPENSATED_SWITCH_P = CellPlan(
    name="compensated_switch_p",
    ports=("A", "AVDD", "B", "PHI", "PHIB"),
    structures=(("switch_p", (("main",),)),),
    nets={"main": ("B", "PHIB", "A", "PHI")},
)

COMPENSATED_SWITCH_TG = CellPlan(
    name="compensated_switch_tg",
    ports=("A", "B", "PHI", "PHIB", "AVDD", "VSS"),
    structures=(("switch_tg_p", (("main_p",),)), ("switch_tg_n", (("main_n",),))),
    nets={"main_p": ("B", "PHIB", "A", "PHI"), "main_n": ("B", "PHI", "A", "PHIB")},
)

# The switch of the lower trim tree. VSS stands between the trunks of A and B.
COMPENSATED_SWITCH_N = CellPlan(
    name="compensated_switch_n",
    ports=("A", "VSS", "B", "PHI", "PHIB"),
    structures=(("switch_n", (("main",),)),),
    nets={"main": ("B", "PHI", "A", "PHIB")},
)

# S2a. A is VCMD and ties the p-well, B is IN, and AVDD biases the deep n-well.
# The ports give the order of the trunks, so that the phases stand farthest
# from B, which is IN in the headstage.
COMPENSATED_SWITCH_PWELL = CellPlan(
    name="compensated_switch_pwell",
    ports=("B", "A", "AVDD", "PHI", "PHIB"),
    structures=(("switch_pwell", (("main",),)),),
    nets={"main": ("B", "PHI", "A", "PHIB")},
    wells={"switch_pwell": Wells(pwell="A", deep_nwell="AVDD")},
)

# Compare-voltage followers. The replica fingers stand in the middle of the
# output's row, and each sense pair is split about its centre. The upper
# follower needs no pfet bias, so its VCP port joins nothing inside the cell.
FOLLOWER_UPPER = CellPlan(
    name="follower_upper",
    ports=("AVDD", "VSS", "IN", "OUT", "VBN", "VCP"),
    structures=(
        ("upper_load", (("load_diode", "load"),)),
        ("upper_native", (("output", "replica", "output"),)),
        ("upper_sense", (("sense", "sense_replica", "sense"),)),
        ("upper_sink", (("output_sink",), ("replica_sink", "tail"))),
        ("upper_hold", (("hold",),)),
    ),
    nets={
        "load_diode": ("SENSE", "SENSE", "AVDD"),
        "load": ("G", "SENSE", "AVDD"),
        "output": ("AVDD", "G", "OUT"),
        "replica": ("AVDD", "G", "R"),
        "sense": ("SENSE", "IN", "TAIL"),
        "sense_replica": ("G", "R", "TAIL"),
        "output_sink": ("OUT", "VBN", "VSS"),
        "replica_sink": ("R", "VBN", "VSS"),
        "tail": ("TAIL", "VBN", "VSS"),
        "hold": ("VSS", "G", "VSS"),
    },
    open_ports=("VCP",),
)

FOLLOWER_LOWER = CellPlan(
    name="follower_lower",
    ports=("AVDD", "VSS", "IN", "OUT", "VBN", "VCP"),
    structures=(
        ("lower_sense", (("sense", "sense_replica", "sense"),)),
        ("lower_tail", (("tail_top", "tail_middle"), ("tail_bottom",))),
        ("lower_hold_boost", (("hold_boost",),)),
        ("lower_boost", (("boost",),)),
        ("lower_boost_replica", (("boost_replica", "boost_bias"),)),
        ("lower_native", (("output", "replica", "output", "bias_replica"),)),
        ("lower_load", (("load_diode", "load"),)),
        ("lower_sink", (("output_sink",), ("replica_sink", "boost_sink"))),
        ("lower_hold", (("hold",),)),
    ),
    nets={
        "sense": ("SENSE", "IN", "TAIL"),
        "sense_replica": ("G", "R", "TAIL"),
        "tail_top": ("TAIL_1", "VCP", "AVDD"),
        "tail_middle": ("TAIL_2", "VCP", "TAIL_1"),
        "tail_bottom": ("TAIL", "VCP", "TAIL_2"),
        "hold_boost": ("AVDD", "GB", "AVDD"),
        "boost": ("VSS", "GB", "OUT"),
        "boost_replica": ("VSS", "GB", "R"),
        "boost_bias": ("GB", "GB", "RB"),
        "output": ("AVDD", "G", "OUT"),
        "replica": ("AVDD", "G", "R"),
        "bias_replica": ("AVDD", "G", "RB"),
        "load_diode": ("SENSE", "SENSE", "VSS"),
        "load": ("G", "SENSE", "VSS"),
        "output_sink": ("OUT", "VBN", "VSS"),
        "replica_sink": ("R", "VBN", "VSS"),
        "boost_sink": ("GB", "VBN", "VSS"),
        "hold": ("VSS", "G", "VSS"),
    },
    bodies={"lower_boost": "OUT", "lower_boost_replica": "R"},
)

# Complement of one static trim bit. The pfet's n-well is on DVDD, its own
# supply, rather than on AVDD.
TRIM_INVERTER = CellPlan(
    name="trim_inverter",
    ports=("A", "Y", "DVDD", "VSS"),
    structures=(("trim_inverter_p", (("pull_up",),)), ("trim_inverter_n", (("pull_down",),))),
    nets={"pull_up": ("Y", "A", "DVDD"), "pull_down": ("Y", "A", "VSS")},
    bodies={"trim_inverter_p": "DVDD"},
)

# Pfet T-switch. The inner pfet and its dummy face A, the comparator's gate
# node, and the outer pfet faces B. The fourth net of the inner pfet is the
# gate of its dummy. The ports give the order of the trunks, so that A stands
# next to the ring and the phase trunks farthest from it.
COMPENSATED_SWITCH_T = CellPlan(
    name="compensated_switch_t",
    ports=("A", "AVDD", "B", "VSS", "INNERB", "DUMMY", "OUTERB", "SHUNT"),
    structures=(("t_switch_p", (("inner", "outer"),)), ("t_switch_n", (("shunt",),))),
    nets={
        "inner": ("M", "INNERB", "A", "DUMMY"),
        "outer": ("B", "OUTERB", "M"),
        "shunt": ("M", "SHUNT", "VSS"),
    },
)

# Level shifter of one phase. Y follows A and YB is its complement, both
# swinging from VSS to AVDD. The input inverter's n-well is on DVDD.
LEVEL_SHIFTER = CellPlan(
    name="level_shifter",
    ports=("A", "Y", "YB", "AVDD", "DVDD", "VSS"),
    structures=(
        ("shifter_input_p", (("input_pull_up",),)),
        ("shifter_n", (("pull_down", "pull_down_complement"), ("input_pull_down",))),
        ("shifter_p", (("pull_up", "pull_up_complement"),)),
    ),
    nets={
        "input_pull_up": ("AB", "A", "DVDD"),
        "input_pull_down": ("AB", "A", "VSS"),
        "pull_down": ("Y", "AB", "VSS"),
        "pull_down_complement": ("YB", "A", "VSS"),
        "pull_up": ("Y", "YB", "AVDD"),
        "pull_up_complement": ("YB", "Y", "AVDD"),
    },
    bodies={"shifter_input_p": "DVDD"},
)

PLANS = {
    plan.name: plan
    for plan in (
        MIRROR, CASCODE_INVERTER, COMPENSATED_SWITCH_P, COMPENSATED_SWITCH_TG, COMPENSATED_SWITCH_N,
        COMPENSATED_SWITCH_PWELL, TRIM_INVERTER, FOLLOWER_UPPER, FOLLOWER_LOWER,
        COMPENSATED_SWITCH_T, LEVEL_SHIFTER,
    )
}


def plan(name):
    try:
        return PLANS[name]
    except KeyError:
        raise specs.SpecError(f"no cell {name!r}; the built cells are {', '.join(sorted(PLANS))}") from None
