import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from cirfloat.sizing import checks as engine
from cirfloat.sizing import search, sheet
from cirfloat.sizing.constants import counted
from cirfloat.sizing.core import SizingError
from cirfloat.spec import KEYS, OPTIONAL, TARGETS, SpecError, load, parse

ROOT = Path(__file__).resolve().parent.parent
IHP_SPEC = ROOT / "specs" / "integrator_ihp.yaml"


def _spec(**changes):
    mapping = {"block": "integrator", "kit": "ihp-sg13g2", "supply_v": 1.2, "clock_mhz": 2.0, "c_s_ff": 1000,
               "cs_over_ci": 0.5, "output_range_v": 0.2, "noise_budget_uv": 100}
    mapping.update(changes)
    return parse(mapping, "case.yaml")


# OPTIONAL TARGETS OF THE SPEC

def test_default_spec_sets_no_target():
    spec = load(IHP_SPEC)
    assert spec.targets == ()
    assert spec.gain_margin_db == 1.0


@pytest.mark.parametrize("key", sorted(TARGETS))
def test_target_at_each_end_of_its_range(key):
    low, high, *_ = TARGETS[key]
    assert _spec(**{key: low}).target(key) == low
    assert _spec(**{key: high}).target(key) == high


@pytest.mark.parametrize("key", sorted(TARGETS))
def test_target_just_past_its_range(key):
    low, high, _, row, _ = TARGETS[key]
    for value in (math.nextafter(low, -math.inf), math.nextafter(high, math.inf)):
        with pytest.raises(SpecError, match=f"{key} .* is out of range .*row {row}"):
            _spec(**{key: value})


@pytest.mark.parametrize("value", ["15", None, True, [15]])
def test_garbled_target(value):
    with pytest.raises(SpecError, match="supply_ua must be a number"):
        _spec(supply_ua=value)


def test_gain_margin_just_past_its_range():
    assert _spec(gain_margin_db=0.0).gain_margin_db == 0.0
    with pytest.raises(SpecError, match="gain_margin_db .* out of range"):
        _spec(gain_margin_db=-1e-9)
    with pytest.raises(SpecError, match="gain_margin_db .* out of range"):
        _spec(gain_margin_db=10.000001)


def test_unknown_key_names_the_optional_keys():
    with pytest.raises(SpecError, match="optional keys: supply_ua"):
        _spec(supply_limit=3)


# TARGETS FROM THE CONFIGURATION

def test_targets_of_the_default_are_the_rows():
    aims = sheet.targets(load(IHP_SPEC))
    assert aims == {"supply_ua": 15.0, "cls_gain_db": 40.0, "loop_gain_db": 40.0, "fia_gain_db": 18.0,
                    "core_gain_db": 18.0, "offset_mv": 12.0, "snc_product": (0.7, 1.3), "gain_margin_db": 1.0,
                    "cls_states": (-0.2, 0.0, 0.2)}


def test_spec_target_replaces_the_row():
    aims = sheet.targets(_spec(supply_ua=60, cls_gain_db=45))
    assert (aims["supply_ua"], aims["cls_gain_db"], aims["offset_mv"]) == (60.0, 45.0, 12.0)


def _configuration(root, limits):
    folder = root / "signoff"
    folder.mkdir()
    (folder / "fia_ihp.toml").write_text('include = "signoff/fia_ihp.limits.toml"\n')
    (folder / "fia_ihp.limits.toml").write_text(limits)


def test_targets_without_a_row_fail(tmp_path):
    rows = (ROOT / "signoff" / "fia_ihp.limits.toml").read_text().replace('name = "supply_current"',
                                                                           'name = "supply_total"')
    _configuration(tmp_path, rows + (ROOT / "signoff" / "fia_ihp.toml").read_text().split("\n", 1)[1])
    with pytest.raises(ValueError, match="row supply_current has no max limit"):
        sheet.targets(load(IHP_SPEC), root=tmp_path)


def test_targets_with_a_garbled_limit_fail(tmp_path):
    rows = (ROOT / "signoff" / "fia_ihp.limits.toml").read_text().replace("max = 15\n", 'max = "15"\n')
    _configuration(tmp_path, rows + (ROOT / "signoff" / "fia_ihp.toml").read_text().split("\n", 1)[1])
    with pytest.raises(ValueError, match="row supply_current has no max limit"):
        sheet.targets(load(IHP_SPEC), root=tmp_path)


def test_targets_without_a_configuration_fail(tmp_path):
    with pytest.raises(ValueError, match="configuration that holds the limits is missing"):
        sheet.targets(load(IHP_SPEC), root=tmp_path)


# SEARCH RANGES

def test_ranges_of_the_default_are_the_base_lists():
    ranges = search.search_ranges(load(IHP_SPEC), 20)
    assert ranges["c_c"] == search.C_C_BASE_FF
    assert ranges["c_res"] == search.C_RES_BASE_FF
    assert ranges["c_cls"] == search.C_CLS_BASE_UNITS
    assert ranges["drive"] == 1.0


