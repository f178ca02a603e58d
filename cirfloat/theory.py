import math
import numbers
import re
from functools import cache

import sympy as sp

from .devices import run_ngspice

BOLTZMANN = 1.380649e-23        # J/K
CHARGE = 1.602176634e-19        # C
ZERO_CELSIUS = 273.15           # K

# SYMBOLS
k, q, T = sp.symbols("k q T", positive=True)
R, C, f, t = sp.symbols("R C f t", positive=True)
gamma, g_m = sp.symbols("gamma g_m", positive=True)
C_S, C_I, C_L, C_P = sp.symbols("C_S C_I C_L C_P", positive=True)
C_SNC, C_X, C_RES = sp.symbols("C_SNC C_X C_RES", positive=True)
A_OP, A_1, A_2, beta_1, beta_2 = sp.symbols("A_OP A_1 A_2 beta_1 beta_2", positive=True)
n, m, dV_S, V_0, V_os = sp.symbols("n m Delta_V_S V_0 V_os", positive=True)
I_0, tau, T_phase = sp.symbols("I_0 tau T_phase", positive=True)
C_O, A = sp.symbols("C_O A", positive=True)       # integrator output load, loop gain magnitude
U_T = k * T / q


# CHECKS

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return number


def _non_negative(name, value):
    number = _number(name, value)
    if number < 0:
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return number


def _feedback(name, value):
    number = _positive(name, value)
    if number > 1:
        raise ValueError(f"{name} is a feedback factor and must not exceed 1, got {value!r}")
    return number


def _slope(value):
    number = _number("n", value)
    if number < 1:
        raise ValueError(f"slope factor n must be at least 1, got {value!r}")
    return number


@cache
def _numeric(derivation, arguments):
    expression = derivation().subs({k: BOLTZMANN, q: CHARGE})
    return sp.lambdify(arguments, expression, "math")


# SAMPLING NOISE

@cache
def ktc():
    """Noise power on C of an RC sampler, from 4kTR through 1/(1 + (2 pi f R C)^2) over all f."""
    density = 4 * k * T * R
    transfer = 1 / (1 + (2 * sp.pi * f * R * C) ** 2)
    return sp.simplify(sp.integrate(density * transfer, (f, 0, sp.oo)))


def ktc_v2(c_farad, temp_k):
    c_farad = _positive("capacitance", c_farad)
    temp_k = _positive("temperature", temp_k)
    return _numeric(ktc, (C, T))(c_farad, temp_k)


# INTEGRATOR NOISE

@cache
def loop_noise():
    """Differential input-referred noise power of the FIA integrator in its charge transfer.

    Each half is one inverter with g_m = g_mn + g_mp and drain noise 4kT*gamma*g_m, which is
    4kT*gamma/g_m at its input. The loop has a single pole, tau = C_eff/(beta*g_m), with
    beta = C_I/(C_I + C_S + C_P) and C_eff = C_L plus C_I in series with C_S + C_P, and the
    phase is long against tau. The summing node sees the input noise through
    1/(1 + (2 pi f tau)^2), whose noise bandwidth is 1/(4 tau), so each half gives
    v_x^2 = kT*gamma*beta/C_eff there. The charge left in C_I is off by (C_S + C_P)*v_x,
    which is referred to the input through C_S. The two halves are uncorrelated and add in
    the difference. Flicker noise and the switch resistance are left out.
    """
    input_density = 4 * k * T * gamma * g_m / g_m ** 2
    feedback = C_I / (C_I + C_S + C_P)
    load = C_L + C_I * (C_S + C_P) / (C_I + C_S + C_P)
    time_constant = load / (feedback * g_m)
    summing_node = sp.integrate(input_density / (1 + (2 * sp.pi * f * time_constant) ** 2), (f, 0, sp.oo))
    per_half = summing_node * ((C_S + C_P) / C_S) ** 2
    return sp.simplify(2 * per_half)


