import math
import os

import pytest
import sympy as sp

from cirfloat import theory
from cirfloat.theory import (
    A_1, A_2, A_OP, C, C_I, C_L, C_P, C_RES, C_S, C_SNC, C_X, I_0, R, T, U_T,
    beta_1, beta_2, dV_S, gamma, k, m, n, q, t,
)

ROOM = 300.15


# KT/C

def test_ktc_is_free_of_r():
    assert sp.simplify(theory.ktc() - k * T / C) == 0
    assert R not in theory.ktc().free_symbols


def test_ktc_at_one_picofarad():
    power = theory.ktc_v2(1e-12, 300.0)
    assert power == pytest.approx(4.14e-9, rel=2e-3)
    assert math.sqrt(power) == pytest.approx(64.4e-6, rel=2e-3)


@pytest.mark.slow
def test_ktc_against_ngspice(tmp_path):
    simulated = theory.run_noise_rc(10e3, 1e-12, 27.0, tmp_path)
    assert simulated == pytest.approx(theory.ktc_v2(1e-12, ROOM), rel=0.05)
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"
    assert (tmp_path / "rc_noise.sp").read_text().startswith("* rc_noise")


@pytest.mark.slow
def test_ngspice_noise_does_not_depend_on_r(tmp_path):
    low = theory.run_noise_rc(1e3, 1e-12, 27.0, tmp_path / "low")
    high = theory.run_noise_rc(100e3, 1e-12, 27.0, tmp_path / "high")
    assert low == pytest.approx(high, rel=0.01)


# INTEGRATOR NOISE

def test_integrator_noise_form():
    assert sp.simplify(theory.integrator_noise() - 2 * k * T * gamma / C_S) == 0


def test_unloaded_loop_noise_does_not_depend_on_c_i():
    unloaded = theory.loop_noise().subs({C_L: 0, C_P: 0})
    assert C_I not in sp.simplify(unloaded).free_symbols


def test_integrator_noise_at_one_picofarad():
    assert theory.integrator_noise_v2(1e-12, 300.0, 2 / 3) == pytest.approx(5.52e-9, rel=2e-3)


def test_loop_noise_matches_and_falls_with_the_load():
    bare = theory.integrator_noise_v2(1e-12, ROOM, 2 / 3)
    assert theory.loop_noise_v2(1e-12, 2e-12, 0.0, 0.0, ROOM, 2 / 3) == pytest.approx(bare, rel=1e-12)
    assert theory.loop_noise_v2(1e-12, 0.5e-12, 0.0, 0.0, ROOM, 2 / 3) == pytest.approx(bare, rel=1e-12)
    assert theory.loop_noise_v2(1e-12, 2e-12, 0.5e-12, 0.0, ROOM, 2 / 3) < bare


def test_summing_node_parasitic_raises_loop_noise():
    bare = theory.integrator_noise_v2(1e-12, ROOM, 2 / 3)
    assert theory.loop_noise_v2(1e-12, 2e-12, 0.0, 0.2e-12, ROOM, 2 / 3) == pytest.approx(1.2 * bare, rel=1e-12)


# GAIN MODEL

def test_gain_model_form():
    expected = 2 * C_RES * dV_S / (n * C_L * k * T / q)
    assert sp.simplify(theory.gain_model() - expected) == 0


def test_gain_eq5_hand_check():
    assert theory.gain_eq5(1.8e-12, 0.15, 1.3, 0.95e-12, ROOM) == pytest.approx(16.9, abs=0.05)
    assert theory.gain_eq5(1.8e-12, 0.15, 1.3, 0.95e-12, 358.15) == pytest.approx(14.2, abs=0.05)


# SNC CONDITION

def test_snc_capacitance():
    assert theory.c_snc_for(1e-12, 16) == pytest.approx(62.5e-15, rel=1e-12)
    assert theory.snc_condition().subs({C_SNC: theory.snc_capacitance()}) == sp.true


# CLS GAIN

