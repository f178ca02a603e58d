import math
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from cirfloat import sizes, theory
from cirfloat.agreement import load_sheet
from cirfloat.devices import Table, table_path
from cirfloat.kits import IHP, SKY130
from cirfloat.sizing import constants, core, integrator, predictions, sheet, snc, switches
from cirfloat.sizing.core import SizingError
from cirfloat.sizing.constants import PHASES, UNIT_MIN_W_UM
from cirfloat.sizing.integrator import Result
from cirfloat.sizing.switches import SWITCH_STEP_UM

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORE_CASE = CASES / "sizes" / "ihp_core.yaml"
CORNERS = ("tt", "ss_cold", "ff_hot")
PHASE_TIME = 82e-9


def _window(name):
    """A phase of the default sheet, after its SNC closure."""
    start, stop = load_sheet(_built("ihp"))["phases_ns"][name][0]
    return (stop - start) * 1e-9


@pytest.fixture(scope="module")
def ihp(core_sizes):
    """Table, replica bias and discharge curve of the committed IHP core at each corner."""
    prepared = {}
    for name in CORNERS:
        table = Table.load(table_path(IHP.name, name))
        bias = core.replica(table, core_sizes)
        prepared[name] = SimpleNamespace(table=table, bias=bias, curve=core.discharge_curve(table, core_sizes, bias))
    return prepared


# SHARED RESERVOIR

@pytest.mark.parametrize("c_load", [0.85e-12, 1.8e-12])
@pytest.mark.parametrize("corner", CORNERS)
def test_second_phase_on_a_used_reservoir(ihp, core_sizes, corner, c_load):
    point = ihp[corner]
    c_res = 4e-12
    first = core.phase_gain(point.table, core_sizes, point.bias, c_res, c_load, PHASE_TIME, curve=point.curve)
    second = core.phase_gain(point.table, core_sizes, point.bias, c_res, c_load, PHASE_TIME, curve=point.curve,
                             start=first.reservoir[-1])
    assert second.reservoir[0] == first.reservoir[-1]
    assert abs(second.gain) <= theory.shared_reservoir_bound(c_res, c_load)
    assert abs(second.gain) < 0.5 * abs(first.gain)


# GAIN MODEL

def test_eq5_at_the_first_numbers():
    assert theory.gain_eq5(1.8e-12, 0.15, 1.3, 0.95e-12, 300.15) == pytest.approx(16.9, abs=0.1)


def test_integrated_gain_against_eq5(ihp, core_sizes):
    # A hand check at these numbers gave 0.6 to 0.68 of eq. 5, and the band leaves room on both sides
    point = ihp["tt"]
    trace = core.phase_gain(point.table, core_sizes, point.bias, 1.8e-12, 0.95e-12, PHASE_TIME, curve=point.curve)
    drop = trace.reservoir[0] - trace.reservoir[-1]
    eq5 = theory.gain_eq5(1.8e-12, drop / 2, trace.n_eff, 0.95e-12, point.table.temp + 273.15)
    ratio = abs(trace.gain) / eq5
    assert 0.45 <= ratio <= 0.85, f"gain {trace.gain:.2f}, eq. 5 {eq5:.2f} with n_eff {trace.n_eff:.2f}"


# CAPACITOR SQUARES

IHP_CAP = SimpleNamespace(cap_area=1.5, cap_edge=0.04)
SKY130_CAP = SimpleNamespace(cap_area=2.0, cap_edge=0.15)


@pytest.mark.parametrize("capacitance", [50.0, 600.0, 3000.0])
def test_square_round_trip(capacitance):
    side = integrator.square_side(IHP_CAP, capacitance, IHP)
    assert abs(side / sizes.GRID - round(side / sizes.GRID)) < 1e-6
    # Rounding the side to the grid moves the capacitance by at most half a grid step of its slope
    slope = 2 * IHP_CAP.cap_area * side + 4 * IHP_CAP.cap_edge
    assert abs(integrator.square_capacitance(IHP_CAP, side) - capacitance) <= slope * sizes.GRID / 2 + 1e-9
    assert integrator.square_side(IHP_CAP, integrator.square_capacitance(IHP_CAP, side), IHP) == side


