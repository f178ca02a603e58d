import math
import time
from dataclasses import dataclass, field, replace

import numpy as np

from .. import theory
from ..devices import Table, corners, load_mismatch, table_path
from ..kits import kit as lookup_kit
from ..sizes import CoreSizes, GRID
from .core import SizingError, discharge_curve, phase_gain, replica
from .sheet import load_rows, targets as read_targets

# TIMELINE
# Edges of the 500 ns baseline cycle; the engine scales them with the clock period.
BASE_PERIOD_NS = 500.0
PHASES = {
    "PH_S": ((0, 245),),
    "PH_SE": ((0, 160),),
    "PH_RST": ((0, 155),),
    "PH_SNC": ((165, 247),),
    "PH_A1": ((255, 370),),
    "PH_A2": ((375, 495),),
    "PH_CHA": ((0, 160), (250, 370)),
    "PH_CHB": ((375, 750),),
}

# CHOICES AND ASSUMPTIONS
UNIT_TARGET_FF = 50.0
SETTLING_TAUS = 7
# The summing-node reset settles together with the floating gates through their own switches,
# and the input switch must settle before PH_SE falls, because what the bottom plate still moves
# after that reaches the output through SNC. Both get a longer count, as do the small SNC
# switches. With 7 time constants on the reset the integrator measured 30 dB of cls_gain at
# ss_cold, and with the input switch settled over PH_S instead of PH_SE the sign of a_eff turned
# there. Loop switches at 14 raised cls_gain at ss_cold from 45 to 54 dB, but the supply at
# ff_hot from 13.3 to 14.3 uA on the schematic, before any wiring, so they keep 7.
RESET_TAUS = 14
# In PH_A1 C_CLS takes the estimate from the FIA output through its top and bottom switches in
# series, while that output still moves, so it lags by R*C*dV/dt rather than by a settled
# exponential. With the top switch at 7 time constants the loop gain measured 37.8 dB at ss_cold,
# and 40.1 dB with both at 14. The series switches of PH_A2 inject a share
# of their channel charge that follows the output into the held output as PH_A2 ends. At 4 time
# constants instead of 7 the loop gain rose by 0.7 dB at ss_cold.
ESTIMATE_TAUS = 14
SERIES_TAUS = 4
RAIL_DROP_SHARE = 0.1           # rail switch drop at the phase's peak current, share of VDD
SWITCH_LENGTH_FACTOR = 1.0      # switches at the kit's shortest table length
SWITCH_STEP_UM = 0.1
UNIT_MIN_W_UM = 0.5             # narrowest unit that the layout frame draws
INPUT_AREA_FLOOR_UM2 = 8.0
INPUT_LENGTH_RANGE_UM = (0.25, 1.0)
INPUT_MAX_W_UM = 40.0
REPLICA_LENGTHS_UM = (1.0, 2.0)  # replica diodes; the longer one halves the start current
OFFSET_SHARE = 0.5              # share of the offset limit given to the input pair
SNC_UNIT_MISS = 0.15            # whole C_SNC units against C_X/A_OP
# The shortest PH_SNC that the SNC closure may leave: 20 ns for the devices, and at fast clocks a
# quarter of the full window, which is about 20 ns at 2 MHz
MIN_SNC_WINDOW_NS = 20.0
MIN_SNC_WINDOW_SHARE = 0.25

# SEARCH RANGES
# Candidates for a 1 pF C_S at 2 MHz. The reservoir charge of a phase and the coupling
# capacitors follow the load, so they scale with C_S. The input pair's current must move that
# load within a phase, so its width scales with C_S times the clock, never below the offset area.
REFERENCE_C_S_FF = 1000.0
C_C_BASE_FF = (600.0, 800.0, 1000.0, 1200.0, 1600.0, 2000.0)
C_RES_BASE_FF = (3000.0, 3500.0, 4000.0, 4500.0, 5000.0, 6000.0)
C_CLS_BASE_UNITS = tuple(range(6, 41, 2))   # against 20 units of C_S
C_CLS_BASE_C_S_UNITS = 20
LOAD_GRID_BASE_PF = (0.3, 0.45, 0.6, 0.8, 1.0, 1.3, 1.7, 2.2, 2.8)
LOAD_GRID_STEP = 1.3            # ratio of the points added beyond the base grid
CAPACITOR_STEP_FF = 10.0
PARASITIC_SUM_FF = 30.0         # summing-node wiring, estimate
PARASITIC_OUT_FF = 30.0         # FIA output wiring and junctions, estimate
NEXT_STAGE_FF = 100.0           # quantizer input on the integrator output, estimate
PHASE_NET_WIRING_FF = 50.0      # each phase net, estimate
BUFFER_SHARE = 0.5              # phase buffer self-load against the switch gates it drives
REPLICA = {"replica_source": (0.5, 10.0), "replica_stack": 2, "replica_n": (0.5, 1.0),
           "replica_mirror": (0.5, 1.0), "replica_p": (0.5, 1.0)}

# AGREEMENT FACTORS
# The gain integration leaves out the rail-switch drop, junction loads and the gate's
# drift with the rails, and the tables are interpolated in W.
GAIN_FACTOR = 1.3
UNBUILT_FACTOR = 1.5
SUPPLY_FACTOR = 1.5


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


def _key(sizes):
    return sizes.input_n, sizes.replica_n


def bench_load_ff(sizes):
    """Load of the core_gain bench, C_SNC + C_CLS to whole fF with halves rounded up, as the
    template's round() writes it."""
    return float(math.floor(sizes.c_load + 0.5))


def _geometric_mean(values):
    values = list(values)
    return math.exp(sum(math.log(value) for value in values) / len(values))


def _round_up(value, step):
    return round(math.ceil(value / step - 1e-9) * step, 6)


def search_ranges(spec, units_s):
    """Candidate C_C, C_RES and C_CLS counts, and the input pair's drive, for a spec."""
    size = spec.c_s_ff / REFERENCE_C_S_FF
    rate = BASE_PERIOD_NS / spec.period_ns
    drive = max(1.0, size * rate)

    def scaled(values, factor):
        return tuple(sorted({round(max(CAPACITOR_STEP_FF, value * factor) / CAPACITOR_STEP_FF) * CAPACITOR_STEP_FF
                             for value in values}))

    cls = sorted({max(1, round(units * units_s / C_CLS_BASE_C_S_UNITS)) for units in C_CLS_BASE_UNITS})
    return {"size": size, "rate": rate, "drive": drive,
            "c_c": scaled(C_C_BASE_FF, size), "c_res": scaled(C_RES_BASE_FF, size), "c_cls": tuple(cls)}


