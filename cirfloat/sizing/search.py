import math

import numpy as np

from .. import theory
from ..sizes import CoreSizes
from .checks import decibels
from .constants import (BASE_PERIOD_NS, NEXT_STAGE_FF, PARASITIC_OUT_FF, PARASITIC_SUM_FF, UNIT_MIN_W_UM, counted,
                        duration, round_up)
from .core import SizingError, discharge_curve, phase_gain, replica

# INPUT PAIR
INPUT_AREA_FLOOR_UM2 = 8.0
INPUT_LENGTH_RANGE_UM = (0.25, 1.0)
INPUT_MAX_W_UM = 40.0
REPLICA_LENGTHS_UM = (1.0, 2.0)  # replica diodes; the longer one halves the start current
OFFSET_SHARE = 0.5              # share of the offset limit given to the input pair
REPLICA = {"replica_source": (0.5, 10.0), "replica_stack": 2, "replica_n": (0.5, 1.0),
           "replica_mirror": (0.5, 1.0), "replica_p": (0.5, 1.0)}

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


def bias_key(sizes):
    return sizes.input_n, sizes.replica_n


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


def input_pairs(kit, tables, phases, a_vt, aims, ranges, c_s, progress):
    """The best input pair for each replica length by its worst PH_SNC gain, and the bias and
    discharge curve of every candidate at every corner."""
    typical = tables["tt"]

    # Offset share: 3 sigma of the pair, weighted by equal gm shares, inside half the limit
    a_eff = math.sqrt(0.25 * a_vt["nmos"] ** 2 + 0.25 * a_vt["pmos"] ** 2)
    area = max(INPUT_AREA_FLOOR_UM2, (3 * a_eff / (OFFSET_SHARE * aims["offset_mv"])) ** 2)
    low, high = INPUT_LENGTH_RANGE_UM
    lengths = [length for length in typical.lengths if low <= length <= high]
    if not lengths:
        raise SizingError(f"no table length lies between {low} and {high} um for the input pair")
    short = typical.lengths[0]
    base = dict(REPLICA, input_units=2, rail_n=(1.0, short), rail_p=(1.0, short),
                charge_n=(1.0, short), charge_p=(1.0, short),
                gate_n=(UNIT_MIN_W_UM, short), gate_p=(UNIT_MIN_W_UM, short),
                out_n=(1.0, short), out_p=(1.0, short),
                c_c=ranges["c_c"][0], c_res=ranges["c_res"][0], c_load=0.0,
                c_c_units=1, c_c_side=1.0, c_res_units=1, c_res_side=1.0)
    candidates = []
    for replica_length in REPLICA_LENGTHS_UM:
        diode = (UNIT_MIN_W_UM, replica_length)
        for length in lengths:
            width = min(INPUT_MAX_W_UM * ranges["drive"], round_up(area / length * ranges["drive"], 2 * UNIT_MIN_W_UM))
            candidates.append(CoreSizes(input_n=(width, length), input_p=(width, length),
                                        **dict(base, replica_n=diode, replica_mirror=diode, replica_p=diode)))

    first_c_res = ranges["c_res"][1] * 1e-15
    first_c_c = ranges["c_c"][1] * 1e-15
    curves, biases, score = {}, {}, []
    for candidate in candidates:
        worst = math.inf
        for name, table in tables.items():
            bias = replica(table, candidate)
            curve = discharge_curve(table, candidate, bias)
            biases[bias_key(candidate), name] = bias
            curves[bias_key(candidate), name] = curve
            try:
                gain = phase_gain(table, candidate, bias, first_c_res, c_s * 1e-15,
                                  duration(phases, "PH_SNC"), c_c=first_c_c, curve=curve).gain
            except SizingError:
                gain = 0.0      # drains the reservoir, so it ranks last
            worst = min(worst, abs(gain))
        score.append(worst)
        progress(f"size {kit.name}: input pair {candidate.input_n[0]}/{candidate.input_n[1]} um on a "
                 f"{candidate.replica_n[1]} um replica, worst PH_SNC gain {worst:.1f}")

    finalists = []
    for replica_length in REPLICA_LENGTHS_UM:
        group = [index for index, candidate in enumerate(candidates) if candidate.replica_n[1] == replica_length]
        finalists.append(candidates[max(group, key=lambda index: score[index])])
    return finalists, biases, curves


def _gain_grid(table, sizes, bias, curve, c_res, c_c, loads, window):
    """Gains and charges over the loads; a reservoir that the phase drains gives NaN, which no
    candidate passes."""
    # The reservoir does not see the load, so one integration carries the output of every load
    try:
        trace = phase_gain(table, sizes, bias, c_res, np.asarray(loads, dtype=float), window, c_c=c_c, curve=curve)
    except SizingError:
        return [math.nan] * len(loads), [math.nan] * len(loads)
    return [float(gain) for gain in trace.gain], [trace.charge] * len(loads)