def test_square_side_limits():
    smallest, largest = IHP.cap_min_side_um, IHP.cap_max_side_um
    assert integrator.square_side(IHP_CAP, integrator.square_capacitance(IHP_CAP, smallest), IHP) == smallest
    assert integrator.square_side(IHP_CAP, integrator.square_capacitance(IHP_CAP, largest), IHP) == largest
    for side in (smallest - sizes.GRID, largest + sizes.GRID):
        with pytest.raises(SizingError, match="side"):
            integrator.square_side(IHP_CAP, integrator.square_capacitance(IHP_CAP, side), IHP)


@pytest.mark.parametrize("capacitance", [0.0, -50.0, math.nan])
def test_square_side_refuses_a_capacitance(capacitance):
    with pytest.raises(SizingError, match="not positive"):
        integrator.square_side(IHP_CAP, capacitance, IHP)


def test_square_units():
    largest = integrator.square_capacitance(SKY130_CAP, SKY130.cap_max_side_um)
    assert largest == pytest.approx(1818.0)
    assert integrator.square_units(SKY130_CAP, 1000.0, SKY130)[0] == 1
    assert integrator.square_units(SKY130_CAP, largest, SKY130) == (1, SKY130.cap_max_side_um)
    assert integrator.square_units(SKY130_CAP, largest + 1, SKY130)[0] == 2
    count, side = integrator.square_units(SKY130_CAP, 3500.0, SKY130)
    assert count == 2 and side <= SKY130.cap_max_side_um
    assert count * integrator.square_capacitance(SKY130_CAP, side) == pytest.approx(3500.0, rel=1e-3)


@pytest.mark.parametrize("capacitance", [1.0, 64 * 1818.0 + 100])
def test_square_units_out_of_reach(capacitance):
    with pytest.raises(SizingError):
        integrator.square_units(SKY130_CAP, capacitance, SKY130)


# SWITCHES

class SwitchTable:
    """Channel conductance per um of width, the same for both kinds and at every level."""

    def __init__(self, corner, conductance):
        self.corner, self.conductance = corner, conductance
        self.vdd, self.lengths = 1.2, [0.13]

    def value(self, kind, quantity, width, length, vgs, vds, vsb=0.0):
        assert quantity == "gds" and vds == 0.0 and length == 0.13
        return self.conductance * width


FAKE_SWITCHES = {"tt": 100e-6, "ss_cold": 30e-6, "ff_hot": 200e-6}


def _settles(table, kinds, level, capacitance, window, width, share=1.0):
    conductance = sum(switches.switch_conductance(table, kind, width, level) for kind in kinds)
    return switches.SETTLING_TAUS * capacitance / conductance <= share * window


@pytest.mark.parametrize("order", [("ss_cold", "tt", "ff_hot"), ("tt", "ff_hot", "ss_cold")])
def test_switch_width_on_a_known_conductance(order):
    tables = {name: SwitchTable(name, FAKE_SWITCHES[name]) for name in order}
    kinds, capacitance, window = ("nmos", "pmos"), 1e-12, 100e-9
    width = switches.size_switch(tables, kinds, 0.6, capacitance, window)
    assert width == pytest.approx(1.2)
    assert all(_settles(table, kinds, 0.6, capacitance, window, width) for table in tables.values())
    assert not _settles(tables["ss_cold"], kinds, 0.6, capacitance, window, width - SWITCH_STEP_UM)
    assert switches.size_switch(tables, kinds, 0.6, capacitance, window, share=0.5) == pytest.approx(2.4)
    assert switches.size_switch(tables, kinds, 0.6, 1e-15, window) == UNIT_MIN_W_UM


def test_switch_that_does_not_conduct():
    tables = {"tt": SwitchTable("tt", 100e-6), "ss_cold": SwitchTable("ss_cold", 0.0)}
    with pytest.raises(SizingError, match="ss_cold"):
        switches.size_switch(tables, ("nmos",), 0.0, 1e-12, 100e-9)


def _real_switch(ihp, kinds, level, capacitance, window, share):
    tables = {name: point.table for name, point in ihp.items()}
    width = switches.size_switch(tables, kinds, level, capacitance, window, share)
    backwards = dict(reversed(list(tables.items())))
    assert switches.size_switch(backwards, kinds, level, capacitance, window, share) == width
    for name, table in tables.items():
        assert _settles(table, kinds, level, capacitance, window, width, share), name
    smaller = round(width - SWITCH_STEP_UM, 6)
    assert not _settles(tables["ss_cold"], kinds, level, capacitance, window, smaller, share), (
        f"{smaller} um still settles at ss_cold")


