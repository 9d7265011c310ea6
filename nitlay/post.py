"""Figures computed from what a bench printed, run by signoff after each run of the deck."""

import math
import os
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(ValueError):
    pass


def figures(text, names):
    """The value printed under each name, which must appear once and be a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return found


# The bench holds the output at VREF - dV and VREF + dV through a loop. A run
# whose loop settled elsewhere measured some other point and is refused.
WINDOW_EDGES = {"low": 1.1, "high": 2.1}
EDGE_TOLERANCE_V = 0.005


def window_gain(text):
    """The lesser inverter gain of the two window edges."""
    names = [f"{edge}_{kind}" for edge in WINDOW_EDGES for kind in ("y_v", "gain_db")]
    values = figures(text, names)
    for edge, target in WINDOW_EDGES.items():
        output = values[f"{edge}_y_v"]
        if abs(output - target) > EDGE_TOLERANCE_V:
            raise BenchError(f"the output settled at {output:.4f} V, not at the {edge} window edge {target} V")
    return min(values["low_gain_db"], values["high_gain_db"])


POSTS = {"gain": lambda text: {"window_gain_db": window_gain(text)}}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m nitlay.post {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("nitlay.post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        results = POSTS[argv[0]](log.read_text())
    except (OSError, BenchError) as error:
        print(f"nitlay.post: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