def test_ranges_scale_with_c_s_and_the_clock():
    ranges = search.search_ranges(_spec(c_s_ff=4000, clock_mhz=8.0, cs_over_ci=1.0), 80)
    assert ranges["c_res"] == tuple(4 * value for value in search.C_RES_BASE_FF)
    assert ranges["c_c"][-1] == 8000.0
    assert ranges["c_cls"][0] == 24 and ranges["c_cls"][-1] == 160
    assert ranges["drive"] == 16.0


def test_drive_never_falls_under_the_offset_width():
    ranges = search.search_ranges(_spec(c_s_ff=250, clock_mhz=0.5), 5)
    assert ranges["drive"] == 1.0
    assert ranges["c_res"][0] == 750.0
    assert ranges["c_cls"][0] >= 1


# LOAD GRID

def test_grid_is_the_base_inside_it():
    loads = search.load_grid([0.3e-12, 2.8e-12])
    assert list(loads * 1e12) == pytest.approx(search.LOAD_GRID_BASE_PF)


def test_grid_grows_past_both_ends():
    loads = search.load_grid([0.1e-12, 6e-12])
    assert loads[0] <= 0.1e-12 and loads[-1] >= 6e-12
    assert all(loads[1:] > loads[:-1])
    # Just past the top adds one point
    assert len(search.load_grid([0.3e-12, 2.8e-12 * 1.0001])) == len(search.LOAD_GRID_BASE_PF) + 1


@pytest.mark.parametrize("needed", [[], [math.nan], [0.0, 1e-12], [-1e-12]])
def test_grid_refuses_bad_loads(needed):
    with pytest.raises(SizingError, match="positive loads"):
        search.load_grid(needed)


# VERDICT

def _check(name, value, limit, sense, unit="", kind="limit"):
    return {"name": name, "kind": kind, "value": value, "limit": limit, "sense": sense, "unit": unit,
            "ok": engine.judge(value, limit, sense)}


def test_feasible_when_every_limit_check_is_met():
    checks = [_check("supply current", 15.0, 15.0, "max", "uA"), _check("loop", 30.0, 40.0, "min", "dB", "engine"),
              _check("least SNC product", 0.5, 0.7, "min", "", "stretch")]
    assert engine.verdict(checks) == {"feasible": True, "binding": None, "missed": []}
    assert engine.headline(engine.verdict(checks)).startswith("feasible")


def test_just_past_a_limit_is_infeasible():
    verdict = engine.verdict([_check("supply current", math.nextafter(15.0, 16.0), 15.0, "max", "uA")])
    assert not verdict["feasible"]
    assert verdict["binding"]["name"] == "supply current"


@pytest.mark.parametrize("order", [1, -1])
def test_binding_is_the_farthest_miss_in_either_order(order):
    # 20 uA against 15 is a ratio of 1.33; 36 dB against 41 is 1.78
    checks = [_check("supply current", 20.0, 15.0, "max", "uA"), _check("cls gain (dB)", 36.0, 41.0, "min", "dB")]
    verdict = engine.verdict(checks[::order])
    assert verdict["binding"]["name"] == "cls gain (dB)"
    assert {check["name"] for check in verdict["missed"]} == {"supply current", "cls gain (dB)"}


@pytest.mark.parametrize("order", [1, -1])
def test_binding_noise_over_a_small_gain_miss(order):
    checks = [_check("noise with SNC", 150.0, 100.0, "max", "uV"), _check("cls gain (dB)", 40.0, 41.0, "min", "dB")]
    assert engine.verdict(checks[::order])["binding"]["name"] == "noise with SNC"


def test_headline_names_the_figure_its_best_value_and_target():
    checks = [_check("supply current", 18.7169, 15.0, "max", "uA"), _check("noise with SNC", 107.5, 100.0, "max", "uV")]
    text = engine.headline(engine.verdict(checks))
    assert text == ("infeasible: supply current binds, best 18.7169 uA against a target of at most 15 uA; "
                    "also missed: noise with SNC (107.5 uV against at most 100 uV)")


# SPEC KEYS OF THE TARGETS

def _checked(spec, **changes):
    """Checks of one corner that meets every default IHP target, with the changes made to it."""
    row = {"a_eff": 200.0, "a_eff_finite_gain": 200.0, "a_eff_least_signed": 200.0, "a_snc": -15.0, "core_gain": -17.0, "supply_ua": {"total": 14.0}, "offset_3sigma_mv": 3.0,
           "headroom_v": 0.3, "noise_uv": {"with_snc": 90.0}, "snc_product": 1.0, "loop_dc_gain_db": 45.0,
           "intrinsic_gain_end_a2": 30.0, "beta1": 0.6, "beta2": 0.3}
    row.update(changes)
    result = SimpleNamespace(spec=spec, aims=sheet.targets(spec), corners={"tt": row}, checks=[], verdict={},
                             snc_closure={"units": 1, "units_target": 1.05, "miss": -0.05})
    engine.run(result)
    return result


