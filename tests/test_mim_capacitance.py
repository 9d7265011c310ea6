import os
import re
import subprocess
from pathlib import Path

import pytest

from nitlay import spec

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 1e3

DECK = """* mim_array capacitance at tt
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {netlist}
.option gmin=1e-15 abstol=1e-15
.temp 27
xdut IN G OUT OUT540 VSS mim_array
vin IN 0 dc 0 ac 1
vg G 0 0
vout OUT 0 0
vout540 OUT540 0 0
vss VSS 0 0
.control
ac lin 1 {frequency} {frequency}
let cs = mag(i(vg)) / (2 * pi * {frequency})
let cf = mag(i(vout) + i(vout540)) / (2 * pi * {frequency})
echo "cs_ff = $&cs"
echo "cf_ff = $&cf"
.endc
.end
"""


def nominal_ff():
    units = spec.MIM_UNITS
    cores = [kind for row in spec.MIM_CORE for kind in row]
    cs = cores.count("cs") * units["cs"].capacitance_ff()
    cf = cores.count("cf60") * units["cf60"].capacitance_ff() + cores.count("cf540") * units["cf540"].capacitance_ff()
    return cs, cf


@pytest.fixture(scope="module")
def extracted():
    if not (ROOT / "build/gds/mim_array.gds").is_file():
        pytest.fail("build/gds/mim_array.gds is missing: run `make layout` first")
    run = subprocess.run(["signoff", "extract", "signoff/nitlay.toml", "mim_array"], cwd=ROOT, capture_output=True, text=True)
    netlist = ROOT / "build/extracted/mim_array.spice"
    assert run.returncode == 0 and netlist.is_file(), run.stdout + run.stderr
    return netlist.read_text()


def measure(netlist_text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "mim_array.spice").write_text(netlist_text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "deck.sp").write_text(DECK.format(pdk=os.environ["PDK_ROOT"], netlist=folder / "mim_array.spice", frequency=FREQUENCY))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    values = dict(re.findall(r"^(cs_ff|cf_ff) = (\S+)$", run.stdout, re.M))
    assert run.returncode == 0 and len(values) == 2, run.stdout[-2000:] + run.stderr[-2000:]
    return float(values["cs_ff"]) * 1e15, float(values["cf_ff"]) * 1e15


def without_wiring(text):
    return "\n".join(line for line in text.splitlines() if not re.match(r"^Cw\d+ ", line))


def test_nominal_values_by_hand():
    cs, cf = nominal_ff()
    assert cs == pytest.approx(4 * 2.0 * 11.18 * 11.18, rel=1e-9)
    assert cf == pytest.approx(2.0 * 5.48 * 5.48 + 2 * 2.0 * 11.62 * 11.62, rel=1e-9)
    assert 995 < cs < 1005 and 595 < cf < 605


def test_devices_of_the_extracted_array_give_the_formula(extracted, tmp_path):
    cs, cf = measure(without_wiring(extracted), tmp_path / "devices")
    nominal_cs, nominal_cf = nominal_ff()
    print(f"devices only: Cs {cs:.1f} fF against {nominal_cs:.1f} fF, Cf {cf:.1f} fF against {nominal_cf:.1f} fF")
    assert cs == pytest.approx(nominal_cs, rel=0.005)
    assert cf == pytest.approx(nominal_cf, rel=0.005)


def test_extracted_array_within_two_percent_of_the_formula(extracted, tmp_path):
    cs, cf = measure(extracted, tmp_path / "extracted")
    nominal_cs, nominal_cf = nominal_ff()
    print(f"extracted: Cs {cs:.1f} fF against {nominal_cs:.1f} fF, Cf {cf:.1f} fF against {nominal_cf:.1f} fF")
    assert cs == pytest.approx(nominal_cs, rel=0.02)
    assert cf == pytest.approx(nominal_cf, rel=0.02)
