"""Magic Tcl writer and a reader for the .mag files that Magic saves."""

import re
from dataclasses import dataclass
from pathlib import Path

# Magic's internal grid with magscale 1 2 is 5 nm. Every coordinate is kept
# as a whole number of grid steps so that nothing lands off grid.
GRID_UM = 0.005


def um(steps):
    return f"{steps * GRID_UM:.3f}"


def steps(value_um):
    return int(round(value_um / GRID_UM))


@dataclass(frozen=True)
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"box with negative size: {self}")

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, margin):
        return Box(self.x1 - margin, self.y1 - margin, self.x2 + margin, self.y2 + margin)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def center_x(self):
        return (self.x1 + self.x2) // 2

    @property
    def center_y(self):
        return (self.y1 + self.y2) // 2

    def tcl(self):
        return f"{um(self.x1)} {um(self.y1)} {um(self.x2)} {um(self.y2)}"


def bounding(boxes):
    boxes = list(boxes)
    if not boxes:
        raise ValueError("no boxes to bound")
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


class Script:
    """Collects Magic Tcl commands for one batch run."""

    def __init__(self, microns=True):
        # The kit's device generators expect Magic's default units, so the
        # script that draws devices leaves them alone.
        self.lines = ["drc off"] + (["units microns"] if microns else [])

    def add(self, line):
        self.lines.append(line)

    def load(self, cell):
        self.add(f"load {cell} -silent")
        self.add("box values 0 0 0 0")

    def draw_device(self, cell, kit_device, params):
        """Draw a kit device with its own generator into a cell of its own."""
        overrides = " ".join(f"{key} {value}" for key, value in params.items())
        self.load(cell)
        self.add(f"sky130::sky130_fd_pr__{kit_device}_draw [dict merge [sky130::sky130_fd_pr__{kit_device}_defaults] {{{overrides}}}]")
        self.add(f"save {cell}")

    def paint(self, layer, box):
        self.add(f"box values {box.tcl()}")
        self.add(f"paint {layer}")

    def place(self, cell, instance, x, y):
        # getcell puts the child's origin at the box's lower-left corner
        self.add(f"box values {um(x)} {um(y)} {um(x)} {um(y)}")
        self.add(f"getcell {cell} child 0 0")
        self.add(f"identify {instance}")

    def label(self, text, layer, box, index=None):
        self.add(f"box values {box.tcl()}")
        self.add(f"label {text} FreeSans 0.1 0 0 0 c {layer}")
        if index is not None:
            self.add(f"port make {index}")

    def save(self, cell, gds=None):
        self.add(f"save {cell}")
        if gds:
            self.add(f"gds write {gds}")

    def text(self):
        return "\n".join(self.lines + ["quit -noprompt", ""])


LAYER_HEADER = re.compile(r"^<< (\S+) >>$")
RECT = re.compile(r"^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$")


def read_mag(path):
    """The rectangles of each layer in a .mag file, in 5 nm steps."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no Magic cell {path}")
    scale = None
    layer = None
    layers = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if line.startswith("magscale"):
            words = line.split()
            if len(words) != 3:
                raise ValueError(f"{path}:{number}: unreadable magscale line")
            scale = int(words[2]) // int(words[1])
            continue
        header = LAYER_HEADER.match(line)
        if header:
            layer = header.group(1)
            continue
        rect = RECT.match(line)
        if line.startswith("rect") and not rect:
            raise ValueError(f"{path}:{number}: unreadable rect line")
        if rect and layer not in (None, "checkpaint", "labels", "properties", "end"):
            x1, y1, x2, y2 = map(int, rect.groups())
            layers.setdefault(layer, []).append((x1, y1, x2, y2))
    if scale is None:
        scale = 1
    factor = 2 // scale if scale in (1, 2) else None
    if factor is None:
        raise ValueError(f"{path}: magscale {scale} is not handled")
    return {name: [Box(*(v * factor for v in r)) for r in rects] for name, rects in layers.items()}
