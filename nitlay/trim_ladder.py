"""Floor plan and routing of the trim ladder: the string, its two switch trees, the bit inverters and the followers."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from nitlay.block import (CARRIERS, CELL_GAP, EDGE_MARGIN, LABEL_LENGTH, RISER_WIDTH, TRACK_PITCH, TRACK_WIDTH, VIA3,
                          VIA3_LANDING, Channel, Instance, Placed, PlanError, Port, Wire, spacing_problems)
from nitlay.layout import VIA1, VIA1_LANDING, VIA2, VIA2_LANDING
from nitlay.magic import Box, Script, bounding, flatten, read_cell, um

CELL = "trim_ladder"
BITS = 5
TAPS = 2 ** BITS

PORTS = (("AVDD", "DVDD", "VSS", "VBN", "VCP") + tuple(f"TRIMP{k}" for k in range(BITS))
         + tuple(f"TRIMN{k}" for k in range(BITS)) + ("VTHP", "VTHN"))
RAILS = ("AVDD", "DVDD", "VSS", "VBN", "VCP")


@dataclass(frozen=True)
class Tree:
    """One tree with its inverters and follower, on the side of the string where its fine section's taps leave."""

    name: str
    switch: str
    supply: str
    section: str
    trim: str
    follower: str
    output: str
    side: int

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

    @property
    def mirrored(self):
        return self.side < 0

    def channel(self):
        """Tracks of the channel above the tree, first on top. The rails stand at the same heights in both channels."""
        bits = [f"{self.trim}{k}" for k in range(BITS)] + [f"{self.trim}B{k}" for k in range(BITS)]
        return tuple(bits + list(RAILS) + [self.output])


# The upper fine section's taps leave the string on the right half of its
# bottom edge and the lower one's on the left half, so the upper tree stands
# right of the string and the lower tree, mirrored, left of it.
UPPER = Tree("upper", "compensated_switch_p", "AVDD", "UP", "TRIMP", "follower_upper", "VTHP", 1)
LOWER = Tree("lower", "compensated_switch_n", "VSS", "LO", "TRIMN", "follower_lower", "VTHN", -1)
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
            instances.append(Instance(tree.switch_name(level, index), tree.switch, pins, tree.mirrored))
    return instances


def inverter_instances(tree):
    return [Instance(f"{tree.name}_inverter_{k}", "trim_inverter",
                     {"A": f"{tree.trim}{k}", "Y": f"{tree.trim}B{k}", "DVDD": "DVDD", "VSS": "VSS"}, tree.mirrored)
            for k in range(BITS)]


def follower_instance(tree):
    return Instance(f"{tree.name}_follower", tree.follower, {
        "AVDD": "AVDD", "VSS": "VSS", "IN": tree.node(BITS - 1, 0), "OUT": tree.output, "VBN": "VBN", "VCP": "VCP"},
        tree.mirrored)


INSTANCES = (LADDER,) + tuple(
    instance for tree in TREES
    for instance in switch_instances(tree) + inverter_instances(tree) + [follower_instance(tree)])

# Each level of a tree stands in two columns, the even switches of each pair
# nearer the string and the odd ones beyond, so that the PHI, PHIB and supply
# trunks of a column each carry one net from top to bottom. The switches of
# level k stand in every 2^k-th row, row 0 on top.
COLUMN_GAP = CELL_GAP
ROW_GAP = CELL_GAP
TAP_CLEARANCE = CELL_GAP * 3
# The inverter's trunks stand this far beyond the trunks of the column below.
INVERTER_OFFSET = CELL_GAP // 2
# A port below metal3 is taken straight out of its cell by this much, where a
# via stack lifts it to metal3.
LEAD = CELL_GAP
# and it must lie within this much of that edge
EDGE_REACH = CELL_GAP
TRUNK_PINS = ("A", "B", "PHI", "PHIB")
LIFTS = {"metal1": (("via1", VIA1, VIA1_LANDING, ("metal1", "metal2")), ("via2", VIA2, VIA2_LANDING, ("metal2", "metal3"))),
         "metal2": (("via2", VIA2, VIA2_LANDING, ("metal2", "metal3")),)}


