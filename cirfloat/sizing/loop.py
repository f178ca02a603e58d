import math
from dataclasses import dataclass

import numpy as np

from .core import CURVE_POINTS, SizingError, _bisect
from .switches import switch_conductance

# One half of the integrator in PH_A1, the gap and PH_A2, as a small-signal network whose FIA
# follows the drained reservoir. Each half sits at its own output level, so the FIA and the
# output switches are taken at that level. Device capacitances change with the bias, so each
# step conserves charge rather than voltage.
NODES = ("X", "GN", "GP", "F", "O", "T", "BC", "B", "N")
INDEX = {name: index for index, name in enumerate(NODES)}
STEPS = 240                     # per phase; 480 moves the end errors by under 1%
FLOATING_F = 1e-18              # keeps a node that no switch holds from being singular
OPEN_S = 1e-12


@dataclass(frozen=True)
class Network:
    """Capacitors (F) and switch widths (um) of one half."""
    c_s: float
    c_i: float
    c_snc: float
    c_cls: float
    c_c: float
    c_sum: float        # wiring and the C_C bottom plates on the summing node
    c_out: float        # wiring and junctions on the FIA output
    c_next: float       # next stage on the integrator output
    transfer_um: float
    snc_um: float
    estimate_um: float
    cls_estimate_um: float
    cls_series_um: float


@dataclass(frozen=True)
class PhaseErrors:
    state: float        # differential output, V
    a1: float           # -F/X at the end of PH_A1
    a1_output: float    # -O/X at the end of PH_A1
    a_eff: float        # -O/X at the end of PH_A2, as the cls_gain bench reads it
    x_a1: float         # X at the end of each phase per volt of ideal output
    x_a2: float


def _pair(table, width, level):
    return sum(switch_conductance(table, kind, width, level) for kind in ("nmos", "pmos"))


def state_curve(table, sizes, bias, state, floor=None):
    """FIA small-signal figures of each half against the reservoir voltage, with the outputs at
    VCM + state/2 and VCM - state/2 and the shared rails where both halves' currents balance."""
    vdd, vcm = table.vdd, table.vdd / 2
    (w_n, l_n), (w_p, l_p) = sizes.input_n, sizes.input_p
    levels = np.linspace(vdd, 0.35 * vdd if floor is None else floor, CURVE_POINTS)
    outputs = (vcm + state / 2, vcm - state / 2)
    quantities = ("id", "gm", "gds", "cgg", "cgd")

    def half(rn, rp, output, wanted=quantities):
        n_point = (bias.vbn - rn, output - rn, rn)
        p_point = (rp - bias.vbp, rp - output, vdd - rp)
        return ({q: table.value("nmos", q, w_n, l_n, *n_point) for q in wanted},
                {q: table.value("pmos", q, w_p, l_p, *p_point) for q in wanted})

    rows = []
    for reservoir in levels:
        def balance(rn):
            halves = [half(rn, rn + reservoir, output, ("id",)) for output in outputs]
            return sum(n["id"] - p["id"] for n, p in halves)
        rn = _bisect(balance, max(vcm - reservoir + 1e-4, -0.3), vcm - 1e-4, "rail split", iterations=32)
        row = []
        for output in outputs:
            n, p = half(rn, rn + reservoir, output)
            row.append([n["gm"], p["gm"], n["gds"] + p["gds"], n["cgg"], p["cgg"], n["cgd"], p["cgd"]])
        rows.append(row)
    return levels, np.array(rows)   # rows: level, half (P, N), figure


def _stamp(matrix, a, b, value):
    i = INDEX[a]
    matrix[i, i] += value
    if b is not None:
        j = INDEX[b]
        matrix[j, j] += value
        matrix[i, j] -= value
        matrix[j, i] -= value


def _fixed_capacitances(network):
    matrix = np.zeros((len(NODES), len(NODES)))
    for a, b, value in (("X", "B", network.c_s), ("X", "O", network.c_i), ("X", None, network.c_sum),
                        ("X", "GN", network.c_c), ("X", "GP", network.c_c), ("F", None, network.c_out),
                        ("O", None, network.c_next), ("T", "BC", network.c_cls), ("N", None, network.c_snc),
                        ("T", None, FLOATING_F), ("BC", None, FLOATING_F), ("B", None, FLOATING_F)):
        _stamp(matrix, a, b, value)
    return matrix


def _capacitances(fixed, figures):
    cgg_n, cgg_p, cgd_n, cgd_p = figures[3:]
    matrix = fixed.copy()
    _stamp(matrix, "GN", "F", cgd_n)
    _stamp(matrix, "GN", None, cgg_n - cgd_n)
    _stamp(matrix, "GP", "F", cgd_p)
    _stamp(matrix, "GP", None, cgg_p - cgd_p)
    return matrix


