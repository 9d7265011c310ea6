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

    def place(self, cell, instance, x, y, mirrored=False):
        # getcell puts the child's origin at the box's lower-left corner; a
        # mirrored child has x turned into -x about that origin
        self.add(f"box values {um(x)} {um(y)} {um(x)} {um(y)}")
        self.add(f"getcell {cell}{' h' if mirrored else ''} child 0 0")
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
LABEL = re.compile(r"^[rf]label (\S+)(?: s)? (-?\d+) (-?\d+) (-?\d+) (-?\d+) (?:.* )?(\S+)$")
TRANSFORM = re.compile(r"^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$")
PORT = re.compile(r"^port (\d+)\b")


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    box: Box
    port: int | None = None


@dataclass(frozen=True)
class Use:
    cell: str
    transform: tuple
    box: Box

    def place(self, box):
        return transformed(self.transform, box)


@dataclass
class MagCell:
    """Paint, labels and subcells of one saved cell, in 5 nm steps."""

    name: str
    layers: dict
    labels: list
    uses: list

    @property
    def outline(self):
        return bounding([box for boxes in self.layers.values() for box in boxes] + [use.box for use in self.uses])

    def ports(self):
        return [label for label in self.labels if label.port is not None]


def read_cell(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no Magic cell {path}")
    scale = None
    section = None
    layers = {}
    labels = []
    uses = []
    use = None
    transform = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        where = f"{path}:{number}"
        if line.startswith("magscale"):
            words = line.split()
            if len(words) != 3:
                raise ValueError(f"{where}: unreadable magscale line")
            scale = int(words[2]) // int(words[1])
            continue
        header = LAYER_HEADER.match(line)
        if header:
            section = header.group(1)
            continue
        if line.startswith("use "):
            words = line.split()
            if len(words) < 2:
                raise ValueError(f"{where}: unreadable use line")
            use, transform = words[1], None
            continue
        if line.startswith("transform"):
            match = TRANSFORM.match(line)
            if not match:
                raise ValueError(f"{where}: unreadable transform line")
            transform = tuple(map(int, match.groups()))
            continue
        if line.startswith("box "):
            words = line.split()
            if use is None or transform is None or len(words) != 5:
                raise ValueError(f"{where}: subcell box without a readable use and transform")
            uses.append((use, transform, tuple(map(int, words[1:]))))
            use = transform = None
            continue
        if line.startswith("rect"):
            rect = RECT.match(line)
            if not rect:
                raise ValueError(f"{where}: unreadable rect line")
            if section not in (None, "checkpaint", "labels", "properties", "end"):
                layers.setdefault(section, []).append(Box(*map(int, rect.groups())))
            continue
        if line.startswith(("rlabel", "flabel")):
            label = LABEL.match(line)
            if not label:
                raise ValueError(f"{where}: unreadable label line")
            layer, x1, y1, x2, y2, text = label.groups()
            labels.append(Label(text, layer, Box(int(x1), int(y1), int(x2), int(y2))))
            continue
        if line.startswith("port "):
            port = PORT.match(line)
            if not port or not labels:
                raise ValueError(f"{where}: port line without a label before it")
            labels[-1] = Label(labels[-1].text, labels[-1].layer, labels[-1].box, int(port.group(1)))
    if scale is None:
        scale = 1
    factor = 2 // scale if scale in (1, 2) else None
    if factor is None:
        raise ValueError(f"{path}: magscale {scale} is not handled")

    def scaled(box):
        return Box(box.x1 * factor, box.y1 * factor, box.x2 * factor, box.y2 * factor)

    placed = []
    for cell, (a, b, c, d, e, f), box in uses:
        transform = (a, b, c * factor, d, e, f * factor)
        placed.append(Use(cell, transform, transformed(transform, scaled(Box(*box)))))
    return MagCell(
        path.stem,
        {name: [scaled(box) for box in boxes] for name, boxes in layers.items()},
        [Label(label.text, label.layer, scaled(label.box), label.port) for label in labels],
        placed,
    )


def flatten(path, layers, cache=None):
    """A cell's paint on the given layers with that of all its subcells, which are read beside it."""
    path = Path(path)
    cache = {} if cache is None else cache
    if path not in cache:
        cell = read_cell(path)
        found = {layer: list(cell.layers.get(layer, [])) for layer in layers}
        for use in cell.uses:
            child = flatten(path.parent / f"{use.cell}.mag", layers, cache)
            for layer in layers:
                found[layer] += [use.place(box) for box in child[layer]]
        cache[path] = found
    return cache[path]


def transformed(transform, box):
    a, b, c, d, e, f = transform
    xs = [a * x + b * y + c for x, y in ((box.x1, box.y1), (box.x2, box.y2))]
    ys = [d * x + e * y + f for x, y in ((box.x1, box.y1), (box.x2, box.y2))]
    return Box(min(xs), min(ys), max(xs), max(ys))


def read_mag(path):
    """The rectangles of each layer in a .mag file, in 5 nm steps."""
    return read_cell(path).layers
