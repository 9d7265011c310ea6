"""The threshold ladder: rows of res_xhigh_po strips in one p-tap ring, with the taps brought out below."""

from dataclasses import dataclass
from pathlib import Path

from nitlay import spec as specs
from nitlay.layout import RING_DIFF, RING_METAL, paint_ring
from nitlay.magic import Box, Script, bounding, read_mag, steps

CELL = "res_ladder"

# Floor plan: the rows from the bottom up, each with its sections from left
# to right. The fine sections stand in the bottom row, whose taps leave the
# cell below it in order, and the coarse sections in the row above. The
# connections between sections run in a channel between the rows.
ROWS = (
    ("fine_low", "fine_high"),
    ("coarse_low", "coarse_middle", "coarse_high"),
)


def ports(string=None):
    string = string or specs.LADDER
    taps = [section.tap_names() for section in reversed(string.sections) if section.taps]
    return ("AVDD", "VSS", *(name for names in taps for name in names))


# The kit's generator places strips 0.48 um apart. Sections of one row stand
# further apart, so that each is a row of its own.
STRIP_SPACING = steps(0.48)
SECTION_SPACING = steps(2.48)
RING_MARGIN = steps(1.0)
PIN_LENGTH = steps(1.0)

LINE_WIDTH = steps(0.3)
STRAP_WIDTH = steps(0.4)
VIA1 = steps(0.26)
VIA1_LANDING = steps(0.4)
VIA2 = steps(0.28)
VIA2_LANDING = steps(0.5)
TRACK_WIDTH = steps(0.5)
TRACK_PITCH = steps(1.2)
CHANNEL_MARGIN = steps(1.0)


def strip_cell(string, length):
    tag = f"{length:g}".replace(".", "p")
    return f"nitlay_{string.model}_w{string.w:g}_l{tag}".replace(".", "p")


def strip_cells(string=None):
    """Device cell and kit parameters of every strip length of the string."""
    string = (string or specs.LADDER).check()
    cells = {}
    for section in string.sections:
        cells[strip_cell(string, section.length)] = {"w": f"{string.w:g}", "l": f"{section.length:g}", "m": 1, "nx": 1, "guard": 0}
    return cells


def devices_script(script, string=None):
    string = (string or specs.LADDER).check()
    for cell, params in strip_cells(string).items():
        script.draw_device(cell, string.device, params)


@dataclass(frozen=True)
class Shape:
    """A strip cell about its origin: the poly outline and the metal1 of its two heads."""

    outline: Box
    top: Box
    bottom: Box


def read_shape(path):
    layers = read_mag(path)
    for name in ("xpolycontact", "metal1"):
        if name not in layers:
            raise ValueError(f"{path}: no {name} on the strip")
    outline = bounding(layers["xpolycontact"])
    top = [box for box in layers["metal1"] if box.y1 > 0]
    bottom = [box for box in layers["metal1"] if box.y2 < 0]
    if not top or not bottom:
        raise ValueError(f"{path}: could not find the metal1 of both heads")
    return Shape(outline, bounding(top), bounding(bottom))


@dataclass
class Strip:
    dummy: bool
    outline: Box
    top: Box
    bottom: Box

    def head(self, end):
        return self.top if end == "top" else self.bottom