def _switches(network, table, phase, output_level):
    """Conductances of the switches that are on in a phase; they hold their level through it."""
    vcm = table.vdd / 2
    matrix = np.zeros((len(NODES), len(NODES)))
    _stamp(matrix, "B", None, _pair(table, network.transfer_um, vcm))
    if phase == "a1":
        _stamp(matrix, "N", "X", _pair(table, network.snc_um, vcm))
        _stamp(matrix, "F", "O", _pair(table, network.estimate_um, output_level))
        _stamp(matrix, "F", "T", _pair(table, network.cls_estimate_um, output_level))
        _stamp(matrix, "BC", None, _pair(table, network.cls_estimate_um, vcm))
    elif phase == "a2":
        _stamp(matrix, "T", "O", _pair(table, network.cls_series_um, output_level))
        _stamp(matrix, "BC", "F", _pair(table, network.cls_series_um, vcm))
    else:
        _stamp(matrix, "T", None, OPEN_S)
        _stamp(matrix, "BC", None, OPEN_S)
    return matrix


def _conductances(switches, figures):
    # The FIA output current is -(gm_n*v_GN + gm_p*v_GP) - gds*v_F
    gm_n, gm_p, gds = figures[:3]
    matrix = switches.copy()
    f = INDEX["F"]
    matrix[f, INDEX["GN"]] += gm_n
    matrix[f, INDEX["GP"]] += gm_p
    matrix[f, f] += gds
    return matrix


def _half(table, network, curves, half, sign, state, windows, trajectories, steps):
    """Node voltages of one half at the end of each phase, for a sampled input of sign volts.

    In PH_A1 the FIA output sits at the output state. In PH_A2 C_CLS holds that state, so the
    FIA output returns to VCM.
    """
    output_level = table.vdd / 2 + sign * state / 2

    def figures_at(phase, reservoir):
        levels, rows = curves[phase]
        axis, table_rows = levels[::-1], rows[::-1, half]
        return [float(np.interp(reservoir, axis, table_rows[:, k])) for k in range(table_rows.shape[1])]

    fixed = _fixed_capacitances(network)
    voltages = np.zeros(len(NODES))
    voltages[INDEX["B"]] = -sign         # the bottom plate leaves the input for VCM
    ends = {}
    previous = None
    idle = None
    for phase, duration in windows:
        dt = duration / steps
        switches = _switches(network, table, phase, output_level)
        for step in range(steps):
            if phase == "gap":
                figures = [0.0, 0.0, 0.0] + idle[3:]
            else:
                times, reservoir = trajectories[phase]
                figures = figures_at(phase, float(np.interp((step + 0.5) * dt, times, reservoir)))
                idle = figures
            charge = _capacitances(fixed, figures)
            conductance = _conductances(switches, figures)
            if previous is None:
                previous = charge
            voltages = np.linalg.solve(charge / dt + conductance, (previous / dt) @ voltages)
            previous = charge
        ends[phase] = voltages.copy()
    return ends


def cls_phases(table, sizes, bias, network, state, phases_ns, trajectories, curves=None, steps=STEPS):
    """End errors of PH_A1 and PH_A2 at one differential output state.

    trajectories maps a1 and a2 to (time, reservoir voltage) of the engine's phase traces, and
    curves maps a1 and a2 to state_curve at the state and at VCM; both are taken when left out.
    """
    if not all(key in phases_ns for key in ("PH_A1", "PH_A2")):
        raise SizingError("the loop model needs the PH_A1 and PH_A2 windows")
    (a1_start, a1_stop), (a2_start, a2_stop) = phases_ns["PH_A1"][0], phases_ns["PH_A2"][0]
    if not a1_start < a1_stop <= a2_start < a2_stop:
        raise SizingError(f"PH_A1 {a1_start}-{a1_stop} ns and PH_A2 {a2_start}-{a2_stop} ns overlap")
    windows = [("a1", (a1_stop - a1_start) * 1e-9), ("gap", max(a2_start - a1_stop, 0.1) * 1e-9),
               ("a2", (a2_stop - a2_start) * 1e-9)]
    if curves is None:
        middle = state_curve(table, sizes, bias, 0.0)
        curves = {"a1": middle if state == 0 else state_curve(table, sizes, bias, state), "a2": middle}
    positive = _half(table, network, curves, 0, 1.0, state, windows, trajectories, steps)
    negative = _half(table, network, curves, 1, -1.0, state, windows, trajectories, steps)

    def difference(phase, node):
        return positive[phase][INDEX[node]] - negative[phase][INDEX[node]]

    x1, x2 = difference("a1", "X"), difference("a2", "X")
    if x1 == 0 or x2 == 0 or not all(map(math.isfinite, (x1, x2))):
        raise SizingError(f"the loop model leaves no summing-node error at state {state} V")
    ideal = 2 * network.c_s / network.c_i
    return PhaseErrors(state, -difference("a1", "F") / x1, -difference("a1", "O") / x1,
                       -difference("a2", "O") / x2, abs(x1) / ideal, abs(x2) / ideal)
