"""Guard rings and dummies of the built primitives and blocks, read from their GDS.

R-C extraction cannot see a guard ring, so each matched structure must sit in
a closed ring of tap whose hole holds exactly the gates, MiM units or
resistor strips that the primitive spec calls for. The p-tap ring of an isolated p-well must lie in
a deep n-well that a closed n-tap ring encloses. A block is checked instance
by instance, each within its own outline.
"""

import argparse
import importlib
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
DNWELL = (64, 18)
CAPM = (89, 44)

# A res_xhigh_po body is poly under the poly resistor marker and the 2 kOhm
# implant, and its heads are the poly beyond the marker.
POLYRES = (66, 13)
URPM = (79, 20)

# Conductors and the contacts between them, from the tap and the poly up to metal3
CONTACTS = (((66, 44), ("tap", "head"), "li"), ((67, 44), ("li",), "metal1"), ((68, 44), ("metal1",), "metal2"), ((69, 44), ("metal2",), "metal3"))
CONDUCTORS = {"li": (67, 20), "metal1": (68, 20), "metal2": (69, 20), "metal3": (70, 20)}

# Strips of one row stand at most this far apart, in nm.
ROW_GAP = 1000

# MiM units of one grid row or column lie within this distance of each other.
GRID_SNAP = 5000

# Sizes are compared in whole nanometres.
TOLERANCE = 5

DEFAULT_FOLDER = "build/gds"
MIM_CELL = "mim_array"
PAIR_CELL = "comparator_capacitors"
LADDER_CELL = "res_ladder"

# Magic writes each instance name into this GDS property.
INSTANCE_NAME = 61


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Gate:
    w: int
    l: int
    polarity: str
    x: int
    y: int

    @property
    def size(self):
        return (self.w, self.l, self.polarity)


@dataclass(frozen=True)
class Ring:
    closed: bool
    tap: str
    gates: tuple
    x: int
    y: int
    # substrate, isolated (in a deep n-well inside a closed n-tap ring),
    # unclosed (in a deep n-well without one) or across (over its edge)
    well: str = "substrate"


@dataclass(frozen=True)
class Claim:
    """A structure that one ring must hold. The ring's lower left corner must lie in region, given in nm, if there is one."""

    name: str
    structure: object
    rows: tuple
    region: tuple | None = None
    # an instance drawn mirrored left to right, whose rows run from right to left
    mirrored: bool = False

    def holds(self, ring):
        if self.region is None:
            return True
        x1, y1, x2, y2 = self.region
        return x1 <= ring.x <= x2 and y1 <= ring.y <= y2


def as_claim(item):
    if isinstance(item, Claim):
        return item
    structure, rows = item
    return Claim(structure.name, structure, rows)


def microns(nanometres):
    return f"{nanometres / 1000:g}"


def describe(size, count):
    w, l, polarity = size
    return f"{plural(count, polarity + 'fet gate')} of W = {microns(w)} um, L = {microns(l)} um"


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def at(gate):
    return f"({microns(gate.x)}, {microns(gate.y)}) um"


def nanometres(value):
    return round(value * 1000)


# Expected gates

def expected_gates(structure, rows):
    """Gate sizes (W, L, polarity) in nm that the ring of one structure must hold."""
    sizes = []
    for device in structure.devices:
        sizes += [(nanometres(device.w), nanometres(device.l), device.polarity)] * device.fingers
    for row in rows:
        for name in (row[0], row[-1]):
            device = structure.device(name)
            sizes += [(nanometres(device.w), nanometres(device.l), device.polarity)] * structure.dummies
    # The floor plan puts a half-size dummy beside each terminal of every switch finger.
    if structure.switch:
        for device in structure.devices:
            sizes += [half_size(device)] * (2 * device.fingers)
    dummy = gate_dummy_size(structure)
    if dummy is not None:
        sizes.append(dummy)
    return sizes


def half_size(device):
    return (nanometres(device.w / 2), nanometres(device.l), device.polarity)


# T-switch dummy

def gate_dummy_size(structure):
    """Size in nm of a T-switch's bench-sized dummy, from the primitive spec; None for a structure without one."""
    name = getattr(structure, "gate_dummy", None)
    if name is None:
        return None
    device = structure.device(name)
    return (nanometres(structure.dummy_width), nanometres(device.l), device.polarity)


