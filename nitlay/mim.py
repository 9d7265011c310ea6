"""The common-centroid MiM array of the headstage: Cs, Cf60 and Cf540 in one ring of dummy units."""

from dataclasses import dataclass
from pathlib import Path

from nitlay import spec as specs
from nitlay.layout import RING_DIFF, RING_METAL, paint_ring
from nitlay.magic import Box, Script, bounding, read_mag, steps

PORTS = ("IN", "G", "OUT", "OUT540", "VSS")

# Top-plate net of each unit kind. Every bottom plate of the core is IN. A
# dummy has both plates joined, on VSS in the outer ring and on IN inside the
# core, whose bottom plate it shares.
TOP_NET = {"cs": "G", "cf60": "OUT", "cf540": "OUT540", "dummy": "VSS"}


def plate_nets(rows, r, c):
    """Top and bottom plate nets of the unit in row r and column c."""
    kind = rows[r][c]
    core = 0 < r < len(rows) - 1 and 0 < c < len(rows[0]) - 1
    if kind == "dummy":
        return ("IN", "IN") if core else ("VSS", "VSS")
    if not core:
        raise specs.SpecError(f"a {kind} unit in the outer ring of the MiM array")
    return TOP_NET[kind], "IN"

GAP = steps(3.5)
ROW_GAP = steps(6.0)
BRIDGE_WIDTH = steps(1.0)
SPINE_WIDTH = steps(1.0)
CAPM_CLEARANCE = steps(1.8)
METAL3_WIDE_SPACE = steps(0.4)
STRAP_WIDTH = steps(1.6)
STRAP_PITCH = steps(3.2)
VIA4 = steps(1.18)
VIA4_LANDING = steps(1.6)
TRUNK_WIDTH = steps(1.6)
TRUNK_PITCH = steps(3.6)
TRUNK_CLEARANCE = steps(3.0)
VIA3 = steps(0.32)
VIA2 = steps(0.28)
VIA1 = steps(0.26)
STACK_PAD = steps(0.6)
RING_MARGIN = steps(1.5)


def cell_name(unit):
    return f"nitlay_cap_mim_m3_1_w{unit.w:g}_l{unit.l:g}".replace(".", "p")


def unit_cell(kind):
    return cell_name(specs.mim_unit(kind))


def unit_cells():
    """Every MiM unit that a cell of ours places, by the name of its device cell."""
    cells = {unit_cell(kind): specs.mim_unit(kind) for kind in specs.MIM_UNITS}
    cells.update({cell_name(specs.comparator_mim_unit(kind)): specs.comparator_mim_unit(kind) for kind in specs.COMPARATOR_MIM_UNITS})
    return cells


def pattern():
    """The core surrounded by one ring of dummy units, top row first."""
    core = [list(row) for row in specs.MIM_CORE]
    width = len(core[0]) + 2
    if any(len(row) != len(core[0]) for row in core):
        raise specs.SpecError("the MiM core rows differ in length")
    rows = [["dummy"] * width]
    rows += [["dummy", *row, "dummy"] for row in core]
    rows += [["dummy"] * width]
    return rows


@dataclass(frozen=True)
class Unit:
    row: int
    column: int
    kind: str
    contact: Box
    plate: Box
    strip: Box
    capm: Box

    def moved(self, row, column, dx, dy):
        return Unit(row, column, self.kind, *(box.moved(dx, dy) for box in (self.contact, self.plate, self.strip, self.capm)))


