"""The common-centroid MiM array of the headstage: Cs, Cf60 and Cf540 in one ring of dummy units."""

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
TAB_INSET = steps(1.6)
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


def unit_cell(kind):
    unit = specs.mim_unit(kind)
    return f"nitlay_cap_mim_m3_1_w{unit.w:g}_l{unit.l:g}".replace(".", "p")


def unit_cells():
    return {unit_cell(kind): specs.mim_unit(kind) for kind in specs.MIM_UNITS}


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


class MimLayout:
    def __init__(self, device_folder):
        self.device_folder = Path(device_folder)
        self.script = Script()

    def geometry(self, kind):
        layers = read_mag(self.device_folder / f"{unit_cell(kind)}.mag")
        for name in ("metal3", "metal4", "mimcapcontact"):
            if name not in layers:
                raise ValueError(f"{unit_cell(kind)}: no {name} in the MiM unit")
        top = bounding(layers["mimcapcontact"])
        bottom = bounding(layers["metal3"])
        strip = bounding(box for box in layers["metal4"] if box.x1 > top.x2)
        return top, bottom, strip

    def build(self):
        script = self.script
        rows = pattern()
        shapes = {kind: self.geometry(kind) for kind in {kind for row in rows for kind in row}}
        pitch_x = max(bottom.width for _, bottom, _ in shapes.values()) + GAP
        pitch_y = max(bottom.height for _, bottom, _ in shapes.values()) + ROW_GAP

        # units, centred on their grid points by their bottom plates
        placed = []
        for r, row in enumerate(rows):
            for c, kind in enumerate(row):
                top, bottom, strip = shapes[kind]
                x = c * pitch_x - bottom.center_x
                y = -r * pitch_y - bottom.center_y
                script.place(unit_cell(kind), f"{kind}_{r}_{c}", x, y)
                placed.append((r, c, kind, top.moved(x, y), bottom.moved(x, y), strip.moved(x, y)))

        # core bottom plates joined by narrow bridges and a spine on the left
        # A solid sheet under the gaps would couple every strap and tab to IN
        # and add several percent to Cs and Cf.
        core = [p for p in placed if 0 < p[0] < len(rows) - 1 and 0 < p[1] < len(rows[0]) - 1]
        first_column = [p for p in core if p[1] == 1]
        outer_column = [p for p in placed if p[1] == 0]
        spine_right = min(p[3].x1 for p in first_column) - CAPM_CLEARANCE
        spine = Box(spine_right - SPINE_WIDTH, min(p[4].center_y for p in first_column) - BRIDGE_WIDTH // 2,
                    spine_right, max(p[4].center_y for p in first_column) + BRIDGE_WIDTH // 2)
        if spine.x1 < max(p[4].x2 for p in outer_column) + METAL3_WIDE_SPACE:
            raise ValueError("no room for the bottom-plate spine between the dummy column and the core")
        script.paint("metal3", spine)
        # Each bottom plate is copied whole into this cell, because Magic
        # refuses metal3 that partly overlaps a MiM unit's own plate.
        for unit in core:
            script.paint("metal3", unit[4])
        for r in sorted({p[0] for p in core}):
            units = sorted((p for p in core if p[0] == r), key=lambda p: p[1])
            centre = units[0][4].center_y
            edges = [spine.x1] + [edge for p in units for edge in (p[4].x1, p[4].x2)][:-1]
            for x1, x2 in zip(edges[::2], edges[1::2]):
                script.paint("metal3", Box(x1, centre - BRIDGE_WIDTH // 2, x2, centre + BRIDGE_WIDTH // 2))
        plate = bounding(p[4] for p in core)

        # dummies have both plates on VSS
        for r, c, kind, top, bottom, strip in placed:
            if kind == "dummy":
                script.paint("metal4", Box(top.x2 - steps(0.2), top.y1 + steps(1.0), strip.x2, top.y2 - steps(1.0)))

        # top-plate straps on metal5 in the gaps between rows
        # Metal4 tabs carry each top plate into a gap, where a via4 lands on
        # its strap. A via4 above the plate itself would sit on the MiM contact.
        right = max(p[4].x2 for p in placed)
        nets = [net for net in PORTS if net != "IN"]
        trunk_x = {net: right + TRUNK_CLEARANCE + i * TRUNK_PITCH for i, net in enumerate(nets)}
        centre_row = len(rows) // 2
        gaps = {}
        for r, c, kind, top, bottom, strip in placed:
            net = plate_nets(rows, r, c)[0]
            if net == "IN":
                continue
            row_nets = list(dict.fromkeys(plate_nets(rows, r, k)[0] for k in range(len(rows[r]))))
            upward = r < centre_row or (r == centre_row and net == row_nets[0])
            gap = r if upward else r + 1
            gaps.setdefault(gap, {}).setdefault(net, []).append((top, upward))
        spans = {}
        for gap, members in sorted(gaps.items()):
            gap_centre = self.gap_centre(placed, gap, pitch_y)
            for index, (net, tops) in enumerate(members.items()):
                y = gap_centre + int(round((index - (len(members) - 1) / 2) * STRAP_PITCH))
                xs = []
                for top, upward in tops:
                    x = top.x1 + TAB_INSET if upward else top.x2 - TAB_INSET
                    low, high = (top.y2 - steps(0.1), y + VIA4_LANDING // 2) if upward else (y - VIA4_LANDING // 2, top.y1 + steps(0.1))
                    script.paint("metal4", Box(x - VIA4_LANDING // 2, low, x + VIA4_LANDING // 2, high))
                    self.via4(x, y)
                    xs.append(x)
                script.paint("metal5", Box(min(xs) - VIA4_LANDING // 2, y - STRAP_WIDTH // 2, trunk_x[net] + TRUNK_WIDTH // 2, y + STRAP_WIDTH // 2))
                self.via4(trunk_x[net], y)
                low, high = spans.get(net, (y, y))
                spans[net] = (min(low, y), max(high, y))

        # guard ring, tapped to the VSS trunk by a via stack
        outline = bounding(p[4] for p in placed)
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
        rows = max(p[0] for p in placed) + 1
        if gap < rows:
            edge = max(p[4].y2 for p in placed if p[0] == gap)
            return edge + (pitch_y - (max(p[4].height for p in placed))) // 2
        edge = min(p[4].y1 for p in placed if p[0] == rows - 1)
        return edge - (pitch_y - (max(p[4].height for p in placed))) // 2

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


def devices_script(script):
    for cell, unit in unit_cells().items():
        script.load(cell)
        overrides = f"w {unit.w:g} l {unit.l:g}"
        script.add(f"sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {{{overrides}}}]")
        script.add(f"save {cell}")
