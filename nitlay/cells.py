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
    # metal2 tracks below a structure's row, nearest first, where first use would order them badly
    tracks: dict = field(default_factory=dict)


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
# next to the ring and the phase trunks farthest from it. M falls to VSS
# after A is held, so its track stands behind B's, away from A's.
COMPENSATED_SWITCH_T = CellPlan(
    name="compensated_switch_t",
    ports=("A", "AVDD", "B", "VSS", "INNERB", "DUMMY", "OUTERB", "SHUNT"),
    structures=(("t_switch_p", (("inner", "outer"),)), ("t_switch_n", (("shunt",),))),
    nets={
        "inner": ("M", "INNERB", "A", "DUMMY"),
        "outer": ("B", "OUTERB", "M"),
        "shunt": ("M", "SHUNT", "VSS"),
    },
    tracks={"t_switch_p": ("A", "B", "M")},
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

# Gain stages of the comparator. As in the integrator inverter, VSS stands
# between the trunks of G and Y.
def comparator_stage(name, structures):
    p, n = structures
    return CellPlan(
        name=name,
        ports=("AVDD", "G", "VSS", "Y", "VBN", "VCP"),
        structures=((p, (("input", "cascode"),)), (n, (("source_cascode",), ("source",)))),
        nets=CASCODE_INVERTER.nets,
    )


COMPARATOR_FIRST_STAGE = comparator_stage("comparator_first_stage", ("first_stage_p", "first_stage_n"))
COMPARATOR_SECOND_STAGE = comparator_stage("comparator_second_stage", ("second_stage_p", "second_stage_n"))

# Latches of the comparator. A low SETB sets Q high through the NAND latch,
# and a low CLRB clears it. While BLANKB is low, the gate that reads IN holds
# its output at the idle level with one of its stacks open, so that IN near
# mid-rail draws no current from DVDD.
NAND_LATCH_NETS = {
    "q_set_pull_up": ("Q", "SETB", "DVDD"),
    "q_feedback_pull_up": ("Q", "QB", "DVDD"),
    "q_set_pull_down": ("Q", "SETB", "Q_STACK"),
    "q_feedback_pull_down": ("Q_STACK", "QB", "VSS"),
    "qb_clear_pull_up": ("QB", "CLRB", "DVDD"),
    "qb_feedback_pull_up": ("QB", "Q", "DVDD"),
    "qb_clear_pull_down": ("QB", "CLRB", "QB_STACK"),
    "qb_feedback_pull_down": ("QB_STACK", "Q", "VSS"),
}
NAND_LATCH_UP = ("q_set_pull_up", "q_feedback_pull_up", "qb_clear_pull_up", "qb_feedback_pull_up")
NAND_LATCH_DOWN = ("q_set_pull_down", "q_feedback_pull_down", "qb_clear_pull_down", "qb_feedback_pull_down")
LATCH_PORTS = ("IN", "BLANKB", "CLRB", "Q", "DVDD", "VSS")

COMPARATOR_LATCH_RISING = CellPlan(
    name="comparator_latch_rising",
    ports=LATCH_PORTS,
    structures=(
        ("latch_rising_p", (("set_in_pull_up", "set_blank_pull_up") + NAND_LATCH_UP,)),
        ("latch_rising_n", (("set_in_pull_down", "set_blank_pull_down") + NAND_LATCH_DOWN,)),
    ),
    nets={
        "set_in_pull_up": ("SETB", "IN", "DVDD"),
        "set_blank_pull_up": ("SETB", "BLANKB", "DVDD"),
        "set_in_pull_down": ("SETB", "IN", "SET_STACK"),
        "set_blank_pull_down": ("SET_STACK", "BLANKB", "VSS"),
        **NAND_LATCH_NETS,
    },
    bodies={"latch_rising_p": "DVDD"},
)

COMPARATOR_LATCH_FALLING = CellPlan(
    name="comparator_latch_falling",
    ports=LATCH_PORTS,
    structures=(
        ("latch_falling_p", (("blank_pull_up", "set_in_pull_up", "set_blank_pull_up", "setb_pull_up") + NAND_LATCH_UP,)),
        ("latch_falling_n", (
            ("blank_pull_down", "set_in_pull_down", "set_blank_pull_down", "setb_pull_down"),
            NAND_LATCH_DOWN,
        )),
    ),
    nets={
        "blank_pull_up": ("BLANK", "BLANKB", "DVDD"),
        "blank_pull_down": ("BLANK", "BLANKB", "VSS"),
        "set_in_pull_up": ("SET_STACK", "IN", "DVDD"),
        "set_blank_pull_up": ("SET", "BLANK", "SET_STACK"),
        "set_in_pull_down": ("SET", "IN", "VSS"),
        "set_blank_pull_down": ("SET", "BLANK", "VSS"),
        "setb_pull_up": ("SETB", "SET", "DVDD"),
        "setb_pull_down": ("SETB", "SET", "VSS"),
        **NAND_LATCH_NETS,
    },
    bodies={"latch_falling_p": "DVDD"},
)

PLANS = {
    plan.name: plan
    for plan in (
        MIRROR, CASCODE_INVERTER, COMPENSATED_SWITCH_P, COMPENSATED_SWITCH_TG, COMPENSATED_SWITCH_N,
        COMPENSATED_SWITCH_PWELL, TRIM_INVERTER, FOLLOWER_UPPER, FOLLOWER_LOWER,
        COMPENSATED_SWITCH_T, LEVEL_SHIFTER,
        COMPARATOR_FIRST_STAGE, COMPARATOR_SECOND_STAGE, COMPARATOR_LATCH_RISING, COMPARATOR_LATCH_FALLING,
    )
}


def plan(name):
    try:
        return PLANS[name]
    except KeyError:
        raise specs.SpecError(f"no cell {name!r}; the built cells are {', '.join(sorted(PLANS))}") from None
