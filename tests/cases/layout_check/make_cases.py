# Draws the GDS inputs of tests/test_layout_check.py. The tests call write_all
# with a folder of their own, so that no GDS is kept in the repository.

import sys
from pathlib import Path

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NWELL = (64, 20)
DNWELL = (64, 18)
CAPM = (89, 44)
POLYRES = (66, 13)
URPM = (79, 20)
LICON = (66, 44)
LI = (67, 20)

# Magic writes each instance name into this GDS property.
INSTANCE_NAME = 61

SOURCE_DRAIN = 0.5
END_CAP = 0.2
DEVICE_GAP = 0.5
RING_MARGIN = 0.6
RING_WIDTH = 0.5
NWELL_MARGIN = 0.6
WELL_CLEARANCE = 0.6
DEEP_NWELL_OVERLAP = 1.1
DEEP_NWELL_MARGIN = 0.6
GAP = 0.005


class Drawing:
    def __init__(self, name, layout=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def device(self, x, y, w, l, rotated=False):
        """One finger with its lower left corner at (x, y); returns the far edge along the row."""
        length = 2 * SOURCE_DRAIN + l
        if rotated:
            self.box(DIFF, x, y, x + w, y + length)
            self.box(POLY, x - END_CAP, y + SOURCE_DRAIN, x + w + END_CAP, y + SOURCE_DRAIN + l)
            return y + length
        self.box(DIFF, x, y, x + length, y + w)
        self.box(POLY, x + SOURCE_DRAIN, y - END_CAP, x + SOURCE_DRAIN + l, y + w + END_CAP)
        return x + length

    def row(self, x, y, sizes):
        """Fingers side by side; returns the box they take."""
        start = x
        for w, l in sizes:
            x = self.device(x, y, w, l) + DEVICE_GAP
        height = max(w for w, _ in sizes)
        return (start, y - END_CAP, x - DEVICE_GAP, y + height + END_CAP)

    def column(self, x, y, sizes):
        """Rotated fingers one above the other; returns the box they take."""
        start = y
        for w, l in sizes:
            y = self.device(x, y, w, l, rotated=True) + DEVICE_GAP
        width = max(w for w, _ in sizes)
        return (x - END_CAP, start, x + width + END_CAP, y - DEVICE_GAP)

    def ring(self, devices, gap=0.0, nwell=False):
        """A tap frame around a device box, cut on its right side when gap is given."""
        x1, y1, x2, y2 = devices
        x1, y1, x2, y2 = x1 - RING_MARGIN, y1 - RING_MARGIN, x2 + RING_MARGIN, y2 + RING_MARGIN
        w = RING_WIDTH
        self.box(TAP, x1 - w, y1 - w, x2 + w, y1)
        self.box(TAP, x1 - w, y2, x2 + w, y2 + w)
        self.box(TAP, x1 - w, y1, x1, y2)
        if gap:
            middle = round((y1 + y2) / 2, 3)
            self.box(TAP, x2, y1, x2 + w, middle)
            self.box(TAP, x2, middle + gap, x2 + w, y2)
        else:
            self.box(TAP, x2, y1, x2 + w, y2)
        if nwell:
            margin = w + NWELL_MARGIN
            self.box(NWELL, x1 - margin, y1 - margin, x2 + margin, y2 + margin)

    def isolate(self, devices, deep=True, gap=0.0):
        """Deep n-well under the p-tap ring around a device box, closed by an n-well ring and an n-tap ring on its edge."""
        hole = RING_MARGIN + RING_WIDTH + WELL_CLEARANCE
        edge = hole + DEEP_NWELL_OVERLAP
        if deep:
            self.box(DNWELL, *grown(devices, edge))
        self.frame(NWELL, grown(devices, hole), grown(devices, edge + DEEP_NWELL_MARGIN))
        self.frame(TAP, grown(devices, edge - RING_WIDTH / 2), grown(devices, edge + RING_WIDTH / 2), gap)

    def frame(self, layer, inner, outer, gap=0.0):
        """A frame between two boxes, cut on its right side when gap is given."""
        x1, y1, x2, y2 = inner
        u1, v1, u2, v2 = outer
        self.box(layer, u1, v1, u2, y1)
        self.box(layer, u1, y2, u2, v2)
        self.box(layer, u1, y1, x1, y2)
        if gap:
            middle = round((y1 + y2) / 2, 3)
            self.box(layer, x2, y1, u2, middle)
            self.box(layer, x2, middle + gap, u2, y2)
        else:
            self.box(layer, x2, y1, u2, y2)

    def place(self, child, name, x, y):
        """An instance of another drawing of the same layout, named as Magic names it."""
        properties = self.layout.properties_id({INSTANCE_NAME: name}) if name else 0
        self.top.insert(db.CellInstArray(child.top.cell_index(), db.Trans(db.Point(round(x * 1000), round(y * 1000)))), properties)

    def write(self, folder):
        # without time stamps a rerun writes the same bytes
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(Path(folder) / f"{self.name}.gds"), options)


