import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .files import write_atomically
from .kits import kit as lookup_kit

ROOT = Path(__file__).resolve().parent.parent

# SWEEP GRID
LENGTHS = {"ihp-sg13g2": (0.13, 0.25, 0.4, 1.0, 2.0, 10.0), "sky130A": (0.15, 0.25, 0.5, 1.0, 2.0, 10.0)}
SOURCE_BODY = (0.0, 0.2, 0.4, 0.6, 0.9)
WIDTHS = {"ihp-sg13g2": (20.0, 5.0, 2.0, 0.5), "sky130A": (20.0, 5.0, 2.0, 0.42)}   # widest first
VGS_START = -0.2            # below zero, for the subthreshold slope of leaky corners
VGS_STEP = 0.01
VDS_STEP = 0.05
QUANTITIES = ("id", "gm", "gds", "cgg", "cgd", "vth")
# The models report the intrinsic gate charge apart from the overlaps, which are added back
OVERLAPS = {"ihp-sg13g2": ("cgsol", "cgdol"), "sky130A": ("cgso", "cgdo")}
VT_CURRENT = 100e-9         # per square, for the constant-current threshold
CAP_SIDES = ((10.0, 10.0), (20.0, 20.0), (10.0, 40.0))
CAP_FREQUENCY = 1e6
JUNCTION_WIDTH_UM = 2.0          # each device of the off switch pair whose terminal capacitance is measured

# MISMATCH RUN
MISMATCH_PAIRS = 100
MISMATCH_SIZE = (2.0, 1.0)
MISMATCH_SEED = 11
MISMATCH_CURRENT = 200e-9   # per square, near the threshold

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str = "typ"


def corners(kit_name):
    """The corners of the specification, from the locked limits of the kit's configuration."""
    kit = lookup_kit(kit_name)
    path = ROOT / "signoff" / f"fia_{kit.short}.limits.toml"
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle)["corner"]
        return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                       entry.get("cap", "typ")) for entry in entries]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: can't read the corners ({error})") from None


# MODELS

def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise TableError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(kit, corner, mismatch=False):
    root = kit.root()
    if kit.name == "ihp-sg13g2":
        folder = root / "libs.tech/ngspice/models"
        end = "_mismatch" if mismatch else ""
        return [f".lib {folder}/cornerMOSlv.lib mos_{corner.process}{end}",
                f".lib {folder}/cornerCAP.lib cap_{corner.cap}{end}"]
    library = root / "libs.tech/combined/sky130.lib.spice"
    text = "\n".join(_section(library, corner.process + ("_mm" if mismatch else "")))
    # The kit pairs its capacitor corners with typical transistors only, so they are swapped in here.
    if corner.cap != "typ":
        text = text.replace("cap_nom", f"cap_{corner.cap}").replace("res_nom", f"res_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.cap}__cap_{corner.cap}")
    return text.split("\n")


def spiceinit(kit):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    if kit.name == "ihp-sg13g2":
        osdi = sorted((kit.root() / "libs.tech/ngspice/osdi").glob("*.osdi"))
        lines += [f"osdi {path}" for path in osdi]
    else:
        lines.append("set ngbehavior=hsa")
    return "\n".join(lines) + "\n"


def _op(kit, kind, index):
    model = kit.nmos if kind == "nmos" else kit.pmos
    prefix = "n" if kit.name == "ihp-sg13g2" else "m"
    return f"@{prefix}.x{kind[0]}{index}.{prefix}{model}"


def _swept(kit):
    return QUANTITIES + OVERLAPS[kit.name]


def _um(kit, value):
    return f"{value}{kit.size_unit}"


def _devices(kit):
    """(kind, index, width, length, source-body voltage) of every swept device."""
    grid = [(width, length, body) for width in WIDTHS[kit.name] for length in LENGTHS[kit.name] for body in SOURCE_BODY]
    for kind in ("nmos", "pmos"):
        for index, (width, length, body) in enumerate(grid):
            yield kind, index, width, length, body


def run_ngspice(deck, folder, kit=None, timeout=600, name="deck"):
    """Runs a deck in batch mode, one thread, in its own folder, and returns the log.

    kit loads that kit's start-up lines (OSDI models, compatibility mode); without one the
    deck must carry all it needs. Any error line, a non-zero exit or a time-out raises.
    """
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit) if kit else "set num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    if kit:
        environment["PDK"] = kit.name
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        raise TableError(f"ngspice did not finish {name}.sp within {timeout} s in {folder}") from None
    except OSError as error:
        raise TableError(f"ngspice could not be started: {error}") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|error:|Fatal)|aborted|Too (few|many) parameters|Unable to open", line)]
    if result.returncode != 0 or bad:
        what = f"exited with {result.returncode}" if result.returncode else "reported an error"
        detail = f": {bad[0].strip()}" if bad else ""
        raise TableError(f"ngspice {what} on {name}.sp in {folder}{detail}")
    return log