class TrimLadderLayout:
    def __init__(self, cell_folder, instances=INSTANCES):
        self.cell_folder = Path(cell_folder)
        self.instances = {instance.name: instance for instance in instances}
        self.views = {}
        self.flat = {}
        self.placed = {}
        self.wires = []
        self.vias = []
        self.cuts = []
        self.escapes = {}
        self.labels = {}
        self.names = {}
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

    def place(self, name, left=None, right=None, top=None, bottom=None):
        """Place an instance by its outline edges."""
        instance = self.instances[name]
        outline = self.view(instance.cell).outline
        if instance.mirrored:
            outline = Box(-outline.x2, outline.y1, -outline.x1, outline.y2)
        x = left - outline.x1 if left is not None else right - outline.x2
        y = top - outline.y2 if top is not None else bottom - outline.y1
        self.placed[name] = Placed(instance, self.view(instance.cell), self.flat[instance.cell], x, y)
        return self.placed[name]

    def trunks(self, name, pins):
        """The span in x of some of an instance's port columns."""
        placed = self.placed[name]
        columns = [placed.port(pin).column for pin in pins]
        return min(column.x1 for column in columns), max(column.x2 for column in columns)

    def place_tree(self, tree, start, rows_top, channel_top):
        """Switches, inverters and follower of one tree, whose first column stands at start, away from the string."""
        switch = self.view(tree.switch).outline
        column_pitch = switch.width + COLUMN_GAP
        row_pitch = switch.height + ROW_GAP

        def edge(column):
            return start + tree.side * column * column_pitch

        def place_beside(name, column, top):
            if tree.side > 0:
                return self.place(name, left=edge(column), top=top)
            return self.place(name, right=edge(column), top=top)

        for level in range(BITS):
            for index in range(TAPS >> level):
                row = (index >> 1) << level
                self.rows[tree.switch_name(level, index)] = row
                place_beside(tree.switch_name(level, index), 2 * level + index % 2, rows_top - row * row_pitch)

        # each inverter above the even column of its level, its trunks just beyond that column's trunks
        for k in range(BITS):
            low, high = self.trunks(tree.switch_name(k, 0), TRUNK_PINS + (tree.supply,))
            name = f"{tree.name}_inverter_{k}"
            inverter = self.place(name, left=0, bottom=channel_top + CELL_GAP // 2)
            own_low, own_high = self.trunks(name, ("A", "Y", "DVDD", "VSS"))
            inverter.x += high + INVERTER_OFFSET - own_low if tree.side > 0 else low - INVERTER_OFFSET - own_high

        place_beside(f"{tree.name}_follower", 2 * BITS, rows_top)

    def floor_plan(self):
        inverter = self.view("trim_inverter").outline
        channel_top = -inverter.height - CELL_GAP
        for tree in TREES:
            self.channels[tree.name] = Channel(tree.name, tree.channel(), channel_top)
        rows_top = min(channel.bottom for channel in self.channels.values()) - CELL_GAP // 2

        # the string above the rows, its taps leaving its bottom edge
        ladder = self.place("ladder", left=0, bottom=rows_top + CELL_GAP)
        for tree in TREES:
            start = ladder.outline.x2 + TAP_CLEARANCE if tree.side > 0 else ladder.outline.x1 - TAP_CLEARANCE
            self.place_tree(tree, start, rows_top, channel_top)
        self.left = min(placed.outline.x1 for placed in self.placed.values()) - EDGE_MARGIN
        self.right = max(placed.outline.x2 for placed in self.placed.values()) + EDGE_MARGIN

    # Routing

    def wire(self, net, layer, box):
        self.wires.append(Wire(net, layer, box))

    def via3(self, net, x, y):
        landing = Box(x - VIA3_LANDING // 2, y - VIA3_LANDING // 2, x + VIA3_LANDING // 2, y + VIA3_LANDING // 2)
        self.vias.append((net, x, y))
        self.wire(net, "metal3", landing)
        self.wire(net, "metal4", landing)

    def port(self, name, pin):
        """A port as a metal3 column; one on metal1 or metal2 is first taken out of its cell's top or bottom edge and lifted."""
        placed = self.placed[name]
        labels = [label for label in placed.view.ports() if label.text == pin]
        if len(labels) != 1:
            raise PlanError(f"{placed.view.name}: {len(labels)} port labels {pin}, one is needed")
        layer = labels[0].layer
        if layer in CARRIERS:
            port = placed.port(pin)
            if port.layer != "metal3":
                raise PlanError(f"{name}.{pin} is on {port.layer}, the trim ladder reaches ports on metal3")
            return port
        if layer not in LIFTS:
            raise PlanError(f"{name}.{pin} is on {layer}, which the trim ladder cannot lift to metal3")
        if (name, pin) not in self.escapes:
            self.escapes[(name, pin)] = self.escape(placed, pin, placed.box(labels[0].box), layer)
        return self.escapes[(name, pin)]

    def escape(self, placed, pin, label, layer):
        net = placed.instance.pins[pin]
        outline = placed.outline
        below, above = label.y1 - outline.y1, outline.y2 - label.y2
        if min(below, above) > EDGE_REACH:
            raise PlanError(f"{placed.instance.name}.{pin} is on {layer} away from the top and bottom edges of its cell")
        x = label.center_x
        y = outline.y1 - LEAD if below <= above else outline.y2 + LEAD
        width = label.width
        self.wire(net, layer, Box(x - width // 2, min(y, label.y1), x + width // 2, max(y, label.y2)))
        for cut, size, landing, (lower, upper) in LIFTS[layer]:
            pad = Box(x - landing // 2, y - landing // 2, x + landing // 2, y + landing // 2)
            self.wire(net, lower, pad)
            self.wire(net, upper, pad)
            self.cuts.append((cut, Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)))
        return Port(net, "metal3", Box(x - VIA2_LANDING // 2, y - VIA2_LANDING // 2, x + VIA2_LANDING // 2, y + VIA2_LANDING // 2))

    def reach(self, name, pin, y):
        """A port taken along its own metal3 column to height y, with a via up to metal4 there; returns its x."""
        port = self.port(name, pin)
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
        return self.placed[tree.switch_name(0, 2 * row)].port("A").column.center_y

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
                y = self.node_y(tree, self.rows[even])
                xs = [self.reach(even, "B", y), self.reach(odd, "B", y)]
                if level < BITS - 1:
                    xs.append(self.reach(tree.switch_name(level + 1, index // 2), "A", y))
                else:
                    xs.append(self.reach(f"{tree.name}_follower", "IN", y))
                    # named in the top cell, so that a bench can probe the selected tap
                    x = (xs[1] + xs[2]) // 2
                    self.names[tree.node(level, index)] = Box(x - LABEL_LENGTH // 2, y - TRACK_WIDTH // 2, x + LABEL_LENGTH // 2, y + TRACK_WIDTH // 2)
                self.line(tree.node(level, index), y, min(xs), max(xs))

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

        # inverters and follower to the channel
        joined = [(f"{tree.name}_inverter_{k}", ("A", "Y", "DVDD", "VSS")) for k in range(BITS)]
        joined.append((f"{tree.name}_follower", ("AVDD", "VSS", "VBN", "VCP", "OUT")))
        for name, pins in joined:
            for pin in pins:
                net = self.placed[name].instance.pins[pin]
                channel.stop(net, self.reach(name, pin, channel.y(net)))

        # trim bits and the compare voltage leave at the tree's own edge
        outer = self.right if tree.side > 0 else self.left
        for net in [f"{tree.trim}{k}" for k in range(BITS)] + [tree.output]:
            channel.stop(net, outer)

    def route_string_ends(self):
        """AVDD leaves the string's top edge and VSS a corner of its ring, each down or up a riser beside the string onto its rail."""
        ladder = self.placed["ladder"].outline
        for pin, tree in (("AVDD", UPPER), ("VSS", LOWER)):
            port = self.port("ladder", pin)
            channel = self.channels[tree.name]
            start = port.column.center_x
            escape_y = port.column.center_y
            riser = ladder.x2 + TAP_CLEARANCE // 2 if tree.side > 0 else ladder.x1 - TAP_CLEARANCE // 2
            self.via3(port.net, start, escape_y)
            self.line(port.net, escape_y, start, riser)
            y = channel.y(pin)
            self.wire(port.net, "metal3", Box(riser - RISER_WIDTH // 2, min(y, escape_y) - VIA3_LANDING // 2,
                                              riser + RISER_WIDTH // 2, max(y, escape_y) + VIA3_LANDING // 2))
            self.via3(port.net, riser, escape_y)
            self.via3(port.net, riser, y)
            channel.stop(pin, riser)

    def route(self):
        for tree in TREES:
            self.route_tree(tree)
        self.route_string_ends()

        # the rails run from edge to edge through both channels
        heights = {net: {channel.y(net) for channel in self.channels.values()} for net in RAILS}
        if any(len(ys) != 1 for ys in heights.values()):
            raise PlanError("the rails stand at different heights in the two channels")
        for net in RAILS:
            y = heights[net].pop()
            self.wire(net, "metal4", Box(self.left, y - TRACK_WIDTH // 2, self.right, y + TRACK_WIDTH // 2))
        for channel in self.channels.values():
            for net in channel.nets:
                if net in RAILS:
                    continue
                xs = channel.stops.get(net)
                if not xs:
                    raise PlanError(f"the {channel.name} channel has no stop for {net}")
                y = channel.y(net)
                x1 = min(xs) - (0 if min(xs) == self.left else VIA3_LANDING // 2)
                x2 = max(xs) + (0 if max(xs) == self.right else VIA3_LANDING // 2)
                self.wire(net, "metal4", Box(x1, y - TRACK_WIDTH // 2, x2, y + TRACK_WIDTH // 2))

        for net in PORTS:
            self.labels[net] = self.port_label(net)

    def port_label(self, net):
        """Each port on its track at the edge where it leaves, the rails at the right edge."""
        half = TRACK_WIDTH // 2
        for tree in TREES:
            channel = self.channels[tree.name]
            if net in channel.nets and (net in RAILS or net.startswith(tree.trim) or net == tree.output):
                y = channel.y(net)
                if net in RAILS or tree.side > 0:
                    return "metal4", Box(self.right - LABEL_LENGTH, y - half, self.right, y + half)
                return "metal4", Box(self.left, y - half, self.left + LABEL_LENGTH, y + half)
        raise PlanError(f"port {net} has no place for its label")

    # Checks

    def check(self):
        """Refuse a plan in which a wire of ours comes too near metal of another net."""
        problems = spacing_problems(self.wires, self.placed)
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
        for layer, box in self.cuts:
            script.paint(layer, box)
        for _, x, y in self.vias:
            script.paint("via3", Box(x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2))
        for index, net in enumerate(PORTS, 1):
            layer, box = self.labels[net]
            script.label(net, layer, box, index)
        for net, box in self.names.items():
            script.label(net, "metal4", box)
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