def grown(box, margin):
    x1, y1, x2, y2 = box
    return (x1 - margin, y1 - margin, x2 + margin, y2 + margin)


# Structure case_n, a ptap ring around one row: dummy a, a, a, b, dummy b.
A = (1.0, 0.5)
B = (2.0, 0.6)
N_ROW = (A, A, A, B, B)
# Structure case_p, an ntap ring in nwell around a column of rotated fingers: dummy c, c, dummy c.
C = (2.0, 0.8)

# The second of two case_n rows in one cell stands this far to the right.
TWICE_PITCH = 16.0


def matched(folder, name, gap=0.0, n_row=N_ROW, stray=False):
    drawing = Drawing(name)
    drawing.ring(drawing.row(0.0, 0.0, n_row), gap=gap)
    drawing.ring(drawing.column(0.0, 6.0, (C, C, C)), nwell=True)
    if stray:
        drawing.device(12.0, 0.0, *A)
    drawing.write(folder)


def twice(folder, name, open_side=None):
    """Two case_n rows in rings of their own, the left or the right ring cut."""
    drawing = Drawing(name)
    for side, x in (("left", 0.0), ("right", TWICE_PITCH)):
        drawing.ring(drawing.row(x, 0.0, N_ROW), gap=GAP if side == open_side else 0.0)
    drawing.write(folder)


def pair(folder, name, second_open=False, names=("first", "second")):
    """A block of two instances of a case_n row cell, the second one's ring cut if asked."""
    layout = db.Layout()
    closed = Drawing(f"{name}_row", layout)
    closed.ring(closed.row(0.0, 0.0, N_ROW))
    second = closed
    if second_open:
        second = Drawing(f"{name}_row_open", layout)
        second.ring(second.row(0.0, 0.0, N_ROW), gap=GAP)
    block = Drawing(name, layout)
    block.place(closed, names[0], 0.0, 0.0)
    block.place(second, names[1], TWICE_PITCH, 0.0)
    block.write(folder)


def pair_arrayed(folder, name):
    """A block whose two case_n rows are one instance array, which the check cannot name."""
    layout = db.Layout()
    row = Drawing(f"{name}_row", layout)
    row.ring(row.row(0.0, 0.0, N_ROW))
    block = Drawing(name, layout)
    step = db.Vector(round(TWICE_PITCH * 1000), 0)
    block.top.insert(db.CellInstArray(row.top.cell_index(), db.Trans(), step, db.Vector(0, 1000), 2, 1))
    block.write(folder)


# Structure case_switch, no row-end dummies and a dummy of half W on each side of the switch.
S = (2.0, 0.5)


def switch(folder, name, left, right):
    drawing = Drawing(name)
    drawing.ring(drawing.row(0.0, 0.0, ((left, S[1]), S, (right, S[1]))))
    drawing.write(folder)


# Structure case_isolated, the switch S in a p-tap ring over a deep n-well
# that an n-tap ring closes.
def isolated(folder, name, deep=True, gap=0.0, dummy=S[0] / 2):
    drawing = Drawing(name)
    devices = drawing.row(0.0, 0.0, ((dummy, S[1]), S, (dummy, S[1])))
    drawing.ring(devices)
    drawing.isolate(devices, deep=deep, gap=gap)
    drawing.write(folder)


# Structure case_t, a T-switch's pfets in an ntap ring: the gate-side dummy,
# the inner and the outer pfet, from left to right unless the dummy is moved.
T_MAIN = (0.84, 0.5)
T_DUMMY = (0.6, 0.5)


def t_switch(folder, name, row=(T_DUMMY, T_MAIN, T_MAIN)):
    drawing = Drawing(name)
    drawing.ring(drawing.row(0.0, 0.0, row), nwell=True)
    drawing.write(folder)


def unclassified(folder, name):
    # The poly of the second finger sits on the end of its diffusion.
    drawing = Drawing(name)
    x = drawing.device(0.0, 0.0, *A) + DEVICE_GAP
    drawing.box(DIFF, x, 0.0, x + SOURCE_DRAIN + A[1], A[0])
    drawing.box(POLY, x + SOURCE_DRAIN, -END_CAP, x + SOURCE_DRAIN + A[1] + 0.2, A[0] + END_CAP)
    drawing.ring((0.0, -END_CAP, x + SOURCE_DRAIN + A[1] + 0.2, A[0] + END_CAP))
    drawing.write(folder)