def load_grid(needed):
    """Loads (F) of the gain grid: the base points, with points added by LOAD_GRID_STEP until
    every needed load lies inside, so no load is read off the end of the grid."""
    if not needed or not all(math.isfinite(load) and load > 0 for load in needed):
        raise SizingError(f"the gain grid needs positive loads, not {needed!r}")
    loads = [value * 1e-12 for value in LOAD_GRID_BASE_PF]
    tolerance = 1e-9
    while loads[0] > min(needed) * (1 + tolerance):
        loads.insert(0, loads[0] / LOAD_GRID_STEP)
    while loads[-1] < max(needed) * (1 - tolerance):
        loads.append(loads[-1] * LOAD_GRID_STEP)
    return np.array(loads)


def _scaled_phases(spec):
    scale = spec.period_ns / BASE_PERIOD_NS
    return {name: [[round(start * scale, 3), round(stop * scale, 3)] for start, stop in windows]
            for name, windows in PHASES.items()}


def _duration(phases, name, index=0):
    start, stop = phases[name][index]
    return (stop - start) * 1e-9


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


# SWITCHES

def switch_conductance(table, kind, width, level):
    """Channel conductance at VDS = 0 of a switch whose channel sits at the given level."""
    length = table.lengths[0]
    vdd = table.vdd
    if kind == "nmos":
        return table.value("nmos", "gds", width, length, vdd - level, 0.0, level)
    return table.value("pmos", "gds", width, length, level, 0.0, vdd - level)


def size_switch(tables, kinds, level, capacitance, window, share=1.0, taus=SETTLING_TAUS):
    """Smallest width (both devices equal) that settles capacitance within the window at every corner.

    level is the channel voltage, or a function of a corner's table that gives it. share
    splits the allowed resistance between switches in series.
    """
    needed = UNIT_MIN_W_UM
    for table in tables.values():
        at = level(table) if callable(level) else level
        resistance = share * window / (taus * capacitance)

        def conductance(width):
            return sum(switch_conductance(table, kind, width, at) for kind in kinds)

        if conductance(1.0) <= 0:
            raise SizingError(f"switch at {at:.2f} V does not conduct at {table.corner}")
        needed = max(needed, _width_for(conductance, resistance))
    return _round_up(needed, SWITCH_STEP_UM)


def _width_for(conductance, resistance):
    """Width whose on-resistance is the given one; the conductance per um changes with W, so it iterates."""
    width = 1.0 / (resistance * conductance(1.0))
    for _ in range(8):
        width = width / (resistance * conductance(width))
    return width


# SEARCH

def _gain_grid(table, sizes, bias, curve, c_res, c_c, loads, duration):
    """Gains and charges over the loads; a reservoir that the phase drains gives NaN, which no
    candidate passes."""
    # The reservoir does not see the load, so one integration carries the output of every load
    try:
        trace = phase_gain(table, sizes, bias, c_res, np.asarray(loads, dtype=float), duration, c_c=c_c, curve=curve)
    except SizingError:
        return [math.nan] * len(loads), [math.nan] * len(loads)
    return [float(gain) for gain in trace.gain], [trace.charge] * len(loads)


def intrinsic_need(target_db, beta1, beta2):
    """Gain A that both CLS phases must hold for A_eff to reach the target,
    from 1 + beta1*A_eff = (1 + beta1*A)*(1 + beta2*A)."""
    if not (0 < beta1 <= 1 and 0 < beta2 <= 1) or not math.isfinite(target_db):
        raise SizingError(f"beta1 {beta1!r} and beta2 {beta2!r} must lie in (0, 1], and the target must be finite")
    target = 10 ** (target_db / 20)
    a, b, c = beta1 * beta2, beta1 + beta2, -beta1 * target
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def _db(value):
    """Gain in dB; a gain that is not a positive number reads as minus infinity."""
    return 20 * math.log10(value) if math.isfinite(value) and value > 0 else -math.inf


