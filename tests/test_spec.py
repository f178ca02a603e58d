import math
import os
import shutil
from pathlib import Path

import pytest

from cirfloat.kits import KITS
from cirfloat.spec import BLOCKS, KEYS, RANGES, Spec, SpecError, load, parse

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "spec"
DEFAULTS = {
    "ihp-sg13g2": ROOT / "specs" / "integrator_ihp.yaml",
    "sky130A": ROOT / "specs" / "integrator_sky130.yaml",
}


def good(kit="ihp-sg13g2", **changes):
    mapping = {
        "block": "integrator",
        "kit": kit,
        "supply_v": KITS[kit].vdd,
        "clock_mhz": 2.0,
        "c_s_ff": 1000,
        "cs_over_ci": 0.5,
        "output_range_v": 0.2,
        "noise_budget_uv": 110,
    }
    mapping.update(changes)
    return mapping


def refused(mapping, *words):
    with pytest.raises(SpecError) as caught:
        parse(mapping, "case.yaml")
    message = str(caught.value)
    assert message.startswith("case.yaml: ")
    for word in words:
        assert word in message, message
    return message


# DEFAULT SPECS

@pytest.mark.parametrize("kit_name", sorted(DEFAULTS))
def test_default_spec_loads(kit_name):
    spec = load(DEFAULTS[kit_name])
    assert spec == Spec(
        path=str(DEFAULTS[kit_name]),
        block="integrator",
        kit=kit_name,
        supply_v=KITS[kit_name].vdd,
        clock_mhz=2.0,
        c_s_ff=1000.0,
        cs_over_ci=0.5,
        output_range_v=0.2,
        noise_budget_uv=110.0,
    )
    assert spec.c_i_ff == pytest.approx(2000.0)
    assert spec.period_ns == pytest.approx(500.0)


def test_load_takes_a_string_path():
    assert load(str(DEFAULTS["sky130A"])).kit == "sky130A"


def test_parse_matches_load():
    spec = load(DEFAULTS["ihp-sg13g2"])
    assert parse(good(), spec.path) == spec


def test_numbers_come_back_as_float():
    spec = parse(good(c_s_ff=1000, noise_budget_uv=100, clock_mhz=2))
    assert all(type(getattr(spec, key)) is float for key in KEYS[2:])


def test_spec_is_frozen():
    spec = parse(good())
    with pytest.raises(AttributeError):
        spec.c_s_ff = 2000.0


# REFUSED FILES

FILE_CASES = [
    ("unknown_kit.yaml", ["kit", "'nokit'", "ihp-sg13g2, sky130A"]),
    ("sky130_at_1v2.yaml", ["supply_v", "1.2 V", "sky130A", "1.8 V"]),
    ("ihp_at_1v8.yaml", ["supply_v", "1.8 V", "ihp-sg13g2", "1.2 V"]),
    ("garbled.yaml", ["garbled YAML", "line 4"]),
    ("two_documents.yaml", ["garbled YAML", "single document"]),
    ("not_text.yaml", ["garbled YAML"]),
    ("repeated_key.yaml", ["garbled YAML", "'clock_mhz' twice"]),
    ("top_list.yaml", ["top level must be a mapping", "not list"]),
    ("empty.yaml", ["empty", "noise_budget_uv"]),
    ("comment_only.yaml", ["empty", "block"]),
    ("unknown_key.yaml", ["'gain_db'", "known keys: " + ", ".join(KEYS)]),
    ("wrong_type.yaml", ["clock_mhz", "must be a number", "0.1 to 20 MHz", "str '2'", "without quotes"]),
    ("exponent.yaml", ["c_s_ff", "str '1e3'", "1.0e+3", "100 to 10000 fF"]),
    ("missing_key.yaml", ["missing key noise_budget_uv", "1 to 10000 uV"]),
    ("clock_too_fast.yaml", ["clock_mhz 25", "0.1 to 20 MHz"]),
]


