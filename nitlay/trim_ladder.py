"""Floor plan and routing of the trim ladder: the string, its two switch trees, the bit inverters and the followers."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from nitlay.block import (CARRIERS, CELL_GAP, CHANNEL_MARGIN, EDGE_MARGIN, LABEL_LENGTH, RISER_PITCH, RISER_WIDTH,
                          SPACING, TRACK_PITCH, TRACK_WIDTH, VIA3, VIA3_LANDING, Channel, Instance, Placed, PlanError,
                          Wire, channel_height, describe, port_column, too_close)
from nitlay.magic import Box, Script, bounding, flatten, read_cell, um

CELL = "trim_ladder"
BITS = 5
TAPS = 2 ** BITS

PORTS = (("AVDD", "DVDD", "VSS", "VBN", "VCP") + tuple(f"TRIMP{k}" for k in range(BITS))
         + tuple(f"TRIMN{k}" for k in range(BITS)) + ("VTHP", "VTHN"))
SUPPLIES = ("AVDD", "DVDD", "VSS", "VBN", "VCP")


@dataclass(frozen=True)
class Tree:
    name: str
    switch: str
    supply: str
    section: str
    trim: str
    follower: str
    output: str

    def select(self, level, index):
        """PHI and PHIB of a switch. The odd switch of each pair passes when its bit is 1, the even one when it is 0.

        Both trees take the same nets, since the pfet's gate is PHIB and the nfet's PHI.
        """
        bit, complement = f"{self.trim}{level}", f"{self.trim}B{level}"
        return (bit, complement) if index % 2 else (complement, bit)

    def node(self, level, index):
        """The net that the pair of switches index and index ^ 1 of a level drives."""
        if level == BITS - 1:
            return f"{self.section}_SELECTED"
        return f"{self.section}_{level}_{index // 2}"

    def source(self, level, index):
        return f"{self.section}{index}" if level == 0 else self.node(level - 1, 2 * index)

    def switch_name(self, level, index):
        return f"{self.name}_{level}_{index}"

    def channel(self):
        """Tracks of the channel above the tree, first on top."""
        bits = [f"{self.trim}{k}" for k in range(BITS)] + [f"{self.trim}B{k}" for k in range(BITS)]
        rails = ["AVDD", "DVDD", "VSS"] if self.supply == "AVDD" else ["VSS", "DVDD", "AVDD"]
        return tuple(bits + rails + ["VBN", "VCP", self.output])


UPPER = Tree("upper", "compensated_switch_p", "AVDD", "UP", "TRIMP", "follower_upper", "VTHP")
LOWER = Tree("lower", "compensated_switch_n", "VSS", "LO", "TRIMN", "follower_lower", "VTHN")
TREES = (UPPER, LOWER)

LADDER = Instance("ladder", "res_ladder", {
    "AVDD": "AVDD", "VSS": "VSS",
    **{f"UP{i}": f"UP{i}" for i in range(TAPS)},
    **{f"LO{i}": f"LO{i}" for i in range(TAPS)},
})


def switch_instances(tree):
    instances = []
    for level in range(BITS):
        for index in range(TAPS >> level):
            phi, phib = tree.select(level, index)
            pins = {"A": tree.source(level, index), "B": tree.node(level, index), "PHI": phi, "PHIB": phib,
                    tree.supply: tree.supply}
            instances.append(Instance(tree.switch_name(level, index), tree.switch, pins))
    return instances


def inverter_instances(tree):
    return [Instance(f"{tree.name}_inverter_{k}", "trim_inverter",
                     {"A": f"{tree.trim}{k}", "Y": f"{tree.trim}B{k}", "DVDD": "DVDD", "VSS": "VSS"})
            for k in range(BITS)]


def follower_instance(tree):
    return Instance(f"{tree.name}_follower", tree.follower, {
        "AVDD": "AVDD", "VSS": "VSS", "IN": tree.node(BITS - 1, 0), "OUT": tree.output, "VBN": "VBN", "VCP": "VCP"})


INSTANCES = (LADDER,) + tuple(
    instance for tree in TREES
    for instance in switch_instances(tree) + inverter_instances(tree) + [follower_instance(tree)])

# Each level of a tree stands in two columns, the even switches of each pair
# on the left and the odd ones on the right, so that the PHI, PHIB and supply
# trunks of a column each carry one net from top to bottom. The switches of
# level k stand in every 2^k-th row.
COLUMN_GAP = CELL_GAP
ROW_GAP = CELL_GAP
TAP_CLEARANCE = CELL_GAP * 3
# The inverter's trunks stand this far right of the trunks of the column below.
INVERTER_OFFSET = CELL_GAP // 2
STACK_GAP = CELL_GAP * 2


class TrimLadderLayout:
    def __init__(self, cell_folder, instances=INSTANCES):
        self.cell_folder = Path(cell_folder)
        self.instances = {instance.name: instance for instance in instances}
        self.views = {}
        self.flat = {}
        self.placed = {}
        self.wires = []
        self.vias = []
        self.labels = {}
        self.channels = {}
        self.rows = {}

    # Placement

    def view(self, cell):
        if cell not in self.views:
            path = self.cell_folder / f"{cell}.mag"
            self.views[cell] = read_cell(path)
            found = flatten(path, sorted({name for names in CARRIERS.values() for name in names}))
            self.flat[cell] = {layer: [box for name in names for box in found[name]] for layer, names in CARRIERS.items()}
        return self.views[cell]

    def column(self, cell, pin):
        """A port's column in the cell's own coordinates."""
        view = self.view(cell)
        _, column, _ = port_column(view, self.flat[cell], pin)
        return column

    def place(self, name, left=None, right=None, top=None, bottom=None):
        instance = self.instances[name]
        outline = self.view(instance.cell).outline
        x = left - outline.x1 if left is not None else right - outline.x2
        y = top - outline.y2 if top is not None else bottom - outline.y1
        self.placed[name] = Placed(instance, self.view(instance.cell), self.flat[instance.cell], x, y)
        return self.placed[name]

    def place_tree(self, tree, left, top):
        """Inverters, the select channel and the switches of one tree, from its top edge down; returns its lowest point."""
        switch = self.view(tree.switch).outline
        inverter = self.view("trim_inverter").outline
        column_pitch = switch.width + COLUMN_GAP
        row_pitch = switch.height + ROW_GAP
        self.column_x = {}
        for level in range(BITS):
            for side in range(2):
                self.column_x[(tree.name, level, side)] = left + (2 * level + side) * column_pitch

        # inverters above the even column of their level, their trunks beside its trunks
        trunks_right = max(self.column(tree.switch, pin).x2 for pin in ("A", "B", "PHI", "PHIB", tree.supply)) - switch.x1
        inverter_trunks_left = min(self.column("trim_inverter", pin).x1 for pin in ("A", "Y", "DVDD", "VSS")) - inverter.x1
        for k in range(BITS):
            x = self.column_x[(tree.name, k, 0)] + trunks_right + INVERTER_OFFSET - inverter_trunks_left
            self.place(f"{tree.name}_inverter_{k}", left=x, top=top)
        inverters_bottom = min(self.placed[f"{tree.name}_inverter_{k}"].outline.y1 for k in range(BITS))

        channel = Channel(tree.name, tree.channel(), inverters_bottom - CELL_GAP // 2)
        self.channels[tree.name] = channel
        rows_top = channel.bottom - CELL_GAP // 2

        # switches, row 0 on top
        for level in range(BITS):
            for index in range(TAPS >> level):
                row = (index >> 1) << level
                self.rows[tree.switch_name(level, index)] = row
                self.place(tree.switch_name(level, index), left=self.column_x[(tree.name, level, index % 2)],
                           top=rows_top - row * row_pitch)
        lowest = rows_top - (TAPS // 2) * row_pitch + ROW_GAP

        # follower right of the tree, level with its top rows
        self.place(f"{tree.name}_follower", left=self.column_x[(tree.name, BITS - 1, 1)] + column_pitch + CELL_GAP, top=rows_top)
        return min(lowest, self.placed[f"{tree.name}_follower"].outline.y1)

    def floor_plan(self):
        ladder = self.view(LADDER.cell).outline
        self.place("ladder", left=0, top=0)
        trees_left = ladder.width + TAP_CLEARANCE
        bottom = self.place_tree(UPPER, trees_left, 0)
        bottom = self.place_tree(LOWER, trees_left, bottom - STACK_GAP)
        self.left = self.placed["ladder"].outline.x1 - EDGE_MARGIN
        cells_right = max(placed.outline.x2 for placed in self.placed.values())
        self.risers = {net: cells_right + EDGE_MARGIN + RISER_WIDTH // 2 + i * RISER_PITCH for i, net in enumerate(SUPPLIES)}
        self.right = max(self.risers.values()) + RISER_PITCH

    # Routing

    def wire(self, net, layer, box):
        self.wires.append(Wire(net, layer, box))

    def via3(self, net, x, y):
        landing = Box(x - VIA3_LANDING // 2, y - VIA3_LANDING // 2, x + VIA3_LANDING // 2, y + VIA3_LANDING // 2)
        self.vias.append((net, x, y))
        self.wire(net, "metal3", landing)
        self.wire(net, "metal4", landing)

    def reach(self, name, pin, y):
        """A metal3 port taken along its own column to height y, with a via up to metal4 there; returns its x."""
        port = self.placed[name].port(pin)
        if port.layer != "metal3":
            raise PlanError(f"{name}.{pin} is on {port.layer}, the trim ladder reaches ports on metal3")
        column = port.column
        low, high = min(column.y1, y - VIA3_LANDING // 2), max(column.y2, y + VIA3_LANDING // 2)
        if (low, high) != (column.y1, column.y2):
            self.wire(port.net, "metal3", Box(column.x1, low, column.x2, high))
        self.via3(port.net, column.center_x, y)
        return column.center_x

    def line(self, net, y, x1, x2):
        """A metal4 line between two vias at height y."""
        low, high = min(x1, x2), max(x1, x2)
        self.wire(net, "metal4", Box(low - VIA3_LANDING // 2, y - TRACK_WIDTH // 2, high + VIA3_LANDING // 2, y + TRACK_WIDTH // 2))

    def node_y(self, tree, row):
        """Height of the line that leaves the even switch of a row's pair."""
        placed = self.placed[tree.switch_name(0, 2 * row)]
        return placed.port("A").column.center_y

    def odd_y(self, tree, row):
        return self.node_y(tree, row) - TRACK_PITCH

    def route_tree(self, tree):
        channel = self.channels[tree.name]

        # taps onto the first level, the even tap of a pair on its node's line
        for tap in range(TAPS):
            row = tap // 2
            y = self.node_y(tree, row) if tap % 2 == 0 else self.odd_y(tree, row)
            x_tap = self.reach("ladder", f"{tree.section}{tap}", y)
            x_switch = self.reach(tree.switch_name(0, tap), "A", y)
            self.line(f"{tree.section}{tap}", y, x_tap, x_switch)

        # each pair's outputs and their way to the next level, or to the follower
        for level in range(BITS):
            for index in range(0, TAPS >> level, 2):
                even, odd = tree.switch_name(level, index), tree.switch_name(level, index + 1)
                net = tree.node(level, index)
                y = self.node_y(tree, self.rows[even])
                xs = [self.reach(even, "B", y), self.reach(odd, "B", y)]
                if level < BITS - 1:
                    xs.append(self.reach(tree.switch_name(level + 1, index // 2), "A", y))
                else:
                    xs.append(self.reach(f"{tree.name}_follower", "IN", y))
                self.line(net, y, min(xs), max(xs))

        # select and supply trunks of each column up to the channel
        for level in range(BITS):
            for side in range(2):
                names = [tree.switch_name(level, index) for index in range(side, TAPS >> level, 2)]
                for pin in ("PHI", "PHIB", tree.supply):
                    ports = [self.placed[name].port(pin) for name in names]
                    net = ports[0].net
                    y = channel.y(net)
                    column = ports[0].column
                    low = min(port.column.y1 for port in ports)
                    self.wire(net, "metal3", Box(column.x1, low, column.x2, y + VIA3_LANDING // 2))
                    self.via3(net, column.center_x, y)
                    channel.stop(net, column.center_x)

        # inverters down to the channel
        for k in range(BITS):
            name = f"{tree.name}_inverter_{k}"
            for pin in ("A", "Y", "DVDD", "VSS"):
                net = self.placed[name].instance.pins[pin]
                channel.stop(net, self.reach(name, pin, channel.y(net)))

        # follower up to the channel
        follower = f"{tree.name}_follower"
        for pin in ("AVDD", "VSS", "VBN", "VCP", "OUT"):
            net = self.placed[follower].instance.pins[pin]
            channel.stop(net, self.reach(follower, pin, channel.y(net)))

    def route(self):
        for tree in TREES:
            self.route_tree(tree)

        # the string's ends: AVDD on the upper channel, VSS on the lower one
        for pin, tree in (("AVDD", UPPER), ("VSS", LOWER)):
            channel = self.channels[tree.name]
            channel.stop(pin, self.reach("ladder", pin, channel.y(pin)))

        # supply risers join the two channels at the right edge
        for net, x in self.risers.items():
            ys = [channel.y(net) for channel in self.channels.values()]
            self.wire(net, "metal3", Box(x - RISER_WIDTH // 2, min(ys) - VIA3_LANDING // 2, x + RISER_WIDTH // 2, max(ys) + VIA3_LANDING // 2))
            for channel in self.channels.values():
                self.via3(net, x, channel.y(net))
                channel.stop(net, x)

        # trim bits and compare voltages leave at the right edge
        for tree in TREES:
            channel = self.channels[tree.name]
            for net in [f"{tree.trim}{k}" for k in range(BITS)] + [tree.output]:
                channel.stop(net, self.right)

        for channel in self.channels.values():
            for net in channel.nets:
                xs = channel.stops.get(net)
                if not xs:
                    raise PlanError(f"the {channel.name} channel has no stop for {net}")
                y = channel.y(net)
                x2 = max(xs) + (0 if max(xs) == self.right else VIA3_LANDING // 2)
                self.wire(net, "metal4", Box(min(xs) - VIA3_LANDING // 2, y - TRACK_WIDTH // 2, x2, y + TRACK_WIDTH // 2))

        for net in PORTS:
            self.labels[net] = self.port_label(net)

    def port_label(self, net):
        half = TRACK_WIDTH // 2
        if net in self.risers:
            x = self.risers[net]
            y = self.channels[LOWER.name].y(net)
            return "metal3", Box(x - RISER_WIDTH // 2, y - half, x + RISER_WIDTH // 2, y + half)
        for channel in self.channels.values():
            if net in channel.nets:
                y = channel.y(net)
                return "metal4", Box(self.right - LABEL_LENGTH, y - half, self.right, y + half)
        raise PlanError(f"port {net} has no place for its label")

    # Checks

    def check(self):
        """Refuse a plan in which a wire of ours comes too near metal of another net."""
        problems = []
        for layer, spacing in SPACING.items():
            ours = sorted((wire for wire in self.wires if wire.layer == layer), key=lambda wire: wire.box.x1)
            theirs = [(box, net, name) for name, placed in self.placed.items() for box, net in placed.nets(layer)]
            for wire in ours:
                for box, net, name in theirs:
                    if net != wire.net and too_close(wire.box, box, spacing):
                        problems.append(f"{wire.net} on {layer} at {describe(wire.box)} is too near {net or 'an inner net'} of {name} at {describe(box)}")
            # sorted by their left edges, so the search stops at the first wire out of reach
            for index, wire in enumerate(ours):
                for other in ours[index + 1:]:
                    if other.box.x1 >= wire.box.x2 + spacing:
                        break
                    if other.net != wire.net and too_close(wire.box, other.box, spacing):
                        problems.append(f"{wire.net} and {other.net} on {layer} are too near at {describe(wire.box)} and {describe(other.box)}")
        if problems:
            raise PlanError("\n".join(problems[:20]))

    # Output

    def build(self):
        self.floor_plan()
        self.route()
        self.check()
        script = Script()
        script.load(CELL)
        for name, placed in self.placed.items():
            script.place(placed.instance.cell, name, placed.x, placed.y, placed.instance.mirrored)
        for wire in self.wires:
            script.paint(wire.layer, wire.box)
        for _, x, y in self.vias:
            script.paint("via3", Box(x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2))
        for index, net in enumerate(PORTS, 1):
            layer, box = self.labels[net]
            script.label(net, layer, box, index)
        return script

    @property
    def outline(self):
        return bounding([placed.outline for placed in self.placed.values()] + [wire.box for wire in self.wires])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nitlay.trim_ladder", description="Outline of the trim ladder floor plan.")
    parser.add_argument("--cells", required=True, help="folder of the saved subcells")
    args = parser.parse_args(argv)
    layout = TrimLadderLayout(args.cells)
    try:
        layout.build()
    except (PlanError, FileNotFoundError) as error:
        print(f"nitlay.trim_ladder: {error}", file=sys.stderr)
        return 1
    outline = layout.outline
    print(f"outline {um(outline.width)} x {um(outline.height)} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