def _explore(spec, kit, tables, phases, chosen, biases, curves, unit, c_s, c_i, progress, ranges, aims):
    """C_SNC, C_C, C_RES and C_CLS for one input pair and replica, by a search over a gain grid."""
    typical = tables["tt"]

    # FEEDBACK NETWORK
    def gate_side(table, c_c, miller=0.0):
        """Capacitance that the floating gates put on the summing node, where the FIA output
        has moved miller times the summing node against it and pushes charge back through C_gd."""
        w, l = chosen.input_n
        bias = biases[_key(chosen), table.corner]
        gates = 0.0
        for kind, vgs in (("nmos", bias.vbn), ("pmos", table.vdd - bias.vbp)):
            cgg = table.value(kind, "cgg", w, l, vgs, table.vdd / 2)
            cgd = table.value(kind, "cgd", w, l, vgs, table.vdd / 2)
            gates += c_c * (cgg + miller * cgd) / (c_c + cgg)
        return gates

    def c_x_snc(table, c_c, gain):
        """Summing-node capacitance in PH_SNC, where the output floats on C_I against the next
        stage, C_SNC hangs on the FIA output and that output moves gain times the summing node."""
        floating = c_i * NEXT_STAGE_FF / (c_i + NEXT_STAGE_FF) * 1e-15
        return (c_s + PARASITIC_SUM_FF) * 1e-15 + gate_side(table, c_c, gain) + floating

    def network(table, c_c, units_cls, units_snc):
        c_snc = units_snc * unit * 1e-15
        c_cls = units_cls * unit * 1e-15
        c_sum = (c_s + PARASITIC_SUM_FF) * 1e-15 + c_snc + gate_side(table, c_c)
        c_int = c_i * 1e-15
        beta1 = c_int / (c_int + c_sum)
        series = c_int * c_sum / (c_int + c_sum)
        c_out = series + NEXT_STAGE_FF * 1e-15
        beta2 = beta1 * c_cls / (c_cls + c_out)
        parasitic = PARASITIC_OUT_FF * 1e-15
        return {"c_snc": c_snc, "c_cls": c_cls, "c_sum": c_sum, "beta1": beta1, "beta2": beta2,
                "load_snc": c_snc + c_cls + parasitic, "load_a1": c_cls + series + parasitic,
                "load_a2": c_cls * c_out / (c_cls + c_out) + parasitic}

    # C_SNC from the SNC condition at tt with a first gain estimate, at the middle of the ranges
    c_c_first = ranges["c_c"][len(ranges["c_c"]) // 2] * 1e-15
    c_res_first = ranges["c_res"][1] * 1e-15
    units_cls_first = ranges["c_cls"][len(ranges["c_cls"]) // 3]
    units_snc = 1
    for _ in range(3):
        net = network(typical, c_c_first, units_cls_first, units_snc)
        gain = abs(phase_gain(typical, chosen, biases[_key(chosen), "tt"], c_res_first, net["load_snc"],
                              _duration(phases, "PH_SNC"), c_c=c_c_first,
                              curve=curves[_key(chosen), "tt"]).gain)
        units_snc = max(1, round(theory.c_snc_for(c_s * 1e-15, gain) * 1e15 / unit))

    # Gains on a grid of loads for each C_C, C_RES and corner, interpolated in 1/C_L. The grid
    # spans every phase load of the candidates, from one C_SNC unit to twice the first estimate,
    # which the SNC closure may reach.
    needed = []
    for c_c in ranges["c_c"]:
        for units_cls in ranges["c_cls"]:
            for units in (1, 2 * units_snc + 1):
                for table in tables.values():
                    net = network(table, c_c * 1e-15, units_cls, units)
                    needed += [net["load_snc"], net["load_a1"], net["load_a2"]]
    loads = load_grid(needed)
    progress(f"size {kit.name}: gain grid over {len(ranges['c_c'])} C_C, {len(ranges['c_res'])} C_RES, "
             f"{len(tables)} corners and {len(loads)} loads from {loads[0] * 1e15:.0f} to {loads[-1] * 1e15:.0f} fF")
    grid = {}
    for c_c in ranges["c_c"]:
        for c_res in ranges["c_res"]:
            for name, table in tables.items():
                bias, curve = biases[_key(chosen), name], curves[_key(chosen), name]
                for phase in ("PH_SNC", "PH_A1", "PH_A2"):
                    grid[c_c, c_res, name, phase] = _gain_grid(table, chosen, bias, curve, c_res * 1e-15,
                                                               c_c * 1e-15, loads, _duration(phases, phase))

    def gain_at(c_c, c_res, name, phase, load, which=0):
        if not loads[0] * (1 - 1e-9) <= load <= loads[-1] * (1 + 1e-9):
            raise SizingError(f"load {load * 1e15:.0f} fF of {phase} lies outside the gain grid, "
                              f"{loads[0] * 1e15:.0f} to {loads[-1] * 1e15:.0f} fF")
        values = grid[c_c, c_res, name, phase][which]
        return float(np.interp(1 / load, (1 / loads)[::-1], np.array(values)[::-1]))

    def evaluate(c_c, c_res, units_cls, units=None):
        rows = {}
        for name, table in tables.items():
            net = network(table, c_c * 1e-15, units_cls, units_snc if units is None else units)
            a_snc = gain_at(c_c, c_res, name, "PH_SNC", net["load_snc"])
            a1 = gain_at(c_c, c_res, name, "PH_A1", net["load_a1"])
            a2 = gain_at(c_c, c_res, name, "PH_A2", net["load_a2"])
            if not all(math.isfinite(gain) and gain != 0 for gain in (a_snc, a1, a2)):
                rows[name] = dict(net, a_snc=a_snc, a1=a1, a2=a2, a_eff=math.nan, loop_dc=math.nan,
                                  reservoir_ua=math.nan)
                continue
            a_eff = theory.cls_gain(abs(a1), abs(a2), net["beta1"], net["beta2"])

            # When the loop state is held at the end of PH_A2, C_SNC is off the summing node and
            # the FIA output still carries what the PH_A1 estimate left, grown by beta1/beta2
            # because C_CLS gives up charge to the output load as the FIA output moves.
            left = a_eff * net["beta1"] / net["beta2"] / (1 + net["beta1"] * abs(a1))
            net["c_x_snc"] = c_x_snc(table, c_c * 1e-15, abs(a_snc))
            net["c_held"] = (c_s + PARASITIC_SUM_FF) * 1e-15 + gate_side(table, c_c * 1e-15, left)
            loop = theory.loop_transfer(c_s * 1e-15, c_i * 1e-15, net["c_held"], NEXT_STAGE_FF * 1e-15, a_eff)
            charge = sum(gain_at(c_c, c_res, name, phase, net[load], which=1)
                         for phase, load in (("PH_SNC", "load_snc"), ("PH_A1", "load_a1"), ("PH_A2", "load_a2")))
            rows[name] = dict(net, a_snc=a_snc, a1=a1, a2=a2, a_eff=a_eff, loop_dc=loop[2],
                              reservoir_ua=charge * 1e15 / spec.period_ns)
        return rows

    target = aims["cls_gain_db"] + aims["gain_margin_db"]
    best = None
    for c_c in ranges["c_c"]:
        for c_res in ranges["c_res"]:
            for units_cls in ranges["c_cls"]:
                rows = evaluate(c_c, c_res, units_cls)
                worst_eff = min(_db(row["a_eff"]) for row in rows.values())
                worst_loop = min(_db(row["loop_dc"]) for row in rows.values())
                # Least reservoir current first, then the best loop gain, then the smaller
                # capacitors for area. C_C costs area but hardly any current, and on the
                # schematic it raised the loop gain by 1.5 dB at tt from 1 to 1.66 pF.
                reservoir_ua = max(row["reservoir_ua"] for row in rows.values())
                feasible = worst_eff >= target and math.isfinite(reservoir_ua)
                cost = (round(reservoir_ua, 1), -round(worst_loop, 1), c_res, c_c, units_cls) if feasible else None
                key = (not feasible, cost if feasible else -worst_eff)
                if best is None or key < best[0]:
                    best = (key, c_c, c_res, units_cls, rows, worst_eff)
    _, c_c, c_res, units_cls, rows, worst_eff = best
    if not math.isfinite(worst_eff):
        raise SizingError(f"every candidate of the {chosen.input_n[0]}/{chosen.input_n[1]} um input pair drains a "
                          f"reservoir within a phase; the largest C_RES tried is {ranges['c_res'][-1]:.0f} fF")
    worst_loop = min(_db(row["loop_dc"]) for row in rows.values())
    replica_ua = max(2 * biases[_key(chosen), name].current * 1e6 for name in tables)
    supply_ua = max(row["reservoir_ua"] for row in rows.values()) + replica_ua
    progress(f"size {kit.name}: {chosen.replica_n[1]} um replica: C_C {c_c:.0f} fF, C_RES {c_res:.0f} fF, "
             f"C_CLS {units_cls} units, C_SNC {units_snc} unit, worst A_eff {worst_eff:.1f} dB, "
             f"worst loop gain {worst_loop:.1f} dB, "
             f"reservoirs and replica {supply_ua:.1f} uA")
    return {"sizes": chosen, "units_snc": units_snc, "c_c": c_c, "c_res": c_res, "units_cls": units_cls,
            "evaluate": lambda units: evaluate(c_c, c_res, units_cls, units),
            "c_x_snc": lambda table, gain: c_x_snc(table, c_c * 1e-15, gain),
            "rows": rows, "worst_eff": worst_eff, "worst_loop": worst_loop, "feasible": worst_eff >= target,
            "supply_ua": supply_ua}



def close_snc(product, units, start, stop, shortest=MIN_SNC_WINDOW_NS):
    """C_SNC count and PH_SNC start for C_SNC*A_OP = C_X.

    product(units, window_ns) gives the geometric mean over the corners of C_SNC*A_OP/C_X and
    of A_OP. The count is the nearest whole one to C_X/A_OP on the full window. Where that
    misses by more than SNC_UNIT_MISS, the next count up is taken and PH_SNC starts later,
    which lowers A_OP onto it. Where even the shortest window can't get there, the nearest
    count keeps the full window and the miss stands; a unit of its own size is not built.
    """
    for _ in range(4):
        value, a_op = product(units, stop - start)
        target = units / value
        closest = max(1, round(target))
        if closest == units:
            break
        units = closest
    closure = {"units_at_full_window": target}
    latest = stop - shortest
    if abs(units / target - 1) > SNC_UNIT_MISS and product(math.ceil(target), stop - latest)[0] <= 1:
        units = math.ceil(target)
        early, late = start, latest
        while late - early > 0.5:
            middle = (early + late) / 2
            if product(units, stop - middle)[0] > 1:
                early = middle
            else:
                late = middle
        start = float(round(early))
        value, a_op = product(units, stop - start)
        target = units / value
    closure.update(units_target=target, units=units, miss=units / target - 1, a_op=a_op, window_ns=[start, stop])
    return closure


def size(spec, tables_root=None, progress=print, row_loads=None, aims=None):
    """Sizes the integrator and its FIA core for a spec and predicts its figures per corner.

    row_loads are the core_gain rows at other loads, and aims the targets, both read from the
    kit's signoff configuration unless given (see sheet.load_rows and sheet.targets).
    """
    kit = lookup_kit(spec.kit)
    row_loads = load_rows(kit.name) if row_loads is None else row_loads
    aims = read_targets(spec) if aims is None else aims
    started = time.monotonic()
    names = [corner.name for corner in corners(kit.name)]
    tables = {}
    for name in names:
        tables[name] = Table.load(table_path(kit.name, name, tables_root))
    a_vt = load_mismatch(kit.name, tables_root)
    typical = tables["tt"]
    phases = _scaled_phases(spec)
    seconds = {"load": round(time.monotonic() - started, 1)}

    # UNIT CAPACITOR AND COUNTS
    unit_side = square_side(typical, UNIT_TARGET_FF, kit)
    unit = square_capacitance(typical, unit_side)
    units_s = max(1, round(spec.c_s_ff / unit))
    units_i = max(1, round(spec.c_i_ff / unit))
    c_s, c_i = units_s * unit, units_i * unit
    progress(f"size {kit.name}: unit capacitor {unit:.1f} fF ({unit_side} um), C_S {units_s} and C_I {units_i} units")
    ranges = search_ranges(spec, units_s)
    progress(f"size {kit.name}: C_C {ranges['c_c'][0]:.0f} to {ranges['c_c'][-1]:.0f} fF, C_RES {ranges['c_res'][0]:.0f} "
             f"to {ranges['c_res'][-1]:.0f} fF, C_CLS {ranges['c_cls'][0]} to {ranges['c_cls'][-1]} units, input "
             f"drive x{ranges['drive']:.2f}")

    # INPUT PAIR
    # Offset share: 3 sigma of the pair, weighted by equal gm shares, inside half the limit
    a_eff = math.sqrt(0.25 * a_vt["nmos"] ** 2 + 0.25 * a_vt["pmos"] ** 2)
    area = max(INPUT_AREA_FLOOR_UM2, (3 * a_eff / (OFFSET_SHARE * aims["offset_mv"])) ** 2)
    low, high = INPUT_LENGTH_RANGE_UM
    lengths = [length for length in typical.lengths if low <= length <= high]
    if not lengths:
        raise SizingError(f"no table length lies between {low} and {high} um for the input pair")
    base = dict(REPLICA, input_units=2, rail_n=(1.0, typical.lengths[0]), rail_p=(1.0, typical.lengths[0]),
                charge_n=(1.0, typical.lengths[0]), charge_p=(1.0, typical.lengths[0]),
                gate_n=(UNIT_MIN_W_UM, typical.lengths[0]), gate_p=(UNIT_MIN_W_UM, typical.lengths[0]),
                out_n=(1.0, typical.lengths[0]), out_p=(1.0, typical.lengths[0]),
                c_c=ranges["c_c"][0], c_res=ranges["c_res"][0], c_load=0.0,
                c_c_units=1, c_c_side=1.0, c_res_units=1, c_res_side=1.0)
    candidates = []
    for replica_length in REPLICA_LENGTHS_UM:
        diode = (UNIT_MIN_W_UM, replica_length)
        for length in lengths:
            width = min(INPUT_MAX_W_UM * ranges["drive"], _round_up(area / length * ranges["drive"], 2 * UNIT_MIN_W_UM))
            candidates.append(CoreSizes(input_n=(width, length), input_p=(width, length),
                                        **dict(base, replica_n=diode, replica_mirror=diode, replica_p=diode)))

    first_load = units_s * unit
    first_c_res = ranges["c_res"][1] * 1e-15
    first_c_c = ranges["c_c"][1] * 1e-15
    curves, biases, score = {}, {}, []
    for candidate in candidates:
        worst = math.inf
        for name, table in tables.items():
            bias = replica(table, candidate)
            curve = discharge_curve(table, candidate, bias)
            biases[_key(candidate), name] = bias
            curves[_key(candidate), name] = curve
            try:
                gain = phase_gain(table, candidate, bias, first_c_res, first_load * 1e-15,
                                  _duration(phases, "PH_SNC"), c_c=first_c_c, curve=curve).gain
            except SizingError:
                gain = 0.0      # drains the reservoir, so it ranks last
            worst = min(worst, abs(gain))
        score.append(worst)
        progress(f"size {kit.name}: input pair {candidate.input_n[0]}/{candidate.input_n[1]} um on a "
                 f"{candidate.replica_n[1]} um replica, worst PH_SNC gain {worst:.1f}")
    # The best input pair for each replica length goes on to the full search
    finalists = []
    for replica_length in REPLICA_LENGTHS_UM:
        group = [index for index, candidate in enumerate(candidates) if candidate.replica_n[1] == replica_length]
        finalists.append(candidates[max(group, key=lambda index: score[index])])
    seconds["input pair"] = round(time.monotonic() - started - sum(seconds.values()), 1)

    explored = [_explore(spec, kit, tables, phases, finalist, biases, curves, unit, c_s, c_i, progress, ranges, aims)
                for finalist in finalists]
    # Feasible designs first, then the least reservoir and replica current at the worst corner
    choice = min(explored, key=lambda item: (not item["feasible"],
                                             item["supply_ua"] if item["feasible"] else -item["worst_eff"]))
    chosen, units_snc, c_c, c_res, units_cls = (choice[name] for name in ("sizes", "units_snc", "c_c", "c_res",
                                                                          "units_cls"))
    progress(f"size {kit.name}: chose {chosen.input_n[0]}/{chosen.input_n[1]} um inputs on a "
             f"{chosen.replica_n[1]} um replica")
    seconds["search"] = round(time.monotonic() - started - sum(seconds.values()), 1)

    # SNC CLOSURE
    # C_SNC = C_X/A_OP, with C_X of the PH_SNC network and A_OP at the geometric mean of the
    # corners. C_SNC loads PH_SNC, so A_OP is taken again for each count.
    def snc_product(units, window):
        """Geometric mean over the corners of units*unit*A_OP/C_X, with C_X taken at that A_OP."""
        products, gains = [], []
        for name, table in tables.items():
            load = network_rows[name]["load_snc"] - network_rows[name]["c_snc"] + units * unit * 1e-15
            gain = abs(phase_gain(table, chosen, biases[_key(chosen), name], c_res * 1e-15, load, window,
                                  c_c=c_c * 1e-15, curve=curves[_key(chosen), name]).gain)
            products.append(units * unit * 1e-15 * gain / choice["c_x_snc"](table, gain))
            gains.append(gain)
        return _geometric_mean(products), _geometric_mean(gains)

    start, stop = phases["PH_SNC"][0]
    network_rows = choice["evaluate"](units_snc)
    snc_closure = close_snc(lambda units, window: snc_product(units, window * 1e-9), units_snc, start, stop,
                            shortest=min(MIN_SNC_WINDOW_NS, MIN_SNC_WINDOW_SHARE * (stop - start)))
    units_snc = snc_closure["units"]
    phases["PH_SNC"] = [[snc_closure["window_ns"][0], stop]]
    network_rows = choice["evaluate"](units_snc)
    progress(f"size {kit.name}: C_SNC {units_snc} units against C_X/A_OP = {snc_closure['units_target']:.2f} units "
             f"(A_OP {snc_closure['a_op']:.2f}) with PH_SNC from {snc_closure['window_ns'][0]:g} to {stop:g} ns")

    # SWITCHES
    vdd = typical.vdd
    reset = _duration(phases, "PH_RST")
    load = network_rows["tt"]["load_snc"]
    gate_cap = c_c * 1e-15 + max(
        table.value("nmos", "cgg", chosen.input_n[0], chosen.input_n[1], vdd / 2, vdd / 2) for table in tables.values())

    def middle(table):
        return table.vdd / 2

    def supply(table):
        return table.vdd

    out_w = size_switch(tables, ("nmos", "pmos"), middle, load, reset)
    gate_n_w = size_switch(tables, ("nmos", "pmos"), lambda table: biases[_key(chosen), table.corner].vbn,
                           gate_cap, reset)
    gate_p_w = size_switch(tables, ("nmos", "pmos"), lambda table: biases[_key(chosen), table.corner].vbp,
                           gate_cap, reset)
    recharge = min(stop - start for start, stop in phases["PH_CHA"]) * 1e-9
    charge_n = size_switch(tables, ("nmos",), 0.0, c_res * 1e-15, recharge, share=0.5)
    charge_p = size_switch(tables, ("pmos",), supply, c_res * 1e-15, recharge, share=0.5)
    rail = UNIT_MIN_W_UM
    for name, table in tables.items():
        peak = phase_gain(table, chosen, biases[_key(chosen), name], c_res * 1e-15, load, 1e-9, c_c=c_c * 1e-15,
                          curve=curves[_key(chosen), name]).start_current * 2
        allowed = RAIL_DROP_SHARE * table.vdd / peak
        for kind, level in (("nmos", 0.0), ("pmos", table.vdd)):
            def conductance(width):
                return switch_conductance(table, kind, width, level)
            rail = max(rail, _width_for(conductance, 0.5 * allowed))
    rail = _round_up(rail, SWITCH_STEP_UM)
    short = typical.lengths[0]
    gate_w = max(gate_n_w, gate_p_w)

    c_c_units, c_c_side = square_units(typical, c_c, kit)
    c_res_units, c_res_side = square_units(typical, c_res, kit)
    sizes = replace(chosen, rail_n=(rail, short), rail_p=(rail, short), charge_n=(charge_n, short),
                    charge_p=(charge_p, short), gate_n=(gate_w, short), gate_p=(gate_w, short),
                    out_n=(out_w, short), out_p=(out_w, short), c_c=c_c, c_res=c_res,
                    c_load=round((units_snc + units_cls) * unit, 1),
                    c_c_units=c_c_units, c_c_side=c_c_side, c_res_units=c_res_units, c_res_side=c_res_side)

    # Integrator switches, for the integrator cell
    top = _duration(phases, "PH_SE")
    transfer = _duration(phases, "PH_A1")
    level = _duration(phases, "PH_A2")
    output_series = c_i * NEXT_STAGE_FF / (c_i + NEXT_STAGE_FF)
    summing_reset = (c_s + 2 * c_c + PARASITIC_SUM_FF + output_series) * 1e-15
    integrator = {
        "unit_ff": round(unit, 2), "unit_side_um": unit_side,
        "units": {"c_s": units_s, "c_snc": units_snc, "c_cls": units_cls, "c_i": units_i},
        "switches_um": {
            "input": size_switch(tables, ("nmos", "pmos"), middle, c_s * 1e-15, top, taus=RESET_TAUS),
            # The summing node carries both coupling capacitors while the gates are held at their bias
            "top_plate": size_switch(tables, ("nmos", "pmos"), middle, summing_reset, top, taus=RESET_TAUS),
            "transfer": size_switch(tables, ("nmos", "pmos"), middle, c_s * 1e-15, transfer),
            # C_CLS is reset, and takes the estimate, through its top and its bottom switch in series
            "cls_reset": size_switch(tables, ("nmos", "pmos"), middle, units_cls * unit * 1e-15, reset, share=0.5),
            "cls_estimate": size_switch(tables, ("nmos", "pmos"), middle, units_cls * unit * 1e-15, transfer,
                                        share=0.5, taus=ESTIMATE_TAUS),
            "cls_series": size_switch(tables, ("nmos", "pmos"), middle, units_cls * unit * 1e-15, level,
                                      taus=SERIES_TAUS),
            "snc": size_switch(tables, ("nmos", "pmos"), middle, units_snc * unit * 1e-15, _duration(phases, "PH_SNC"),
                               taus=RESET_TAUS),
            "estimate": size_switch(tables, ("nmos", "pmos"), middle,
                                    network_rows["tt"]["load_a1"] - units_cls * unit * 1e-15 + NEXT_STAGE_FF * 1e-15,
                                    transfer),
            "switch_length": short,
        },
    }
    result = Result(kit.name, spec, sizes, integrator, phases, seconds=seconds, snc_closure=snc_closure,
                    snc_network=choice["c_x_snc"], aims=aims)
    predict(result, tables, biases, curves, network_rows, a_vt, aims, row_loads)
    result.seconds["predict"] = round(time.monotonic() - started - sum(result.seconds.values()), 1)
    result.seconds["total"] = round(time.monotonic() - started, 1)
    progress(f"size {kit.name}: done in {result.seconds['total']} s")
    return result


# PREDICTIONS

def judge(value, limit, sense):
    """True when value meets a lower (min) or upper (max) limit; a value that is not finite fails."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense {sense!r} is neither min nor max")
    if not math.isfinite(value):
        return False
    return bool(value >= limit if sense == "min" else value <= limit)


def _figure(result, name, row, unit, values, factor=None, bound=None, statistic=None, bench=None, at=None):
    entry = {"name": name, "row": row}
    if bench is not None:
        entry["bench"] = bench
    if at is not None:
        entry["at"] = dict(at)
    entry["unit"] = unit
    if factor is not None:
        entry["factor"] = factor
    else:
        entry["bound"] = round(bound, 4)
    if statistic is not None:
        entry["statistic"] = statistic
    entry["predicted"] = {corner: round(float(value), 4) for corner, value in values.items()}
    result.figures.append(entry)


def predict(result, tables, biases, curves, network_rows, a_vt, aims, row_loads=None):
    sizes, spec = result.sizes, result.spec
    key = _key(sizes)
    unit = result.integrator["unit_ff"]
    c_s = result.integrator["units"]["c_s"] * unit * 1e-15
    c_snc = result.integrator["units"]["c_snc"] * unit * 1e-15
    c_i = result.integrator["units"]["c_i"] * unit * 1e-15
    frequency = 1e9 / spec.period_ns
    # The core_gain bench is written with the load rounded to whole fF
    core_load = bench_load_ff(sizes) * 1e-15
    row_loads = row_loads or {}
    # The core_gain bench is written with the PH_SNC window of the sheet, after the SNC closure
    core_window = _duration(result.phases, "PH_SNC")
    per_corner = {}
    row_gains = {row: {} for row in row_loads}
    for name, table in tables.items():
        bias, curve = biases[key, name], curves[key, name]
        net = network_rows[name]
        traces = {}
        for phase, load in (("PH_SNC", net["load_snc"]), ("PH_A1", net["load_a1"]), ("PH_A2", net["load_a2"]),
                            ("core", core_load)):
            duration = core_window if phase == "core" else _duration(result.phases, phase)
            traces[phase] = phase_gain(table, sizes, bias, sizes.c_res * 1e-15, load, duration, curve=curve)
        result.traces.update({(name, phase): trace for phase, trace in traces.items()})
        core = traces["core"]
        swing = core.reservoir[0] - core.reservoir[-1]
        eq5 = theory.gain_eq5(sizes.c_res * 1e-15, swing / 2, core.n_eff, core_load, table.temp + 273.15)

        # Core bench at the rows' other loads, on the same reservoir and window
        for row, load in row_loads.items():
            row_gains[row][name] = phase_gain(table, sizes, bias, sizes.c_res * 1e-15, load["load_ff"] * 1e-15,
                                              core_window, curve=curve).gain

        # Supply terms, A
        reservoir = frequency * sum(traces[phase].charge for phase in ("PH_SNC", "PH_A1", "PH_A2"))
        switch_gates = 0.0
        short = table.lengths[0]
        gate_loads = [("nmos", sizes.rail_n, 2), ("pmos", sizes.rail_p, 2), ("nmos", sizes.charge_n, 2),
                      ("pmos", sizes.charge_p, 2), ("nmos", sizes.gate_n, 4), ("pmos", sizes.gate_p, 4),
                      ("nmos", sizes.out_n, 2), ("pmos", sizes.out_p, 2)]
        for switch, width in result.integrator["switches_um"].items():
            if switch != "switch_length":
                gate_loads += [("nmos", (width, short), 2), ("pmos", (width, short), 2)]
        for kind, size, count in gate_loads:
            switch_gates += count * table.value(kind, "cgg", size[0], short, table.vdd, 0.0)
        gates = frequency * table.vdd * switch_gates * (1 + BUFFER_SHARE)
        wiring = frequency * table.vdd * 2 * len(PHASES) * PHASE_NET_WIRING_FF * 1e-15
        replica_current = 2 * bias.current
        total = reservoir + gates + wiring + replica_current

        # Offset, input-referred, PH_SNC low, and with SNC through r
        w, l = sizes.input_n
        start = curve[1][0]
        share_n = start[1] / (start[1] + start[2])
        sigma = math.sqrt((share_n * a_vt["nmos"]) ** 2 + ((1 - share_n) * a_vt["pmos"]) ** 2) / math.sqrt(w * l)
        c_x_snc = result.snc_network(table, abs(traces["PH_SNC"].gain))
        r = theory.offset_factor(c_snc, abs(traces["PH_SNC"].gain), c_x_snc)

        # Common-mode drift bound: half of each output reset switch's channel charge on the
        # load with no cancellation between NMOS and PMOS, and the rail switch leakage of a
        # phase spread over the reservoir
        vcm = table.vdd / 2
        injection = 0.0
        for kind, size in (("nmos", sizes.out_n), ("pmos", sizes.out_p)):
            vt = table.vt(kind, short, min(vcm, 0.9))
            injection += 0.5 * table.value(kind, "cgg", size[0], short, table.vdd - vcm, 0.0, vcm) * max(
                table.vdd - vcm - vt, 0.0)
        leakage = table.arrays["pmos_ioff_per_um"][0, 0] * sizes.rail_p[0] * _duration(result.phases, "PH_A2")
        cm_drift = injection / net["load_snc"] + leakage / (sizes.c_res * 1e-15)

        # Output range at the end of PH_A2
        end = traces["PH_A2"]
        headroom = end.reservoir[-1] - 2 * end.end_vdsat

        # Noise, input-referred, differential; the FIA term already holds both halves
        gamma = core.n_eff / 2
        ktc = theory.ktc_v2(c_s, table.temp + 273.15)
        fia = theory.integrator_noise_v2(c_s, table.temp + 273.15, gamma)
        product = c_snc * abs(traces["PH_SNC"].gain) / c_x_snc
        residual = 2 * ktc * (1 - product) ** 2
        # Loop of the integrator on the finite-gain form of A_eff, with the summing node held
        a_eff = theory.cls_gain(abs(traces["PH_A1"].gain), abs(traces["PH_A2"].gain), net["beta1"], net["beta2"])
        pole, loop_gain, loop_dc = theory.loop_transfer(c_s, c_i, net["c_held"], NEXT_STAGE_FF * 1e-15, a_eff)

        per_corner[name] = {
            "vdd": table.vdd, "replica_ua": bias.current * 1e6, "vbn": bias.vbn, "vbp": bias.vbp,
            "core_gain": core.gain, "core_n_eff": core.n_eff, "core_eq5": -eq5,
            "core_start_ua": core.start_current * 1e6, "core_reservoir_end": core.reservoir[-1],
            "a_snc": traces["PH_SNC"].gain, "a1": traces["PH_A1"].gain, "a2": traces["PH_A2"].gain,
            "beta1": net["beta1"], "beta2": net["beta2"],
            "a_eff": a_eff,
            "c_x_snc_ff": c_x_snc * 1e15, "c_held_ff": net["c_held"] * 1e15,
            "loop_pole": pole, "loop_gain": loop_gain, "loop_dc_gain_db": 20 * math.log10(loop_dc),
            "intrinsic_gain_end_a1": traces["PH_A1"].end_gm_over_gds,
            "a_eff_settled": theory.cls_gain(
                theory.settled_gain(traces["PH_A1"].gain, net["beta1"], traces["PH_A1"].end_gm_over_gds),
                theory.settled_gain(traces["PH_A2"].gain, net["beta2"], traces["PH_A2"].end_gm_over_gds),
                net["beta1"], net["beta2"]),
            "reservoir_a_end": traces["PH_A2"].reservoir[-1], "reservoir_b_end": traces["PH_A1"].reservoir[-1],
            "intrinsic_gain_end_a2": end.end_gm_over_gds,
            "supply_ua": {"reservoirs": reservoir * 1e6, "switch_gates_and_buffers": gates * 1e6,
                          "phase_wiring": wiring * 1e6, "replica": replica_current * 1e6, "total": total * 1e6},
            "offset_3sigma_mv": 3 * sigma, "offset_factor_r": r, "offset_snc_3sigma_mv": r * 3 * sigma,
            "headroom_v": headroom, "snc_product": product, "cm_drift_mv": cm_drift * 1e3,
            "noise_uv": {"without_snc": math.sqrt(2 * ktc + fia) * 1e6,
                         "with_snc": math.sqrt(residual + fia) * 1e6},
            "snc_benefit_db": 10 * math.log10((2 * ktc + fia) / (residual + fia)),
        }
    result.corners = per_corner

    def each(key):
        return {name: row[key] for name, row in per_corner.items()}

    core = each("core_gain")
    _figure(result, "core_gain.a_op", "core_gain", "V/V", core, factor=GAIN_FACTOR)
    _figure(result, "core_gain.a_op_db", "core_gain", "dB", {k: 20 * math.log10(abs(v)) for k, v in core.items()},
            factor=GAIN_FACTOR)
    for row, gains in row_gains.items():
        at = row_loads[row]["at"]
        _figure(result, f"{row}.a_op", row, "V/V", gains, factor=GAIN_FACTOR, bench="core_gain", at=at)
        _figure(result, f"{row}.a_op_db", row, "dB", {k: 20 * math.log10(abs(v)) for k, v in gains.items()},
                factor=GAIN_FACTOR, bench="core_gain", at=at)
    _figure(result, "fia_gain.a_op", "fia_gain", "V/V", each("a_snc"), factor=UNBUILT_FACTOR)
    _figure(result, "fia_gain.a_op_db", "fia_gain", "dB", {k: 20 * math.log10(abs(v)) for k, v in each("a_snc").items()},
            factor=UNBUILT_FACTOR)
    # The finite-gain form sizes the design and is the figure; the sheet reports the settled form
    # beside it. The FIA inverts, so the output moves against the summing-node error.
    _figure(result, "cls_gain.a_eff", "cls_gain", "V/V", {k: -v for k, v in each("a_eff").items()},
            factor=UNBUILT_FACTOR)
    _figure(result, "cls_gain.a_eff_db", "cls_gain", "dB",
            {k: 20 * math.log10(v) for k, v in each("a_eff").items()}, factor=UNBUILT_FACTOR)
    _figure(result, "transfer.dc_gain_db", "loop_dc_gain", "dB", each("loop_dc_gain_db"), factor=UNBUILT_FACTOR)
    _figure(result, "transfer.leak_pct", "loop_dc_gain", "%", {k: 100 * (1 - v) for k, v in each("loop_pole").items()},
            factor=UNBUILT_FACTOR)
    _figure(result, "transfer.gain_error_pct", "loop_dc_gain", "%",
            {k: 100 * (1 - v * c_i / c_s) for k, v in each("loop_gain").items()}, factor=UNBUILT_FACTOR)
    _figure(result, "noise.snc_benefit_db", "snc_noise", "dB", each("snc_benefit_db"), factor=UNBUILT_FACTOR)
    _figure(result, "cm_drift.dvcm_mv", "cm_drift", "mV", {k: 0.0 for k in per_corner},
            bound=max(each("cm_drift_mv").values()))
    _figure(result, "snc.product", "snc_match", "", each("snc_product"), factor=UNBUILT_FACTOR)
    _figure(result, "supply.idd_ua", "supply_current", "uA", {k: v["supply_ua"]["total"] for k, v in per_corner.items()},
            factor=SUPPLY_FACTOR)
    # Offsets are held as their spread over the mismatch samples
    offset = max(each("offset_3sigma_mv").values())
    _figure(result, "offset.vos_mv", "offset", "mV", each("offset_3sigma_mv"), factor=UNBUILT_FACTOR,
            statistic="3sigma")
    # The spread is a magnitude; the per-corner table keeps r*3 sigma with the sign of r, which
    # is negative where SNC over-cancels
    _figure(result, "offset.vos_snc_mv", "offset_snc", "mV", {k: abs(v) for k, v in each("offset_snc_3sigma_mv").items()},
            factor=UNBUILT_FACTOR, statistic="3sigma")
    # Ratio errors come from wiring coupling, held by the router's coupling limits per plate pair
    _figure(result, "ratio.snc_error_pct", "ratio_snc", "%", {k: 0.0 for k in per_corner},
            bound=100 * 0.1e-15 / c_snc)
    _figure(result, "ratio.gain_error_pct", "ratio_gain", "%", {k: 0.0 for k in per_corner},
            bound=100 * 2e-15 / c_s)

    # CHECKS
    # A missed limit check makes the spec infeasible. Stretch checks follow the stretch rows, and
    # engine checks the engine's own design rules; both are reported and gate nothing.
    def check(name, value, limit, sense, unit_text, kind="limit"):
        result.checks.append({"name": name, "kind": kind, "value": round(float(value), 4), "limit": round(limit, 4),
                              "sense": sense, "unit": unit_text, "ok": judge(value, limit, sense)})

    cls_target = aims["cls_gain_db"] + aims["gain_margin_db"]
    check("worst cls_gain, finite-gain form (dB)", min(_db(v) for v in each("a_eff").values()), cls_target, "min", "dB")
    check("worst PH_SNC gain (dB)", min(_db(abs(r["a_snc"])) for r in per_corner.values()), aims["fia_gain_db"], "min",
          "dB")
    check("worst core gain (dB)", min(_db(abs(v)) for v in core.values()), aims["core_gain_db"], "min", "dB")
    check("supply current", max(v["supply_ua"]["total"] for v in per_corner.values()), aims["supply_ua"], "max", "uA")
    check("offset 3 sigma, PH_SNC low", offset, aims["offset_mv"], "max", "mV")
    check("output range headroom", min(each("headroom_v").values()), spec.output_range_v, "min", "V")
    check("noise with SNC", max(v["noise_uv"]["with_snc"] for v in per_corner.values()), spec.noise_budget_uv,
          "max", "uV")
    low, high = aims["snc_product"]
    check("least SNC product", min(each("snc_product").values()), low, "min", "", kind="stretch")
    check("greatest SNC product", max(each("snc_product").values()), high, "max", "", kind="stretch")
    # The loop model reads 2.5 to 5 dB under the transfer bench on SG13G2, so a miss here is shown
    # and does not make a spec infeasible
    check("worst loop DC gain, finite-gain form (dB)", min(each("loop_dc_gain_db").values()), aims["loop_gain_db"],
          "min", "dB", kind="engine")
    closure = result.snc_closure
    check(f"C_SNC of {closure['units']} units against C_X/A_OP = {closure['units_target']:.3g} units, miss",
          abs(closure["miss"]), SNC_UNIT_MISS, "max", "", kind="engine")
    # Each phase ends held by gm/gds, so the intrinsic gain at the end of PH_A2 must carry A_eff
    # to the target on its own, with the design's feedback factors at each corner
    need = max(intrinsic_need(cls_target, row["beta1"], row["beta2"]) for row in per_corner.values())
    check("intrinsic gain at the end of PH_A2", min(each("intrinsic_gain_end_a2").values()), need, "min", "V/V",
          kind="engine")
    result.verdict = verdict(result.checks)


def shortfall(check):
    """How far a missed check lies from its limit, as a ratio of linear values (1 when met)."""
    value, limit = check["value"], check["limit"]
    if check["unit"] == "dB":
        value, limit = 10 ** (value / 20), 10 ** (limit / 20)
    if not math.isfinite(value):
        return math.inf
    if value <= 0 or limit <= 0:
        return 1 + abs(value - limit) / max(abs(limit), 1e-30)
    ratio = value / limit if check["sense"] == "max" else limit / value
    return max(1.0, ratio)


def verdict(checks):
    """Feasible when every limit check is met; otherwise the binding check is the missed limit
    check that lies farthest from its limit."""
    missed = [check for check in checks if check.get("kind", "limit") == "limit" and not check["ok"]]
    if not missed:
        return {"feasible": True, "binding": None, "missed": []}
    binding = max(missed, key=shortfall)
    return {"feasible": False,
            "binding": {key: binding[key] for key in ("name", "value", "limit", "sense", "unit")},
            "missed": [check["name"] for check in missed]}


def headline(result_verdict):
    """One line on the verdict of a sizing."""
    if result_verdict["feasible"]:
        return "feasible: every limit check is met"
    binding = result_verdict["binding"]
    unit = "" if binding["unit"] in ("", "dB") else f" {binding['unit']}"
    words = "at least" if binding["sense"] == "min" else "at most"
    others = [name for name in result_verdict["missed"] if name != binding["name"]]
    text = (f"infeasible: {binding['name']} binds, best {binding['value']:g}{unit} against a target of {words} "
            f"{binding['limit']:g}{unit}")
    return text + (f"; also missed: {', '.join(others)}" if others else "")
