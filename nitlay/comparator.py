"""Floor plan and routing of the comparators and of the window comparator."""

import argparse
import sys

from nitlay.block import (CELL_GAP, CHANNEL_MARGIN, EDGE_MARGIN, LABEL_LENGTH, RISER_PITCH, RISER_WIDTH, TRACK_WIDTH,
                          VIA3_LANDING, BlockLayout, Channel, Instance, PlanError, channel_height, describe, port_column,
                          spacing_problems, too_close)
from nitlay.magic import Box, bounding, steps, um
from nitlay.mim import PAIR_CELL

RISING = "comparator"
FALLING = "comparator_falling"
WINDOW = "window_comparator"
LATCHES = {RISING: "comparator_latch_rising", FALLING: "comparator_latch_falling"}

PORTS = ("AVDD", "DVDD", "VSS", "VBN", "VCP", "SIG", "VTH", "PHI2", "PHI2B", "PHI3", "PHI3B",
         "AZ1", "AZ1B", "AZ1OB", "AZ2", "AZ2B", "SHUNT", "BLANKB", "CLRB", "Q")
WINDOW_PORTS = ("AVDD", "DVDD", "VSS", "VBN", "VCP", "OUT", "VTHP", "VTHN", "PHI2", "PHI2B", "PHI3", "PHI3B",
                "AZ1", "AZ1B", "AZ1OB", "AZ2", "AZ2B", "SHUNT", "BLANKB", "CLRB", "UP", "DN")

# Inner nets labelled in the top cell, so that a bench can probe them
PROBED = ("G1", "Y1", "G2", "Y2", "PLATE")

# The two comparators of a window share every port but these, which the
# comparator labels at its left edge only. All the others run from edge to
# edge, so that two comparators set back to back join on them.
OWN_PORTS = ("VTH", "Q")

PHASES = ("PHI2", "PHI2B", "PHI3", "PHI3B", "AZ1", "AZ1B", "AZ1OB", "AZ2", "AZ2B", "SHUNT", "BLANKB", "CLRB")
QUIET_NETS = ("G1", "G2")
PHASE_CLEARANCE = steps(3.0)
SWITCH_CLEARANCE = steps(0.5)

SUPPLIES = {"AVDD": "AVDD", "VSS": "VSS"}


def stage_pins(gate, output):
    return {"AVDD": "AVDD", "G": gate, "VSS": "VSS", "Y": output, "VBN": "VBN", "VCP": "VCP"}


def t_switch_pins(a, b, inner, dummy, outer):
    return {"A": a, "AVDD": "AVDD", "B": b, "VSS": "VSS", "INNERB": inner, "DUMMY": dummy, "OUTERB": outer, "SHUNT": "SHUNT"}


def tg_pins(a, phi, phib):
    return {"A": a, "B": "PLATE", "PHI": phi, "PHIB": phib, "AVDD": "AVDD", "VSS": "VSS"}


def instances(latch):
    """The subcells of one comparator.

    The second stage is mirrored, so that G2 reaches it from the capacitors.
    Each switch turns its ring side towards the G line that rises beside it,
    which mirrors the first switch and not the second.
    """
    return (
        Instance("plate_threshold", "compensated_switch_tg", tg_pins("VTH", "PHI2", "PHI2B")),
        Instance("plate_signal", "compensated_switch_tg", tg_pins("SIG", "PHI3", "PHI3B")),
        Instance("capacitors", PAIR_CELL, {"G1": "G1", "PLATE": "PLATE", "G2": "G2", "Y1": "Y1", "VSS": "VSS"}),
        Instance("first", "comparator_first_stage", stage_pins("G1", "Y1")),
        Instance("first_switch", "compensated_switch_t", t_switch_pins("G1", "Y1", "AZ1B", "AZ1", "AZ1OB"), mirrored=True),
        Instance("second", "comparator_second_stage", stage_pins("G2", "Y2"), mirrored=True),
        Instance("second_switch", "compensated_switch_t", t_switch_pins("G2", "Y2", "AZ2B", "AZ2", "AZ1B")),
        Instance("latch", latch, {"IN": "Y2", "BLANKB": "BLANKB", "CLRB": "CLRB", "Q": "Q", "DVDD": "DVDD", "VSS": "VSS"}),
    )


def window_instances():
    shared = {net: net for net in PORTS if net not in OWN_PORTS + ("SIG",)}
    return (
        Instance("upper", RISING, {**shared, "SIG": "OUT", "VTH": "VTHP", "Q": "UP"}),
        Instance("lower", FALLING, {**shared, "SIG": "OUT", "VTH": "VTHN", "Q": "DN"}, mirrored=True),
    )