def test_cls_gain_form():
    expected = ((1 + beta_1 * A_1) * (1 + beta_2 * A_2) - 1) / beta_1
    assert sp.simplify(theory.cls_gain_model() - expected) == 0
    assert sp.simplify(theory.cls_gain_model().subs(A_2, 0) - A_1) == 0


@pytest.mark.parametrize("beta2, gain, decibels", [(0.5, 157.3, 43.9), (0.3, 100.8, 40.1)])
def test_cls_gain_hand_check(beta2, gain, decibels):
    value = theory.cls_gain(16, 16, 0.6, beta2)
    assert value == pytest.approx(gain, abs=0.1)
    assert 20 * math.log10(value) == pytest.approx(decibels, abs=0.05)


def test_cls_gain_is_not_symmetric_in_the_phases():
    assert theory.cls_gain(9, 16, 0.6, 0.3) == pytest.approx(60.2, rel=1e-9)
    assert theory.cls_gain(16, 9, 0.6, 0.3) == pytest.approx(63.7, rel=1e-9)


# OFFSET FACTOR

def test_offset_factor_form():
    assert sp.simplify(theory.offset_factor_model() - (1 - C_SNC * A_OP / C_X)) == 0


def test_offset_factor_changes_sign():
    assert theory.offset_factor(62.5e-15, 16, 1.25e-12) == pytest.approx(0.2, rel=1e-12)
    assert theory.offset_factor(62.5e-15, 16, 0.8e-12) == pytest.approx(-0.25, rel=1e-12)


# SHARED RESERVOIR

def test_reservoir_current_form():
    time_constant = m * U_T * C_RES / I_0
    assert sp.simplify(theory.reservoir_current() - I_0 / (1 + t / time_constant)) == 0


def test_shared_reservoir_bound_form():
    assert sp.simplify(theory.shared_reservoir_model() - 2 * sp.log(2) * C_RES / C_L) == 0
    assert theory.shared_reservoir_bound(1.8e-12, 0.95e-12) == pytest.approx(2 * math.log(2) * 1.8 / 0.95)


def _current_for(time_constant, c_res, n_slope=1.3, temp_k=ROOM):
    thermal_voltage = theory.BOLTZMANN * temp_k / theory.CHARGE
    return 2 * n_slope * thermal_voltage * c_res / time_constant


@pytest.mark.parametrize("period", [80e-9, 120e-9, 500e-9])
@pytest.mark.parametrize("time_constant", [1e-10, 1e-9, 1e-8, 1e-7, 1e-6])
def test_second_phase_stays_below_the_bound(period, time_constant):
    current = _current_for(time_constant, 3e-12)
    assert theory.drain_time_constant(current, 3e-12, 1.3, ROOM) == pytest.approx(time_constant, rel=1e-12)
    gain = theory.second_phase_gain(current, 3e-12, period, 0.95e-12, 1.3, ROOM)
    assert 0 < gain < theory.shared_reservoir_bound(3e-12, 0.95e-12)


@pytest.mark.parametrize("period", [80e-9, 500e-9])
def test_second_phase_reaches_the_bound_for_a_fast_drain(period):
    current = _current_for(period / 1000, 3e-12)
    gain = theory.second_phase_gain(current, 3e-12, period, 0.95e-12, 1.3, ROOM)
    assert gain == pytest.approx(theory.shared_reservoir_bound(3e-12, 0.95e-12), rel=0.01)


# INPUT CHECKS

