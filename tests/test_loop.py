import math
from pathlib import Path
from types import SimpleNamespace

import pytest
import yaml

from cirfloat.devices import Table, table_path
from cirfloat.kits import kit as lookup_kit
from cirfloat.sizes import load as load_sizes
from cirfloat.sizing import integrator
from cirfloat.sizing.core import SizingError, discharge_curve, phase_gain, replica
from cirfloat.sizing.loop import PhaseErrors, cls_phases, state_curve
from cirfloat.sizing.predictions import closed_loop, closed_loop_network, worst_state

ROOT = Path(__file__).resolve().parent.parent
SHEET = ROOT / "build/integrator_ihp/predicted.yaml"
MEASURED = yaml.safe_load((Path(__file__).parent / "cases/loop/phase_errors.yaml").read_text())
KIT = "ihp-sg13g2"


@pytest.fixture(scope="module")
def design():
    if not SHEET.is_file():
        pytest.fail(f"{SHEET} is missing; run make size first")
    sheet = yaml.safe_load(SHEET.read_text())
    sizes = load_sizes(SHEET)
    result = SimpleNamespace(sizes=sizes, integrator=sheet["sizes"]["integrator"])
    return sheet, sizes, closed_loop_network(result, lookup_kit(KIT))


def _corner(design, corner):
    sheet, sizes, network = design
    table = Table.load(table_path(KIT, corner))
    bias = replica(table, sizes)
    curve = discharge_curve(table, sizes, bias)
    integrator = sheet["sizes"]["integrator"]
    unit, units = integrator["unit_ff"] * 1e-15, integrator["units"]
    phases = sheet["phases_ns"]
    traces = {}
    for phase, load in (("PH_A1", (units["c_cls"] + units["c_i"] // 2) * unit), ("PH_A2", units["c_cls"] * unit / 2)):
        start, stop = phases[phase][0]
        traces[phase] = phase_gain(table, sizes, bias, sizes.c_res * 1e-15, load, (stop - start) * 1e-9, curve=curve)
    return table, sizes, bias, network, phases, traces


@pytest.fixture(scope="module")
def model(design):
    found = {}
    for corner in MEASURED:
        table, sizes, bias, network, phases, traces = _corner(design, corner)
        found[corner] = closed_loop(table, sizes, bias, network, (-0.2, 0.0, 0.2), phases, traces)
    return found


# AGAINST THE SCHEMATIC

@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("state", [-0.2, 0.0, 0.2])
def test_end_of_ph_a1_against_the_schematic(model, corner, state):
    measured = MEASURED[corner][f"{state:g}"]["a1"]
    predicted = model[corner][state].a1
    assert 1 / 1.2 <= measured / predicted <= 1.2


LISTED = {("ss_cold", 0.0): "measured 662 against 282: PH_A2 ends under its gm/gds floor there"}


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("state", [-0.2, 0.0, 0.2])
def test_cls_gain_against_the_schematic(model, corner, state, request):
    if (corner, state) in LISTED:
        request.applymarker(pytest.mark.xfail(strict=True, reason=f"listed miss: {LISTED[corner, state]}"))
    measured = MEASURED[corner][f"{state:g}"]["a_eff"]
    predicted = model[corner][state].a_eff
    assert 1 / 1.5 <= measured / predicted <= 1.5


def test_a_state_and_its_mirror_give_the_same_errors(model):
    for corner in model:
        assert model[corner][-0.2] == model[corner][0.2]


# HAND CHECK

def test_end_of_ph_a1_at_tt_sits_on_the_static_floor(design, model):
    """At tt PH_A1 has settled, so A1 is the floor a*gm/(gds + b*gm) of the bias that the reservoir
    has left, with the gate's share a of X through C_C and b of F through C_gd."""
    table, sizes, bias, network, phases, traces = _corner(design, "tt")
    levels, rows = state_curve(table, sizes, bias, 0.0)
    end = traces["PH_A1"].reservoir[-1]
    gm_n, gm_p, gds, cgg_n, cgg_p, cgd_n, cgd_p = (float(value) for value in [
        __import__("numpy").interp(end, levels[::-1], rows[::-1, 0, k]) for k in range(7)])
    c_c = network.c_c
    floor = ((gm_n * c_c / (c_c + cgg_n) + gm_p * c_c / (c_c + cgg_p))
             / (gds + gm_n * cgd_n / (c_c + cgg_n) + gm_p * cgd_p / (c_c + cgg_p)))
    assert 0.9 <= model["tt"][0.0].a1 / floor <= 1.02


# LIMITS AND INPUTS

def _errors(a_eff, state=0.0):
    return PhaseErrors(state, 30.0, 30.0, a_eff, 1e-3, 1e-4)


def test_worst_state_takes_the_least_a_eff_in_either_order():
    assert worst_state({-0.2: _errors(190.0), 0.0: _errors(280.0)}) == (-0.2, 190.0)
    assert worst_state({0.0: _errors(280.0), -0.2: _errors(190.0)}) == (-0.2, 190.0)
    assert worst_state({0.0: _errors(280.0), 0.2: _errors(279.9)}) == (0.2, 279.9)


def test_worst_state_goes_by_magnitude_and_keeps_the_sign():
    assert worst_state({-0.2: _errors(-74.0), 0.0: _errors(217.0)}) == (-0.2, -74.0)
    assert worst_state({0.0: _errors(217.0), -0.2: _errors(-74.0)}) == (-0.2, -74.0)
    assert worst_state({0.0: _errors(-300.0), 0.2: _errors(299.0)}) == (0.2, 299.0)


def test_worst_state_of_nothing_fails():
    with pytest.raises(SizingError, match="no output state"):
        worst_state({})


def test_overlapping_phases_are_refused(design):
    table, sizes, bias, network, phases, traces = _corner(design, "tt")
    trajectories = {phase: (traces[name].time, traces[name].reservoir) for phase, name in (("a1", "PH_A1"),
                                                                                            ("a2", "PH_A2"))}
    overlapping = dict(phases, PH_A2=[[phases["PH_A1"][0][1] - 1, phases["PH_A2"][0][1]]])
    with pytest.raises(SizingError, match="overlap"):
        cls_phases(table, sizes, bias, network, 0.0, overlapping, trajectories)
    missing = {key: value for key, value in phases.items() if key != "PH_A2"}
    with pytest.raises(SizingError, match="PH_A2"):
        cls_phases(table, sizes, bias, network, 0.0, missing, trajectories)


def test_a_missing_switch_width_is_refused(design):
    sheet, sizes, _ = design
    integrator = {key: value for key, value in sheet["sizes"]["integrator"].items()}
    integrator["switches_um"] = {key: value for key, value in integrator["switches_um"].items() if key != "estimate"}
    with pytest.raises(KeyError):
        closed_loop_network(SimpleNamespace(sizes=sizes, integrator=integrator), lookup_kit(KIT))


# HAND CHECK ON THE TRANSFER BENCH

def test_one_cycle_of_the_transfer_bench(model):
    """Cycles 2 and 3 of the walk have the same input, so the changes of X at the ends of PH_A1 and
    PH_A2 over the change of the state are -1/A1 and -1/A_eff of that state."""
    cycle = yaml.safe_load((Path(__file__).parent / "cases/loop/transfer_cycle.yaml").read_text())

    def change(name):
        return cycle[f"cycle3_{name}_v"] - cycle[f"cycle2_{name}_v"]
    a1 = -change("f_a1") / change("x_a1")
    a_eff = -change("out_a2") / change("x_a2")
    assert a1 == pytest.approx(34.5, rel=0.01) and a_eff == pytest.approx(299.1, rel=0.01)
    assert 0.9 <= model["tt"][0.0].a1 / a1 <= 1.1
    assert 0.9 <= model["tt"][0.0].a_eff / a_eff <= 1.1


# RESERVOIR WALK

def _sized(c_res, loop_ok, supply_ok):
    checks = [{"name": "worst loop DC gain, loop model (dB)", "ok": loop_ok},
              {"name": "worst cls_gain, loop model (dB)", "ok": True}, {"name": "supply current", "ok": supply_ok}]
    return SimpleNamespace(kit="ihp-sg13g2", checks=checks, sizes=SimpleNamespace(c_res=c_res))


def _choice(steps):
    ranked = [((10.0,), 2000.0, c_res, 16) for c_res in steps] + [((9.0,), 1600.0, 5000.0, 16)]
    return {"c_c": 2000.0, "c_res": steps[0], "units_cls": 16, "ranked": ranked,
            "candidate": lambda c_c, c_res, units_cls: c_res}


def test_walk_takes_the_first_step_that_meets_the_loop():
    outcomes = {4000.0: _sized(4000.0, False, True), 4500.0: _sized(4500.0, True, True)}
    result = integrator.walk_reservoir(_sized(3500.0, False, True), _choice([3500.0, 4000.0, 4500.0, 6000.0]),
                                       outcomes.__getitem__, progress=lambda text: None)
    assert result.sizes.c_res == 4500.0


def test_walk_stops_where_the_supply_is_missed():
    outcomes = {4000.0: _sized(4000.0, True, False)}
    result = integrator.walk_reservoir(_sized(3500.0, False, True), _choice([3500.0, 4000.0]),
                                       outcomes.__getitem__, progress=lambda text: None)
    assert result.sizes.c_res == 3500.0


def test_walk_leaves_a_met_loop_and_a_missed_supply_alone():
    def build(record):
        raise AssertionError("no step should be built")
    for start in (_sized(3500.0, True, True), _sized(3500.0, False, False)):
        assert integrator.walk_reservoir(start, _choice([3500.0, 4000.0]), build, progress=lambda text: None) is start


def test_walk_only_takes_the_same_coupling_and_cls():
    built = []
    integrator.walk_reservoir(_sized(3500.0, False, True), _choice([3500.0]),
                              lambda record: built.append(record) or _sized(record, False, True),
                              progress=lambda text: None)
    assert built == []