def test_every_limit_check_names_the_spec_keys_of_its_target():
    result = _checked(_spec())
    assert result.verdict["feasible"]
    keys = {check["name"]: tuple(check["keys"]) for check in result.checks if check["kind"] == "limit"}
    assert all(names and all(key in KEYS or key in OPTIONAL for key in names) for names in keys.values())
    assert keys.items() >= {"worst cls_gain, finite-gain form (dB)": ("cls_gain_db", "gain_margin_db"),
                            "worst PH_SNC gain (dB)": ("fia_gain_db",), "worst core gain (dB)": ("core_gain_db",),
                            "supply current": ("supply_ua",), "offset 3 sigma, PH_SNC low": ("offset_mv",),
                            "output range headroom": ("output_range_v",),
                            "noise with SNC": ("noise_budget_uv",)}.items()


def test_supply_row_at_another_clock_names_supply_ua():
    verdict = _checked(_spec(clock_mhz=8.0), supply_ua={"total": 40.0}).verdict
    assert verdict["binding"]["name"] == "supply current"
    assert engine.headline(verdict) == (
        "infeasible: supply current binds, best 40 uA against a target of at most 15 uA; spec key supply_ua sets "
        "this target (15 uA from the supply_current row at 2 MHz, not scaled to the 8 MHz clock)")


def test_supply_row_at_its_own_clock():
    text = engine.headline(_checked(_spec(), supply_ua={"total": 16.0}).verdict)
    assert text.endswith("spec key supply_ua sets this target (15 uA from the supply_current row at 2 MHz)")


def test_targets_that_the_spec_sets():
    text = engine.headline(_checked(_spec(cls_gain_db=60), a_eff=500.0, a_eff_finite_gain=500.0).verdict)
    assert "; spec keys cls_gain_db and gain_margin_db set this target (60 dB in the spec plus a 1 dB margin)" in text
    text = engine.headline(_checked(_spec(noise_budget_uv=50), noise_uv={"with_snc": 90.0}).verdict)
    assert text.endswith("; spec key noise_budget_uv sets this target (50 uV in the spec)")


def test_also_missed_gives_each_value_and_limit():
    verdict = _checked(_spec(), supply_ua={"total": 30.0}, offset_3sigma_mv=13.0, headroom_v=0.15).verdict
    assert engine.headline(verdict).endswith(
        "; also missed: offset 3 sigma, PH_SNC low (13 mV against at most 12 mV), "
        "output range headroom (0.15 V against at least 0.2 V)")


@pytest.mark.parametrize("number, style, text", [(1, "g", "1 unit"), (2, "g", "2 units"), (0, "g", "0 units"),
                                                 (1.74, ".3g", "1.74 units"), (1.0004, ".3g", "1 unit"),
                                                 (1.0, ".2f", "1.00 units")])
def test_counted(number, style, text):
    assert counted(number, "unit", style) == text


def test_snc_check_counts_one_unit():
    names = [check["name"] for check in _checked(_spec()).checks]
    assert "C_SNC of 1 unit against C_X/A_OP = 1.05 units, miss" in names


def test_a_missed_value_that_is_not_finite_binds():
    checks = [_check("supply current", 18.0, 15.0, "max", "uA"), _check("cls gain (dB)", -math.inf, 41.0, "min", "dB")]
    assert engine.verdict(checks)["binding"]["name"] == "cls gain (dB)"


def test_spec_with_a_target_keeps_the_rest():
    spec = _spec(supply_ua=60)
    assert replace(spec, targets=()).target("supply_ua") is None


# INTRINSIC GAIN NEED

def test_intrinsic_need_hand_value():
    # (1 + 0.6 A)(1 + 0.3 A) = 1 + 0.6*100 gives 0.18 A^2 + 0.9 A - 60 = 0, so A = 15.93
    assert engine.intrinsic_need(40.0, 0.6, 0.3) == pytest.approx(15.928, abs=1e-3)


@pytest.mark.parametrize("beta1, beta2", [(0.6, 0.3), (0.3, 0.6), (0.62, 0.48)])
def test_intrinsic_need_gives_the_target(beta1, beta2):
    from cirfloat import theory

    need = engine.intrinsic_need(41.0, beta1, beta2)
    assert 20 * math.log10(theory.cls_gain(need, need, beta1, beta2)) == pytest.approx(41.0, abs=1e-9)
    just_under = math.nextafter(need, 0.0) * (1 - 1e-9)
    assert 20 * math.log10(theory.cls_gain(just_under, just_under, beta1, beta2)) < 41.0


@pytest.mark.parametrize("beta1, beta2, target", [(0.0, 0.3, 40.0), (0.6, 1.2, 40.0), (0.6, 0.3, math.nan)])
def test_intrinsic_need_refuses_bad_values(beta1, beta2, target):
    with pytest.raises(SizingError):
        engine.intrinsic_need(target, beta1, beta2)