@pytest.mark.parametrize("call", [
    lambda: theory.ktc_v2(0.0, ROOM),
    lambda: theory.ktc_v2(-1e-12, ROOM),
    lambda: theory.ktc_v2(float("nan"), ROOM),
    lambda: theory.ktc_v2(float("inf"), ROOM),
    lambda: theory.ktc_v2(None, ROOM),
    lambda: theory.ktc_v2("1p", ROOM),
    lambda: theory.ktc_v2(1e-12, 0.0),
    lambda: theory.integrator_noise_v2(1e-12, ROOM, 0.0),
    lambda: theory.loop_noise_v2(1e-12, 2e-12, -1e-18, 0.0, ROOM, 2 / 3),
    lambda: theory.loop_noise_v2(1e-12, 2e-12, 0.0, -1e-18, ROOM, 2 / 3),
    lambda: theory.gain_eq5(1.8e-12, 0.15, 0.999, 0.95e-12, ROOM),
    lambda: theory.gain_eq5(1.8e-12, 0.0, 1.3, 0.95e-12, ROOM),
    lambda: theory.c_snc_for(1e-12, 0.0),
    lambda: theory.c_snc_for(1e-12, -16),
    lambda: theory.cls_gain(16, 16, 1.0 + 1e-9, 0.5),
    lambda: theory.cls_gain(16, 16, 0.6, 1.0 + 1e-9),
    lambda: theory.cls_gain(16, 16, 0.0, 0.5),
    lambda: theory.cls_gain(16, True, 0.6, 0.5),
    lambda: theory.offset_factor(62.5e-15, 16, 0.0),
    lambda: theory.second_phase_gain(1e-6, 3e-12, 0.0, 0.95e-12, 1.3, ROOM),
    lambda: theory.shared_reservoir_bound(3e-12, float("nan")),
])
def test_refuses_bad_input(call):
    with pytest.raises(ValueError):
        call()


def test_accepts_the_limits():
    assert theory.cls_gain(16, 16, 1.0, 1.0) == pytest.approx((17 * 17 - 1) / 1.0)
    assert theory.gain_eq5(1.8e-12, 0.15, 1.0, 0.95e-12, ROOM) > 0
    assert theory.loop_noise_v2(1e-12, 2e-12, 0.0, 0.0, ROOM, 2 / 3) > 0


# NGSPICE RUN AND LOG

GOOD_LOG = """
Circuit: * rc_noise: kt/c of an rc sampler
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
onoise_total = 4.143883e-09
"""


def test_parses_a_good_log():
    assert theory.parse_noise_log(GOOD_LOG) == pytest.approx(4.143883e-09)


@pytest.mark.parametrize("log", [
    "",
    GOOD_LOG.replace("onoise_total", "inoise_total"),
    GOOD_LOG.replace("4.143883e-09", "4.1438x3e-09"),
    GOOD_LOG.replace("4.143883e-09", "nan"),
    GOOD_LOG.replace("4.143883e-09", "-4.143883e-09"),
    GOOD_LOG + "onoise_total = 4.2e-09\n",
    GOOD_LOG + "Error: no such vector onoise_total\n",
    None,
])
def test_garbled_log_raises(log):
    with pytest.raises(RuntimeError):
        theory.parse_noise_log(log)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(RuntimeError, match="ngspice is not on PATH"):
        theory.run_noise_rc(10e3, 1e-12, 27.0, tmp_path / "run")


def test_failing_ngspice_raises(tmp_path, monkeypatch, fake_ngspice):
    tools = fake_ngspice(tmp_path / "bin", "echo 'onoise_total = 4.1e-09'\nexit 1")
    monkeypatch.setenv("PATH", str(tools) + os.pathsep + "/usr/bin:/bin")
    with pytest.raises(RuntimeError, match="exited with 1"):
        theory.run_noise_rc(10e3, 1e-12, 27.0, tmp_path / "run")


def test_unreadable_ngspice_output_raises(tmp_path, monkeypatch, fake_ngspice):
    tools = fake_ngspice(tmp_path / "bin", "echo 'onoise_total = ?'")
    monkeypatch.setenv("PATH", str(tools) + os.pathsep + "/usr/bin:/bin")
    with pytest.raises(RuntimeError, match="onoise_total"):
        theory.run_noise_rc(10e3, 1e-12, 27.0, tmp_path / "run")


