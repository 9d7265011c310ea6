import os
import re
import subprocess
from pathlib import Path

import pytest

from nitlay import ladder, resistor, spec

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/res_ladder.spice"
TAPS = resistor.ports()[2:]
VALUE = re.compile(r"^(\S+) = (\S+)$", re.M)

LADDER_DECK = """* res_ladder taps at tt
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {netlist}
.option gmin=1e-15 abstol=1e-15
.temp 27
xdut {ports} res_ladder
vdd AVDD 0 {avdd}
vss VSS 0 0
.control
set numdgt=10
op
{prints}
let current = -i(vdd)
print current
.endc
.end
"""

STRIP_DECK = """* one res_xhigh_po_2p85 strip of each length at tt
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.option gmin=1e-15 abstol=1e-15
.temp 27
{strips}
.control
set numdgt=10
op
{prints}
.endc
.end
"""


def values(text, names):
    """The number printed under each name, which ngspice prints in lower case; a name missing or not a number fails."""
    found = {name.lower(): value for name, value in VALUE.findall(text)}
    missing = [name for name in names if name.lower() not in found]
    assert not missing, f"ngspice printed no {', '.join(missing)}"
    try:
        return {name: float(found[name.lower()]) for name in names}
    except ValueError as error:
        raise AssertionError(f"ngspice printed something that is not a number: {error}") from None


def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing: run `make netlist` first")
    prints = "\n".join(f"print v({tap})" for tap in TAPS)
    deck = LADDER_DECK.format(pdk=os.environ["PDK_ROOT"], netlist=NETLIST, ports=" ".join(resistor.ports()), avdd=3.3, prints=prints)
    found = values(ngspice(tmp_path_factory.mktemp("ladder"), deck), [*(f"v({tap})" for tap in TAPS), "current"])
    return {tap: found[f"v({tap})"] for tap in TAPS} | {"current": found["current"]}


def test_values_must_all_be_printed_as_numbers():
    assert values("LO0 = 1.5\nLO1 = 2e-3\n", ["LO0", "LO1"]) == {"LO0": 1.5, "LO1": 0.002}
    assert values("v(lo0) = 1.5\n", ["v(LO0)"]) == {"v(LO0)": 1.5}
    with pytest.raises(AssertionError, match="printed no LO1"):
        values("LO0 = 1.5\n", ["LO0", "LO1"])
    with pytest.raises(AssertionError, match="not a number"):
        values("LO0 = 1.5\nLO1 = nope\n", ["LO0", "LO1"])


def test_one_strip_of_each_length_against_the_kit_constants(tmp_path):
    lengths = sorted({section.length for section in spec.LADDER.sections})
    w = spec.LADDER.w
    device = f"sky130_fd_pr__{spec.LADDER.device}"
    # each strip with its upper terminal at 0 V and at 3 V above the substrate
    strips = []
    prints = []
    for index, length in enumerate(lengths):
        for upper in (0.0, 3.0):
            name = f"s{index}_{int(upper)}"
            strips.append(f"x{name} {name}_low {name}_high 0 {device} l={length:g}")
            strips.append(f"vlow_{name} {name}_low 0 {upper - 0.01}")
            strips.append(f"vhigh_{name} {name}_high 0 {upper}")
            prints.append(f"let {name} = -0.01 / i(vhigh_{name})")
            prints.append(f"print {name}")
    text = ngspice(tmp_path, STRIP_DECK.format(pdk=os.environ["PDK_ROOT"], strips="\n".join(strips), prints="\n".join(prints)))
    names = [f"s{index}_{int(upper)}" for index in range(len(lengths)) for upper in (0.0, 3.0)]
    found = values(text, names)
    for index, length in enumerate(lengths):
        for upper in (0.0, 3.0):
            # ngspice runs the body as a voltage-dependent resistor and leaves out its tc
            expected = ladder.strip_ohms(length, w, upper, temp=27, body_tc=False)
            print(f"L = {length:g} um at {upper:g} V: ngspice {found[f's{index}_{int(upper)}']:.1f} ohm, kit constants {expected:.1f} ohm")
            assert found[f"s{index}_{int(upper)}"] == pytest.approx(expected, rel=2e-4)


def test_tap_table_within_one_millivolt_of_the_schematic_at_tt(simulated):
    table = ladder.tap_voltages(3.3, temp=27)
    worst = max(TAPS, key=lambda tap: abs(table[tap] - simulated[tap]))
    print(f"worst tap {worst}: table {table[worst] * 1e3:.3f} mV, ngspice {simulated[worst] * 1e3:.3f} mV")
    for tap in TAPS:
        assert table[tap] == pytest.approx(simulated[tap], abs=1e-3), tap


@pytest.mark.parametrize("prefix, centre", [("LO", 1.1028), ("UP", 2.1053)])
def test_fine_sections_centred_within_half_a_millivolt(simulated, prefix, centre):
    taps = [simulated[f"{prefix}{index}"] for index in range(32)]
    mean = sum(taps) / len(taps)
    steps = [high - low for low, high in zip(taps, taps[1:])]
    print(f"{prefix}: mean {mean * 1e3:.3f} mV, steps {min(steps) * 1e3:.4f} to {max(steps) * 1e3:.4f} mV")
    assert mean == pytest.approx(centre, abs=0.5e-3)
    assert all(step == pytest.approx(7.5e-3, abs=0.05e-3) for step in steps)


def test_string_current_about_one_microampere(simulated):
    current = simulated["current"]
    print(f"string current at 3.3 V: {current * 1e6:.4f} uA")
    assert current == pytest.approx(1e-6, rel=0.02)