def test_charge_switch_on_the_ihp_tables(ihp, core_sizes):
    recharge = min(stop - start for start, stop in PHASES["PH_CHA"]) * 1e-9
    _real_switch(ihp, ("pmos",), IHP.vdd, core_sizes.c_res * 1e-15, recharge, 0.5)


def test_output_reset_switch_on_the_ihp_tables(ihp, core_sizes):
    _real_switch(ihp, ("nmos", "pmos"), IHP.vdd / 2, core_sizes.c_load * 1e-15, _window("PH_RST"), 1.0)


# SIZES FILES

def test_sizes_case_loads(core_sizes):
    assert core_sizes.input_n == (20.0, 0.4)
    assert sizes.from_mapping(core_sizes.as_mapping()) == core_sizes


def _refused(mapping, *words):
    with pytest.raises(sizes.SizesError) as caught:
        sizes.from_mapping(mapping, "case.yaml")
    for word in ("case.yaml", *words):
        assert word in str(caught.value)


def test_sizes_refusals(core_sizes):
    good = core_sizes.as_mapping()
    _refused({key: value for key, value in good.items() if key != "c_res"}, "missing c_res")
    _refused(dict(good, c_extra=1.0), "unknown c_extra")
    _refused(dict(good, input_n=[-20.0, 0.4]), "input_n")
    _refused(dict(good, input_n=[0.0, 0.4]), "input_n")
    _refused(dict(good, input_units=True), "input_units")
    _refused(dict(good, input_units=0), "input_units")
    _refused(dict(good, input_units=2.0), "input_units")
    _refused(dict(good, rail_n=[8.3]), "rail_n")
    _refused(dict(good, rail_n=[8.3, 0.13, 1.0]), "rail_n")
    _refused(dict(good, c_c=0.0), "c_c")
    _refused(dict(good, c_c=math.nan), "c_c")
    _refused(dict(good, c_c="1000"), "c_c")
    _refused([good], "not a mapping")
    assert sizes.from_mapping(dict(good, input_units=1, c_c=0.001)) == replace(core_sizes, input_units=1, c_c=0.001)


def test_sizes_files_refused(tmp_path):
    with pytest.raises(sizes.SizesError, match="garbled_sizes.yaml"):
        sizes.load(CASES / "sizing" / "garbled_sizes.yaml")
    with pytest.raises(sizes.SizesError, match="absent.yaml"):
        sizes.load(tmp_path / "absent.yaml")


# COMMAND LINE

@pytest.mark.parametrize("case, words", [("unknown_kit.yaml", ("kit", "nokit")),
                                         ("missing_key.yaml", ("noise_budget_uv",))])
def test_size_refuses_a_bad_spec(tmp_path, case, words):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "cirfloat", "size", f"tests/cases/spec/{case}", "--out", str(out),
                             "--tables", str(tmp_path / "tables")], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 2, result.stderr
    for word in words:
        assert word in result.stderr
    assert not out.exists()


def test_size_into_a_file(tmp_path, monkeypatch, capsys, core_sizes):
    from cirfloat.__main__ import main

    monkeypatch.setattr(integrator, "size", lambda *arguments, **options: _result(core_sizes))
    blocker = tmp_path / "out"
    blocker.write_text("a file, not a folder\n")
    assert main(["size", str(ROOT / "specs" / "integrator_ihp.yaml"), "--out", str(blocker)]) == 2
    assert str(blocker) in capsys.readouterr().err


# BUILT SHEETS

def _built(short):
    path = ROOT / "build" / f"integrator_{short}" / "predicted.yaml"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make size")
    return path


def test_ihp_sheet():
    path = _built("ihp")
    data = load_sheet(path)
    first = path.read_text().split("\n", 1)[0]
    assert first == "# generated by python -m cirfloat size specs/integrator_ihp.yaml; do not edit"
    figures = {figure["name"]: figure for figure in data["figures"]}
    for name in ("core_gain.a_op", "core_gain.a_op_db"):
        assert set(figures[name]["predicted"]) == set(CORNERS)
        assert 1 < figures[name]["factor"] <= 2
    assert all(value < 0 for value in figures["core_gain.a_op"]["predicted"].values())