@cache
def integrator_noise():
    """The loop noise with no load but the feedback network and no summing-node parasitic.

    With C_L = C_P = 0, beta/C_eff is exactly 1/C_S for any C_I, so each half gives
    kT*gamma/C_S and the differential result is 2kT*gamma/C_S, the form of the CLS-assisted
    FIA paper, Section I. A load C_L lowers the figure and a parasitic C_P raises it.
    """
    return sp.simplify(loop_noise().subs({C_L: 0, C_P: 0}))


def integrator_noise_v2(c_s, temp_k, gamma_factor):
    arguments = (_positive("C_S", c_s), _positive("temperature", temp_k), _positive("gamma", gamma_factor))
    return _numeric(integrator_noise, (C_S, T, gamma))(*arguments)


def loop_noise_v2(c_s, c_i, c_load, c_par, temp_k, gamma_factor):
    arguments = (
        _positive("C_S", c_s), _positive("C_I", c_i),
        _non_negative("C_L", c_load), _non_negative("C_P", c_par),
        _positive("temperature", temp_k), _positive("gamma", gamma_factor),
    )
    return _numeric(loop_noise, (C_S, C_I, C_L, C_P, T, gamma))(*arguments)


# GAIN MODEL

@cache
def gain_model():
    """Open-loop FIA gain of a phase in weak inversion, the CLS-assisted FIA paper, eq. 5.

    Each device has g_m = I/(n*U_T) at every instant, and the NMOS and PMOS of an inverter
    carry the same current I, so the output collects (g_mn + g_mp)*v_gate = 2*I*v_gate/(n*U_T)
    into C_L, and the gain is 2*Q/(n*U_T*C_L) with Q the charge through one inverter. Two
    inverters share the reservoir, and RP falls and RN rises by dV_S each, so
    C_RES*2*dV_S = 2*Q and Q = C_RES*dV_S. The factor 2 of eq. 5 is thus the two devices of
    one inverter, because the split between the two inverters cancels against the two rails.
    """
    current = sp.Function("I")(t)
    charge = sp.Symbol("Q", positive=True)
    device = current / (n * U_T)
    collected = sp.integrate(device + device, (t, 0, T_phase))       # g_mn + g_mp at one current
    collected = collected.subs(sp.Integral(current, (t, 0, T_phase)), charge)
    gain = collected / C_L
    per_inverter = sp.solve(sp.Eq(C_RES * 2 * dV_S, 2 * charge), charge)[0]
    return sp.simplify(gain.subs(charge, per_inverter))


def gain_eq5(c_res, dv_s, n_slope, c_load, temp_k):
    """A_OP for a reservoir C_RES whose rails each move by dv_s, into c_load = C_SNC + C_CLS."""
    arguments = (
        _positive("C_RES", c_res), _positive("dV_S", dv_s), _slope(n_slope),
        _positive("C_L", c_load), _positive("temperature", temp_k),
    )
    return _numeric(gain_model, (C_RES, dV_S, n, C_L, T))(*arguments)


# SNC CONDITION

@cache
def snc_condition():
    return sp.Eq(C_SNC / C_S * A_OP, 1)


@cache
def snc_capacitance():
    return sp.solve(snc_condition(), C_SNC)[0]


def c_snc_for(c_s, a_op):
    """C_SNC that meets the SNC condition for the gain magnitude a_op."""
    return _numeric(snc_capacitance, (C_S, A_OP))(_positive("C_S", c_s), _positive("A_OP", a_op))


# LOOP OF THE INTEGRATOR

@cache
def loop_model():
    """Pole p and input gain g of y[n+1] = p*y[n] + g*u[n+1] for an integrator of finite gain A.

    At the end of each transfer the summing node sits at -y/A. PH_SE then returns it to VCM
    while the output floats on C_I against its load C_O, so the output follows by the share
    C_I/(C_I + C_O). The next transfer conserves the summing-node charge, where C_X is every
    capacitance on that node but C_I.
    """
    state = sp.Symbol("y", positive=True)
    share = C_I / (C_I + C_O)
    held = state * (1 + share / A)
    closing = 1 + (C_I + C_X) / (C_I * A)
    pole = sp.simplify(held / state / closing)
    input_gain = sp.simplify(C_S / C_I / closing)
    return pole, input_gain, sp.simplify(input_gain / (1 - pole))


def _loop_pole():
    return loop_model()[0]