# SWEEP DECK

def sweep_deck(kit, corner):
    vdd = corner.vdd
    # gmin below the default keeps the off-currents of SKY130 above the solver's floor
    lines = [f"* device tables {kit.name} {corner.name}", *model_lines(kit, corner),
             f".temp {corner.temp}", ".option gmin=1e-15", "VG g 0 0", "VD d 0 0", "EGP gp 0 g 0 -1", "EDP dp 0 d 0 -1"]
    saves = []
    for kind, index, width, length, body in _devices(kit):
        name = f"{kind[0]}{index}"
        model = kit.nmos if kind == "nmos" else kit.pmos
        gate, drain, sign = ("g", "d", -1) if kind == "nmos" else ("gp", "dp", 1)
        lines.append(f"VB{name} b{name} 0 {sign * body}")
        lines.append(f"VM{name} {drain} d{name} 0")
        lines.append(f"X{name} d{name} {gate} 0 b{name} {model} w={_um(kit, width)} l={_um(kit, length)}")
        saves.append(f"i(vm{name})")
        saves += [f"{_op(kit, kind, index)}[{quantity}]" for quantity in _swept(kit)[1:]]

    # Capacitors between a driven plate and a grounded ammeter
    for index, (width, length) in enumerate(CAP_SIDES):
        lines.append(f"VC{index} c{index} 0 0 ac 1")
        lines.append(f"VCM{index} k{index} 0 0")
        if kit.name == "ihp-sg13g2":
            lines.append(f"XC{index} c{index} k{index} {kit.cap} w={width}u l={length}u")
        else:
            lines.append(f"XC{index} c{index} k{index} {kit.cap} w={width} l={length}")

    # An off switch pair at the shortest length, NMOS and PMOS, with one terminal driven at VCM. Its
    # capacitance is what a switch puts on a floating plate node: junctions and both overlaps.
    shortest = LENGTHS[kit.name][0]
    width, length = _um(kit, JUNCTION_WIDTH_UM), _um(kit, shortest)
    lines += [f"VJ j 0 {vdd / 2} ac 1", f"VJS js 0 {vdd / 2}", f"VJP jp 0 {vdd}",
              f"XJN j 0 js 0 {kit.nmos} w={width} l={length}", f"XJP j jp js jp {kit.pmos} w={width} l={length}"]

    top = round(vdd + 1e-9, 6)
    # Long save lines lose vectors without a message, so they go in short pieces
    ammeters = [f"vcm{index}" for index in range(len(CAP_SIDES))] + ["vj"]
    lines += [".control", *("save " + " ".join(saves[start:start + 24]) for start in range(0, len(saves), 24)),
              f"dc VG {VGS_START} {top} {VGS_STEP} VD 0 {top} {VDS_STEP}",
              "wrdata sweep.txt " + " ".join(saves),
              "reset", f"save {' '.join(f'i({name})' for name in ammeters)}",
              f"ac lin 1 {CAP_FREQUENCY} {CAP_FREQUENCY}",
              "wrdata caps.txt " + " ".join(f"imag(i({name}))" for name in ammeters),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _columns(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TableError(f"can't read {path}: {error}") from None
    if data.shape[1] != 2 * count or not np.all(np.isfinite(data)):
        raise TableError(f"{path}: expected {count} finite vectors, found {data.shape[1] / 2:g} columns pairs")
    return data[:, 1::2]


def build(kit_name, corner, folder):
    """Runs the sweep deck of one corner and returns the table as a dict of arrays."""
    kit = lookup_kit(kit_name)
    folder = Path(folder)
    run_ngspice(sweep_deck(kit, corner), folder, kit)

    vgs = np.round(np.arange(VGS_START, corner.vdd + 1e-9, VGS_STEP), 6)
    vds = np.round(np.arange(0.0, corner.vdd + 1e-9, VDS_STEP), 6)
    devices = list(_devices(kit))
    swept = _swept(kit)
    data = _columns(folder / "sweep.txt", len(devices) * len(swept))
    if data.shape[0] != vgs.size * vds.size:
        raise TableError(f"{folder}/sweep.txt has {data.shape[0]} points, expected {vgs.size * vds.size}")

    lengths = LENGTHS[kit.name]
    table = {"kit": np.array(kit.name), "corner": np.array(corner.name), "vdd": np.array(corner.vdd),
             "temp": np.array(corner.temp), "widths": np.array(WIDTHS[kit.name]), "lengths": np.array(lengths),
             "vsb": np.array(SOURCE_BODY), "vgs": vgs, "vds": vds}
    shape = (len(WIDTHS[kit.name]), len(lengths), len(SOURCE_BODY), vds.size, vgs.size)
    for kind in ("nmos", "pmos"):
        for quantity in swept:
            table[f"{kind}_{quantity}"] = np.zeros(shape)
    for position, (kind, index, width, length, body) in enumerate(devices):
        width_index, rest = divmod(index, len(lengths) * len(SOURCE_BODY))
        length_index, body_index = divmod(rest, len(SOURCE_BODY))
        for offset, quantity in enumerate(swept):
            column = data[:, position * len(swept) + offset].reshape(vds.size, vgs.size)
            # currents and capacitances are kept per um of width
            scale = 1.0 if quantity == "vth" else 1.0 / width
            table[f"{kind}_{quantity}"][width_index, length_index, body_index] = np.abs(column) * scale
    # A vector that was not saved during the sweep reads back as one constant
    for kind in ("nmos", "pmos"):
        middle = int(np.argmin(np.abs(vds - corner.vdd / 2)))
        flat = np.ptp(table[f"{kind}_gm"][:, :, :, middle, :], axis=-1) == 0
        if flat.any():
            raise TableError(f"{folder}: {kind} gm does not vary with VGS in {int(flat.sum())} rows; "
                             "the operating-point vectors were not saved")
    source_overlap, drain_overlap = OVERLAPS[kit.name]
    for kind in ("nmos", "pmos"):
        table[f"{kind}_cgg"] += table.pop(f"{kind}_{source_overlap}") + table[f"{kind}_{drain_overlap}"]
        table[f"{kind}_cgd"] += table.pop(f"{kind}_{drain_overlap}")

    capacitance = np.abs(_columns(folder / "caps.txt", len(CAP_SIDES) + 1)[0]) / (2 * math.pi * CAP_FREQUENCY)
    table["switch_node_ff_um"] = np.array(capacitance[-1] * 1e15 / JUNCTION_WIDTH_UM)
    capacitance = capacitance[:-1]
    area, edge = _cap_fit(capacitance[:2])
    table["cap_area_ff_um2"] = np.array(area)
    table["cap_edge_ff_um"] = np.array(edge)
    width, length = CAP_SIDES[2]
    table["cap_check_error"] = np.array(
        (area * width * length + edge * 2 * (width + length)) / (capacitance[2] * 1e15) - 1)
    table.update(derived(table))
    return table


def _cap_fit(capacitance):
    """Area and edge coefficients (fF/um2, fF/um) from two capacitors of CAP_SIDES."""
    rows = [[w * l, 2 * (w + l)] for w, l in CAP_SIDES[:2]]
    area, edge = np.linalg.solve(np.array(rows), np.asarray(capacitance) * 1e15)
    return float(area), float(edge)


# DERIVED FIGURES

def derived(table):
    """Vt, slope factor and off-current of the widest devices per kind, length and source-body voltage, at VDS = VDD/2."""
    vgs, vds = table["vgs"], table["vds"]
    middle = int(np.argmin(np.abs(vds - float(table["vdd"]) / 2)))
    top = vds.size - 1
    thermal = BOLTZMANN * (float(table["temp"]) + 273.15) / CHARGE
    out = {}
    for kind in ("nmos", "pmos"):
        current = table[f"{kind}_id"][0, :, :, middle, :]
        threshold = np.zeros(current.shape[:2])
        slope = np.zeros(current.shape[:2])
        for length_index, length in enumerate(table["lengths"]):
            target = VT_CURRENT / float(length)
            for body_index in range(current.shape[1]):
                row = current[length_index, body_index]
                threshold[length_index, body_index] = _crossing(vgs, row, target)
                # Slope factor from the steepest subthreshold decade below the threshold current
                logs = np.log(np.maximum(row, 1e-30))
                steepness = np.gradient(logs, vgs)
                window = (row > target / 1000) & (row < target / 3)
                if not window.any():
                    raise TableError(f"{kind} L={length}: no subthreshold points for the slope factor")
                slope[length_index, body_index] = 1.0 / (thermal * steepness[window].max())
        out[f"{kind}_vt"] = threshold
        out[f"{kind}_n"] = slope
        zero = int(np.argmin(np.abs(vgs)))
        out[f"{kind}_ioff_per_um"] = table[f"{kind}_id"][0, :, :, top, zero]
    return out


def _crossing(x, y, target):
    above = np.nonzero(y >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise TableError(f"current never crosses {target:.3g} A inside the sweep")
    k = above[0]
    fraction = (math.log(target) - math.log(y[k - 1])) / (math.log(y[k]) - math.log(y[k - 1]))
    return float(x[k - 1] + fraction * (x[k] - x[k - 1]))


# MISMATCH

def mismatch_deck(kit, corner):
    width, length = MISMATCH_SIZE
    lines = [f"* mismatch pairs {kit.name}", *model_lines(kit, corner, mismatch=True),
             f".option seed={MISMATCH_SEED}", f".temp {corner.temp}"]
    current = MISMATCH_CURRENT * width / length
    probes = []
    for kind in ("nmos", "pmos"):
        model = kit.nmos if kind == "nmos" else kit.pmos
        for index in range(2 * MISMATCH_PAIRS):
            node = f"{kind[0]}{index}"
            # Diode-connected at a fixed current: the gate voltage carries the threshold mismatch
            if kind == "nmos":
                lines.append(f"I{node} 0 {node} {current}")
                lines.append(f"X{node} {node} {node} 0 0 {model} w={_um(kit, width)} l={_um(kit, length)}")
            else:
                lines.append(f"I{node} {node} 0 {current}")
                lines.append(f"X{node} {node} {node} 0 0 {model} w={_um(kit, width)} l={_um(kit, length)}")
            probes.append(f"v({node})")
    lines += [".control", "op", "wrdata mismatch.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch(kit_name, corner, folder):
    """A_VT in mV um from the spread of the gate-voltage difference of device pairs."""
    kit = lookup_kit(kit_name)
    folder = Path(folder)
    run_ngspice(mismatch_deck(kit, corner), folder, kit)
    values = _columns(folder / "mismatch.txt", 4 * MISMATCH_PAIRS)[0]
    width, length = MISMATCH_SIZE
    result = {"samples": MISMATCH_PAIRS, "seed": MISMATCH_SEED, "w_um": width, "l_um": length, "corner": corner.name}
    for position, kind in enumerate(("nmos", "pmos")):
        gates = np.abs(values[position * 2 * MISMATCH_PAIRS:(position + 1) * 2 * MISMATCH_PAIRS])
        difference = gates[0::2] - gates[1::2]
        if np.ptp(difference) == 0:
            raise TableError(f"{kind} pairs show no mismatch; the mismatch models did not load")
        result[f"{kind}_a_vt_mv_um"] = float(np.std(difference, ddof=1) * 1e3 * math.sqrt(width * length))
    return result


# TABLE ACCESS

class Table:
    """Interpolated device data of one kit and corner. Currents scale with W from the table width."""

    def __init__(self, arrays):
        self.arrays = arrays
        self.kit = str(arrays["kit"])
        self.corner = str(arrays["corner"])
        self.vdd = float(arrays["vdd"])
        self.temp = float(arrays["temp"])
        self.lengths = [float(value) for value in arrays["lengths"]]
        self.thermal = BOLTZMANN * (self.temp + 273.15) / CHARGE

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path} is missing; run make tables")
        try:
            with np.load(path) as data:
                return cls({key: data[key] for key in data.files})
        except (OSError, ValueError, KeyError) as error:
            raise TableError(f"{path} can't be read: {error}") from None

    def length_index(self, length):
        for index, value in enumerate(self.lengths):
            if abs(value - length) < 1e-9:
                return index
        raise TableError(f"L = {length} um is not a table length ({', '.join(map(str, self.lengths))})")

    def value(self, kind, quantity, width, length, vgs, vds, vsb=0.0):
        """A quantity at a bias point; id, gm, gds and the capacitances scale with width.

        The current per um of the kits' models grows with W (by 1.7 times from 0.5 to 20 um
        for sg13_lv_nmos), so the per-um value is interpolated in log W between swept widths.
        Outside them the nearest width holds.
        """
        widths = [float(value) for value in self.arrays["widths"]]
        if not widths == sorted(widths, reverse=True):
            raise TableError("table widths are not stored widest first")
        grids = self.arrays[f"{kind}_{quantity}"][:, self.length_index(length)]
        axes = (self.arrays["vsb"], self.arrays["vds"], self.arrays["vgs"])
        logs = [-math.log(value) for value in widths]
        target = min(max(-math.log(width), logs[0]), logs[-1])
        upper = next(index for index in range(1, len(widths)) if target <= logs[index])
        share = (target - logs[upper - 1]) / (logs[upper] - logs[upper - 1])
        result = _trilinear(grids[upper - 1], *axes, vsb, vds, vgs)
        if share > 0:
            result = (1 - share) * result + share * _trilinear(grids[upper], *axes, vsb, vds, vgs)
        return result if quantity == "vth" else result * width

    def vt(self, kind, length, vsb=0.0):
        row = self.arrays[f"{kind}_vt"][self.length_index(length)]
        return float(np.interp(vsb, self.arrays["vsb"], row))

    def slope(self, kind, length):
        return float(self.arrays[f"{kind}_n"][self.length_index(length), 0])

    @property
    def cap_area(self):
        return float(self.arrays["cap_area_ff_um2"])

    @property
    def switch_node(self):
        """Capacitance that an off NMOS and PMOS switch pair puts on one terminal, fF per um of width."""
        if "switch_node_ff_um" not in self.arrays:
            raise TableError("the table holds no switch terminal capacitance; rebuild it with python -m cirfloat tables")
        return float(self.arrays["switch_node_ff_um"])

    @property
    def cap_edge(self):
        return float(self.arrays["cap_edge_ff_um"])


def _trilinear(grid, xs, ys, zs, x, y, z):
    def locate(axis, value):
        value = min(max(value, axis[0]), axis[-1])
        k = int(np.clip(np.searchsorted(axis, value) - 1, 0, axis.size - 2))
        return k, (value - axis[k]) / (axis[k + 1] - axis[k])

    (i, fx), (j, fy), (k, fz) = locate(xs, x), locate(ys, y), locate(zs, z)
    cube = grid[i:i + 2, j:j + 2, k:k + 2]
    plane = cube[0] * (1 - fx) + cube[1] * fx
    line = plane[0] * (1 - fy) + plane[1] * fy
    return float(line[0] * (1 - fz) + line[1] * fz)


def table_path(kit_name, corner_name, root=None):
    return Path(root or ROOT / "build/tables") / kit_name / f"{corner_name}.npz"


# TABLE FILES

def write_tables(kit_name, root=None, progress=print):
    """Runs every corner's sweep and the mismatch run of a kit into build/tables/KIT/."""
    import time
    import yaml

    kit = lookup_kit(kit_name)
    folder = Path(root or ROOT / "build/tables") / kit.name
    folder.mkdir(parents=True, exist_ok=True)
    times = {}
    for corner in corners(kit.name):
        start = time.monotonic()
        progress(f"tables {kit.name} {corner.name}: sweeping {len(list(_devices(kit)))} devices and "
                 f"{len(CAP_SIDES)} capacitors")
        table = build(kit.name, corner, folder / f"run-{corner.name}")
        write_atomically(table_path(kit.name, corner.name, root), lambda temporary: np.savez(temporary, **table))
        times[corner.name] = round(time.monotonic() - start, 1)
        progress(f"tables {kit.name} {corner.name}: done in {times[corner.name]} s")

    start = time.monotonic()
    typical = next(corner for corner in corners(kit.name) if corner.name == "tt")
    progress(f"tables {kit.name}: mismatch run of {MISMATCH_PAIRS} pairs per device kind")
    result = mismatch(kit.name, typical, folder / "run-mismatch")
    times["mismatch"] = round(time.monotonic() - start, 1)
    text = (f"# generated by python -m cirfloat tables --kit {kit.name}; do not edit\n"
            + yaml.safe_dump({"mismatch": result, "seconds": times}, sort_keys=False))
    write_atomically(folder / "mismatch.yaml", lambda temporary: temporary.write_text(text))
    progress(f"tables {kit.name}: done, " + ", ".join(f"{name} {value} s" for name, value in times.items()))
    return times


def load_mismatch(kit_name, root=None):
    import yaml

    path = Path(root or ROOT / "build/tables") / kit_name / "mismatch.yaml"
    try:
        result = yaml.safe_load(path.read_text())["mismatch"]
        return {kind: float(result[f"{kind}_a_vt_mv_um"]) for kind in ("nmos", "pmos")}
    except FileNotFoundError:
        raise TableError(f"{path} is missing; run make tables") from None
    except (yaml.YAMLError, KeyError, TypeError, ValueError) as error:
        raise TableError(f"{path} can't be read: {error}") from None
