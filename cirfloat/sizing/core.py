from dataclasses import dataclass

import numpy as np

STEPS = 200


class SizingError(ValueError):
    pass


def _bisect(function, low, high, what, iterations=44):
    f_low, f_high = function(low), function(high)
    if f_low * f_high > 0:
        raise SizingError(f"{what}: no solution between {low:.3f} and {high:.3f} V")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if f_low * f_middle <= 0:
            high = middle
        else:
            low, f_low = middle, f_middle
    return 0.5 * (low + high)


@dataclass(frozen=True)
class Bias:
    current: float      # replica current, A
    vbn: float          # NMOS gate bias from VSS
    vbp: float          # PMOS gate bias from VSS


def replica(table, sizes):
    """Replica current from the long PMOS stack and the diode voltages it sets."""
    vdd = table.vdd
    w_source, l_source = sizes.replica_source
    stack = sizes.replica_stack

    def diode_n(current):
        w, l = sizes.replica_n
        return _bisect(lambda v: table.value("nmos", "id", w, l, v, v) - current, 0.0, vdd, "VBN diode")

    def stack_current(vbn):
        # Every PMOS of the stack has its gate on VSS; solve the inner nodes from the bottom up.
        def current_through(bottom_drop):
            return table.value("pmos", "id", w_source, l_source, vdd, bottom_drop)

        if stack == 1:
            return current_through(vdd - vbn)

        def mismatch(inner):
            top = table.value("pmos", "id", w_source, l_source, vdd, vdd - inner)
            bottom = table.value("pmos", "id", w_source, l_source, inner, inner - vbn, vdd - inner)
            return top - bottom
        if stack != 2:
            raise SizingError(f"replica stack of {stack} PMOS is not modelled")
        inner = _bisect(mismatch, vbn + 1e-4, vdd - 1e-4, "replica stack node")
        return table.value("pmos", "id", w_source, l_source, vdd, vdd - inner)

    w, l = sizes.replica_n
    ceiling = 0.999 * table.value("nmos", "id", w, l, vdd, vdd)
    current = _bisect(lambda i: stack_current(diode_n(i)) - i, 1e-12, ceiling, "replica current")
    vbn = diode_n(current)
    w_mirror, l_mirror = sizes.replica_mirror
    w_p, l_p = sizes.replica_p
    # Mirror current at the PMOS diode's drain voltage, solved together with the diode
    def loop(vsg):
        mirror = table.value("nmos", "id", w_mirror, l_mirror, vbn, vdd - vsg)
        return table.value("pmos", "id", w_p, l_p, vsg, vsg) - mirror
    vsg = _bisect(loop, 0.0, vdd, "VBP diode")
    return Bias(current, vbn, vdd - vsg)


def rail_split(table, sizes, bias, reservoir, vcm):
    """RN above VSS, at which the NMOS and PMOS of one inverter carry the same current."""
    (w_n, l_n), (w_p, l_p) = sizes.input_n, sizes.input_p
    vdd = table.vdd

    def difference(rn):
        rp = rn + reservoir
        n = table.value("nmos", "id", w_n, l_n, bias.vbn - rn, vcm - rn, rn)
        p = table.value("pmos", "id", w_p, l_p, rp - bias.vbp, rp - vcm, vdd - rp)
        return n - p

    low, high = vcm - reservoir + 1e-4, vcm - 1e-4
    low = max(low, -0.3)
    return _bisect(difference, low, high, "rail split")


@dataclass
class Trace:
    time: np.ndarray
    reservoir: np.ndarray
    current: np.ndarray
    output: np.ndarray
    gain: float
    charge: float       # drawn from the reservoir, C
    n_eff: float
    start_current: float
    end_gm_over_gds: float
    end_vdsat: float


CURVE_POINTS = 48


def discharge_curve(table, sizes, bias, floor=None):
    """Inverter current, small-signal figures and rails against the reservoir voltage."""
    vdd = table.vdd
    vcm = vdd / 2
    (w_n, l_n), (w_p, l_p) = sizes.input_n, sizes.input_p
    floor = 0.35 * vdd if floor is None else floor
    levels = np.linspace(vdd, floor, CURVE_POINTS)
    rows = []
    for reservoir in levels:
        rn = rail_split(table, sizes, bias, reservoir, vcm)
        rp = rn + reservoir
        n_point = (bias.vbn - rn, vcm - rn, rn)
        p_point = (rp - bias.vbp, rp - vcm, vdd - rp)
        n = {q: table.value("nmos", q, w_n, l_n, *n_point) for q in ("id", "gm", "gds", "cgg", "cgd")}
        p = {q: table.value("pmos", q, w_p, l_p, *p_point) for q in ("id", "gm", "gds", "cgg", "cgd")}
        rows.append([n["id"], n["gm"], p["gm"], n["gds"] + p["gds"], n["cgg"], p["cgg"], n["cgd"], p["cgd"], rn])
    return levels, np.array(rows)


def phase_gain(table, sizes, bias, c_res, c_load, duration, c_c=None, steps=STEPS, curve=None, start=None):
    """Differential gain of one amplification phase on a fresh reservoir.

    The reservoir voltage falls by the current of both inverters. The output of one half
    integrates gm times the gate voltage, which the coupling capacitor sets against the gate
    capacitance, with the Miller charge through C_gd fed back from the output. start is the
    reservoir voltage at the start of the phase, full (VDD) unless a phase shares the reservoir.
    """
    c_c = sizes.c_c * 1e-15 if c_c is None else c_c
    levels, rows = curve if curve is not None else discharge_curve(table, sizes, bias)
    # np.interp needs a rising axis
    axis, table_rows = levels[::-1], rows[::-1]

    def at(reservoir):
        if reservoir < axis[0]:
            raise SizingError(f"reservoir falls below {axis[0]:.3f} V; the phase drains it")
        return [np.interp(reservoir, axis, table_rows[:, column]) for column in range(rows.shape[1])]

    dt = duration / steps
    # c_load may be an array of loads, each with its own output over the same reservoir
    reservoir = table.vdd if start is None else start
    output = np.zeros(np.shape(c_load)) if np.ndim(c_load) else 0.0
    times, kept, currents, outputs = [], [], [], []
    charge = weighted = 0.0
    for step in range(steps + 1):
        current, gm_n, gm_p, gds, cgg_n, cgg_p, cgd_n, cgd_p, _ = at(reservoir)
        gm, cgg, cgd = (gm_n, gm_p), (cgg_n, cgg_p), (cgd_n, cgd_p)

        # Gate k follows a_k of the input and b_k of the output
        a = [c_c / (c_c + cgg[k]) for k in range(2)]
        b = [cgd[k] / (c_c + cgg[k]) for k in range(2)]
        c_eff = c_load + sum(cgd[k] * (1 - b[k]) for k in range(2))
        slope = -(sum(gm[k] * a[k] for k in range(2)) + (sum(gm[k] * b[k] for k in range(2)) + gds) * output) / c_eff
        times.append(step * dt)
        kept.append(reservoir)
        currents.append(current)
        outputs.append(output)
        if step == steps:
            break
        output += slope * dt
        reservoir -= 2 * current * dt / c_res
        charge += current * dt
        weighted += current * dt * current / max((gm_n + gm_p) / 2, 1e-30)
    n_eff = weighted / charge / table.thermal if charge > 0 else float("nan")
    end_gm = (gm_n + gm_p) / max(gds, 1e-30)
    return Trace(np.array(times), np.array(kept), np.array(currents), np.array(outputs),
                 outputs[-1], 2 * charge, n_eff, currents[0], end_gm, 2 * current / max(gm_n, 1e-30))