BLOCKS = {RISING: instances(LATCHES[RISING]), FALLING: instances(LATCHES[FALLING]), WINDOW: window_instances()}

# Nets of each routing channel, first track on top
TOP_CHANNEL = ("AZ1", "AZ1B", "AZ1OB", "AZ2", "AZ2B", "SHUNT", "VSS", "AVDD")
MIDDLE_CHANNEL = ("Y1", "PLATE", "Y2", "VCP", "VBN", "AVDD", "VSS", "DVDD", "BLANKB", "CLRB", "Q")
BOTTOM_CHANNEL = ("VTH", "SIG", "PHI2", "PHI2B", "PHI3", "PHI3B", "VSS", "AVDD")

DROPS = (
    ("first", ("AVDD", "VSS", "Y", "VBN", "VCP"), "middle"),
    ("capacitors", ("PLATE", "Y1", "VSS"), "middle"),
    ("second", ("AVDD", "VSS", "Y", "VBN", "VCP"), "middle"),
    ("latch", ("IN", "BLANKB", "CLRB", "Q", "DVDD", "VSS"), "middle"),
    ("first_switch", ("AVDD", "VSS", "INNERB", "DUMMY", "OUTERB", "SHUNT"), "top"),
    ("second_switch", ("AVDD", "VSS", "INNERB", "DUMMY", "OUTERB", "SHUNT"), "top"),
    ("first_switch", ("B",), "middle"),
    ("second_switch", ("B",), "middle"),
    ("plate_threshold", ("B", "AVDD"), "middle"),
    ("plate_signal", ("B", "AVDD"), "middle"),
    ("plate_threshold", ("A", "PHI", "PHIB", "VSS"), "bottom"),
    ("plate_signal", ("A", "PHI", "PHIB", "VSS"), "bottom"),
)