def test_hanging_ngspice_raises(tmp_path, monkeypatch, fake_ngspice):
    tools = fake_ngspice(tmp_path / "bin", "exec sleep 30")
    monkeypatch.setenv("PATH", str(tools) + os.pathsep + "/usr/bin:/bin")
    with pytest.raises(RuntimeError, match="did not finish"):
        theory.run_noise_rc(10e3, 1e-12, 27.0, tmp_path / "run", timeout=1)


# SETTLED GAIN IN A LOOP

def test_settled_gain_hand_value():
    # exp(-0.62*12.4) + 1/(1 + 0.62*30) = 0.05148, so (1/0.05148 - 1)/0.62 = 29.72
    assert theory.settled_gain(-12.4, 0.62, 30.0) == pytest.approx(29.72, rel=2e-3)


def test_settled_gain_is_held_by_the_intrinsic_gain():
    assert theory.settled_gain(1000.0, 0.5, 20.0) == pytest.approx(20.0, rel=1e-6)
    assert theory.settled_gain(1000.0, 0.5, 40.0) > theory.settled_gain(1000.0, 0.5, 20.0)


@pytest.mark.parametrize("arguments", [(0.0, 0.5, 20.0), (10.0, 1.5, 20.0), (10.0, 0.5, -1.0), ("x", 0.5, 20.0)])
def test_settled_gain_refuses_bad_values(arguments):
    with pytest.raises((ValueError, TypeError)):
        theory.settled_gain(*arguments)


# LOOP OF THE INTEGRATOR

def test_loop_dc_gain_is_a_times_cs_over_the_summing_node():
    _, _, dc = theory.loop_model()
    gain, c_out = sp.symbols("A C_O", positive=True)
    floating = C_I * c_out / (C_I + c_out)
    assert sp.simplify(dc - gain * C_S / (C_X + floating)) == 0


def test_loop_hand_check():
    # A = 200, C_S = 1 pF, C_I = 2 pF, C_X = 1.2 pF, 130 fF of load: the output follows the
    # summing-node reset by 2/2.13, and g/(1 - p) = 200/(1.2 + 0.12207) = 151.28
    pole, gain, dc = theory.loop_transfer(1e-12, 2e-12, 1.2e-12, 0.13e-12, 200)
    share = 2 / 2.13
    assert pole == pytest.approx((1 + share / 200) / (1 + 3.2 / 400), rel=1e-12)
    assert gain == pytest.approx(0.5 / (1 + 3.2 / 400), rel=1e-12)
    assert dc == pytest.approx(151.2784, rel=1e-6)
    assert dc == pytest.approx(gain / (1 - pole), rel=1e-9)


def test_loop_without_output_load_leaks_by_cx_only():
    pole, gain, dc = theory.loop_transfer(1e-12, 2e-12, 1.2e-12, 0.0, 200)
    assert dc == pytest.approx(200 / 1.2, rel=1e-12)
    assert pole < 1


@pytest.mark.parametrize("gains", [(100, 400), (400, 100)])
def test_loop_leak_falls_with_gain(gains):
    low, high = sorted(gains)
    assert theory.loop_transfer(1e-12, 2e-12, 1.2e-12, 0.1e-12, high)[2] > theory.loop_transfer(
        1e-12, 2e-12, 1.2e-12, 0.1e-12, low)[2]


@pytest.mark.parametrize("arguments", [
    (1e-12, 2e-12, 1.2e-12, 0.1e-12, 0.0),
    (1e-12, 2e-12, 1.2e-12, 0.1e-12, -200),
    (1e-12, 2e-12, 1.2e-12, -1e-15, 200),
    (0.0, 2e-12, 1.2e-12, 0.1e-12, 200),
    (1e-12, 2e-12, math.nan, 0.1e-12, 200),
    (1e-12, "2p", 1.2e-12, 0.1e-12, 200),
])
def test_loop_refuses_bad_values(arguments):
    with pytest.raises(ValueError):
        theory.loop_transfer(*arguments)