def test_ihp_sheet_predicts_the_core_at_each_row_load(ihp, core_sizes):
    """The light and heavy figures are the core integration of the design row at their own load."""
    figures = {figure["name"]: figure for figure in load_sheet(_built("ihp"))["figures"]}
    loads = {"core_gain": predictions.bench_load_ff(core_sizes)}
    for row, load in sheet.load_rows(IHP.name).items():
        for name in (f"{row}.a_op", f"{row}.a_op_db"):
            assert (figures[name]["row"], figures[name]["bench"], figures[name]["at"]) == (row, "core_gain", load["at"])
            assert figures[name]["factor"] == figures["core_gain.a_op"]["factor"]
        loads[row] = load["load_ff"]
    assert set(loads) == {"core_gain", "core_gain_light", "core_gain_heavy"}
    for corner in CORNERS:
        point = ihp[corner]
        for row, load in loads.items():
            gain = core.phase_gain(point.table, core_sizes, point.bias, core_sizes.c_res * 1e-15, load * 1e-15,
                                   _window("PH_SNC"), curve=point.curve).gain
            assert figures[f"{row}.a_op"]["predicted"][corner] == pytest.approx(gain, abs=1e-3)
            assert figures[f"{row}.a_op_db"]["predicted"][corner] == pytest.approx(20 * math.log10(-gain), abs=1e-3)
        light, design, heavy = (figures[f"{row}.a_op"]["predicted"][corner]
                                for row in ("core_gain_light", "core_gain", "core_gain_heavy"))
        assert light < design < heavy < 0


def test_ihp_sheet_matches_the_sizes_case(core_sizes):
    assert sizes.load(_built("ihp")) == core_sizes, (
        f"the core sizes of build/integrator_ihp/predicted.yaml differ from {CORE_CASE.relative_to(ROOT)}; "
        "refresh the case from the sheet")


def test_sky130_sheet():
    path = _built("sky130")
    assert load_sheet(path)["kit"] == SKY130.name
    assert path.read_text().startswith("# generated by python -m cirfloat size specs/integrator_sky130.yaml")


# BENCH LOAD

def test_bench_load_is_the_design_load(core_sizes):
    """C_SNC + C_CLS of the sheet, to whole fF, as the generated core_gain bench is written."""
    load = predictions.bench_load_ff(core_sizes)
    assert load == 900.0
    assert load == round(load_sheet(_built("ihp"))["sizes"]["core"]["c_load"])


# LOADS OF OTHER CORE GAIN ROWS

@pytest.mark.parametrize("value, farads", [("500f", 5e-13), ("1.8p", 1.8e-12), ("1800F", 1.8e-12), (1.8e-12, 1.8e-12),
                                           ("2e-12", 2e-12), ("1meg", 1e6), ("3m", 3e-3)])
def test_spice_value(value, farads):
    assert sheet.spice_value(value) == pytest.approx(farads)


@pytest.mark.parametrize("value", ["1.8 pF", "1.8pF", "p", "", "nan", True, None, float("inf")])
def test_spice_value_refused(value):
    with pytest.raises(ValueError):
        sheet.spice_value(value)


def test_load_rows_of_the_ihp_configuration():
    assert sheet.load_rows(IHP.name) == {"core_gain_light": {"at": {"cl": "500f"}, "load_ff": 500.0},
                                         "core_gain_heavy": {"at": {"cl": "1800f"}, "load_ff": 1800.0}}


def _config(root, rows, limits=""):
    folder = root / "signoff"
    folder.mkdir(parents=True)
    if limits is not None:
        (folder / "fia_ihp.limits.toml").write_text(limits)
    (folder / "fia_ihp.toml").write_text('include = "signoff/fia_ihp.limits.toml"\n' + rows)


def _row(name, at):
    return f'[[spec]]\nname = "{name}"\nfigure = "core_gain.a_op_db"\nmin = 18\nat = {at}\n'


def test_load_rows_from_an_included_file(tmp_path):
    _config(tmp_path, _row("light", '{cl = ["0.5p"]}') + _row("states", "{vstate = [0.2]}"),
            limits=_row("core_gain", "{temp = [27]}") + _row("heavy", "{cl = 1.8e-12}"))
    assert sheet.load_rows(IHP.name, root=tmp_path) == {"light": {"at": {"cl": "0.5p"}, "load_ff": 500.0},
                                                        "heavy": {"at": {"cl": 1.8e-12}, "load_ff": 1800.0}}