def explore(spec, kit, tables, phases, chosen, biases, curves, unit, c_s, c_i, progress, ranges, aims):
    """C_SNC, C_C, C_RES and C_CLS for one input pair and replica, by a search over a gain grid."""
    typical = tables["tt"]

    # FEEDBACK NETWORK
    def gate_side(table, c_c, miller=0.0):
        """Capacitance that the floating gates put on the summing node, where the FIA output
        has moved miller times the summing node against it and pushes charge back through C_gd."""
        w, l = chosen.input_n
        bias = biases[bias_key(chosen), table.corner]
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
        gain = abs(phase_gain(typical, chosen, biases[bias_key(chosen), "tt"], c_res_first, net["load_snc"],
                              duration(phases, "PH_SNC"), c_c=c_c_first,
                              curve=curves[bias_key(chosen), "tt"]).gain)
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
                bias, curve = biases[bias_key(chosen), name], curves[bias_key(chosen), name]
                for phase in ("PH_SNC", "PH_A1", "PH_A2"):
                    grid[c_c, c_res, name, phase] = _gain_grid(table, chosen, bias, curve, c_res * 1e-15,
                                                               c_c * 1e-15, loads, duration(phases, phase))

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
    ranked = []
    for c_c in ranges["c_c"]:
        for c_res in ranges["c_res"]:
            for units_cls in ranges["c_cls"]:
                rows = evaluate(c_c, c_res, units_cls)
                worst_eff = min(decibels(row["a_eff"]) for row in rows.values())
                worst_loop = min(decibels(row["loop_dc"]) for row in rows.values())
                # Least reservoir current first, then the best loop gain, then the smaller
                # capacitors for area. C_C costs area but hardly any current, and on the
                # schematic it raised the loop gain by 1.5 dB at tt from 1 to 1.66 pF.
                reservoir_ua = max(row["reservoir_ua"] for row in rows.values())
                feasible = worst_eff >= target and math.isfinite(reservoir_ua)
                cost = (round(reservoir_ua, 1), -round(worst_loop, 1), c_res, c_c, units_cls) if feasible else None
                key = (not feasible, cost if feasible else -worst_eff)
                if feasible:
                    ranked.append((cost, c_c, c_res, units_cls))
                if best is None or key < best[0]:
                    best = (key, c_c, c_res, units_cls, rows, worst_eff)
    _, c_c, c_res, units_cls, rows, worst_eff = best
    if not math.isfinite(worst_eff):
        raise SizingError(f"every candidate of the {chosen.input_n[0]}/{chosen.input_n[1]} um input pair drains a "
                          f"reservoir within a phase; the largest C_RES tried is {ranges['c_res'][-1]:.0f} fF")
    worst_loop = min(decibels(row["loop_dc"]) for row in rows.values())
    replica_ua = max(2 * biases[bias_key(chosen), name].current * 1e6 for name in tables)
    supply_ua = max(row["reservoir_ua"] for row in rows.values()) + replica_ua
    progress(f"size {kit.name}: {chosen.replica_n[1]} um replica: C_C {c_c:.0f} fF, C_RES {c_res:.0f} fF, "
             f"C_CLS {counted(units_cls, 'unit')}, C_SNC {counted(units_snc, 'unit')}, worst A_eff {worst_eff:.1f} dB, "
             f"worst loop gain {worst_loop:.1f} dB, "
             f"reservoirs and replica {supply_ua:.1f} uA")
    def candidate(c_c, c_res, units_cls):
        """The same record for another point of the grid."""
        rows = evaluate(c_c, c_res, units_cls)
        return {"sizes": chosen, "units_snc": units_snc, "c_c": c_c, "c_res": c_res, "units_cls": units_cls,
                "evaluate": lambda units: evaluate(c_c, c_res, units_cls, units),
                "c_x_snc": lambda table, gain: c_x_snc(table, c_c * 1e-15, gain), "rows": rows,
                "supply_ua": max(row["reservoir_ua"] for row in rows.values()) + replica_ua}

    return {"sizes": chosen, "units_snc": units_snc, "c_c": c_c, "c_res": c_res, "units_cls": units_cls,
            "ranked": sorted(ranked), "candidate": candidate,
            "evaluate": lambda units: evaluate(c_c, c_res, units_cls, units),
            "c_x_snc": lambda table, gain: c_x_snc(table, c_c * 1e-15, gain),
            "rows": rows, "worst_eff": worst_eff, "worst_loop": worst_loop, "feasible": worst_eff >= target,
            "supply_ua": supply_ua}