@pytest.mark.parametrize("name,words", FILE_CASES, ids=[name for name, _ in FILE_CASES])
def test_bad_file_is_refused(name, words):
    path = CASES / name
    with pytest.raises(SpecError) as caught:
        load(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: ")
    for word in words:
        assert word in message, message


def test_every_case_file_is_used():
    assert sorted(p.name for p in CASES.glob("*.yaml")) == sorted(name for name, _ in FILE_CASES)


@pytest.mark.parametrize("name", [name for name, _ in FILE_CASES])
def test_bad_file_leaves_no_file_behind(name, tmp_path):
    copy = tmp_path / name
    shutil.copyfile(CASES / name, copy)
    before_copy = sorted(os.listdir(tmp_path))
    before_cases = sorted(os.listdir(CASES))
    with pytest.raises(SpecError):
        load(copy)
    with pytest.raises(SpecError):
        load(CASES / name)
    assert sorted(os.listdir(tmp_path)) == before_copy
    assert sorted(os.listdir(CASES)) == before_cases
    assert copy.read_bytes() == (CASES / name).read_bytes()


def test_missing_file_is_refused(tmp_path):
    path = tmp_path / "absent.yaml"
    with pytest.raises(SpecError, match="absent.yaml: spec file not found"):
        load(path)
    assert os.listdir(tmp_path) == []


def test_directory_is_refused(tmp_path):
    with pytest.raises(SpecError, match="can't be read"):
        load(tmp_path)


# KIT, BLOCK AND SUPPLY

@pytest.mark.parametrize("value", ["nokit", "SKY130A", "", None, 130, ["sky130A"]])
def test_unknown_kit_lists_the_kits(value):
    mapping = good()
    mapping["kit"] = value
    refused(mapping, "kit", "known kits: ihp-sg13g2, sky130A")


@pytest.mark.parametrize("value", ["quantizer", "", None, 1, True])
def test_unknown_block_lists_the_blocks(value):
    refused(good(block=value), "block", "known blocks: " + ", ".join(BLOCKS))


@pytest.mark.parametrize("kit_name,other", [("sky130A", 1.2), ("ihp-sg13g2", 1.8)])
def test_supply_of_the_other_kit_is_refused(kit_name, other):
    vdd = KITS[kit_name].vdd
    refused(good(kit_name, supply_v=other), "supply_v", kit_name, f"{vdd:g} V")


@pytest.mark.parametrize("kit_name", sorted(KITS))
def test_supply_tolerance(kit_name):
    vdd = KITS[kit_name].vdd
    for value in (vdd + 0.9e-9, vdd - 0.9e-9):
        assert parse(good(kit_name, supply_v=value)).supply_v == value
    for value in (vdd + 1.1e-9, vdd - 1.1e-9, math.nan, math.inf, -math.inf, 0, 10**400):
        refused(good(kit_name, supply_v=value), "supply_v", f"{vdd:g} V")


def test_integer_supply_is_read_as_a_number():
    refused(good(supply_v=1), "supply_v 1 V is not the supply")


# MISSING, UNKNOWN AND WRONG KEYS

@pytest.mark.parametrize("key", KEYS)
def test_missing_key_is_named(key):
    mapping = good()
    del mapping[key]
    message = refused(mapping, f"missing key {key} (")
    if key in RANGES:
        low, high, _ = RANGES[key]
        assert f"{low:g} to {high:g}" in message


def test_two_missing_keys_are_both_named():
    for order in (("clock_mhz", "kit"), ("kit", "clock_mhz")):
        mapping = good()
        for key in order:
            del mapping[key]
        refused(mapping, "missing keys", "kit (", "clock_mhz (")


def test_unknown_keys_are_named_in_either_order():
    for extra in ({"gain_db": 40, "vdd": 1.2}, {"vdd": 1.2, "gain_db": 40}):
        refused(good() | extra, "unknown keys", "'gain_db'", "'vdd'", "known keys: " + ", ".join(KEYS))


def test_key_that_is_not_a_string_is_unknown():
    refused(good() | {1: 2}, "unknown key 1;")


def test_unknown_key_wins_over_missing_key():
    mapping = good()
    mapping["clock_MHz"] = mapping.pop("clock_mhz")
    refused(mapping, "unknown key 'clock_MHz'", "clock_mhz")


NUMERIC = ["supply_v", *RANGES, "output_range_v"]


@pytest.mark.parametrize("key", NUMERIC)
@pytest.mark.parametrize("value", ["2", "", True, False, None, [1.0], {"v": 1.0}],
                         ids=["string", "blank", "true", "false", "null", "list", "mapping"])
def test_wrong_type_is_refused(key, value):
    refused(good(**{key: value}), key, "must be a number")


@pytest.mark.parametrize("value", [None, "block: integrator", ["block", "integrator"], 3])
def test_top_level_must_be_a_mapping(value):
    refused(value, "top level must be a mapping")


# RANGES

def limit_cases():
    for key, (low, high, _) in RANGES.items():
        for limit, outward in ((low, -math.inf), (high, math.inf)):
            yield key, limit, outward


@pytest.mark.parametrize("key,limit,outward", list(limit_cases()),
                         ids=[f"{key}-{limit:g}" for key, limit, _ in limit_cases()])
def test_range_limit(key, limit, outward):
    assert getattr(parse(good(**{key: limit})), key) == limit
    inward = math.nextafter(limit, -outward)
    assert getattr(parse(good(**{key: inward})), key) == inward
    low, high, _ = RANGES[key]
    refused(good(**{key: math.nextafter(limit, outward)}), key, "out of range", f"{low:g} to {high:g}")


@pytest.mark.parametrize("key", RANGES)
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, 0, -1, 10**400])
def test_range_refuses_odd_values(key, value):
    refused(good(**{key: value}), key, "out of range")


def test_integer_limits_pass():
    spec = parse(good(c_s_ff=100, noise_budget_uv=10000, clock_mhz=20, cs_over_ci=2))
    assert (spec.c_s_ff, spec.noise_budget_uv, spec.clock_mhz, spec.cs_over_ci) == (100, 10000, 20, 2)


@pytest.mark.parametrize("kit_name,quarter", [("ihp-sg13g2", 0.3), ("sky130A", 0.45)])
def test_output_range_is_a_quarter_of_the_supply(kit_name, quarter):
    assert parse(good(kit_name, output_range_v=quarter)).output_range_v == quarter
    assert parse(good(kit_name, output_range_v=math.nextafter(0.0, 1.0))).output_range_v > 0
    for value in (math.nextafter(quarter, 1.0), 0, 0.0, -0.0, -0.1, math.nan, math.inf, 10**400):
        refused(good(kit_name, output_range_v=value), "output_range_v", "out of range", f"at most {quarter:g} V")


def test_output_range_limit_follows_the_kit():
    # 0.4 V fits the 1.8 V supply but not the 1.2 V one
    assert parse(good("sky130A", output_range_v=0.4)).output_range_v == 0.4
    refused(good("ihp-sg13g2", output_range_v=0.4), "output_range_v", "0.3 V")


def test_supply_within_tolerance_does_not_move_the_output_limit():
    refused(good(supply_v=1.2 + 0.9e-9, output_range_v=0.3 + 0.2e-9), "output_range_v")


def test_derived_values():
    spec = parse(good(c_s_ff=500, cs_over_ci=0.25, clock_mhz=4))
    assert spec.c_i_ff == pytest.approx(2000.0)
    assert spec.period_ns == pytest.approx(250.0)
