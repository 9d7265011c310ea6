"""Writes the Magic Tcl that draws the device cells and the primitives."""

import argparse
import sys
from pathlib import Path

from nitlay import block, cells, comparator, mim, resistor, spec as specs, trim_ladder
from nitlay.layout import CellLayout, device_cell, device_params
from nitlay.magic import Script


def devices_script():
    specs.check_all()
    script = Script(microns=False)
    seen = set()
    for structure in specs.STRUCTURES.values():
        for device in structure.drawn_devices():
            cell = device_cell(device)
            if cell not in seen:
                seen.add(cell)
                script.draw_device(cell, device.model, device_params(device))
    mim.devices_script(script)
    resistor.devices_script(script)
    return script


def cell_script(name, device_folder, gds):
    if name == block.CELL:
        script = block.HeadstageLayout(device_folder).build()
        script.save(name, gds)
        return script
    if name in comparator.BLOCKS:
        script = comparator.layout(name, device_folder).build()
        script.save(name, gds)
        return script
    if name == trim_ladder.CELL:
        script = trim_ladder.TrimLadderLayout(device_folder).build()
        script.save(name, gds)
        return script
    if name == resistor.CELL:
        script = resistor.LadderLayout(device_folder).build()
        script.save(name, gds)
        return script
    if name == "mim_array":
        script = mim.MimLayout(device_folder).build()
        script.save(name, gds)
        return script
    if name == mim.PAIR_CELL:
        script = mim.CapacitorPairLayout(device_folder).build()
        script.save(name, gds)
        return script
    plan = cells.plan(name)
    layout = CellLayout(plan.name, plan.ports, plan.structures, plan.nets, device_folder, plan.wells, plan.bodies, plan.open_ports, plan.tracks)
    script = layout.build()
    script.save(plan.name, gds)
    return script


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nitlay.build")
    sub = parser.add_subparsers(dest="what", required=True)
    devices = sub.add_parser("devices", help="Tcl that draws every device cell of the spec")
    devices.add_argument("tcl")
    cell = sub.add_parser("cell", help="Tcl that draws one primitive or block")
    cell.add_argument("name")
    cell.add_argument("tcl")
    cell.add_argument("--devices", required=True, help="folder of the device cells and of the built subcells")
    cell.add_argument("--gds", required=True)
    args = parser.parse_args(argv)

    try:
        if args.what == "devices":
            script = devices_script()
        else:
            script = cell_script(args.name, args.devices, str(Path(args.gds).resolve()))
    except (specs.SpecError, ValueError, FileNotFoundError) as error:
        print(f"nitlay.build: {error}", file=sys.stderr)
        return 1
    Path(args.tcl).parent.mkdir(parents=True, exist_ok=True)
    Path(args.tcl).write_text(script.text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