def gate_dummy_differences(cell, structure, missing, extra, name):
    """Takes the T-switch dummy out of missing and extra, and says what is wrong with it."""
    dummy = gate_dummy_size(structure)
    if dummy is None or dummy not in missing:
        return []
    missing.remove(dummy)
    where = f"{cell}: {name}.{structure.gate_dummy}"
    candidates = [gate for gate in extra if gate.polarity == dummy[2] and abs(gate.l - dummy[1]) <= TOLERANCE]
    if not candidates:
        return [f"{where} has no gate-side dummy, the spec gives one of W = {microns(dummy[0])} um, L = {microns(dummy[1])} um"]
    found = min(candidates, key=lambda gate: (abs(gate.w - dummy[0]), gate.x, gate.y))
    extra.remove(found)
    return [f"{where} has a gate-side dummy of W = {microns(found.w)} um where the spec gives {microns(dummy[0])} um, not half the width"]


def gate_dummy_side(cell, structure, gates, name=None, mirrored=False):
    """The T-switch dummy must stand at the left end of its row, where the floor plan puts the source of its device, or at the right end in a mirrored instance."""
    dummy = gate_dummy_size(structure)
    if dummy is None:
        return []
    name = name or structure.name
    side = "right" if mirrored else "left"
    problems = []
    for found in (gate for gate in gates if same_size(dummy, gate.size)):
        row = [gate for gate in gates if gate is not found and abs(gate.y - found.y) <= ROW_GAP]
        if any((gate.x >= found.x) if mirrored else (gate.x <= found.x) for gate in row):
            problems.append(f"{cell}: the gate-side dummy of {name}.{structure.gate_dummy} stands at {at(found)}, "
                            f"not at the {side} end of its row beside the source of {structure.gate_dummy}")
    return problems


def same_size(a, b):
    return a[2] == b[2] and abs(a[0] - b[0]) <= TOLERANCE and abs(a[1] - b[1]) <= TOLERANCE


def compare(expected, gates):
    """Expected sizes that no gate answers, and gates that no expected size answers."""
    unused = list(gates)
    missing = []
    for size in sorted(expected):
        candidates = [gate for gate in unused if same_size(size, gate.size)]
        if not candidates:
            missing.append(size)
            continue
        nearest = min(candidates, key=lambda gate: (abs(gate.w - size[0]) + abs(gate.l - size[1]), gate.x, gate.y))
        unused.remove(nearest)
    return missing, unused


def closest_ring(expected, rings, taken, tap=None):
    """Index of the free ring whose gates answer most of the expected sizes, or None if none answers any.

    Between rings that answer alike, one of the given tap is taken first, so
    that a structure does not take the n-tap ring around its isolated p-well.
    """
    best = None
    best_key = None
    for index, ring in enumerate(rings):
        if index in taken or not ring.gates:
            continue
        missing, extra = compare(expected, ring.gates)
        answered = len(expected) - len(missing)
        if answered == 0:
            continue
        key = (answered, -len(extra), ring.tap == tap, ring.closed)
        if best_key is None or key > best_key:
            best, best_key = index, key
    return best


# Reading the GDS

