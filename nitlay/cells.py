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
    rails: dict = field(default_factory=dict)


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

# Complement of one static trim bit. The pfet's n-well is on DVDD, its own
# supply, rather than on AVDD.
TRIM_INVERTER = CellPlan(
    name="trim_inverter",
    ports=("A", "Y", "DVDD", "VSS"),
    structures=(("trim_inverter_p", (("pull_up",),)), ("trim_inverter_n", (("pull_down",),))),
    nets={"pull_up": ("Y", "A", "DVDD"), "pull_down": ("Y", "A", "VSS")},
    rails={"trim_inverter_p": "DVDD"},
)

PLANS = {
    plan.name: plan
    for plan in (MIRROR, CASCODE_INVERTER, COMPENSATED_SWITCH_P, COMPENSATED_SWITCH_TG, COMPENSATED_SWITCH_N,
                 COMPENSATED_SWITCH_PWELL, TRIM_INVERTER)
}


def plan(name):
    try:
        return PLANS[name]
    except KeyError:
        raise specs.SpecError(f"no cell {name!r}; the built cells are {', '.join(sorted(PLANS))}") from None