def test_load_rows_without_a_configuration(tmp_path):
    assert sheet.load_rows(SKY130.name, root=tmp_path) == {}


@pytest.mark.parametrize("rows, words", [
    (_row("light", '{cl = ["500f", "1800f"]}'), "one load"),
    (_row("light", '{cl = ["500f"], vdd = [1.1]}'), "one load"),
    (_row("light", '{cl = ["500"]}'), "not a load"),
    (_row("light", '{cl = ["0.5 pF"]}'), "not a SPICE number"),
    (_row("light", '{cl = ["500f"]}') * 2, "written twice"),
    ('[[spec]\nname = "light"\n', "not valid TOML"),
])
def test_load_rows_refused(tmp_path, rows, words):
    _config(tmp_path, rows)
    with pytest.raises(ValueError, match=words):
        sheet.load_rows(IHP.name, root=tmp_path)


def test_load_rows_with_a_missing_include(tmp_path):
    _config(tmp_path, _row("light", '{cl = ["500f"]}'), limits=None)
    with pytest.raises(ValueError, match="fia_ihp.limits.toml: can't read"):
        sheet.load_rows(IHP.name, root=tmp_path)


# SHEET FILES

def _result(core_sizes):
    return Result(
        kit=IHP.name, spec=SimpleNamespace(path="specs/integrator_ihp.yaml", clock_mhz=2.0, period_ns=500.0,
                                               output_range_v=0.2), sizes=core_sizes,
        integrator={"unit_ff": 50.02, "units": {"c_s": 20, "c_i": 40}}, phases={"PH_SNC": [[165.0, 247.0]]},
        corners={"tt": {"core_gain": -17.3, "supply_ua": {"reservoirs": 6.1, "total": 9.4}}},
        figures=[{"name": "core_gain.a_op", "row": "core_gain", "unit": "V/V", "factor": 1.3,
                  "predicted": {"tt": -17.3}}],
        checks=[{"name": "worst core gain (dB)", "value": 24.76, "limit": 18.0, "sense": "min", "unit": "dB",
                 "ok": True}],
        seconds={"total": 1.0})


def test_sheet_write(tmp_path, core_sizes):
    folder = tmp_path / "ihp"
    path = sheet.write(_result(core_sizes), folder)
    assert path == folder / "predicted.yaml"
    assert sorted(item.name for item in folder.iterdir()) == ["predicted.md", "predicted.yaml"]
    assert path.read_text().startswith("# generated by python -m cirfloat size specs/integrator_ihp.yaml")
    assert load_sheet(path)["figures"][0]["predicted"] == {"tt": -17.3}
    assert sizes.load(path) == core_sizes
    assert "| core_gain.a_op | core_gain | V/V | -17.3 | x1.3 |" in (folder / "predicted.md").read_text()


def test_sheet_table_begins_with_the_verdict(tmp_path, core_sizes):
    result = _result(core_sizes)
    sheet.write(result, tmp_path)
    assert (tmp_path / "predicted.md").read_text().split("\n", 1)[0] == "**Feasible: every limit check is met.**"
    result.checks[0].update(value=17.0, ok=False)
    sheet.write(result, tmp_path)
    first = (tmp_path / "predicted.md").read_text().split("\n", 1)[0]
    assert first.startswith("**Infeasible: worst core gain (dB) binds, best 17 against a target of at least 18")


def test_sheet_write_records_the_command(tmp_path, core_sizes):
    command = "python -m cirfloat size specs/integrator_ihp.yaml --strict --out build/x"
    path = sheet.write(_result(core_sizes), tmp_path, command=command)
    assert path.read_text().split("\n", 1)[0] == f"# generated by {command}; do not edit"
    assert f"Generated by `{command}`; do not edit." in (tmp_path / "predicted.md").read_text()


def test_sheet_write_into_a_file(tmp_path, core_sizes):
    blocker = tmp_path / "ihp"
    blocker.write_text("a file, not a folder\n")
    with pytest.raises(OSError):
        sheet.write(_result(core_sizes), blocker)
    assert [item.name for item in tmp_path.iterdir()] == ["ihp"]
    assert blocker.read_text() == "a file, not a folder\n"


def test_sheet_write_failing_late(tmp_path, core_sizes):
    folder = tmp_path / "ihp"
    (folder / "predicted.md").mkdir(parents=True)
    with pytest.raises(OSError):
        sheet.write(_result(core_sizes), folder)
    assert not list(folder.glob("*.part"))