def _loop_gain():
    return loop_model()[1]


def _loop_dc_gain():
    return loop_model()[2]


def loop_transfer(c_s, c_i, c_x, c_out, a):
    """Pole, input gain and DC gain g/(1 - p) of the integrator loop for the gain magnitude a."""
    symbols = (C_S, C_I, C_X, C_O, A)
    arguments = (_positive("C_S", c_s), _positive("C_I", c_i), _positive("C_X", c_x),
                 _non_negative("C_O", c_out), _positive("A", a))
    return tuple(_numeric(part, symbols)(*arguments) for part in (_loop_pole, _loop_gain, _loop_dc_gain))


# CLS GAIN

@cache
def cls_gain_model():
    """Effective gain of the two CLS phases.

    The estimation phase leaves the error e1 = v/(1 + beta_1*A_1) on an output whose ideal
    value is v, and the level-shift phase divides it by 1 + beta_2*A_2. A single amplifier
    with feedback factor beta_1 would need the gain A_eff for the same final error.
    """
    ideal, effective = sp.symbols("v A_eff")
    first = ideal / (1 + beta_1 * A_1)
    second = first / (1 + beta_2 * A_2)
    return sp.solve(sp.Eq(ideal / (1 + beta_1 * effective), second), effective)[0]


def cls_gain(a1, a2, beta1, beta2):
    arguments = (_positive("A1", a1), _positive("A2", a2), _feedback("beta1", beta1), _feedback("beta2", beta2))
    return _numeric(cls_gain_model, (A_1, A_2, beta_1, beta_2))(*arguments)


def settled_gain(gain, beta, intrinsic):
    """Gain of one amplifier with the same end-of-phase error as a dynamic FIA in its loop.

    In a loop the FIA integrates its input error, so the dynamic part of the error falls as
    exp(-beta*A) rather than 1/(1 + beta*A), and what is left is set by the intrinsic gain
    gm/gds at the end of the phase.
    """
    gain, beta = _positive("A", abs(_number("A", gain))), _feedback("beta", beta)
    intrinsic = _positive("gm/gds", intrinsic)
    residue = math.exp(-beta * gain) + 1 / (1 + beta * intrinsic)
    return (1 / residue - 1) / beta


# OFFSET WITH SNC

@cache
def offset_factor_model():
    """Fraction r of the FIA offset that stays in the integrator while SNC runs.

    The offset enters like the sampled noise. The summing node keeps C_X*V_os after the
    transfer and C_SNC brings back C_SNC*A_OP*V_os against it, so r can take either sign.
    """
    residue = C_X * V_os - C_SNC * A_OP * V_os
    return sp.simplify(residue / (C_X * V_os))


def offset_factor(c_snc, a_op, c_x):
    arguments = (_positive("C_SNC", c_snc), _positive("A_OP", a_op), _positive("C_X", c_x))
    return _numeric(offset_factor_model, (C_SNC, A_OP, C_X))(*arguments)


# SHARED RESERVOIR

@cache
def reservoir_current():
    """Current of a reservoir drained through the inverters in weak inversion.

    dV/dt = -I/C_RES with I = I_0*exp(-(V_0 - V)/(m*U_T)), which gives
    I = I_0/(1 + t/tau) with tau = m*U_T*C_RES/I_0.
    """
    voltage = sp.Function("V")
    drain = sp.Eq(voltage(t).diff(t), -I_0 * sp.exp(-(V_0 - voltage(t)) / (m * U_T)) / C_RES)
    solution = sp.dsolve(drain, voltage(t), ics={voltage(0): V_0}).rhs
    return sp.simplify(I_0 * sp.exp(-(V_0 - solution) / (m * U_T)))


@cache
def reservoir_tau():
    return m * U_T * C_RES / I_0


@cache
def drain_model():
    return reservoir_tau().subs(m, 2 * n)