# MiM pattern of the tests: a core unit of 4 um in a ring of dummy units of 3 um, 6 um apart.
MIM_PITCH = 6.0
MIM_SIZES = {"core": 4.0, "dummy": 3.0}
MIM_PATTERN = (("dummy", "dummy", "dummy"), ("dummy", "core", "dummy"), ("dummy", "dummy", "dummy"))


def draw_mim(drawing, gap=0.0, leave_out=None, swap=None):
    for r, row in enumerate(MIM_PATTERN):
        for c, kind in enumerate(row):
            if (r, c) == leave_out:
                continue
            size = MIM_SIZES[swap[1]] if swap and (r, c) == swap[0] else MIM_SIZES[kind]
            x, y = c * MIM_PITCH, -r * MIM_PITCH
            drawing.box(CAPM, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    half = max(MIM_SIZES.values()) / 2
    drawing.ring((-half, -2 * MIM_PITCH - half, 2 * MIM_PITCH + half, half), gap=gap)


def mim(folder, name, gap=0.0, leave_out=None, swap=None):
    drawing = Drawing(name)
    draw_mim(drawing, gap, leave_out, swap)
    drawing.write(folder)


def mim_block(folder, name, gap=0.0):
    """A block of one MiM array instance beside a case_n row instance."""
    layout = db.Layout()
    array = Drawing(f"{name}_array", layout)
    draw_mim(array, gap)
    row = Drawing(f"{name}_row", layout)
    row.ring(row.row(0.0, 0.0, N_ROW))
    block = Drawing(name, layout)
    block.place(array, "array", 0.0, 0.0)
    block.place(row, "row", 3 * MIM_PITCH, 0.0)
    block.write(folder)


# Resistor string case_ladder: a coarse section of three strips of 1.41 x 6 um
# and a fine section of four strips of 1.41 x 2 um, side by side on one base,
# each with a dummy strip at both ends whose heads are tied to the ring by li.
STRIP_W = 1.41
COARSE = 6.0
FINE = 2.0
HEAD = 2.0
STRIP_GAP = 0.5
SECTION_GAP = 3.0
LADDER_RING_MARGIN = 1.0


def strip(drawing, x, w, l, tied):
    """A strip with its body from y = 0 to l; tied puts li from both heads down to the ring."""
    drawing.box(POLY, x, -HEAD, x + w, l + HEAD)
    drawing.box(POLYRES, x, 0.0, x + w, l)
    for y in (-HEAD, l):
        drawing.box(LICON, x + 0.2, y + 0.5, x + w - 0.2, y + HEAD - 0.5)
        drawing.box(LI, x + 0.1, y + 0.3, x + w - 0.1, y + HEAD - 0.3)
    if tied:
        drawing.box(LI, x + 0.1, -HEAD - LADDER_RING_MARGIN - 0.25, x + w - 0.1, l + HEAD - 0.3)
    return x + w + STRIP_GAP


def ladder_row(drawing, x, length, count, widths=None, untied=(), leave_out=()):
    widths = widths or {}
    for position in range(count):
        if position in leave_out:
            x += STRIP_W + STRIP_GAP
            continue
        dummy = position in (0, count - 1) and position not in untied
        x = strip(drawing, x, widths.get(position, STRIP_W), length, dummy)
    return x - STRIP_GAP + SECTION_GAP


def ladder_ring(drawing, box, gap=0.0):
    """A tap ring with li and contacts along it, cut on its right side when gap is given."""
    inner = grown(box, LADDER_RING_MARGIN)
    outer = grown(inner, RING_WIDTH)
    for layer in (TAP, LI):
        drawing.frame(layer, inner, outer, gap)
    drawing.frame(LICON, grown(inner, 0.15), grown(inner, 0.35), gap)


def ladder(folder, name, **options):
    drawing = Drawing(name)
    draw_ladder(drawing, **options)
    drawing.write(folder)


def draw_ladder(drawing, fine=None, coarse=None, gap=0.0, ring_around=None, bent=False):
    x = ladder_row(drawing, 0.0, COARSE, 5, **(coarse or {}))
    end = ladder_row(drawing, x, FINE, 6, **(fine or {})) - SECTION_GAP
    if bent:
        drawing.box(POLY, end + 2.0, 0.0, end + 2.0 + STRIP_W + 2.0, STRIP_W)
        drawing.box(POLYRES, end + 2.0, 0.0, end + 2.0 + STRIP_W + 2.0, STRIP_W)
        drawing.box(POLYRES, end + 2.0, 0.0, end + 2.0 + STRIP_W, 4.0)
        drawing.box(POLY, end + 2.0, 0.0, end + 2.0 + STRIP_W, 4.0)
        end += 8.0
    drawing.box(URPM, -0.5, -HEAD - 0.5, end + 0.5, COARSE + HEAD + 0.5)
    ladder_ring(drawing, ring_around or (0.0, -HEAD, end, COARSE + HEAD), gap)


def ladder_block(folder, name, gap=0.0):
    """A block of one case_ladder string instance beside a case_n row instance."""
    layout = db.Layout()
    string = Drawing(f"{name}_string", layout)
    draw_ladder(string, gap=gap)
    row = Drawing(f"{name}_row", layout)
    row.ring(row.row(0.0, 0.0, N_ROW))
    block = Drawing(name, layout)
    block.place(string, "string", 0.0, 0.0)
    block.place(row, "row", 0.0, -20.0)
    block.write(folder)


CASES = {
    "closed": lambda folder: matched(folder, "closed"),
    "open": lambda folder: matched(folder, "open", gap=GAP),
    "missing_dummy": lambda folder: matched(folder, "missing_dummy", n_row=(A, A, A, B)),
    "stray_gate": lambda folder: matched(folder, "stray_gate", stray=True),
    "twice": lambda folder: twice(folder, "twice"),
    "twice_left_open": lambda folder: twice(folder, "twice_left_open", "left"),
    "twice_right_open": lambda folder: twice(folder, "twice_right_open", "right"),
    "pair": lambda folder: pair(folder, "pair"),
    "pair_open": lambda folder: pair(folder, "pair_open", second_open=True),
    "pair_unnamed": lambda folder: pair(folder, "pair_unnamed", names=("first", None)),
    "pair_arrayed": lambda folder: pair_arrayed(folder, "pair_arrayed"),
    "switch": lambda folder: switch(folder, "switch", 1.0, 1.0),
    "switch_narrow_first": lambda folder: switch(folder, "switch_narrow_first", 0.9, 1.2),
    "switch_wide_first": lambda folder: switch(folder, "switch_wide_first", 1.2, 0.9),
    "t_switch": lambda folder: t_switch(folder, "t_switch"),
    "t_switch_missing_dummy": lambda folder: t_switch(folder, "t_switch_missing_dummy", row=(T_MAIN, T_MAIN)),
    "t_switch_half_dummy": lambda folder: t_switch(folder, "t_switch_half_dummy", row=((0.42, 0.5), T_MAIN, T_MAIN)),
    "t_switch_wide_dummy": lambda folder: t_switch(folder, "t_switch_wide_dummy", row=((0.606, 0.5), T_MAIN, T_MAIN)),
    "t_switch_dummy_at_b": lambda folder: t_switch(folder, "t_switch_dummy_at_b", row=(T_MAIN, T_MAIN, T_DUMMY)),
    "t_switch_dummy_at_m": lambda folder: t_switch(folder, "t_switch_dummy_at_m", row=(T_MAIN, T_DUMMY, T_MAIN)),
    "unclassified": lambda folder: unclassified(folder, "unclassified"),
    "mim_closed": lambda folder: mim(folder, "mim_closed"),
    "mim_open": lambda folder: mim(folder, "mim_open", gap=GAP),
    "mim_missing_dummy": lambda folder: mim(folder, "mim_missing_dummy", leave_out=(0, 2)),
    "mim_swapped": lambda folder: mim(folder, "mim_swapped", swap=((1, 1), "dummy")),
    "mim_block": lambda folder: mim_block(folder, "mim_block"),
    "mim_block_open": lambda folder: mim_block(folder, "mim_block_open", gap=GAP),
    "isolated": lambda folder: isolated(folder, "isolated"),
    "isolated_no_deep_nwell": lambda folder: isolated(folder, "isolated_no_deep_nwell", deep=False),
    "isolated_ntap_open": lambda folder: isolated(folder, "isolated_ntap_open", gap=GAP),
    "isolated_wide_dummies": lambda folder: isolated(folder, "isolated_wide_dummies", dummy=1.006),
    "ladder": lambda folder: ladder(folder, "ladder"),
    "ladder_missing_dummy": lambda folder: ladder(folder, "ladder_missing_dummy", fine={"leave_out": (5,)}),
    "ladder_floating_dummy": lambda folder: ladder(folder, "ladder_floating_dummy", coarse={"untied": (0,)}),
    "ladder_narrow_dummy": lambda folder: ladder(folder, "ladder_narrow_dummy", fine={"widths": {0: 0.69}}),
    "ladder_open": lambda folder: ladder(folder, "ladder_open", gap=GAP),
    "ladder_outside": lambda folder: ladder(folder, "ladder_outside", ring_around=(0.0, -HEAD, 12.0, COARSE + HEAD)),
    "ladder_bent": lambda folder: ladder(folder, "ladder_bent", bent=True),
    "ladder_block": lambda folder: ladder_block(folder, "ladder_block"),
    "ladder_block_open": lambda folder: ladder_block(folder, "ladder_block_open", gap=GAP),
}


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for write in CASES.values():
        write(folder)
    return folder


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python make_cases.py FOLDER")
    write_all(sys.argv[1])
