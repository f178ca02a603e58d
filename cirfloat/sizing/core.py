import math
from dataclasses import dataclass

import numpy as np

STEPS = 400


class SizingError(ValueError):
    pass


def _bisect(function, low, high, what, iterations=60):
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


def phase_gain(table, sizes, bias, c_res, c_load, duration, c_c=None, steps=STEPS):
    """Differential gain of one amplification phase on a fresh reservoir.

    The reservoir voltage falls by the current of both inverters. The output of one half
    integrates gm times the gate voltage, which the coupling capacitor sets against the gate
    capacitance, with the Miller charge through C_gd fed back from the output.
    """
    vdd = table.vdd
    vcm = vdd / 2
    c_c = sizes.c_c * 1e-15 if c_c is None else c_c
    (w_n, l_n), (w_p, l_p) = sizes.input_n, sizes.input_p
    dt = duration / steps
    reservoir = vdd
    output = 0.0
    times, levels, currents, outputs = [], [], [], []
    charge = weighted = 0.0
    start_current = None
    for step in range(steps + 1):
        rn = rail_split(table, sizes, bias, reservoir, vcm)
        rp = rn + reservoir
        n_point = (bias.vbn - rn, vcm - rn, rn)
        p_point = (rp - bias.vbp, rp - vcm, vdd - rp)
        current = table.value("nmos", "id", w_n, l_n, *n_point)
        gm = [table.value("nmos", "gm", w_n, l_n, *n_point), table.value("pmos", "gm", w_p, l_p, *p_point)]
        gds = table.value("nmos", "gds", w_n, l_n, *n_point) + table.value("pmos", "gds", w_p, l_p, *p_point)
        cgg = [table.value("nmos", "cgg", w_n, l_n, *n_point), table.value("pmos", "cgg", w_p, l_p, *p_point)]
        cgd = [table.value("nmos", "cgd", w_n, l_n, *n_point), table.value("pmos", "cgd", w_p, l_p, *p_point)]
        start_current = current if start_current is None else start_current

        # Gate k follows a_k of the input and b_k of the output
        a = [c_c / (c_c + cgg[k]) for k in range(2)]
        b = [cgd[k] / (c_c + cgg[k]) for k in range(2)]
        c_eff = c_load + sum(cgd[k] * (1 - b[k]) for k in range(2))
        slope = -(sum(gm[k] * a[k] for k in range(2)) + (sum(gm[k] * b[k] for k in range(2)) + gds) * output) / c_eff
        times.append(step * dt)
        levels.append(reservoir)
        currents.append(current)
        outputs.append(output)
        if step == steps:
            break
        output += slope * dt
        reservoir -= 2 * current * dt / c_res
        charge += current * dt
        weighted += current * dt * current / max(sum(gm) / 2, 1e-30)
    thermal = table.thermal
    n_eff = weighted / charge / thermal if charge > 0 else float("nan")
    return Trace(np.array(times), np.array(levels), np.array(currents), np.array(outputs),
                 outputs[-1], 2 * charge, n_eff, start_current)