# SNC CLOSURE

def _product(per_unit, slope=0.0):
    """C_SNC*A_OP/C_X that grows by per_unit with each unit, and by slope for each ns of window."""
    def product(units, window):
        value = units * per_unit * (1 + slope * (window - 82.0))
        return value, 16.0 * value / units / per_unit
    return product


def test_snc_closure_takes_the_nearest_count():
    closure = snc.close_snc(_product(0.54, 0.01), 1, 165.0, 247.0)
    assert closure["units"] == 2 and closure["window_ns"] == [165.0, 247.0]
    assert closure["miss"] == pytest.approx(2 * 0.54 - 1, rel=1e-9)


@pytest.mark.parametrize("per_unit, moved", [(0.5745, False), (0.5755, True)])
def test_snc_closure_edge_of_the_miss(per_unit, moved):
    # Two units against 1/0.5745 = 1.7406 miss by 14.9%, against 1/0.5755 by 15.1%
    assert (2 * per_unit - 1 > constants.SNC_UNIT_MISS) == moved
    closure = snc.close_snc(_product(per_unit, 0.01), 1, 165.0, 247.0)
    assert (closure["window_ns"][0] > 165.0) == moved


def test_snc_closure_moves_the_window_onto_a_whole_count():
    # 1.4 units on the full window: two units, and a later start lowers the product onto 1
    closure = snc.close_snc(_product(1 / 1.4, 0.01), 1, 165.0, 247.0)
    assert closure["units"] == 2
    assert 165.0 < closure["window_ns"][0] < 247.0 - constants.MIN_SNC_WINDOW_NS
    assert abs(closure["miss"]) < 0.02
    assert closure["units_at_full_window"] == pytest.approx(1.4, rel=1e-9)


def test_snc_closure_under_one_unit_shortens_the_window():
    closure = snc.close_snc(_product(1 / 0.6, 0.01), 1, 165.0, 247.0)
    assert closure["units"] == 1 and closure["window_ns"][0] > 165.0
    assert abs(closure["miss"]) < 0.02


def test_snc_closure_out_of_the_window_reach_keeps_the_miss():
    # The product hardly falls with the window, so no start brings two units down to 1
    closure = snc.close_snc(_product(1 / 1.4, 0.0001), 1, 165.0, 247.0)
    assert closure["units"] == 1 and closure["window_ns"] == [165.0, 247.0]
    assert closure["miss"] < -constants.SNC_UNIT_MISS


def test_ihp_sheet_holds_the_snc_closure():
    data = load_sheet(_built("ihp"))
    closure = data["snc_closure"]
    assert data["sizes"]["integrator"]["units"]["c_snc"] == closure["units"]
    assert abs(closure["miss"]) <= constants.SNC_UNIT_MISS
    assert data["phases_ns"]["PH_SNC"][0] == closure["window_ns"]


@pytest.mark.parametrize("shortest, moves", [(20.0, True), (81.5, False)])
def test_snc_closure_keeps_the_shortest_window(shortest, moves):
    """At 8 MHz the full PH_SNC is 20.5 ns and the shortest window a quarter of it, so the start can move."""
    closure = snc.close_snc(_product(1 / 1.4, 0.01), 1, 165.0, 247.0, shortest=shortest)
    assert (closure["window_ns"][0] > 165.0) is moves
    assert closure["window_ns"][1] - closure["window_ns"][0] >= shortest - 0.5


def test_phase_gain_over_an_array_of_loads_is_each_load_alone(ihp, core_sizes):
    """The gain grid integrates every load at once; each must equal its own integration exactly."""
    import numpy as np

    point = ihp["ss_cold"]
    loads = [2.8e-12, 0.3e-12, 1.0e-12]     # out of order on purpose
    together = core.phase_gain(point.table, core_sizes, point.bias, 3.5e-12, np.array(loads), 82e-9, c_c=2e-12,
                               curve=point.curve)
    for index, load in enumerate(loads):
        alone = core.phase_gain(point.table, core_sizes, point.bias, 3.5e-12, load, 82e-9, c_c=2e-12,
                                curve=point.curve)
        assert together.gain[index] == alone.gain
        assert together.charge == alone.charge
    assert abs(together.gain[1]) > abs(together.gain[2]) > abs(together.gain[0])
