import math
import time
from dataclasses import dataclass, field, replace

from ..devices import Table, corners, load_mismatch, table_path
from ..kits import kit as lookup_kit
from ..sizes import CoreSizes, GRID
from . import checks, snc
# PARASITIC_OUT_FF is imported for longform, which reads it from here
from .constants import PARASITIC_OUT_FF, UNIT_TARGET_FF, counted, scaled_phases
from .core import SizingError
from .predictions import predict
from .search import explore, input_pairs, search_ranges
from .sheet import load_rows, targets as read_targets
from .switches import core_switches, integrator_switches


@dataclass
class Result:
    kit: str
    spec: object
    sizes: CoreSizes
    integrator: dict
    phases: dict
    corners: dict = field(default_factory=dict)
    figures: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    seconds: dict = field(default_factory=dict)
    traces: dict = field(default_factory=dict)     # (corner, phase) -> Trace, for the plots
    snc_closure: dict = field(default_factory=dict)
    verdict: dict = field(default_factory=dict)
    aims: dict = field(default_factory=dict)
    snc_network: object = None      # (table, A_OP) -> C_X of PH_SNC


# CAPACITOR SQUARES

def square_side(table, capacitance_ff, kit):
    if not capacitance_ff > 0:
        raise SizingError(f"capacitance {capacitance_ff!r} fF is not positive")
    area, edge = table.cap_area, table.cap_edge
    side = (-4 * edge + math.sqrt(16 * edge * edge + 4 * area * capacitance_ff)) / (2 * area)
    side = round(round(side / GRID) * GRID, 3)
    if not kit.cap_min_side_um <= side <= kit.cap_max_side_um:
        raise SizingError(f"{capacitance_ff:.0f} fF needs a {side:.2f} um side, outside "
                          f"{kit.cap_min_side_um} to {kit.cap_max_side_um} um")
    return side


def square_units(table, capacitance_ff, kit):
    """Fewest equal squares in parallel that make the capacitance, and their side."""
    for count in range(1, 65):
        try:
            return count, square_side(table, capacitance_ff / count, kit)
        except SizingError:
            if square_capacitance(table, kit.cap_max_side_um) * count < capacitance_ff:
                continue
            raise
    raise SizingError(f"{capacitance_ff:.0f} fF needs more than 64 squares")


def square_capacitance(table, side):
    return table.cap_area * side * side + table.cap_edge * 4 * side


# SIZING
LOOP_CHECKS = ("worst cls_gain, loop model (dB)", "worst loop DC gain, loop model (dB)")
MAX_RESERVOIR_STEPS = 3

def size(spec, tables_root=None, progress=print, row_loads=None, aims=None):
    """Sizes the integrator and its FIA core for a spec and predicts its figures per corner.

    row_loads are the core_gain rows at other loads, and aims the targets, both read from the
    kit's signoff configuration unless given (see sheet.load_rows and sheet.targets).
    """
    kit = lookup_kit(spec.kit)
    row_loads = load_rows(kit.name) if row_loads is None else row_loads
    aims = read_targets(spec) if aims is None else aims
    started = time.monotonic()
    tables = {corner.name: Table.load(table_path(kit.name, corner.name, tables_root)) for corner in corners(kit.name)}
    a_vt = load_mismatch(kit.name, tables_root)
    typical = tables["tt"]
    phases = scaled_phases(spec)
    seconds = {"load": round(time.monotonic() - started, 1)}

    def lap(step):
        seconds[step] = round(time.monotonic() - started - sum(seconds.values()), 1)

    # UNIT CAPACITOR AND COUNTS
    unit_side = square_side(typical, UNIT_TARGET_FF, kit)
    unit = square_capacitance(typical, unit_side)
    units_s = max(1, round(spec.c_s_ff / unit))
    units_i = max(1, round(spec.c_i_ff / unit))
    c_s, c_i = units_s * unit, units_i * unit
    progress(f"size {kit.name}: unit capacitor {unit:.1f} fF ({unit_side} um), C_S {counted(units_s, 'unit')} and "
             f"C_I {counted(units_i, 'unit')}")
    ranges = search_ranges(spec, units_s)
    progress(f"size {kit.name}: C_C {ranges['c_c'][0]:.0f} to {ranges['c_c'][-1]:.0f} fF, C_RES {ranges['c_res'][0]:.0f} "
             f"to {ranges['c_res'][-1]:.0f} fF, C_CLS {ranges['c_cls'][0]} to {ranges['c_cls'][-1]} units, input "
             f"drive x{ranges['drive']:.2f}")

    # SEARCH
    finalists, biases, curves = input_pairs(kit, tables, phases, a_vt, aims, ranges, c_s, progress)
    lap("input pair")
    explored = [explore(spec, kit, tables, phases, finalist, biases, curves, unit, c_s, c_i, progress, ranges, aims)
                for finalist in finalists]
    # Feasible designs first, then the least reservoir and replica current at the worst corner
    choice = min(explored, key=lambda item: (not item["feasible"],
                                             item["supply_ua"] if item["feasible"] else -item["worst_eff"]))
    chosen, c_c, c_res, units_cls = (choice[name] for name in ("sizes", "c_c", "c_res", "units_cls"))
    progress(f"size {kit.name}: chose {chosen.input_n[0]}/{chosen.input_n[1]} um inputs on a "
             f"{chosen.replica_n[1]} um replica")
    lap("search")

    def build(record):
        return finish(spec, kit, tables, biases, curves, a_vt, record, unit, unit_side, units_s, units_i, phases,
                      aims, row_loads, seconds, progress)

    result = build(choice)
    result = walk_reservoir(result, choice, build, progress)
    lap("predict")
    result.seconds["total"] = round(time.monotonic() - started, 1)
    progress(f"size {kit.name}: done in {result.seconds['total']} s")
    return result


