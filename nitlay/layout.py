"""Row placement, guard rings and track routing of the primitives."""

from dataclasses import dataclass, field
from pathlib import Path

from nitlay import spec as specs
from nitlay.magic import Box, Script, bounding, read_mag, steps

DEVICE_GAP = steps(0.7)
ZONE_CLEARANCE = steps(0.6)
TRACK_PITCH = steps(0.8)
TRACK_WIDTH = steps(0.4)
STRIP_WIDTH = steps(0.3)
VIA1 = steps(0.26)
VIA1_LANDING = steps(0.4)
VIA2 = steps(0.28)
VIA2_LANDING = steps(0.5)
TRUNK_WIDTH = steps(0.5)
TRUNK_PITCH = steps(1.2)
TRUNK_CLEARANCE = steps(1.2)
RING_MARGIN = steps(0.6)
RING_DIFF = steps(0.5)
RING_CONTACT = steps(0.23)
RING_METAL = steps(0.4)
RING_LI_OVERLAP = steps(0.08)
NWELL_MARGIN = steps(0.6)
STRUCTURE_GAP = steps(3.0)
# Two n-wells, which may sit on different nets, keep 2 um apart (nwell.8).
NWELL_GAP = steps(1.5)
STUB_LENGTH = steps(2.0)

# Isolated p-well. The n-well ring must reach 1.03 um inside the deep n-well
# and 0.4 um outside it, and its n-tap ring straddles the deep n-well's edge.
WELL_CLEARANCE = steps(0.6)
DEEP_NWELL_OVERLAP = steps(1.1)
DEEP_NWELL_MARGIN = steps(0.6)

DIFFUSION_LAYERS = ("mvpdiff", "mvndiff", "mvpmos", "mvnmos", "mvnnmos", "nnmos")

RING_LAYERS = {
    "ptap": ("mvpsubdiff", "mvpsubdiffcont"),
    "ntap": ("mvnsubdiff", "mvnsubdiffcont"),
}

RAILS = {"ptap": "VSS", "ntap": "AVDD"}


def device_cell(device):
    def tag(value):
        return f"{value:g}".replace(".", "p")

    return f"nitlay_{device.model}_w{tag(device.w)}_l{tag(device.l)}"


def device_params(device):
    # No guard ring (ours is drawn around the whole structure) and a gate
    # contact on top only, so that the space below is free for the drains.
    return {"w": f"{device.w:g}", "l": f"{device.l:g}", "nf": 1, "m": 1, "guard": 0, "botc": 0, "topc": 1}


@dataclass(frozen=True)
class Pads:
    outline: Box
    diffusion: Box
    left: Box
    right: Box
    gate: Box


def read_pads(path):
    layers = read_mag(path)
    if "metal1" not in layers:
        raise ValueError(f"{path}: no metal1 on the device")
    diffusion = [box for name in DIFFUSION_LAYERS for box in layers.get(name, [])]
    if not diffusion:
        raise ValueError(f"{path}: no diffusion on the device")
    diffusion = bounding(diffusion)
    metal = layers["metal1"]
    gate = [box for box in metal if box.y1 >= diffusion.y2]
    left = [box for box in metal if box.y1 < diffusion.y2 and box.x2 <= 0]
    right = [box for box in metal if box.y1 < diffusion.y2 and box.x1 >= 0]
    if not (gate and left and right):
        raise ValueError(f"{path}: could not find the gate, source and drain pads")
    outline = bounding(box for boxes in layers.values() for box in boxes)
    return Pads(outline, diffusion, bounding(left), bounding(right), bounding(gate))


@dataclass
class Finger:
    device: specs.Device
    drain: str
    gate: str
    source: str
    name: str


@dataclass
class Zone:
    """Metal2 tracks of one row side; nets keep the order in which they first appear."""

    upward: bool
    edge: int
    nets: list = field(default_factory=list)
    drops: list = field(default_factory=list)

    def track_y(self, net):
        index = self.nets.index(net)
        offset = ZONE_CLEARANCE + TRACK_WIDTH // 2 + index * TRACK_PITCH
        return self.edge + offset if self.upward else self.edge - offset

    def add(self, net, x, y_from):
        if net not in self.nets:
            self.nets.append(net)
        self.drops.append((net, x, y_from))

    @property
    def far_edge(self):
        span = ZONE_CLEARANCE + len(self.nets) * TRACK_PITCH
        return self.edge + span if self.upward else self.edge - span