class MimLayout:
    def __init__(self, device_folder):
        self.device_folder = Path(device_folder)
        self.script = Script()

    def unit(self, kind):
        return read_unit(self.device_folder, unit_cell(kind), kind)

    def build(self):
        script = self.script
        rows = pattern()
        shapes = {kind: self.unit(kind) for kind in {kind for row in rows for kind in row}}
        pitch_x = max(unit.plate.width for unit in shapes.values()) + GAP
        pitch_y = max(unit.plate.height for unit in shapes.values()) + ROW_GAP

        # units, centred on their grid points by their bottom plates
        placed = []
        for r, row in enumerate(rows):
            for c, kind in enumerate(row):
                shape = shapes[kind]
                x = c * pitch_x - shape.plate.center_x
                y = -r * pitch_y - shape.plate.center_y
                script.place(unit_cell(kind), f"{kind}_{r}_{c}", x, y)
                placed.append(shape.moved(r, c, x, y))

        # core bottom plates joined by narrow bridges and a spine on the left
        # A solid sheet under the gaps would couple every strap and tab to IN
        # and add several percent to Cs and Cf.
        core = [unit for unit in placed if 0 < unit.row < len(rows) - 1 and 0 < unit.column < len(rows[0]) - 1]
        first_column = [unit for unit in core if unit.column == 1]
        outer_column = [unit for unit in placed if unit.column == 0]
        spine_right = min(unit.capm.x1 for unit in first_column) - CAPM_CLEARANCE
        spine = Box(spine_right - SPINE_WIDTH, min(unit.plate.center_y for unit in first_column) - BRIDGE_WIDTH // 2,
                    spine_right, max(unit.plate.center_y for unit in first_column) + BRIDGE_WIDTH // 2)
        if spine.x1 < max(unit.plate.x2 for unit in outer_column) + METAL3_WIDE_SPACE:
            raise ValueError("no room for the bottom-plate spine between the dummy column and the core")
        script.paint("metal3", spine)
        # Each bottom plate is copied whole into this cell, because Magic
        # refuses metal3 that partly overlaps a MiM unit's own plate.
        for unit in core:
            script.paint("metal3", unit.plate)
        for r in sorted({unit.row for unit in core}):
            units = sorted((unit for unit in core if unit.row == r), key=lambda unit: unit.column)
            centre = units[0].plate.center_y
            edges = [spine.x1] + [edge for unit in units for edge in (unit.plate.x1, unit.plate.x2)][:-1]
            for x1, x2 in zip(edges[::2], edges[1::2]):
                script.paint("metal3", Box(x1, centre - BRIDGE_WIDTH // 2, x2, centre + BRIDGE_WIDTH // 2))

        # a dummy's top plate joined to its bottom-plate strip
        for unit in placed:
            if unit.kind == "dummy":
                script.paint("metal4", Box(unit.contact.x1, unit.capm.y1 + steps(1.0), unit.strip.x2, unit.capm.y2 - steps(1.0)))

        # top-plate straps on metal5 in the gaps between rows
        # Metal4 tabs carry each top plate into a gap, where a via4 lands on
        # its strap. A via4 above the plate itself would sit on the MiM contact.
        right = max(unit.plate.x2 for unit in placed)
        nets = [net for net in PORTS if net != "IN"]
        trunk_x = {net: right + TRUNK_CLEARANCE + i * TRUNK_PITCH for i, net in enumerate(nets)}
        centre_row = len(rows) // 2
        gaps = {}
        for unit in placed:
            net = plate_nets(rows, unit.row, unit.column)[0]
            if net == "IN":
                continue
            row_nets = list(dict.fromkeys(plate_nets(rows, unit.row, k)[0] for k in range(len(rows[unit.row]))))
            upward = unit.row < centre_row or (unit.row == centre_row and net == row_nets[0])
            gap = unit.row if upward else unit.row + 1
            gaps.setdefault(gap, {}).setdefault(net, []).append((unit, upward))
        spans = {}
        for gap, members in sorted(gaps.items()):
            gap_centre = self.gap_centre(placed, gap, pitch_y)
            for index, (net, units) in enumerate(members.items()):
                y = gap_centre + int(round((index - (len(members) - 1) / 2) * STRAP_PITCH))
                xs = []
                for unit, upward in units:
                    x = unit.contact.center_x
                    low, high = (unit.contact.y2 - steps(0.1), y + VIA4_LANDING // 2) if upward else (y - VIA4_LANDING // 2, unit.contact.y1 + steps(0.1))
                    script.paint("metal4", Box(x - VIA4_LANDING // 2, low, x + VIA4_LANDING // 2, high))
                    self.via4(x, y)
                    xs.append(x)
                script.paint("metal5", Box(min(xs) - VIA4_LANDING // 2, y - STRAP_WIDTH // 2, trunk_x[net] + TRUNK_WIDTH // 2, y + STRAP_WIDTH // 2))
                self.via4(trunk_x[net], y)
                low, high = spans.get(net, (y, y))
                spans[net] = (min(low, y), max(high, y))

        # guard ring, tapped to the VSS trunk by a via stack
        outline = bounding(unit.plate for unit in placed)
        inner = outline.grown(RING_MARGIN)
        paint_ring(script, inner, "psubdiff", "psubdiffcont")
        tap_y = inner.y1 - RING_DIFF // 2
        tap_x = inner.x2 + RING_DIFF // 2
        script.paint("metal1", Box(tap_x, tap_y - RING_METAL // 2, trunk_x["VSS"], tap_y + RING_METAL // 2))
        self.stack(trunk_x["VSS"], tap_y)
        low, high = spans["VSS"]
        spans["VSS"] = (min(low, tap_y), high)

        # trunks on metal4, outside the array
        for net in nets:
            low, high = spans[net]
            x = trunk_x[net]
            script.paint("metal4", Box(x - TRUNK_WIDTH // 2, low - VIA4_LANDING // 2, x + TRUNK_WIDTH // 2, high + VIA4_LANDING // 2))

        # ports
        for index, net in enumerate(PORTS, 1):
            if net == "IN":
                centre_x, centre_y = spine.center_x, spine.center_y
                script.label(net, "metal3", Box(centre_x - steps(0.3), centre_y - steps(0.3), centre_x + steps(0.3), centre_y + steps(0.3)), index)
            else:
                x = trunk_x[net]
                low, _ = spans[net]
                script.label(net, "metal4", Box(x - TRUNK_WIDTH // 2, low - VIA4_LANDING // 2, x + TRUNK_WIDTH // 2, low + VIA4_LANDING // 2), index)
        return script

    @staticmethod
    def gap_centre(placed, gap, pitch_y):
        """Middle of the gap above row `gap`, or below the last row."""
        rows = max(unit.row for unit in placed) + 1
        half_gap = (pitch_y - max(unit.plate.height for unit in placed)) // 2
        if gap < rows:
            return max(unit.plate.y2 for unit in placed if unit.row == gap) + half_gap
        return min(unit.plate.y1 for unit in placed if unit.row == rows - 1) - half_gap

    def via4(self, x, y):
        self.script.paint("metal4", Box(x - VIA4_LANDING // 2, y - VIA4_LANDING // 2, x + VIA4_LANDING // 2, y + VIA4_LANDING // 2))
        self.script.paint("metal5", Box(x - VIA4_LANDING // 2, y - VIA4_LANDING // 2, x + VIA4_LANDING // 2, y + VIA4_LANDING // 2))
        self.script.paint("via4", Box(x - VIA4 // 2, y - VIA4 // 2, x + VIA4 // 2, y + VIA4 // 2))

    def stack(self, x, y):
        """Metal1 up to metal4 at one point."""
        pad = Box(x - STACK_PAD // 2, y - STACK_PAD // 2, x + STACK_PAD // 2, y + STACK_PAD // 2)
        for layer in ("metal1", "metal2", "metal3", "metal4"):
            self.script.paint(layer, pad)
        for layer, size in (("via1", VIA1), ("via2", VIA2), ("via3", VIA3)):
            self.script.paint(layer, Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))


def read_unit(folder, cell, kind):
    """Top-plate contact, bottom plate, bottom-plate strip and capm of a unit, about its origin."""
    layers = read_mag(Path(folder) / f"{cell}.mag")
    for name in ("metal3", "metal4", "mimcap", "mimcapcontact"):
        if name not in layers:
            raise ValueError(f"{cell}: no {name} in the MiM unit")
    contact = bounding(layers["mimcapcontact"])
    capm = bounding(layers["mimcap"] + layers["mimcapcontact"])
    strip = [box for box in layers["metal4"] if box.x1 > capm.x2]
    if not strip:
        raise ValueError(f"{cell}: no bottom-plate strip beside the MiM unit")
    return Unit(-1, -1, kind, contact, bounding(layers["metal3"]), bounding(strip), capm)


def mirrored(box, x):
    """A box of a unit placed with its x turned into -x about its origin, which stands at x."""
    return Box(x - box.x2, box.y1, x - box.x1, box.y2)


# Capacitors of a comparator. Cs stands on the left with its top-plate lead
# leaving at its upper left corner, towards the first stage, and Cc, mirrored,
# on the right with its lead at its upper right corner, towards the second
# stage. The bottom plates leave downwards on metal3.
PAIR_CELL = "comparator_capacitors"
PAIR_PORTS = ("G1", "PLATE", "G2", "Y1", "VSS")
# the units as the layout check reads them, in one row from the left
PAIR_PATTERN = (("cs", "cc"),)
PAIR_GAP = steps(2.0)
LEAD_WIDTH = steps(0.4)
COLUMN_WIDTH = steps(0.5)
LABEL_HEIGHT = steps(0.4)


class CapacitorPairLayout:
    def __init__(self, device_folder):
        self.device_folder = Path(device_folder)
        self.script = Script()

    def build(self):
        script = self.script
        cs_cell = cell_name(specs.comparator_mim_unit("cs"))
        cc_cell = cell_name(specs.comparator_mim_unit("cc"))
        cs = read_unit(self.device_folder, cs_cell, "cs")
        cc = read_unit(self.device_folder, cc_cell, "cc")

        # Cs at the origin, Cc mirrored so that the two bottom-plate strips face each other
        script.place(cs_cell, "cs", 0, 0)
        cc_x = cs.plate.x2 + PAIR_GAP + cc.plate.x2
        script.place(cc_cell, "cc", cc_x, 0, mirrored=True)
        cc = Unit(-1, -1, "cc", *(mirrored(box, cc_x) for box in (cc.contact, cc.plate, cc.strip, cc.capm)))

        # Magic refuses metal3 that partly overlaps a unit's own plate, so each
        # plate is copied whole before a column is joined to it.
        for unit in (cs, cc):
            script.paint("metal3", unit.plate)

        inner = cs.plate.union(cc.plate).grown(RING_MARGIN)
        outer = paint_ring(script, inner, "psubdiff", "psubdiffcont")

        # top-plate leads over their own plates, then up and out of the ring
        # The lead over a plate is shielded by the plate from the bottom plate
        # below, though Magic extracts it as a little more Cs or Cc.
        labels = {}
        for net, unit, edge in (("G1", cs, cs.capm.x1), ("G2", cc, cc.capm.x2)):
            x = edge + LEAD_WIDTH // 2 if edge == unit.capm.x1 else edge - LEAD_WIDTH // 2
            y = unit.contact.y2
            script.paint("metal4", Box(min(x, unit.contact.x1) - LEAD_WIDTH // 2, y - LEAD_WIDTH, max(x, unit.contact.x2) + LEAD_WIDTH // 2, y))
            script.paint("metal4", Box(x - LEAD_WIDTH // 2, y - LEAD_WIDTH, x + LEAD_WIDTH // 2, outer.y2))
            labels[net] = ("metal4", Box(x - LEAD_WIDTH // 2, outer.y2 - LABEL_HEIGHT, x + LEAD_WIDTH // 2, outer.y2))

        # bottom plates down to the lower edge of the ring
        for net, unit in (("PLATE", cs), ("Y1", cc)):
            x = unit.capm.center_x
            script.paint("metal3", Box(x - COLUMN_WIDTH // 2, outer.y1, x + COLUMN_WIDTH // 2, unit.plate.y1))
            labels[net] = ("metal3", Box(x - COLUMN_WIDTH // 2, outer.y1, x + COLUMN_WIDTH // 2, outer.y1 + LABEL_HEIGHT))

        # ring tapped up to metal3 in the gap between the plates
        x = (cs.plate.x2 + cc.plate.x1) // 2
        y = inner.y1 - RING_DIFF // 2
        pad = Box(x - STACK_PAD // 2, y - STACK_PAD // 2, x + STACK_PAD // 2, y + STACK_PAD // 2)
        for layer in ("metal1", "metal2", "metal3"):
            script.paint(layer, pad)
        for layer, size in (("via1", VIA1), ("via2", VIA2)):
            script.paint(layer, Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))
        labels["VSS"] = ("metal3", pad)

        for index, net in enumerate(PAIR_PORTS, 1):
            layer, box = labels[net]
            script.label(net, layer, box, index)
        return script


def devices_script(script):
    for cell, unit in unit_cells().items():
        script.load(cell)
        overrides = f"w {unit.w:g} l {unit.l:g} ccov {specs.MIM_CONTACT_COVERAGE}"
        script.add(f"sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {{{overrides}}}]")
        script.add(f"save {cell}")
