"""Floor plan and channel routing of the headstage."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from nitlay.magic import Box, Script, bounding, flatten, read_cell, steps, um

CELL = "headstage"

# Port order of the headstage symbol
PORTS = ("AVDD", "VSS", "IN", "OUT", "VCMD", "VREF", "VBN", "VCP", "RANGE", "RANGEB",
         "PHI1", "PHI1B", "PHI2", "PHI2B", "PHI3", "PHI3B")

# G and IN keep this far from the wires of the phases.
PHASES = ("PHI1", "PHI1B", "PHI2", "PHI2B", "PHI3", "PHI3B")
QUIET_NETS = ("G", "IN")


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict
    mirrored: bool = False


def switch_pins(a, b, phi, phib):
    return {"A": a, "B": b, "PHI": phi, "PHIB": phib, "AVDD": "AVDD", "VSS": "VSS"}


CAPACITORS = Instance("capacitors", "mim_array", {"IN": "IN", "G": "G", "OUT": "OUT", "OUT540": "OUT540", "VSS": "VSS"})
INVERTER = Instance("inverter", "cascode_inverter", {"AVDD": "AVDD", "VSS": "VSS", "G": "G", "Y": "Y", "VBN": "VBN", "VCP": "VCP"}, mirrored=True)
S1 = Instance("s1", "compensated_switch_p", {"A": "G", "B": "Y", "PHI": "PHI1", "PHIB": "PHI1B", "AVDD": "AVDD"}, mirrored=True)

# S2a, the nfet in a p-well on VCMD. The placement reads its size and port
# positions from the saved cell.
S2A = Instance("s2a", "compensated_switch_pwell", {"A": "VCMD", "B": "IN", "PHI": "PHI2", "PHIB": "PHI2B", "AVDD": "AVDD"})

SWITCH_ROW = (
    Instance("s2b", "compensated_switch_tg", switch_pins("OUT", "VREF", "PHI2", "PHI2B")),
    Instance("s3", "compensated_switch_tg", switch_pins("Y", "OUT", "PHI3", "PHI3B")),
    Instance("range_out", "compensated_switch_tg", switch_pins("OUT540", "OUT", "RANGE", "RANGEB")),
    Instance("range_vref", "compensated_switch_tg", switch_pins("OUT540", "VREF", "RANGEB", "RANGE")),
)

INSTANCES = (CAPACITORS, INVERTER, S1, S2A) + SWITCH_ROW

# Nets of each routing channel, first track on top
TOP_CHANNEL = ("PHI1", "PHI1B", "AVDD")
MIDDLE_CHANNEL = ("VCP", "VBN", "VSS", "Y", "AVDD", "VREF", "OUT540", "OUT")
BOTTOM_CHANNEL = ("VSS", "AVDD", "PHI2", "PHI2B", "PHI3", "PHI3B", "RANGE", "RANGEB", "VCMD")

# Routing rules of the kit, with the widths we draw
TRACK_WIDTH = steps(0.4)
TRACK_PITCH = steps(1.0)
CHANNEL_MARGIN = steps(1.0)
# Magic draws a contact with its border, so a 0.2 um via3 cut is painted 0.32 um wide.
VIA3 = steps(0.32)
VIA3_LANDING = steps(0.4)
RISER_WIDTH = steps(0.5)
RISER_PITCH = steps(1.2)
SPACING = {"metal3": steps(0.3), "metal4": steps(0.3)}

# A contact is a layer of its own in a saved cell, and carries the metals it joins.
CARRIERS = {
    "metal3": ("metal3", "via2", "via3"),
    "metal4": ("metal4", "via3", "via4", "mimcapcontact"),
}
CELL_GAP = steps(2.0)
CORRIDOR = steps(1.0)
EDGE_MARGIN = steps(1.0)
LABEL_LENGTH = steps(0.4)
PHASE_CLEARANCE = steps(3.0)

# The deep n-well of S2a needs 4.5 um to any other well, and the slot is
# kept at the size the p-well switch was planned for.
DEEP_NWELL_CLEARANCE = steps(5.0)
S2A_SLOT = (steps(25.0), steps(20.0))


class PlanError(ValueError):
    pass


@dataclass(frozen=True)
class Port:
    net: str
    layer: str
    column: Box


class Placed:
    """A subcell at its place, with its shapes in headstage coordinates."""

    def __init__(self, instance, view, layers, x, y):
        self.instance = instance
        self.view = view
        self.layers = layers
        self.x = x
        self.y = y

    def box(self, box):
        if self.instance.mirrored:
            return Box(self.x - box.x2, self.y + box.y1, self.x - box.x1, self.y + box.y2)
        return box.moved(self.x, self.y)

    @property
    def outline(self):
        return self.box(self.view.outline)

    def port(self, pin):
        net = self.instance.pins[pin]
        layer, column, _ = port_column(self.view, self.layers, pin)
        return Port(net, layer, self.box(column))

    def nets(self, layer):
        """Each shape of a layer with the net it belongs to, or None for an inner net of the cell."""
        owner = {}
        for label in self.view.ports():
            if label.layer != layer:
                continue
            net = self.instance.pins.get(label.text, f"{self.instance.name}.{label.text}")
            for box in connected(self.layers[layer], label.box):
                owner[box] = net
        return [(self.box(box), owner.get(box)) for box in self.layers[layer]]


def channel_height(nets):
    return 2 * CHANNEL_MARGIN + TRACK_WIDTH + (len(nets) - 1) * TRACK_PITCH


def touching(a, b):
    return a.x1 <= b.x2 and b.x1 <= a.x2 and a.y1 <= b.y2 and b.y1 <= a.y2


def connected(boxes, seed):
    """The boxes joined to seed by touching or overlapping ones."""
    found = [box for box in boxes if touching(box, seed)]
    frontier = list(found)
    while frontier:
        current = frontier.pop()
        for box in boxes:
            if box not in found and touching(box, current):
                found.append(box)
                frontier.append(box)
    return found


def port_column(view, layers, pin):
    """Layer, vertical column and labelled box of a port: the run of its metal, as wide as the label, through the label."""
    labels = [label for label in view.ports() if label.text == pin]
    if len(labels) != 1:
        raise PlanError(f"{view.name}: {len(labels)} port labels {pin}, one is needed")
    label = labels[0]
    if label.layer not in layers:
        raise PlanError(f"{view.name}: port {pin} is on {label.layer}, not on a routing layer")
    x1, x2 = label.box.x1, label.box.x2
    boxes = [box for box in layers[label.layer] if box.x1 < x2 and box.x2 > x1]
    edges = sorted({y for box in boxes for y in (box.y1, box.y2)})
    spans = [(low, high) for low, high in zip(edges, edges[1:]) if covers(boxes, x1, x2, low, high)]
    inside = [index for index, (low, high) in enumerate(spans) if low < label.box.y2 and high > label.box.y1]
    if not inside:
        raise PlanError(f"{view.name}: the port label {pin} sits on no {label.layer}")
    first = last = inside[0]
    while first > 0 and spans[first - 1][1] == spans[first][0]:
        first -= 1
    while last + 1 < len(spans) and spans[last + 1][0] == spans[last][1]:
        last += 1
    return label.layer, Box(x1, spans[first][0], x2, spans[last][1]), label.box


def covers(boxes, x1, x2, low, high):
    """True if the boxes together cover x1 to x2 over the whole height from low to high."""
    reach = x1
    for box in sorted((box for box in boxes if box.y1 <= low and box.y2 >= high), key=lambda box: box.x1):
        if box.x1 > reach:
            return False
        reach = max(reach, box.x2)
    return reach >= x2


@dataclass
class Channel:
    name: str
    nets: tuple
    top: int
    stops: dict = field(default_factory=dict)

    def y(self, net):
        return self.top - CHANNEL_MARGIN - TRACK_WIDTH // 2 - self.nets.index(net) * TRACK_PITCH

    @property
    def bottom(self):
        return self.top - channel_height(self.nets)

    def stop(self, net, x):
        if net not in self.nets:
            raise PlanError(f"the {self.name} channel has no track for {net}")
        self.stops.setdefault(net, []).append(x)


@dataclass(frozen=True)
class Wire:
    net: str
    layer: str
    box: Box

    @property
    def length(self):
        return max(self.box.width, self.box.height)


class BlockLayout:
    """Subcells placed from their saved cells and joined by wires of ours on metal3 and metal4."""

    def __init__(self, cell_folder, instances):
        self.cell_folder = Path(cell_folder)
        self.instances = {instance.name: instance for instance in instances}
        self.views = {}
        self.flat = {}
        self.placed = {}
        self.wires = []
        self.vias = []
        self.labels = {}
        self.channels = {}

    # Placement

    def view(self, cell):
        if cell not in self.views:
            path = self.cell_folder / f"{cell}.mag"
            self.views[cell] = read_cell(path)
            found = flatten(path, sorted({name for names in CARRIERS.values() for name in names}))
            self.flat[cell] = {layer: [box for name in names for box in found[name]] for layer, names in CARRIERS.items()}
        return self.views[cell]

    def place(self, name, left=None, right=None, top=None, bottom=None, x=None, y=None):
        """Place an instance by its outline edges, or by its origin."""
        instance = self.instances[name]
        outline = self.view(instance.cell).outline
        if instance.mirrored:
            outline = Box(-outline.x2, outline.y1, -outline.x1, outline.y2)
        if x is None:
            x = left - outline.x1 if left is not None else right - outline.x2
        if y is None:
            y = top - outline.y2 if top is not None else bottom - outline.y1
        self.placed[name] = Placed(instance, self.view(instance.cell), self.flat[instance.cell], x, y)
        return self.placed[name]

    # Routing

    def wire(self, net, layer, box):
        self.wires.append(Wire(net, layer, box))

    def via3(self, net, x, y):
        landing = Box(x - VIA3_LANDING // 2, y - VIA3_LANDING // 2, x + VIA3_LANDING // 2, y + VIA3_LANDING // 2)
        self.vias.append((net, x, y))
        self.wire(net, "metal3", landing)
        self.wire(net, "metal4", landing)

    def column_to(self, net, layer, column, y):
        """Extend a port's column to height y, where a via lands."""
        if y + VIA3_LANDING // 2 > column.y2:
            self.wire(net, layer, Box(column.x1, column.y2, column.x2, y + VIA3_LANDING // 2))
        elif y - VIA3_LANDING // 2 < column.y1:
            self.wire(net, layer, Box(column.x1, y - VIA3_LANDING // 2, column.x2, column.y1))

    def drop(self, name, pin, channel):
        """A metal3 port brought along its own column to its track."""
        port = self.placed[name].port(pin)
        if port.layer != "metal3":
            raise PlanError(f"{name}.{pin} is on {port.layer}, a drop needs metal3")
        channel = self.channels[channel]
        y = channel.y(port.net)
        self.column_to(port.net, "metal3", port.column, y)
        self.via3(port.net, port.column.center_x, y)
        channel.stop(port.net, port.column.center_x)

    def link(self, upper, upper_pin, lower, lower_pin):
        """Two ports on one metal3 column joined straight."""
        top = self.placed[upper].port(upper_pin)
        bottom = self.placed[lower].port(lower_pin)
        if top.net != bottom.net:
            raise PlanError(f"{upper}.{upper_pin} is {top.net} and {lower}.{lower_pin} is {bottom.net}")
        if (top.column.x1, top.column.x2) != (bottom.column.x1, bottom.column.x2):
            raise PlanError(f"{upper}.{upper_pin} and {lower}.{lower_pin} are not on one column")
        self.wire(top.net, "metal3", Box(top.column.x1, bottom.column.y2, top.column.x2, top.column.y1))
        return top, bottom

    def lay_tracks(self, left, right):
        """Each channel's tracks from their first stop to their last; a stop at left or right ends the track at that edge."""
        for channel in self.channels.values():
            for net in channel.nets:
                xs = channel.stops.get(net)
                if not xs:
                    raise PlanError(f"the {channel.name} channel has no stop for {net}")
                y = channel.y(net)
                x1 = min(xs) - (0 if min(xs) == left else VIA3_LANDING // 2)
                x2 = max(xs) + (0 if max(xs) == right else VIA3_LANDING // 2)
                self.wire(net, "metal4", Box(x1, y - TRACK_WIDTH // 2, x2, y + TRACK_WIDTH // 2))

    def lengths(self):
        """Wire length of each net in the block's own cell, via landings left out."""
        totals = {}
        for wire in self.wires:
            if wire.box.width == wire.box.height == VIA3_LANDING:
                continue
            totals[wire.net] = totals.get(wire.net, 0) + wire.length
        return totals

    def script(self, cell, ports):
        """Magic Tcl of the placed subcells, the wires and vias, and the port labels in the order given."""
        script = Script()
        script.load(cell)
        for name, placed in self.placed.items():
            script.place(placed.instance.cell, name, placed.x, placed.y, placed.instance.mirrored)
        for wire in self.wires:
            script.paint(wire.layer, wire.box)
        for _, x, y in self.vias:
            script.paint("via3", Box(x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2))
        for index, net in enumerate(ports, 1):
            layer, box = self.labels[net]
            script.label(net, layer, box, index)
        return script


class HeadstageLayout(BlockLayout):
    def __init__(self, cell_folder, instances=INSTANCES):
        super().__init__(cell_folder, instances)

    # Placement

    def floor_plan(self):
        capacitors = self.place("capacitors", x=0, y=0)
        array = capacitors.outline
        g_column = capacitors.port("G").column
        self.jumper_x = array.x2 + CORRIDOR + VIA3_LANDING // 2
        right_column = self.jumper_x + VIA3_LANDING // 2 + CORRIDOR

        # G runs between the inverter's top and S1 at the top of the array's G trunk.
        self.g_y = g_column.y2 - VIA3_LANDING // 2
        inverter = self.place("inverter", left=right_column, top=self.g_y - TRACK_WIDTH // 2 - CHANNEL_MARGIN)
        g_column = inverter.port("G").column
        s1_view = self.view(self.instances["s1"].cell)
        _, a_column, _ = port_column(s1_view, self.flat[s1_view.name], "A")
        s1_bottom = self.g_y + TRACK_WIDTH // 2 + CHANNEL_MARGIN
        # a mirrored child's column x1 is x - column.x2
        self.place("s1", x=g_column.x1 + a_column.x2, bottom=s1_bottom)
        self.channels["top"] = Channel("top", TOP_CHANNEL, self.placed["s1"].outline.y2 + CELL_GAP // 2 + channel_height(TOP_CHANNEL))

        self.channels["middle"] = Channel("middle", MIDDLE_CHANNEL, inverter.outline.y1 - CELL_GAP // 2)
        row_top = self.channels["middle"].bottom - CELL_GAP // 2
        x = right_column
        for instance in SWITCH_ROW:
            x = self.place(instance.name, left=x, top=row_top).outline.x2 + CELL_GAP

        # S2a beside the array's IN spine, at the row gap through which IN leaves
        self.in_y = self.in_exit(capacitors)
        slot_right = array.x1 - DEEP_NWELL_CLEARANCE
        s2a = self.place("s2a", right=slot_right, top=self.in_y - TRACK_WIDTH // 2 - CHANNEL_MARGIN)
        width = max(S2A_SLOT[0], s2a.outline.width)
        height = max(S2A_SLOT[1], s2a.outline.height)
        self.s2a_slot = Box(slot_right - width, s2a.outline.y2 - height, slot_right, s2a.outline.y2)

        lowest = min(placed.outline.y1 for placed in self.placed.values())
        self.channels["bottom"] = Channel("bottom", BOTTOM_CHANNEL, min(lowest, self.s2a_slot.y1) - CELL_GAP // 2)

        self.left = min(self.s2a_slot.x1, array.x1) - EDGE_MARGIN
        cells_right = max(placed.outline.x2 for placed in self.placed.values())
        self.risers = {net: cells_right + EDGE_MARGIN + RISER_WIDTH // 2 + i * RISER_PITCH for i, net in enumerate(("AVDD", "VSS"))}
        self.right = max(self.risers.values()) + RISER_PITCH

    def in_exit(self, capacitors):
        """Height of the IN wire: the middle of the widest free metal3 gap between the spine and the array's left edge."""
        spine = capacitors.port("IN").column
        left = capacitors.outline.x1
        half = TRACK_WIDTH // 2 + SPACING["metal3"]
        blocked = [(box.y1 - half, box.y2 + half) for box, net in capacitors.nets("metal3")
                   if net != "IN" and box.x2 > left and box.x1 < spine.x1]
        gap = widest_gap(spine.y1 + half, spine.y2 - half, blocked)
        if gap is None:
            raise PlanError(f"{capacitors.view.name}: no free metal3 between the IN spine and the left edge")
        return (gap[0] + gap[1]) // 2

    # Routing

    def jumper(self, name, pin, y, x):
        """A metal4 port taken down to metal3 at height y and under the trunks beside it to x."""
        port = self.placed[name].port(pin)
        if port.layer != "metal4":
            raise PlanError(f"{name}.{pin} is on {port.layer}, a jumper starts on metal4")
        self.column_to(port.net, "metal4", port.column, y)
        start = port.column.center_x
        self.via3(port.net, start, y)
        self.wire(port.net, "metal3", Box(start, y - VIA3_LANDING // 2, x, y + VIA3_LANDING // 2))
        self.via3(port.net, x, y)
        return port

    def jump_to_channel(self, name, pin, channel, x):
        """A jumper at the track's height, or at the trunk's end and then along the corridor, so that no trunk is lengthened beside G."""
        channel = self.channels[channel]
        net = self.placed[name].instance.pins[pin]
        column = self.placed[name].port(pin).column
        y = channel.y(net)
        start = min(max(y, column.y1 + VIA3_LANDING // 2), column.y2 - VIA3_LANDING // 2)
        self.jumper(name, pin, start, x)
        if start != y:
            self.wire(net, "metal4", Box(x - VIA3_LANDING // 2, min(start, y), x + VIA3_LANDING // 2, max(start, y)))
        channel.stop(net, x)

    def route(self):
        channels = self.channels

        # G: Cs top plate to the inverter input and S1, the shortest wire
        self.jumper("capacitors", "G", self.g_y, self.jumper_x)
        g_link, _ = self.link("s1", "A", "inverter", "G")
        self.via3("G", g_link.column.center_x, self.g_y)
        self.wire("G", "metal4", Box(self.jumper_x, self.g_y - TRACK_WIDTH // 2, g_link.column.center_x, self.g_y + TRACK_WIDTH // 2))
        self.link("s1", "B", "inverter", "Y")

        # IN: from the spine through the row gap, then down S2a's B column
        spine = self.placed["capacitors"].port("IN").column
        b_column = self.placed["s2a"].port("B").column
        self.wire("IN", "metal3", Box(b_column.x1, self.in_y - TRACK_WIDTH // 2, spine.x2, self.in_y + TRACK_WIDTH // 2))
        self.column_to("IN", "metal3", b_column, self.in_y)

        # MiM array ports on the middle channel
        for index, pin in enumerate(("OUT", "OUT540", "VSS")):
            self.jump_to_channel("capacitors", pin, "middle", self.jumper_x + index * RISER_PITCH)

        for pin in ("PHI", "PHIB", "AVDD"):
            self.drop("s1", pin, "top")
        for pin in ("AVDD", "VSS", "Y", "VBN", "VCP"):
            self.drop("inverter", pin, "middle")
        for instance in SWITCH_ROW:
            for pin in ("A", "B", "AVDD"):
                self.drop(instance.name, pin, "middle")
            for pin in ("PHI", "PHIB", "VSS"):
                self.drop(instance.name, pin, "bottom")
        for pin in ("A", "PHI", "PHIB", "AVDD"):
            self.drop("s2a", pin, "bottom")

        # supply risers join the channels at the right edge
        for net, x in self.risers.items():
            ys = [channel.y(net) for channel in channels.values() if net in channel.nets]
            self.wire(net, "metal3", Box(x - RISER_WIDTH // 2, min(ys) - VIA3_LANDING // 2, x + RISER_WIDTH // 2, max(ys) + VIA3_LANDING // 2))
            for channel in channels.values():
                if net in channel.nets:
                    self.via3(net, x, channel.y(net))
                    channel.stop(net, x)

        # ports that leave at an edge
        for channel in channels.values():
            for net in channel.nets:
                if net in ("AVDD", "VSS", "OUT", "VCMD"):
                    continue
                if net in PORTS:
                    channel.stop(net, self.right)
        channels["bottom"].stop("VCMD", self.left)

        self.lay_tracks(self.left, self.right)

        # port labels
        for net in PORTS:
            self.labels[net] = self.port_label(net)

    def port_label(self, net):
        half = TRACK_WIDTH // 2
        if net in self.risers:
            x = self.risers[net]
            y = self.channels["bottom"].y(net)
            return "metal3", Box(x - RISER_WIDTH // 2, y - half, x + RISER_WIDTH // 2, y + half)
        if net == "IN":
            x = self.s2a_slot.x2
            return "metal3", Box(x - LABEL_LENGTH, self.in_y - half, x, self.in_y + half)
        if net == "OUT":
            channel = self.channels["middle"]
            x = max(channel.stops["OUT"])
            return "metal4", Box(x - LABEL_LENGTH // 2, channel.y(net) - half, x + LABEL_LENGTH // 2, channel.y(net) + half)
        for channel in self.channels.values():
            if net in channel.nets:
                x = self.left if net == "VCMD" else self.right - LABEL_LENGTH
                return "metal4", Box(x, channel.y(net) - half, x + LABEL_LENGTH, channel.y(net) + half)
        raise PlanError(f"port {net} has no place for its label")

    # Checks

    def check(self):
        """Refuse a plan in which a wire of ours comes too near metal of another net, or a phase wire too near G or IN."""
        problems = spacing_problems(self.wires, self.placed)
        quiet = [wire for wire in self.wires if wire.net in QUIET_NETS]
        for wire in self.wires:
            if wire.net in PHASES:
                for other in quiet:
                    if too_close(wire.box, other.box, PHASE_CLEARANCE):
                        problems.append(f"{wire.net} at {describe(wire.box)} runs within {um(PHASE_CLEARANCE)} um of {other.net} at {describe(other.box)}")
        if problems:
            raise PlanError("\n".join(problems[:20]))

    # Output

    def build(self):
        self.floor_plan()
        self.route()
        self.check()
        return self.script(CELL, PORTS)

    @property
    def outline(self):
        boxes = [placed.outline for placed in self.placed.values()] + [wire.box for wire in self.wires] + [self.s2a_slot]
        return bounding(boxes)


def widest_gap(low, high, blocked):
    """The widest stretch of low to high that no blocked interval touches, the upper one of equals; None if there is none."""
    free = []
    y = low
    for start, end in sorted(blocked):
        if start > y:
            free.append((y, min(start, high)))
        y = max(y, end)
    if y < high:
        free.append((y, high))
    free = [(start, end) for start, end in free if end > start]
    return max(free, key=lambda gap: (gap[1] - gap[0], gap[0])) if free else None


def spacing_problems(wires, placed):
    """Wires of ours that come too near metal of another net, in a placed subcell or among themselves."""
    problems = []
    for layer, spacing in SPACING.items():
        ours = sorted((wire for wire in wires if wire.layer == layer), key=lambda wire: wire.box.x1)
        theirs = [(box, net, name) for name, cell in placed.items() for box, net in cell.nets(layer)]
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
    return problems


def too_close(a, b, spacing):
    dx = max(0, b.x1 - a.x2, a.x1 - b.x2)
    dy = max(0, b.y1 - a.y2, a.y1 - b.y2)
    return dx * dx + dy * dy < spacing * spacing


def describe(box):
    return f"({um(box.x1)}, {um(box.y1)}) to ({um(box.x2)}, {um(box.y2)}) um"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nitlay.block", description="Wire lengths of the headstage floor plan.")
    parser.add_argument("--cells", required=True, help="folder of the saved subcells")
    args = parser.parse_args(argv)
    layout = HeadstageLayout(args.cells)
    try:
        layout.build()
    except (PlanError, FileNotFoundError) as error:
        print(f"nitlay.block: {error}", file=sys.stderr)
        return 1
    outline = layout.outline
    print(f"outline {um(outline.width)} x {um(outline.height)} um")
    for net, length in sorted(layout.lengths().items(), key=lambda item: item[1]):
        print(f"{net} {um(length)} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