class LadderLayout:
    def __init__(self, device_folder, string=None, rows=ROWS):
        self.device_folder = Path(device_folder)
        self.string = (string or specs.LADDER).check()
        self.rows = rows
        self.script = Script()
        self.strips = {}
        self.pins = {}
        self.channel_ends = {}
        self.avdd = None

    def shape(self, section):
        return read_shape(self.device_folder / f"{strip_cell(self.string, section.length)}.mag")

    def row(self, name):
        return 0 if name in self.rows[0] else 1

    def channel_end(self, name):
        return "top" if self.row(name) == 0 else "bottom"

    @staticmethod
    def other(end):
        return "bottom" if end == "top" else "top"

    def check_plan(self):
        placed = [name for row in self.rows for name in row]
        if len(self.rows) != 2:
            raise specs.SpecError(f"{CELL}: the floor plan needs a row of tapped sections and a row above it, not {len(self.rows)} rows")
        for name in placed:
            self.string.section(name)
        missing = [section.name for section in self.string.sections if section.name not in placed]
        if missing or len(placed) != len(set(placed)):
            raise specs.SpecError(f"{CELL}: the floor plan must place every section of {self.string.name} once")
        sections = self.string.sections
        for lower, upper in zip(sections, sections[1:]):
            if self.row(lower.name) == self.row(upper.name):
                raise specs.SpecError(f"{CELL}: {lower.name} and {upper.name} follow each other in one row, but sections are joined only across the channel")
        for section in sections:
            if section.taps and self.row(section.name) != 0:
                raise specs.SpecError(f"{CELL}: the tapped section {section.name} must stand in the lower row")

    # Placement

    def place_row(self, names, base):
        """Strips of one row with their lowest heads on y = base, from x = 0."""
        x = 0
        for name in names:
            section = self.string.section(name)
            shape = self.shape(section)
            pitch = shape.outline.width + STRIP_SPACING
            count = section.strips + 2 * section.dummies
            strips = []
            for position in range(count):
                dx = x + position * pitch - shape.outline.x1
                dy = base - shape.outline.y1
                dummy = position < section.dummies or position >= count - section.dummies
                instance = f"{name}_dummy_{position}" if dummy else f"{name}_{position - section.dummies}"
                self.script.place(strip_cell(self.string, section.length), instance, dx, dy)
                strips.append(Strip(dummy, shape.outline.moved(dx, dy), shape.top.moved(dx, dy), shape.bottom.moved(dx, dy)))
            self.strips[name] = strips
            x += count * pitch - STRIP_SPACING + SECTION_SPACING

    def build(self):
        self.check_plan()
        junctions = list(zip(self.string.sections, self.string.sections[1:]))

        # the tapped row, a channel of one track per junction, the row above
        self.place_row(self.rows[0], 0)
        lower = bounding(strip.outline for name in self.rows[0] for strip in self.strips[name])
        self.channel = (lower.y2 + CHANNEL_MARGIN, lower.y2 + CHANNEL_MARGIN + len(junctions) * TRACK_PITCH)
        self.place_row(self.rows[1], self.channel[1] + CHANNEL_MARGIN)
        everything = bounding(strip.outline for strips in self.strips.values() for strip in strips)
        self.inner = everything.grown(RING_MARGIN)
        self.outer = self.inner.grown(RING_DIFF)

        self.wire_sections()
        self.route_junctions(junctions)
        self.tie_dummies()
        paint_ring(self.script, self.inner, "psubdiff", "psubdiffcont")
        self.label_ports()
        return self.script

    # Nets of the string

    def ends(self):
        """Entry end and exit end of every section, in the order of the string."""
        result = {}
        for position, section in enumerate(self.string.sections):
            near = self.channel_end(section.name)
            # The first section starts on VSS, at the end that lets it leave on the channel.
            entry = near if position > 0 or section.strips % 2 == 0 else self.other(near)
            result[section.name] = (entry, entry if section.strips % 2 == 0 else self.other(entry))
        return result

    def nodes(self):
        """Net of the entry and of the exit of every section."""
        sections = self.string.sections
        names = {}
        for section in sections:
            taps = section.tap_names()
            names[section.name] = [taps[0], taps[-1]] if taps else [None, None]
        for position, section in enumerate(sections):
            if names[section.name][0] is None:
                names[section.name][0] = "VSS" if position == 0 else names[sections[position - 1].name][1]
        for position, section in reversed(list(enumerate(sections))):
            if names[section.name][1] is None:
                names[section.name][1] = "AVDD" if position == len(sections) - 1 else names[sections[position + 1].name][0]
        for lower, upper in zip(sections, sections[1:]):
            if names[lower.name][1] is None or names[upper.name][0] != names[lower.name][1]:
                raise specs.SpecError(f"{self.string.name}: the junction of {lower.name} and {upper.name} has no tap to name it")
        return names

    # Drawing

    def via1(self, x, y):
        half = VIA1_LANDING // 2
        self.script.paint("metal1", Box(x - half, y - half, x + half, y + half))
        self.script.paint("metal2", Box(x - half, y - half, x + half, y + half))
        self.script.paint("via1", Box(x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2))

    def via2(self, x, y):
        half = VIA2_LANDING // 2
        self.script.paint("metal2", Box(x - half, y - half, x + half, y + half))
        self.script.paint("metal3", Box(x - half, y - half, x + half, y + half))
        self.script.paint("via2", Box(x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2))

    def vertical(self, layer, x, y1, y2, width=LINE_WIDTH):
        self.script.paint(layer, Box(x - width // 2, min(y1, y2), x + width // 2, max(y1, y2)))

    def horizontal(self, layer, y, x1, x2, width=LINE_WIDTH):
        self.script.paint(layer, Box(min(x1, x2), y - width // 2, max(x1, x2), y + width // 2))

    @staticmethod
    def gap_x(left, right):
        return (left.outline.x2 + right.outline.x1) // 2

    def outer_gap(self, name, first):
        """The gap between a section's first or last strip and its dummy."""
        dummies = self.string.section(name).dummies
        strips = self.strips[name]
        if first:
            return self.gap_x(strips[dummies - 1], strips[dummies])
        return self.gap_x(strips[-dummies - 1], strips[-dummies])

    def head_to_gap(self, strip, end, x):
        """A via on a lone head at its edge toward the gap at x, and metal2 over to the gap; returns the via's y."""
        head = strip.head(end)
        y = head.center_y
        via_x = head.x2 - VIA1_LANDING // 2 if x > head.center_x else head.x1 + VIA1_LANDING // 2
        self.via1(via_x, y)
        # as tall as the landing and over the line's far edge, so that no notch is left
        reach = x + LINE_WIDTH // 2 if x > via_x else x - LINE_WIDTH // 2
        self.horizontal("metal2", y, via_x, reach, VIA1_LANDING)
        return y

    def wire_sections(self):
        """Bridges between the strips of each section, the lines of its taps and its two ends."""
        ends = self.ends()
        nodes = self.nodes()
        pin_y = self.outer.y1 - PIN_LENGTH
        for section in self.string.sections:
            strips = [strip for strip in self.strips[section.name] if not strip.dummy]
            taps = section.tap_names()
            entry, exit_end = ends[section.name]

            # bridges, each tap by a line down its gap
            end = entry
            for index, (left, right) in enumerate(zip(strips, strips[1:]), 1):
                end = self.other(end)
                bridge = left.head(end).union(right.head(end))
                self.script.paint("metal1", bridge)
                if taps:
                    x = self.gap_x(left, right)
                    self.via1(x, bridge.center_y)
                    self.vertical("metal2", x, bridge.center_y, pin_y)
                    self.pins[taps[index]] = x

            # ends: VSS to the ring, AVDD out at the top, junctions to the channel
            for first, net, strip, at in ((True, nodes[section.name][0], strips[0], entry), (False, nodes[section.name][1], strips[-1], exit_end)):
                far = at != self.channel_end(section.name)
                if net == "VSS":
                    if not far:
                        raise specs.SpecError(f"{CELL}: {section.name} starts on VSS at the channel, away from the ring")
                    self.to_ring(strip, at)
                    continue
                x = self.outer_gap(section.name, first)
                y = self.head_to_gap(strip, at, x)
                if net == "AVDD":
                    if not far or self.row(section.name) == 0:
                        raise specs.SpecError(f"{CELL}: {section.name} ends on AVDD away from the top of the cell")
                    self.avdd = (x, self.outer.y2 + PIN_LENGTH)
                    self.vertical("metal2", x, y, self.avdd[1])
                    continue
                if net in taps:
                    self.vertical("metal2", x, y, pin_y)
                    self.pins[net] = x
                self.channel_ends.setdefault(net, []).append((x, y))

    def route_junctions(self, junctions):
        """Each junction of two sections on a metal3 track of its own, reached by metal2 down the gaps."""
        low, _ = self.channel
        verticals = []
        for index, (lower, upper) in enumerate(junctions):
            net = self.nodes()[lower.name][1]
            y = low + TRACK_PITCH // 2 + index * TRACK_PITCH
            points = self.channel_ends.get(net, [])
            if len(points) != 2:
                raise ValueError(f"{CELL}: the junction {net} of {lower.name} and {upper.name} has {len(points)} ends to join")
            for x, head_y in points:
                self.vertical("metal2", x, head_y, y)
                self.via2(x, y)
                verticals.append((net, x, min(head_y, y), max(head_y, y)))
            self.horizontal("metal3", y, points[0][0], points[1][0], TRACK_WIDTH)
        for number, (net, x, y1, y2) in enumerate(verticals):
            for other, u, v1, v2 in verticals[number + 1:]:
                if other != net and abs(x - u) < VIA2_LANDING + steps(0.3) and y1 < v2 and v1 < y2:
                    raise ValueError(f"{CELL}: the channel lines of {net} and {other} meet at x = {x * 0.005:.3f} um")

    def to_ring(self, strip, end):
        """Metal1 from a head straight out to the side of the ring beyond it."""
        head = strip.head(end)
        edge = self.inner.y2 + RING_DIFF // 2 if end == "top" else self.inner.y1 - RING_DIFF // 2
        self.script.paint("metal1", Box(head.x1, min(head.center_y, edge), head.x2, max(head.center_y, edge)))

    def tie_dummies(self):
        """Both heads of every dummy on VSS, by a metal2 strap over its body and metal1 to the ring."""
        for name, strips in self.strips.items():
            far = self.other(self.channel_end(name))
            for strip in strips:
                if not strip.dummy:
                    continue
                x = strip.outline.center_x
                self.via1(x, strip.top.center_y)
                self.via1(x, strip.bottom.center_y)
                self.vertical("metal2", x, strip.bottom.center_y, strip.top.center_y, STRAP_WIDTH)
                self.to_ring(strip, far)

    def label_ports(self):
        missing = [net for net in ports(self.string) if net not in ("AVDD", "VSS") and net not in self.pins]
        if missing or self.avdd is None:
            raise ValueError(f"{CELL}: no pin for {', '.join(missing or ['AVDD'])}")
        for index, net in enumerate(ports(self.string), 1):
            if net == "AVDD":
                x, y = self.avdd
                layer, box = "metal2", Box(x - LINE_WIDTH // 2, y - PIN_LENGTH, x + LINE_WIDTH // 2, y)
            elif net == "VSS":
                x, y = self.inner.x1 - RING_DIFF // 2, self.inner.y1 - RING_DIFF // 2
                layer, box = "metal1", Box(x - RING_METAL // 2, y - RING_METAL // 2, x + RING_METAL // 2, y + RING_METAL // 2)
            else:
                x, y = self.pins[net], self.outer.y1 - PIN_LENGTH
                layer, box = "metal2", Box(x - LINE_WIDTH // 2, y, x + LINE_WIDTH // 2, y + PIN_LENGTH)
            self.script.label(net, layer, box, index)
