import argparse
import json
import resource
import subprocess
import sys
import time
from pathlib import Path
from random import Random

from . import router
from .router import Router, rules

KIT = "ihp-sg13g2"
SIZES = "build/integrator_ihp/predicted.yaml"
SIDES = (25, 50, 100, 200)     # um
NETS_PER_UM = 0.4              # two-pin nets per um of side
PIN_CLEAR = 3                  # pitches between any two pins in x or y
COLUMNS = [("case", "case"), ("area (um)", "area"), ("grid nodes", "nodes"), ("nets", "nets"),
           ("wall (s)", "seconds"), ("router (s)", "router"), ("states expanded", "expanded"),
           ("peak memory (MiB)", "peak_mib")]


def _peak_mib():
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024     # Linux gives KiB


def _nodes(routing):
    columns, rows, layers = routing.grid
    return columns * rows * layers


# SYNTHETIC AREAS

def synthetic_pins(side, pitch, seed=1):
    """Two-pin nets on metal2 nodes of a side x side um square, no two pins within PIN_CLEAR pitches."""
    generator = Random(seed)
    steps = int(side / pitch)
    count = round(NETS_PER_UM * side)
    points = []
    while len(points) < 2 * count:
        i, j = generator.randrange(1, steps), generator.randrange(1, steps)
        if all(abs(i - a) >= PIN_CLEAR or abs(j - b) >= PIN_CLEAR for a, b in points):
            points.append((i, j))
    return [(f"N{n // 2}", i * pitch, j * pitch) for n, (i, j) in enumerate(points)]


def synthetic(side, seed=1):
    """Route the synthetic nets of one area and report its size, time and effort."""
    kit = rules(KIT)
    start = time.perf_counter()
    grid = Router(kit, (0.0, 0.0, side, side))
    pins = synthetic_pins(side, kit.pitch, seed)
    for net, x, y in pins:
        grid.add_pin(net, "metal2", x, y)
    routed = time.perf_counter()
    routing = grid.route()
    end = time.perf_counter()
    return {"case": "synthetic", "area": f"{side} x {side}", "nodes": _nodes(routing),
            "nets": len(routing.nets), "seconds": end - start, "router": end - routed,
            "expanded": routing.expanded, "peak_mib": _peak_mib()}


# SG13G2 CORE

def core(sizes=SIZES):
    """Draw fia_core on SG13G2 with the router's own time summed through a wrapper on Router.route."""
    from ..cells import fia_core
    from ..sizes import load
    from . import stacked

    design = fia_core(KIT, load(sizes))
    spent = []
    original = router.Router.route

    def timed(self, *args, **kwargs):
        begin = time.perf_counter()
        try:
            return original(self, *args, **kwargs)
        finally:
            spent.append(time.perf_counter() - begin)

    # The wrapper is installed in this process only and taken out again after the draw.
    router.Router.route = timed
    try:
        start = time.perf_counter()
        drawing = stacked.draw(design)
        seconds = time.perf_counter() - start
    finally:
        router.Router.route = original
    outer = next(box for _, group, box in drawing.rings if group == "outer")
    routing = drawing.routing
    return {"case": "fia_core", "area": f"{outer[2] - outer[0]:.0f} x {outer[3] - outer[1]:.0f}",
            "nodes": _nodes(routing), "nets": len(routing.nets), "seconds": seconds, "router": sum(spent),
            "expanded": routing.expanded, "peak_mib": _peak_mib()}


# TABLE

def _cell(key, value):
    if key in ("seconds", "router"):
        return f"{value:.2f}"
    if key == "peak_mib":
        return f"{value:.0f}"
    return str(value)


def table(rows):
    lines = ["| " + " | ".join(title for title, _ in COLUMNS) + " |",
             "|" + "---|" * len(COLUMNS)]
    for row in rows:
        lines.append("| " + " | ".join(_cell(key, row[key]) for _, key in COLUMNS) + " |")
    return "\n".join(lines) + "\n"


def _child(case, sizes):
    """One measurement in a fresh interpreter, so that its peak memory is its own."""
    command = [sys.executable, "-m", "cirfloat.layout.bench", "--case", case, "--sizes", sizes]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise SystemExit(f"bench: {case} failed\n{run.stderr.strip()}")
    # The PCell library prints warnings on stdout, so the result is its last line.
    return json.loads(run.stdout.strip().splitlines()[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cirfloat.layout.bench",
                                     description="Run time and memory of the grid router.")
    parser.add_argument("--out", help="write the Markdown table to this file too")
    parser.add_argument("--sizes", default=SIZES, help="predicted sheet of the core (default %(default)s)")
    parser.add_argument("--case", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)

    if args.case:
        row = core(args.sizes) if args.case == "core" else synthetic(int(args.case))
        print(json.dumps(row))
        return 0

    rows = [_child("core", args.sizes)] + [_child(str(side), args.sizes) for side in SIDES]
    text = table(rows)
    print(text, end="")
    if args.out:
        Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