class CellLayout:
    def __init__(self, name, ports, structures, nets, device_folder, wells=None, bodies=None, open_ports=(), tracks=None):
        self.name = name
        self.tracks = tracks or {}
        self.ports = ports
        self.structures = structures
        self.nets = nets
        self.wells = wells or {}
        self.bodies = bodies or {}
        self.open_ports = tuple(open_ports)
        self.device_folder = Path(device_folder)
        self.script = Script()
        self.zones = []
        self.rings = []
        self.taps = []
        self.devices_box = None

    def ring_net(self, structure):
        """The net of a structure's tap ring: its rail, the floor plan's own rail for it, or the net of its isolated p-well."""
        if structure.isolated != (structure.name in self.wells):
            if structure.isolated:
                raise specs.SpecError(f"{self.name}: {structure.name} stands in an isolated p-well, but the floor plan gives it no well nets")
            raise specs.SpecError(f"{self.name}: the floor plan gives well nets to {structure.name}, which is not isolated")
        if structure.isolated:
            return self.wells[structure.name].pwell
        if structure.name in self.bodies:
            if structure.ring != "ntap":
                raise specs.SpecError(f"{self.name}: the floor plan ties the well of {structure.name} to "
                                      f"{self.bodies[structure.name]}, but only an n-well stands apart from its rail")
            return self.bodies[structure.name]
        return RAILS[structure.ring]

    @staticmethod
    def outline(structure, inner):
        """The outer edge of a structure's outermost tap ring."""
        if structure.isolated:
            return inner.grown(RING_DIFF + WELL_CLEARANCE + DEEP_NWELL_OVERLAP + RING_DIFF // 2)
        return inner.grown(RING_DIFF)

    def pads(self, device):
        return read_pads(self.device_folder / f"{device_cell(device)}.mag")

    def fingers(self, structure, names):
        """Fingers of one row; a device named twice in a row is split evenly between its places."""
        fingers = []
        used = {}
        for name in names:
            device = structure.device(name)
            places = names.count(name)
            if device.fingers % places:
                raise specs.SpecError(f"{structure.name}.{name}: {device.fingers} fingers do not split over {places} places")
            drain, gate, source = self.nets[name][:3]
            for _ in range(device.fingers // places):
                index = used.get(name, 0)
                used[name] = index + 1
                main = Finger(device, drain, gate, source, f"{name}_{index}")
                if isinstance(structure, specs.TSwitch) and structure.gate_dummy == name:
                    dummy_gate = self.nets[name][3]
                    fingers.append(Finger(structure.dummy(), source, dummy_gate, source, f"{name}_{index}_dummy"))
                    fingers.append(main)
                elif structure.switch:
                    dummy = structure.half_dummy(device)
                    dummy_gate = self.nets[name][3]
                    fingers.append(Finger(dummy, source, dummy_gate, source, f"{name}_{index}_dummy_source"))
                    fingers.append(main)
                    fingers.append(Finger(dummy, drain, dummy_gate, drain, f"{name}_{index}_dummy_drain"))
                else:
                    fingers.append(main)
        rail = self.ring_net(structure)
        # Row-end dummies copy the end devices, never a switch's half-size dummy.
        first, last = structure.device(names[0]), structure.device(names[-1])
        left = [Finger(first, rail, rail, rail, f"dummy_left_{names[0]}_{i}") for i in range(structure.dummies)]
        right = [Finger(last, rail, rail, rail, f"dummy_right_{names[-1]}_{i}") for i in range(structure.dummies)]
        return left + fingers + right

    def place_row(self, fingers, top):
        """Place a row whose gate zone ends at y = top and return the lowest point of its drain zone."""
        pads = [self.pads(finger.device) for finger in fingers]
        gate_height = max(p.gate.y2 - p.diffusion.y1 for p in pads)
        gate_nets = list(dict.fromkeys(finger.gate for finger in fingers))
        row_y = top - gate_height - ZONE_CLEARANCE - len(gate_nets) * TRACK_PITCH
        gate_zone = Zone(upward=True, edge=row_y + gate_height)
        drain_zone = Zone(upward=False, edge=row_y + min(p.left.y1 - p.diffusion.y1 for p in pads))

        x = 0
        for finger, pad in zip(fingers, pads):
            origin_x = x - pad.outline.x1
            origin_y = row_y - pad.diffusion.y1
            self.script.place(device_cell(finger.device), finger.name, origin_x, origin_y)
            left = pad.left.moved(origin_x, origin_y)
            right = pad.right.moved(origin_x, origin_y)
            gate = pad.gate.moved(origin_x, origin_y)
            outline = pad.outline.moved(origin_x, origin_y)
            drain_zone.add(finger.source, left.center_x, left.center_y)
            drain_zone.add(finger.drain, right.center_x, right.center_y)
            gate_zone.add(finger.gate, gate.center_x, gate.center_y)
            self.devices_box = outline if self.devices_box is None else self.devices_box.union(outline)
            x = outline.x2 + DEVICE_GAP
        self.zones += [gate_zone, drain_zone]
        return drain_zone.far_edge

    def place_structure(self, structure, rows, top):
        self.devices_box = None
        y = top
        for names in rows:
            y = self.place_row(self.fingers(structure, names), y) - ZONE_CLEARANCE
        zones = self.zones[-2 * len(rows):]
        order = self.tracks.get(structure.name)
        if order:
            for zone in zones[1::2]:
                zone.nets.sort(key=lambda net: order.index(net) if net in order else len(order))
        inner = Box(self.devices_box.x1, y, self.devices_box.x2, top).grown(RING_MARGIN)
        self.rings.append((structure, inner, zones))
        return self.outline(structure, inner).y1

    def build(self):
        top = 0
        above = None
        for structure_name, rows in self.structures:
            structure = specs.structure(structure_name)
            if above == "ntap" and structure.ring == "ntap":
                top -= NWELL_GAP
            top = self.place_structure(structure, rows, top) - STRUCTURE_GAP
            above = structure.ring
        self.route()
        return self.script

    def route(self):
        script = self.script
        right_edge = max(self.outline(structure, inner).x2 for structure, inner, _ in self.rings)

        # nets that need a trunk
        zone_count = {}
        for zone in self.zones:
            for net in zone.nets:
                zone_count[net] = zone_count.get(net, 0) + 1
        trunk_nets = [net for net in self.ports]
        trunk_nets += sorted(net for net, count in zone_count.items() if count > 1 and net not in trunk_nets)
        trunk_x = {net: right_edge + TRUNK_CLEARANCE + i * TRUNK_PITCH for i, net in enumerate(trunk_nets)}
        trunk_span = {}

        def reach(net, y):
            low, high = trunk_span.get(net, (y, y))
            trunk_span[net] = (min(low, y), max(high, y))

        # drops and tracks
        for zone in self.zones:
            for net in zone.nets:
                y = zone.track_y(net)
                xs = [x for n, x, _ in zone.drops if n == net]
                x_end = trunk_x.get(net, max(xs))
                script.paint("metal2", Box(min(xs) - VIA1_LANDING // 2, y - TRACK_WIDTH // 2, x_end + VIA2_LANDING // 2, y + TRACK_WIDTH // 2))
                if net in trunk_x:
                    reach(net, y)
            for net, x, y_from in zone.drops:
                y = zone.track_y(net)
                low, high = (y_from, y) if zone.upward else (y, y_from)
                script.paint("metal1", Box(x - STRIP_WIDTH // 2, low, x + STRIP_WIDTH // 2, high))
                script.paint("metal1", Box(x - VIA1_LANDING // 2, y - VIA1_LANDING // 2, x + VIA1_LANDING // 2, y + VIA1_LANDING // 2))
                script.paint("via1", Box(x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2))

        # guard rings and their taps onto the rail trunks
        def tap(net, outer):
            # The tap leaves from the lower right corner, below every track.
            y = outer.y1 + RING_DIFF // 2
            x = outer.x2 - RING_DIFF // 2
            script.paint("metal1", Box(x - VIA1_LANDING // 2, y - VIA1_LANDING // 2, x + VIA1_LANDING // 2, y + VIA1_LANDING // 2))
            script.paint("metal2", Box(x - VIA1_LANDING // 2, y - TRACK_WIDTH // 2, trunk_x[net] + VIA2_LANDING // 2, y + TRACK_WIDTH // 2))
            script.paint("via1", Box(x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2))
            self.taps.append((net, y))
            reach(net, y)

        for structure, inner, _ in self.rings:
            diffusion, contact = RING_LAYERS[structure.ring]
            if structure.ring == "ntap":
                script.paint("nwell", inner.grown(RING_DIFF + NWELL_MARGIN))
            outer = paint_ring(script, inner, diffusion, contact)
            tap(self.ring_net(structure), outer)
            if structure.isolated:
                tap(self.wells[structure.name].deep_nwell, paint_isolation(script, outer))

        trunk_span.update(open_port_stubs(self.name, self.ports, self.open_ports, trunk_span))

        # trunks, their vias and the port labels
        for index, net in enumerate(trunk_nets):
            x = trunk_x[net]
            if net not in trunk_span:
                raise ValueError(f"{self.name}: port {net} is on no device")
            low, high = trunk_span[net]
            script.paint("metal3", Box(x - TRUNK_WIDTH // 2, low - VIA2_LANDING // 2, x + TRUNK_WIDTH // 2, high + VIA2_LANDING // 2))
            for zone in self.zones:
                if net in zone.nets:
                    self.via2(x, zone.track_y(net))
        for net, y in self.taps:
            self.via2(trunk_x[net], y)
        for index, net in enumerate(self.ports, 1):
            x = trunk_x[net]
            low, _ = trunk_span[net]
            script.label(net, "metal3", Box(x - TRUNK_WIDTH // 2, low - VIA2_LANDING // 2, x + TRUNK_WIDTH // 2, low + VIA2_LANDING // 2), index)

    def via2(self, x, y):
        self.script.paint("metal2", Box(x - VIA2_LANDING // 2, y - VIA2_LANDING // 2, x + VIA2_LANDING // 2, y + VIA2_LANDING // 2))
        self.script.paint("metal3", Box(x - VIA2_LANDING // 2, y - VIA2_LANDING // 2, x + VIA2_LANDING // 2, y + VIA2_LANDING // 2))
        self.script.paint("via2", Box(x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2))


def open_port_stubs(cell, ports, open_ports, spans):
    """Trunk spans of the ports that join no device, a stub each at the foot of the other trunks."""
    for net in open_ports:
        if net not in ports:
            raise ValueError(f"{cell}: the open port {net} is not a port of the cell")
        if net in spans:
            raise ValueError(f"{cell}: the open port {net} is on a device")
    if not open_ports:
        return {}
    if not spans:
        raise ValueError(f"{cell}: no trunk to stand the open ports beside")
    foot = min(low for low, _ in spans.values())
    return {net: (foot, foot + STUB_LENGTH) for net in open_ports}


def paint_ring(script, inner, diffusion, contact):
    """A closed tap ring just outside inner, with its contacts, local interconnect and metal1."""
    outer = inner.grown(RING_DIFF)
    for side in frame(inner, outer):
        script.paint(diffusion, side)
    middle = (RING_DIFF - RING_CONTACT) // 2
    contact_inner = inner.grown(middle)
    contact_outer = contact_inner.grown(RING_CONTACT)
    for side in frame(contact_inner.grown(-RING_LI_OVERLAP), contact_outer.grown(RING_LI_OVERLAP)):
        script.paint("locali", side)
    for side in frame(contact_inner, contact_outer):
        script.paint(contact, side)
    pad = (RING_METAL - RING_CONTACT) // 2
    for side in frame(contact_inner.grown(-pad), contact_outer.grown(pad)):
        script.paint("metal1", side)
    for side in frame(contact_inner, contact_outer):
        script.paint("viali", side)
    return outer


def paint_isolation(script, ring):
    """Deep n-well under a p-tap ring, with the n-well ring and n-tap ring that close it; returns the n-tap ring's outer edge."""
    hole = ring.grown(WELL_CLEARANCE)
    deep = hole.grown(DEEP_NWELL_OVERLAP)
    script.paint("dnwell", deep)
    for side in frame(hole, deep.grown(DEEP_NWELL_MARGIN)):
        script.paint("nwell", side)
    return paint_ring(script, deep.grown(-(RING_DIFF // 2)), *RING_LAYERS["ntap"])


def frame(inner, outer):
    """The four sides of a closed ring between two boxes."""
    return [
        Box(outer.x1, outer.y1, outer.x2, inner.y1),
        Box(outer.x1, inner.y2, outer.x2, outer.y2),
        Box(outer.x1, inner.y1, inner.x1, inner.y2),
        Box(inner.x2, inner.y1, outer.x2, inner.y2),
    ]