@cache
def second_phase_model():
    """Gain collected from T_phase to 2*T_phase on the same reservoir, counted as in eq. 5.

    In that counting the gain is the reservoir charge over n*U_T*C_L, and the current falls by
    exp(-dV_S/(n*U_T)) while the reservoir loses 2*dV_S, so m = 2n. I_0 is then replaced by tau.
    """
    charge = sp.integrate(reservoir_current(), (t, T_phase, 2 * T_phase))
    gain = (charge / (n * U_T * C_L)).subs(m, 2 * n)
    gain = gain.subs(I_0, sp.solve(sp.Eq(tau, drain_model()), I_0)[0])
    return sp.expand_log(sp.simplify(gain), force=True)


@cache
def shared_reservoir_model():
    """Upper bound of the second-phase gain, reached as tau goes to 0.

    For every tau > 0 the ratio (2*T_phase + tau)/(T_phase + tau) is below 2, so the bound
    is never reached.
    """
    return sp.limit(second_phase_model(), tau, 0, "+")


def shared_reservoir_bound(c_res, c_load):
    arguments = (_positive("C_RES", c_res), _positive("C_L", c_load))
    return _numeric(shared_reservoir_model, (C_RES, C_L))(*arguments)


def drain_time_constant(i0, c_res, n_slope, temp_k):
    """tau of a reservoir starting at current i0, with m = 2n as in eq. 5."""
    arguments = (_positive("I_0", i0), _positive("C_RES", c_res), _slope(n_slope), _positive("temperature", temp_k))
    return _numeric(drain_model, (I_0, C_RES, n, T))(*arguments)


def second_phase_gain(i0, c_res, period, c_load, n_slope, temp_k):
    time_constant = drain_time_constant(i0, c_res, n_slope, temp_k)
    arguments = (time_constant, _positive("period", period), _positive("C_RES", c_res), _positive("C_L", c_load))
    return _numeric(second_phase_model, (tau, T_phase, C_RES, C_L))(*arguments)


# NGSPICE CHECK

# ngspice 45 prints onoise_total as an rms voltage unless sqrnoise is set, so the deck sets
# it and the value read back is in V^2.
RC_NOISE_DECK = """\
* rc_noise: kT/C of an RC sampler
.temp {temp_c}
vin in 0 dc 0 ac 1
rs in out {resistance}
cs out 0 {capacitance}
.control
set sqrnoise
noise v(out) vin dec 100 {start} {stop}
print onoise_total
.endc
.end
"""

NOISE_LINE = re.compile(r"^\s*onoise_total\s*=\s*(\S+)\s*$", re.MULTILINE)
ERROR_LINE = re.compile(r"^\s*error\b", re.MULTILINE | re.IGNORECASE)


def parse_noise_log(text):
    """Integrated output noise in V^2 from the log of the rc_noise deck."""
    if not isinstance(text, str):
        raise RuntimeError(f"ngspice log is not text: {type(text).__name__}")
    error = ERROR_LINE.search(text)
    if error:
        line = text[error.start():].splitlines()[0].strip()
        raise RuntimeError(f"ngspice reported an error: {line}")
    found = NOISE_LINE.findall(text)
    if len(found) != 1:
        raise RuntimeError(f"expected one onoise_total line in the ngspice log, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise RuntimeError(f"can't read onoise_total value {found[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise RuntimeError(f"onoise_total of {found[0]} is not a positive noise power")
    return value


def run_noise_rc(resistance, capacitance, temp_c, folder, timeout=60):
    """Total output noise power in V^2 of an RC sampler, from an ngspice .noise run in folder."""
    resistance = _positive("resistance", resistance)
    capacitance = _positive("capacitance", capacitance)
    temp_c = _number("temperature", temp_c)
    if temp_c <= -ZERO_CELSIUS:
        raise ValueError(f"temperature {temp_c} degC is at or below absolute zero")

    # Sweep six decades either side of the corner so that less than 1e-6 of the power is lost.
    corner = 1 / (2 * math.pi * resistance * capacitance)
    deck = RC_NOISE_DECK.format(
        temp_c=f"{temp_c:.6g}", resistance=f"{resistance:.9g}", capacitance=f"{capacitance:.9g}",
        start=f"{corner * 1e-6:.6g}", stop=f"{corner * 1e6:.6g}",
    )
    log = run_ngspice(deck, folder, timeout=timeout, name="rc_noise")
    return parse_noise_log(log)