class ComparatorLayout(BlockLayout):
    def __init__(self, cell_folder, cell=RISING):
        if cell not in LATCHES:
            raise PlanError(f"no comparator {cell!r}, the comparators are {', '.join(LATCHES)}")
        super().__init__(cell_folder, BLOCKS[cell])
        self.cell = cell
        self.probes = {}

    # Placement

    def floor_plan(self):
        # the G lines run at y = 0, between the stages below and their switches above
        self.g_y = 0
        row_top = self.g_y - TRACK_WIDTH // 2 - CHANNEL_MARGIN
        switch_bottom = self.g_y + TRACK_WIDTH // 2 + CHANNEL_MARGIN
        first = self.place("first", left=0, top=row_top)
        capacitors = self.place("capacitors", left=first.outline.x2 + CELL_GAP, top=row_top)
        second = self.place("second", left=capacitors.outline.x2 + CELL_GAP, top=row_top)
        self.place("latch", left=second.outline.x2 + CELL_GAP, top=row_top)
        self.align_switch("first_switch", "first", switch_bottom)
        self.align_switch("second_switch", "second", switch_bottom)
        switches = [self.placed[name].outline for name in ("first_switch", "second_switch")]
        if too_close(switches[0], switches[1], CELL_GAP):
            raise PlanError("the switches of the two stages overlap above the capacitors")

        self.channels["top"] = Channel("top", TOP_CHANNEL, max(box.y2 for box in switches) + CELL_GAP // 2 + channel_height(TOP_CHANNEL))

        # Both latches are taken into the heights, so that a rising and a
        # falling comparator have their tracks at the same heights.
        latch_bottom = min(row_top - self.view(cell).outline.height for cell in LATCHES.values())
        row_bottom = min([latch_bottom] + [self.placed[name].outline.y1 for name in ("first", "capacitors", "second")])
        self.channels["middle"] = Channel("middle", MIDDLE_CHANNEL, row_bottom - CELL_GAP // 2)

        # plate switches under the first stage, their trunks left of the first stage's
        x = first.port("AVDD").column.x1 - CELL_GAP
        plate_top = self.channels["middle"].bottom - CELL_GAP // 2
        for name in ("plate_signal", "plate_threshold"):
            x = self.place(name, right=x, top=plate_top).outline.x1 - CELL_GAP
        lowest = min(self.placed[name].outline.y1 for name in ("plate_threshold", "plate_signal"))
        self.channels["bottom"] = Channel("bottom", BOTTOM_CHANNEL, lowest - CELL_GAP // 2)

        self.left = min(placed.outline.x1 for placed in self.placed.values()) - EDGE_MARGIN
        cells_right = max(placed.outline.x2 for placed in self.placed.values())
        self.risers = {net: cells_right + EDGE_MARGIN + RISER_WIDTH // 2 + i * RISER_PITCH for i, net in enumerate(SUPPLIES)}
        self.right = max(self.risers.values()) + RISER_PITCH

    def align_switch(self, switch, stage, bottom):
        """A stage's auto-zero switch above it, its outer edge just past the column of the stage's G trunk.

        The G line rises beside the switch rather than through it, since a
        rise through the switch would cross its shunt tracks, whose phase
        moves after the switch has opened.
        """
        instance = self.instances[switch]
        g_column = self.placed[stage].port("G").column
        if instance.mirrored:
            self.place(switch, right=g_column.x1 - SWITCH_CLEARANCE, bottom=bottom)
        else:
            self.place(switch, left=g_column.x2 + SWITCH_CLEARANCE, bottom=bottom)

    # Routing

    def gate_line(self, net, stage, switch):
        """A top plate up to the G line and along it to the stage's G trunk, and from there up beside the switch and across to its A port.

        The run across the switch lies on metal4 over the switch's own A track.
        """
        lead = self.placed["capacitors"].port(net)
        if lead.layer != "metal4":
            raise PlanError(f"capacitors.{net} is on {lead.layer}, the G line starts on metal4")
        gate = self.placed[stage].port("G")
        inner = self.placed[switch].port("A")
        if (gate.net, inner.net) != (net, net):
            raise PlanError(f"{stage}.G is {gate.net} and {switch}.A is {inner.net}, both should be {net}")
        x = gate.column.center_x
        y = self.g_y
        half = TRACK_WIDTH // 2
        self.column_to(net, "metal3", gate.column, y)
        self.via3(net, x, y)

        # rise beside the switch, then across to A
        a_x = inner.column.center_x
        a_y = (inner.column.y1 + inner.column.y2) // 2
        self.wire(net, "metal4", Box(x - half, y, x + half, a_y + half))
        self.wire(net, "metal4", Box(min(x, a_x) - half, a_y - half, max(x, a_x) + half, a_y + half))
        self.via3(net, a_x, a_y)

        self.column_to(net, "metal4", lead.column, y - VIA3_LANDING // 2 + half)
        self.wire(net, "metal4", Box(min(x, lead.column.x1), y - half, max(x, lead.column.x2), y + half))
        middle = (x + lead.column.center_x) // 2
        self.probes[net] = Box(middle - LABEL_LENGTH // 2, y - half, middle + LABEL_LENGTH // 2, y + half)

    def route(self):
        channels = self.channels
        self.gate_line("G1", "first", "first_switch")
        self.gate_line("G2", "second", "second_switch")

        for name, pins, channel in DROPS:
            for pin in pins:
                self.drop(name, pin, channel)

        # supply risers join the channels at the right edge
        for net, x in self.risers.items():
            ys = [channel.y(net) for channel in channels.values()]
            self.wire(net, "metal3", Box(x - RISER_WIDTH // 2, min(ys) - VIA3_LANDING // 2, x + RISER_WIDTH // 2, max(ys) + VIA3_LANDING // 2))
            for channel in channels.values():
                self.via3(net, x, channel.y(net))
                channel.stop(net, x)

        # every port leaves at the left edge, and all but VTH and Q at the right edge too
        for channel in channels.values():
            for net in channel.nets:
                if net in PORTS:
                    channel.stop(net, self.left)
                    if net not in OWN_PORTS:
                        channel.stop(net, self.right)
        self.lay_tracks(self.left, self.right)

        half = TRACK_WIDTH // 2
        for net in PORTS:
            channel = next(channel for name, channel in channels.items() if net in channel.nets and (net not in SUPPLIES or name == "bottom"))
            y = channel.y(net)
            self.labels[net] = ("metal4", Box(self.left, y - half, self.left + LABEL_LENGTH, y + half))
        for net in ("Y1", "PLATE", "Y2"):
            channel = channels["middle"]
            xs = channel.stops[net]
            x, y = (min(xs) + max(xs)) // 2, channel.y(net)
            self.probes[net] = Box(x - LABEL_LENGTH // 2, y - half, x + LABEL_LENGTH // 2, y + half)

    # Checks

    def check(self):
        """Refuse a plan in which a wire of ours comes too near metal of another net, or metal of a phase too near G1 or G2."""
        problems = spacing_problems(self.wires, self.placed)
        quiet = [wire for wire in self.wires if wire.net in QUIET_NETS]
        phases = [(wire.box, wire.net, "the block") for wire in self.wires if wire.net in PHASES]
        for name, placed in self.placed.items():
            for layer in ("metal3", "metal4"):
                phases += [(box, net, name) for box, net in placed.nets(layer) if net in PHASES]
        for box, net, owner in phases:
            for wire in quiet:
                if too_close(box, wire.box, PHASE_CLEARANCE):
                    problems.append(f"{net} of {owner} at {describe(box)} runs within {um(PHASE_CLEARANCE)} um of {wire.net} at {describe(wire.box)}")
        if problems:
            raise PlanError("\n".join(problems[:20]))

    # Output

    def build(self):
        self.floor_plan()
        self.route()
        self.check()
        script = self.script(self.cell, PORTS)
        for net in PROBED:
            script.label(net, "metal4", self.probes[net])
        return script

    @property
    def outline(self):
        return bounding([placed.outline for placed in self.placed.values()] + [wire.box for wire in self.wires])


class WindowLayout(BlockLayout):
    """The rising comparator and, mirrored, the falling one, set back to back so that their shared tracks meet."""

    def __init__(self, cell_folder):
        super().__init__(cell_folder, BLOCKS[WINDOW])
        self.halves = {RISING: ComparatorLayout(cell_folder, RISING), FALLING: ComparatorLayout(cell_folder, FALLING)}

    def build(self):
        for half in self.halves.values():
            half.floor_plan()
            half.route()
        rising, falling = self.halves[RISING], self.halves[FALLING]
        heights = {name: {net: channel.y(net) for net in channel.nets} for name, channel in rising.channels.items()}
        if heights != {name: {net: channel.y(net) for net in channel.nets} for name, channel in falling.channels.items()}:
            raise PlanError("the rising and falling comparators have their tracks at different heights")

        self.place("upper", x=0, y=0)
        seam = rising.right
        self.place("lower", x=seam + falling.right, y=0)
        self.left, self.right = rising.left, seam + falling.right - falling.left

        # a stub of each shared track across the seam, and the labels at the edges
        half = TRACK_WIDTH // 2
        for name, channel in rising.channels.items():
            for net in channel.nets:
                if net in PORTS and net not in OWN_PORTS:
                    y = channel.y(net)
                    self.wire(net, "metal4", Box(seam - LABEL_LENGTH, y - half, seam + LABEL_LENGTH, y + half))
        for port in WINDOW_PORTS:
            instance, net = self.child_net(port)
            channel = next(channel for name, channel in rising.channels.items() if net in channel.nets and (net not in SUPPLIES or name == "bottom"))
            y = channel.y(net)
            x = self.left if instance == "upper" else self.right - LABEL_LENGTH
            self.wire(port, "metal4", Box(x, y - half, x + LABEL_LENGTH, y + half))
            self.labels[port] = ("metal4", Box(x, y - half, x + LABEL_LENGTH, y + half))
        return self.script(WINDOW, WINDOW_PORTS)

    def child_net(self, port):
        """The instance that labels a window port at its edge, and the comparator's port that carries it."""
        for name in ("upper", "lower"):
            for net, outer in self.instances[name].pins.items():
                if outer == port and (name == "upper" or net in OWN_PORTS):
                    return name, net
        raise PlanError(f"no comparator carries the window port {port}")

    @property
    def outline(self):
        return bounding([placed.outline for placed in self.placed.values()])


def layout(cell, cell_folder):
    return WindowLayout(cell_folder) if cell == WINDOW else ComparatorLayout(cell_folder, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nitlay.comparator", description="Wire lengths of the comparator floor plans.")
    parser.add_argument("--cells", required=True, help="folder of the saved subcells")
    parser.add_argument("cell", nargs="?", default=RISING, choices=sorted(LATCHES))
    args = parser.parse_args(argv)
    plan = ComparatorLayout(args.cells, args.cell)
    try:
        plan.build()
    except (PlanError, FileNotFoundError) as error:
        print(f"nitlay.comparator: {error}", file=sys.stderr)
        return 1
    outline = plan.outline
    print(f"outline {um(outline.width)} x {um(outline.height)} um")
    for net, length in sorted(plan.lengths().items(), key=lambda item: item[1]):
        print(f"{net} {um(length)} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