def open_cell(path, cell):
    """The layout and the cell of that name, or its only top cell."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{cell}: no GDS at {path}, run `make layout` first")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{cell}: KLayout cannot read {path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{cell}: {path} has no cell {cell!r} and {len(tops)} top cells")
        top = tops[0]
    return layout, top


def in_nwell(shape, nwell):
    """True inside nwell, False outside it, None across its edge."""
    if (shape - nwell).is_empty():
        return True
    if (shape & nwell).is_empty():
        return False
    return None


def read_layout(path, cell):
    """Gates and rings of one cell, flattened, with sizes in nm."""
    layout, top = open_cell(path, cell)
    scale = layout.dbu * 1000

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    def size(value):
        return round(value * scale)

    diff, tap, poly, nwell, deep = region(DIFF), region(TAP), region(POLY), region(NWELL), region(DNWELL)
    gate_region = diff & poly
    source_drain = diff - poly
    problems = []

    def where(box):
        return f"({microns(size(box.left))}, {microns(size(box.bottom))}) um"

    def covered(box):
        return (db.Region(box) - source_drain).is_empty()

    # gates
    gates = {}
    for polygon in gate_region.each():
        box = polygon.bbox()
        if not polygon.is_box():
            problems.append(f"{cell}: cannot classify the gate at {where(box)}, it is not a rectangle")
            continue
        across_x = covered(db.Box(box.left - 1, box.bottom, box.left, box.top)) and covered(db.Box(box.right, box.bottom, box.right + 1, box.top))
        across_y = covered(db.Box(box.left, box.bottom - 1, box.right, box.bottom)) and covered(db.Box(box.left, box.top, box.right, box.top + 1))
        if across_x == across_y:
            problems.append(f"{cell}: cannot classify the gate at {where(box)}, diffusion does not continue on both sides in one direction")
            continue
        length, width = (box.width(), box.height()) if across_x else (box.height(), box.width())
        well = in_nwell(db.Region(box), nwell)
        if well is None:
            problems.append(f"{cell}: cannot classify the gate at {where(box)}, it is partly in nwell")
            continue
        polarity = "p" if well else "n"
        center = box.center()
        gates[(box.left, box.bottom, box.right, box.top)] = Gate(size(width), size(length), polarity, size(center.x), size(center.y))

    for polygon in diff.not_interacting(gate_region).each():
        problems.append(f"{cell}: cannot classify the diffusion at {where(polygon.bbox())}, it has no gate")

    def gates_inside(area):
        found = [gates[key] for key in ((b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in gate_region.inside(area).each())) if key in gates]
        return tuple(sorted(found, key=lambda gate: (gate.x, gate.y)))

    # rings
    taps = []
    for polygon in tap.each():
        well = in_nwell(db.Region(polygon), nwell)
        if well is None:
            problems.append(f"{cell}: cannot classify the tap at {where(polygon.bbox())}, it is partly in nwell")
            continue
        taps.append((polygon, "ntap" if well else "ptap"))
    closures = [hull(polygon) for polygon, kind in taps if kind == "ntap" and polygon.holes()]

    rings = []
    for polygon, kind in taps:
        box = polygon.bbox()
        well = well_of(hull(polygon), deep, closures)
        if polygon.holes() == 0:
            rings.append(Ring(False, kind, gates_inside(db.Region(box)), size(box.left), size(box.bottom), well))
        for hole in range(polygon.holes()):
            area = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            corner = area.bbox()
            rings.append(Ring(True, kind, gates_inside(area), size(corner.left), size(corner.bottom), well))

    if problems:
        raise CheckError("\n".join(problems))
    return sorted(gates.values(), key=lambda gate: (gate.x, gate.y)), sorted(rings, key=lambda ring: (ring.x, ring.y))


def hull(polygon):
    """A tap ring with its holes filled."""
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def well_of(area, deep, closures):
    """Where a tap ring stands, given the deep n-well and the filled closed n-tap rings."""
    if (area & deep).is_empty():
        return "substrate"
    if not (area - deep).is_empty():
        return "across"
    holder = deep.interacting(area)
    if any((holder - closure).is_empty() for closure in closures):
        return "isolated"
    return "unclosed"


# Comparison

def check_rings(cell, plan, gates, rings):
    """Problems of one cell; plan is a list of claims, or of (structure, rows) named after their structure."""
    claims = [as_claim(item) for item in plan]
    problems = []
    claimed = {}

    # exact matches first, so that a faulty structure cannot take a good one's ring
    pending = []
    for index, claim in enumerate(claims):
        expected = expected_gates(claim.structure, claim.rows)
        for number, ring in enumerate(rings):
            if number in claimed.values() or not ring.closed or not ring.gates or ring.tap != claim.structure.ring or not claim.holds(ring):
                continue
            if compare(expected, ring.gates) == ([], []):
                claimed[index] = number
                break
        else:
            pending.append((index, claim, expected))

    for index, claim, expected in pending:
        elsewhere = {number for number, ring in enumerate(rings) if not claim.holds(ring)}
        number = closest_ring(expected, rings, set(claimed.values()) | elsewhere, claim.structure.ring)
        if number is None:
            problems.append(f"{cell}: no guard ring holds the devices of {claim.name}")
            continue
        claimed[index] = number
        ring = rings[number]
        if not ring.closed:
            problems.append(f"{cell}: the guard ring of {claim.name} is open")
        problems += differences(cell, claim.structure, expected, ring.gates, claim.name)

    for index, claim in enumerate(claims):
        if index in claimed and rings[claimed[index]].tap != claim.structure.ring:
            problems.append(f"{cell}: the guard ring of {claim.name} is {rings[claimed[index]].tap}, the spec asks for {claim.structure.ring}")
        elif index in claimed and claim.structure.ring == "ptap":
            problems += well_problems(cell, claim.structure, rings[claimed[index]].well, claim.name)

    for index, claim in enumerate(claims):
        if index in claimed:
            problems += gate_dummy_side(cell, claim.structure, rings[claimed[index]].gates, claim.name, claim.mirrored)

    # gates that no structure's closed ring holds
    held = {gate for number in claimed.values() if rings[number].closed for gate in rings[number].gates}
    in_other_ring = {gate for ring in rings if ring.closed for gate in ring.gates}
    outside = [gate for gate in gates if gate not in held and gate not in in_other_ring]
    stray = [gate for gate in gates if gate not in held and gate in in_other_ring]
    if outside:
        verb = "lies" if len(outside) == 1 else "lie"
        problems.append(f"{cell}: {plural(len(outside), 'gate')} {verb} outside every closed guard ring, the first at {at(outside[0])}")
    if stray:
        verb = "sits" if len(stray) == 1 else "sit"
        problems.append(f"{cell}: {plural(len(stray), 'gate')} {verb} in a closed guard ring that belongs to no structure, the first at {at(stray[0])}")
    return problems


def well_problems(cell, structure, well, name=None):
    name = name or structure.name
    if structure.isolated:
        return {
            "isolated": [],
            "substrate": [f"{cell}: the p-tap ring of {name} lies in no deep n-well, the spec asks for an isolated p-well"],
            "across": [f"{cell}: the p-tap ring of {name} crosses the edge of its deep n-well"],
            "unclosed": [f"{cell}: no closed n-tap ring encloses the deep n-well of {name}"],
        }[well]
    if well == "substrate":
        return []
    if well == "across":
        return [f"{cell}: the p-tap ring of {name} crosses the edge of a deep n-well, the spec asks for the substrate"]
    return [f"{cell}: the p-tap ring of {name} lies in a deep n-well, the spec asks for the substrate"]


def differences(cell, structure, expected, gates, name=None):
    name = name or structure.name
    problems = []
    missing, extra = compare(expected, gates)

    # Gates beside a switch with a missing half-size dummy's L are taken as its dummies.
    if structure.switch:
        wrong = {}
        for gate in list(extra):
            halves = [
                device for device in structure.devices
                if half_size(device) in missing and device.polarity == gate.polarity and abs(nanometres(device.l) - gate.l) <= TOLERANCE
            ]
            if not halves:
                continue
            device = min(halves, key=lambda device: (abs(half_size(device)[0] - gate.w), device.name))
            missing.remove(half_size(device))
            extra.remove(gate)
            wrong.setdefault(device.name, []).append(gate.w)
        for device, widths in wrong.items():
            half = microns(half_size(structure.device(device))[0])
            if len(widths) == 1:
                problems.append(f"{cell}: {name}.{device} has a switch dummy of the wrong width, {microns(widths[0])} um where W/2 = {half} um")
            else:
                problems.append(
                    f"{cell}: {name}.{device} has {len(widths)} switch dummies of the wrong width, "
                    f"the narrowest {microns(min(widths))} um and the widest {microns(max(widths))} um where W/2 = {half} um")

    problems += gate_dummy_differences(cell, structure, missing, extra, name)

    wanted = Counter(expected)
    for size, count in sorted(Counter(missing).items()):
        problems.append(f"{cell}: {name} lacks {count} of its {describe(size, wanted[size])}, a dummy or finger is missing")
    for size, group in group_by_size(extra):
        problems.append(f"{cell}: {name} has {describe(size, len(group))} that it should not, the first at {at(group[0])}")
    return problems


def group_by_size(gates):
    groups = {}
    for gate in gates:
        groups.setdefault(gate.size, []).append(gate)
    return sorted(groups.items())


# MiM arrays

def read_mim(path, cell, area=None):
    """Capm plates (W, L, x, y) in nm, and whether a closed tap ring holds them all; area, in nm, bounds the plates read."""
    layout, top = open_cell(path, cell)
    scale = layout.dbu * 1000

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    plate_region = region(CAPM)
    if area is not None:
        plate_region = plate_region & db.Region(db.Box(*(round(value / scale) for value in area)))
    plates = []
    for polygon in plate_region.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise CheckError(f"{cell}: cannot classify the MiM plate at ({microns(round(box.left * scale))}, {microns(round(box.bottom * scale))}) um, it is not a rectangle")
        centre = box.center()
        plates.append((round(box.width() * scale), round(box.height() * scale), round(centre.x * scale), round(centre.y * scale)))
    if not plates:
        raise CheckError(f"{cell}: no MiM plate in {path}")
    holes = [db.Polygon(list(polygon.each_point_hole(hole))) for polygon in region(TAP).each() for hole in range(polygon.holes())]
    closed = any((plate_region - db.Region(hole)).is_empty() for hole in holes)
    return plates, closed


def grid(values):
    """Index of each value in a grid whose lines lie GRID_SNAP or more apart."""
    lines = []
    for value in sorted(set(values)):
        if not lines or value - lines[-1][-1] > GRID_SNAP:
            lines.append([value])
        else:
            lines[-1].append(value)
    return {value: index for index, line in enumerate(lines) for value in line}, len(lines)


def check_mim(path, cell, pattern, units, area=None, name=None, mirrored=False):
    """Problems of a MiM array against its pattern of unit kinds, top row first; name and area pick one instance of it in a block.

    The columns of an instance mirrored left to right are read from right to left.
    """
    if mirrored:
        pattern = tuple(tuple(reversed(row)) for row in pattern)
    try:
        plates, closed = read_mim(path, cell, area)
    except CheckError as error:
        return [str(error)]
    prefix = f"{cell}: " if name is None else f"{cell}: {name}: "
    problems = []
    if not closed:
        problems.append(f"{cell}: the guard ring of {name or cell} is open")
    rows, row_count = grid([-plate[3] for plate in plates])
    columns, column_count = grid([plate[2] for plate in plates])
    if (row_count, column_count) != (len(pattern), len(pattern[0])):
        problems.append(f"{prefix}the MiM units stand in {row_count} rows and {column_count} columns, the spec asks for {len(pattern)} and {len(pattern[0])}")
        return problems
    found = {}
    for w, l, x, y in plates:
        found.setdefault((rows[-y], columns[x]), []).append((w, l))
    for r, row in enumerate(pattern):
        for c, kind in enumerate(row):
            want = (nanometres(units[kind].w), nanometres(units[kind].l))
            here = found.get((r, c), [])
            role = "dummy unit" if kind == "dummy" else f"{kind} unit"
            if not here:
                problems.append(f"{prefix}the {role} at row {r}, column {c} is missing")
            elif len(here) > 1 or abs(here[0][0] - want[0]) > TOLERANCE or abs(here[0][1] - want[1]) > TOLERANCE:
                sizes = ", ".join(f"{microns(w)} x {microns(l)} um" for w, l in here)
                problems.append(f"{prefix}row {r}, column {c} holds {sizes} where the {role} is {microns(want[0])} x {microns(want[1])} um")
    return problems


def check_cell(path, cell, plan):
    try:
        gates, rings = read_layout(path, cell)
    except CheckError as error:
        return str(error).splitlines()
    return check_rings(cell, plan, gates, rings)


# Resistor strings

@dataclass(frozen=True)
class Strip:
    w: int
    l: int
    x1: int
    y1: int
    x2: int
    y2: int
    tied: bool

    @property
    def size(self):
        return (self.w, self.l)


def read_strips(path, cell):
    """res_xhigh_po strips in nm, whether both heads of each are on the net of a p-tap, and whether a closed p-tap ring holds them all."""
    layout, top = open_cell(path, cell)
    scale = layout.dbu * 1000

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    def size(value):
        return round(value * scale)

    poly, marker = region(POLY), region(POLYRES)
    bodies = poly & marker & region(URPM)
    # in a block the gates of other cells are poly too, and are no heads
    heads = (poly - marker).interacting(bodies)
    conductors = {name: region(layer) for name, layer in CONDUCTORS.items()}
    conductors["head"] = heads
    conductors["tap"] = region(TAP) - region(NWELL)
    net = flood(conductors, {layer: region(layer) for layer, _, _ in CONTACTS}, conductors["tap"])

    strips = []
    problems = []
    for polygon in bodies.each():
        box = polygon.bbox()
        ends = heads.interacting(db.Region(polygon))
        where = f"({microns(size(box.left))}, {microns(size(box.bottom))}) um"
        if not polygon.is_box() or ends.count() != 2:
            problems.append(f"{cell}: cannot classify the resistor at {where}, it is not a straight strip with a head at each end")
            continue
        upright = all(head.bbox().bottom >= box.top or head.bbox().top <= box.bottom for head in ends.each())
        w, l = (box.width(), box.height()) if upright else (box.height(), box.width())
        tied = all(not net.interacting(db.Region(head)).is_empty() for head in ends.each())
        strips.append(Strip(size(w), size(l), size(box.left), size(box.bottom), size(box.right), size(box.top), tied))
    if problems:
        raise CheckError("\n".join(problems))
    if not strips:
        raise CheckError(f"{cell}: no res_xhigh_po strip in {path}")
    outline = bodies + heads
    holes = [db.Polygon(list(polygon.each_point_hole(hole))) for polygon in conductors["tap"].each() for hole in range(polygon.holes())]
    closed = any((outline - db.Region(hole)).is_empty() for hole in holes)
    return sorted(strips, key=lambda strip: (strip.y1, strip.x1)), closed


def flood(conductors, contacts, seed):
    """The conductors that a seed reaches through the contacts, by layer."""
    net = {name: db.Region() for name in conductors}
    net["tap"] = seed.dup()
    while True:
        before = sum(region.count() for region in net.values())
        for layer, lower, upper in CONTACTS:
            cuts = contacts[layer].interacting(net[upper])
            for name in lower:
                cuts += contacts[layer].interacting(net[name])
            for name in (*lower, upper):
                net[name] = conductors[name].interacting(cuts) + net[name]
                net[name].merge()
        if sum(region.count() for region in net.values()) == before:
            return net["head"]


def rows_of(strips):
    """Runs of equal strips side by side, each from left to right."""
    rows = []
    for strip in sorted(strips, key=lambda strip: (strip.y1, strip.y2, strip.x1)):
        last = rows[-1][-1] if rows else None
        if last and (last.y1, last.y2) == (strip.y1, strip.y2) and same_strip(last.size, strip.size) and strip.x1 - last.x2 <= ROW_GAP:
            rows[-1].append(strip)
        else:
            rows.append([strip])
    return rows


def same_strip(a, b):
    return abs(a[0] - b[0]) <= TOLERANCE and abs(a[1] - b[1]) <= TOLERANCE


def check_ladder(path, cell, string):
    """Problems of a resistor string: each section a row of equal strips with dummies at both ends, all in one closed ring."""
    try:
        strips, closed = read_strips(path, cell)
    except CheckError as error:
        return str(error).splitlines()
    return ladder_problems(cell, string, strips, closed)


def ladder_problems(cell, string, strips, closed):
    """Each section takes the unclaimed row of its strip size whose length is nearest its own, the lowest and leftmost among equals."""
    problems = []
    if not closed:
        problems.append(f"{cell}: the guard ring of {string.name} is open or does not hold all of its strips")
    rows = rows_of(strips)
    taken = set()
    for section in string.sections:
        want = (nanometres(string.w), nanometres(section.length))
        count = section.strips + 2 * section.dummies
        candidates = [index for index, row in enumerate(rows) if index not in taken and same_strip(row[0].size, want)]
        if not candidates:
            problems.append(f"{cell}: no row of {describe_strip(want)} holds {section.name}")
            continue
        index = min(candidates, key=lambda index: (abs(len(rows[index]) - count), rows[index][0].y1, rows[index][0].x1))
        taken.add(index)
        row = rows[index]
        ends = {"left": row[:section.dummies], "right": row[len(row) - section.dummies:]}
        for side, strips_at_end in ends.items():
            if not all(strip.tied for strip in strips_at_end):
                problems.append(f"{cell}: {section.name} has no dummy strip tied to the ring at its {side} end")
        if len(row) != count:
            problems.append(f"{cell}: {section.name} has {len(row)} {describe_strip(want)} in its row, the spec asks for {section.strips} and {plural(section.dummies, 'dummy')} at each end")
        inner = [strip for strip in row[section.dummies:len(row) - section.dummies] if strip.tied]
        if inner:
            problems.append(f"{cell}: {section.name} has {plural(len(inner), 'strip')} tied to the ring inside its row, the first at {at_strip(inner[0])}")
    for index, row in enumerate(rows):
        if index not in taken:
            verb = "belongs" if len(row) == 1 else "belong"
            problems.append(f"{cell}: {plural(len(row), 'strip')} of W = {microns(row[0].w)} um, L = {microns(row[0].l)} um {verb} to no section, the first at {at_strip(row[0])}")
    return problems


def describe_strip(size):
    return f"strips of W = {microns(size[0])} um, L = {microns(size[1])} um"


def at_strip(strip):
    return f"({microns(strip.x1)}, {microns(strip.y1)}) um"


# Blocks

def read_instances(path, cell, blocks=(), mirrored=None):
    """Name, cell and outline in nm of each instance in the top cell of a block.

    An instance of a cell named in blocks is replaced by its own instances,
    named instance/child, with their outlines in the top cell's coordinates.
    The names of the instances mirrored left to right are added to the set mirrored, if one is given.
    """
    layout, top = open_cell(path, cell)
    scale = layout.dbu * 1000
    instances = []

    def visit(parent, trans, prefix):
        for instance in parent.each_inst():
            box = instance.bbox().transformed(trans)
            outline = tuple(round(value * scale) for value in (box.left, box.bottom, box.right, box.top))
            name = instance.property(INSTANCE_NAME)
            if instance.is_regular_array():
                raise CheckError(f"{cell}: the instance array of {instance.cell.name} at ({microns(outline[0])}, {microns(outline[1])}) um cannot be checked")
            if name is None:
                raise CheckError(f"{cell}: the instance of {instance.cell.name} at ({microns(outline[0])}, {microns(outline[1])}) um has no name")
            placed = trans * instance.cplx_trans
            if instance.cell.name in blocks:
                visit(instance.cell, placed, f"{prefix}{name}/")
            else:
                instances.append((f"{prefix}{name}", instance.cell.name, outline))
                if mirrored is not None and (placed * db.DPoint(1, 0)).x < (placed * db.DPoint(0, 0)).x:
                    mirrored.add(f"{prefix}{name}")

    visit(top, db.ICplxTrans(), "")
    return instances


def check_block(path, cell, expected, plans, arrays, strings=None, blocks=()):
    """Problems of a block against its instances {name: cell}; plans, arrays and strings give the structures, MiM patterns and resistor strings of each cell.

    The instances of the blocks named in blocks are checked in their places, named instance/child.
    """
    strings = strings or {}
    try:
        flipped = set()
        instances = read_instances(path, cell, blocks, flipped)
        gates, rings = read_layout(path, cell)
    except CheckError as error:
        return str(error).splitlines()
    problems = []
    found = {}
    for name, child, outline in instances:
        if name in found:
            problems.append(f"{cell}: two instances are named {name}")
        found[name] = (child, outline)
    for name, child in expected.items():
        if name not in found:
            problems.append(f"{cell}: the instance {name} of {child} is missing")
        elif found[name][0] != child:
            problems.append(f"{cell}: the instance {name} is a {found[name][0]}, the block's plan has a {child}")
    for name in found:
        if name not in expected:
            problems.append(f"{cell}: the instance {name} of {found[name][0]} is not in the block's plan")

    claims = []
    for name, (child, outline) in found.items():
        if child in plans:
            claims += [Claim(f"{name}/{structure.name}", structure, rows, outline, name in flipped) for structure, rows in plans[child]]
        elif child in arrays:
            problems += check_mim(path, cell, *arrays[child], area=outline, name=name, mirrored=name in flipped)
        elif child in strings:
            # a block holds one string, whose strips are the only ones in it
            problems += check_ladder(path, cell, strings[child])
        else:
            problems.append(f"{cell}: the instance {name} is a {child}, which the spec does not know")
    return problems + check_rings(cell, claims, gates, rings)


# Spec and floor plans

def load_plans(names):
    """Structures and rows of each named cell, and the problems met on the way."""
    try:
        spec = importlib.import_module("nitlay.spec")
        cells = importlib.import_module("nitlay.cells")
    except Exception as error:
        raise CheckError(f"the primitive spec cannot be imported: {type(error).__name__}: {error}") from None

    plans = {}
    problems = []
    for cell in names or spec.CELLS:
        if cell not in spec.CELLS:
            problems.append(f"{cell}: unknown cell, the spec has {', '.join(sorted(spec.CELLS))}")
            continue
        if cell not in cells.PLANS:
            problems.append(f"{cell}: the cell has no floor plan in nitlay.cells")
            continue
        rows = dict(cells.PLANS[cell].structures)
        plan = []
        for name in spec.CELLS[cell]:
            try:
                structure = spec.structure(name)
            except spec.SpecError as error:
                problems.append(f"{cell}: {error}")
                continue
            if name not in rows:
                problems.append(f"{cell}: the floor plan has no rows for {name}")
                continue
            try:
                for row in rows[name]:
                    for device in row:
                        structure.device(device)
            except spec.SpecError as error:
                problems.append(f"{cell}: {error}")
                continue
            plan.append((structure, rows[name]))
        plans[cell] = plan
    if not plans and not problems:
        problems.append("the spec names no cells")
    return plans, problems


# Modules that hold the floor plan of each block. A module holds one block
# as CELL and INSTANCES, or several as BLOCKS, a dict of their instances.
BLOCK_MODULES = ("nitlay.block", "nitlay.trim_ladder", "nitlay.comparator")


def block_module(name):
    try:
        return importlib.import_module(name)
    except Exception as error:
        raise CheckError(f"the block plan cannot be imported: {type(error).__name__}: {error}") from None


def module_blocks(module):
    if hasattr(module, "BLOCKS"):
        return dict(module.BLOCKS)
    return {module.CELL: module.INSTANCES}


def all_blocks():
    blocks = {}
    for name in BLOCK_MODULES:
        blocks.update(module_blocks(block_module(name)))
    return blocks


def block_names():
    return list(all_blocks())


def leaf_instances(cell, blocks, prefix=""):
    """Each instance of a block, with the instances of the blocks inside it in their place, as {name: cell}."""
    expected = {}
    for instance in blocks[cell]:
        name = f"{prefix}{instance.name}"
        if instance.cell in blocks:
            expected.update(leaf_instances(instance.cell, blocks, f"{name}/"))
        else:
            expected[name] = instance.cell
    return expected


def load_block(cell):
    """Instances of a block, with the structure plans, MiM patterns and resistor strings of their cells, and the problems met on the way."""
    blocks = all_blocks()
    try:
        spec = importlib.import_module("nitlay.spec")
        mim = importlib.import_module("nitlay.mim")
        expected = leaf_instances(cell, blocks)
        known = {MIM_CELL: lambda: (mim.pattern(), spec.MIM_UNITS), PAIR_CELL: lambda: (mim.PAIR_PATTERN, spec.COMPARATOR_MIM_UNITS)}
        arrays = {child: known[child]() for child in known if child in expected.values()}
        strings = {LADDER_CELL: spec.resistor_string(spec.LADDER.name)} if LADDER_CELL in expected.values() else {}
    except Exception as error:
        raise CheckError(f"{cell}: the block plan cannot be read: {type(error).__name__}: {error}") from None
    children = sorted(set(expected.values()) - set(arrays) - set(strings))
    plans, problems = load_plans(children) if children else ({}, [])
    return (expected, plans, arrays, strings), [f"{cell}: {problem}" for problem in problems]


def array_patterns():
    """The MiM pattern and units of each MiM cell of ours."""
    spec = importlib.import_module("nitlay.spec")
    mim = importlib.import_module("nitlay.mim")
    return {MIM_CELL: (mim.pattern(), spec.MIM_UNITS), PAIR_CELL: (mim.PAIR_PATTERN, spec.COMPARATOR_MIM_UNITS)}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m nitlay.layout_check",
        description="Checks the guard rings and dummies of the built primitives and blocks.")
    parser.add_argument("--gds-folder", default=DEFAULT_FOLDER, help=f"folder of the built GDS, {DEFAULT_FOLDER} if not given")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to check, all cells of the spec and all blocks if none")
    args = parser.parse_args(argv)
    folder = Path(args.gds_folder)

    try:
        blocks = block_names()
        arrays = [name for name in args.cells if name in (MIM_CELL, PAIR_CELL)] or ([] if args.cells else [MIM_CELL, PAIR_CELL])
        ladders = [name for name in args.cells if name == LADDER_CELL] or ([] if args.cells else [LADDER_CELL])
        chosen = [name for name in args.cells if name in blocks] or ([] if args.cells else blocks)
        names = [name for name in args.cells if name not in (MIM_CELL, PAIR_CELL, LADDER_CELL) and name not in blocks]
        plans, problems = load_plans(names) if names or not args.cells else ({}, [])
        block_plans = {}
        for cell in chosen:
            block_plans[cell], more = load_block(cell)
            problems += more
    except CheckError as error:
        print(f"layout check: {error}")
        return 1

    structures = 0
    for cell, plan in plans.items():
        problems += check_cell(folder / f"{cell}.gds", cell, plan)
        structures += len(plan)
    for cell in arrays:
        try:
            pattern, units = array_patterns()[cell]
        except Exception as error:
            problems.append(f"{cell}: the MiM pattern cannot be read: {type(error).__name__}: {error}")
            continue
        problems += check_mim(folder / f"{cell}.gds", cell, pattern, units)
        structures += 1
    for cell in ladders:
        try:
            spec = importlib.import_module("nitlay.spec")
            string = spec.resistor_string(spec.LADDER.name)
        except Exception as error:
            problems.append(f"{LADDER_CELL}: the resistor string cannot be read from the spec: {type(error).__name__}: {error}")
            continue
        problems += check_ladder(folder / f"{cell}.gds", cell, string)
        structures += len(string.sections)
    for cell in chosen:
        expected, child_plans, child_arrays, child_strings = block_plans[cell]
        problems += check_block(folder / f"{cell}.gds", cell, expected, child_plans, child_arrays, child_strings, set(all_blocks()))
        structures += sum(len(child_plans.get(child, ())) + (child in child_arrays)
                          + (len(child_strings[child].sections) if child in child_strings else 0) for child in expected.values())

    if problems:
        for problem in problems:
            print(problem)
        print(f"layout check: {plural(len(problems), 'problem')}")
        return 1
    print(f"layout check: {structures} structures in {plural(len(plans) + len(arrays) + len(ladders) + len(chosen), 'cell')}, rings closed and dummies in place")
    return 0


if __name__ == "__main__":
    sys.exit(main())