def _missed(result, names):
    return [check["name"] for check in result.checks if check["name"] in names and not check["ok"]]


def walk_reservoir(result, choice, build, progress=print):
    """Where the loop model misses, the next C_RES up with the same C_C and C_CLS, as long as the
    supply stays met. At ss_cold the loop is set by the FIA's drive at the end of PH_A1, which
    the reservoir sets, so C_C and C_CLS are left as the search chose them."""
    steps = sorted({c_res for _, c_c, c_res, units_cls in choice["ranked"]
                    if (c_c, units_cls) == (choice["c_c"], choice["units_cls"]) and c_res > choice["c_res"]})
    for c_res in steps[:MAX_RESERVOIR_STEPS]:
        if not _missed(result, LOOP_CHECKS) or _missed(result, ("supply current",)):
            break
        trial = build(choice["candidate"](choice["c_c"], c_res, choice["units_cls"]))
        if _missed(trial, ("supply current",)):
            progress(f"size {result.kit}: C_RES {c_res:.0f} fF would meet more of the loop but misses the supply; "
                     f"C_RES stays at {result.sizes.c_res:.0f} fF")
            break
        progress(f"size {result.kit}: C_RES {c_res:.0f} fF for the loop model")
        result = trial
    return result


def finish(spec, kit, tables, biases, curves, a_vt, choice, unit, unit_side, units_s, units_i, phases, aims,
           row_loads, seconds, progress=print):
    """SNC closure, switches, capacitor squares, predictions and checks of one searched design."""
    typical = tables["tt"]
    phases = {name: [list(window) for window in windows] for name, windows in phases.items()}
    chosen, c_c, c_res, units_cls = (choice[name] for name in ("sizes", "c_c", "c_res", "units_cls"))
    c_s, c_i = units_s * unit, units_i * unit
    # SNC CLOSURE
    snc_closure = snc.close(choice, tables, biases, curves, unit, phases)
    units_snc = snc_closure["units"]
    stop = phases["PH_SNC"][0][1]
    phases["PH_SNC"] = [[snc_closure["window_ns"][0], stop]]
    network_rows = choice["evaluate"](units_snc)
    progress(f"size {kit.name}: C_SNC {counted(units_snc, 'unit')} against C_X/A_OP = "
             f"{counted(snc_closure['units_target'], 'unit', '.2f')} "
             f"(A_OP {snc_closure['a_op']:.2f}) with PH_SNC from {snc_closure['window_ns'][0]:g} to {stop:g} ns")

    # SWITCHES AND CAPACITOR SQUARES
    switches = core_switches(tables, chosen, biases, curves, c_c, c_res, phases, network_rows["tt"]["load_snc"])
    c_c_units, c_c_side = square_units(typical, c_c, kit)
    c_res_units, c_res_side = square_units(typical, c_res, kit)
    sizes = replace(chosen, **switches, c_c=c_c, c_res=c_res, c_load=round((units_snc + units_cls) * unit, 1),
                    c_c_units=c_c_units, c_c_side=c_c_side, c_res_units=c_res_units, c_res_side=c_res_side)
    integrator = {
        "unit_ff": round(unit, 2), "unit_side_um": unit_side,
        "units": {"c_s": units_s, "c_snc": units_snc, "c_cls": units_cls, "c_i": units_i},
        "switches_um": integrator_switches(tables, phases, network_rows, unit, c_s, c_c, c_i, units_cls, units_snc),
    }

    # PREDICTIONS AND CHECKS
    result = Result(kit.name, spec, sizes, integrator, phases, seconds=seconds, snc_closure=snc_closure,
                    snc_network=choice["c_x_snc"], aims=aims)
    predict(result, tables, biases, curves, network_rows, a_vt, row_loads)
    checks.run(result)
    return result
