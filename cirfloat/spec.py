import math
from collections.abc import Mapping
from dataclasses import dataclass

import yaml

from cirfloat.kits import KITS

BLOCKS = ("integrator",)

# key -> (low, high, unit), both limits inclusive
RANGES = {
    "clock_mhz": (0.1, 20.0, "MHz"),
    "c_s_ff": (100.0, 10000.0, "fF"),
    "cs_over_ci": (0.05, 2.0, ""),
    "noise_budget_uv": (1.0, 10000.0, "uV"),
}

# Optional targets: key -> (low, high, unit, row of the kit's signoff configuration, its bound). A
# spec that leaves one out takes the row's limit.
TARGETS = {
    "supply_ua": (1.0, 1000.0, "uA", "supply_current", "max"),
    "cls_gain_db": (20.0, 80.0, "dB", "cls_gain", "min"),
    "loop_gain_db": (20.0, 80.0, "dB", "loop_dc_gain", "min"),
    "fia_gain_db": (6.0, 40.0, "dB", "fia_gain", "min"),
    "core_gain_db": (6.0, 40.0, "dB", "core_gain", "min"),
    "offset_mv": (1.0, 100.0, "mV", "offset", "max"),
}
# The margin that the search keeps above the cls_gain target
GAIN_MARGIN = ("gain_margin_db", 0.0, 10.0, "dB", 1.0)

OUTPUT_RANGE_SHARE = 0.25    # of the supply, upper limit of output_range_v
SUPPLY_TOLERANCE_V = 1e-9

KEYS = (
    "block",
    "kit",
    "supply_v",
    "clock_mhz",
    "c_s_ff",
    "cs_over_ci",
    "output_range_v",
    "noise_budget_uv",
)
OPTIONAL = (*TARGETS, GAIN_MARGIN[0])


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Spec:
    path: str
    block: str
    kit: str
    supply_v: float
    clock_mhz: float
    c_s_ff: float
    cs_over_ci: float
    output_range_v: float
    noise_budget_uv: float
    targets: tuple = ()         # (key, value) of the optional targets that the spec sets
    gain_margin_db: float = GAIN_MARGIN[4]

    def target(self, key):
        return dict(self.targets).get(key)

    @property
    def c_i_ff(self):
        return self.c_s_ff / self.cs_over_ci

    @property
    def period_ns(self):
        return 1000.0 / self.clock_mhz


# PyYAML keeps the last of two equal keys without a word, so a repeated key is refused here.
class _Loader(yaml.SafeLoader):
    def construct_mapping(self, node, deep=False):
        seen = set()
        for key_node, _ in node.value:
            if key_node.tag == "tag:yaml.org,2002:merge":
                continue
            key = self.construct_object(key_node, deep=deep)
            try:
                repeated = key in seen
            except TypeError:
                continue
            if repeated:
                raise yaml.constructor.ConstructorError(
                    "while reading a mapping", node.start_mark,
                    f"found the key {key!r} twice", key_node.start_mark)
            seen.add(key)
        return super().construct_mapping(node, deep)


def load(path):
    source = str(path)
    try:
        with open(path, "rb") as stream:
            data = yaml.load(stream, Loader=_Loader)
    except FileNotFoundError:
        raise SpecError(f"{source}: spec file not found") from None
    except OSError as error:
        raise SpecError(f"{source}: spec file can't be read: {error.strerror or error}") from None
    except yaml.YAMLError as error:
        raise SpecError(f"{source}: garbled YAML: {error}") from None
    if data is None:
        raise SpecError(f"{source}: spec file is empty; it must set {_listing(KEYS)}")
    return parse(data, source)


def parse(mapping, source="<spec>"):
    if not isinstance(mapping, Mapping):
        raise SpecError(f"{source}: the top level must be a mapping of the keys "
                        f"{_listing(KEYS)}, not {_kind(mapping)}")

    # KEYS
    unknown = [key for key in mapping if key not in KEYS and key not in OPTIONAL]
    if unknown:
        names = ", ".join(repr(key) for key in unknown)
        plural = "s" if len(unknown) > 1 else ""
        raise SpecError(f"{source}: unknown key{plural} {names}; known keys: {_listing(KEYS)}; "
                        f"optional keys: {_listing(OPTIONAL)}")
    missing = [key for key in KEYS if key not in mapping]
    if missing:
        names = ", ".join(f"{key} ({_allowed(key)})" for key in missing)
        plural = "s" if len(missing) > 1 else ""
        raise SpecError(f"{source}: missing key{plural} {names}")

    # BLOCK AND KIT
    block = mapping["block"]
    if not isinstance(block, str) or block not in BLOCKS:
        raise SpecError(f"{source}: block {_shown(block)} is not known; known blocks: {_listing(BLOCKS)}")
    kit_name = mapping["kit"]
    if not isinstance(kit_name, str) or kit_name not in KITS:
        raise SpecError(f"{source}: kit {_shown(kit_name)} is not known; known kits: {_listing(sorted(KITS))}")
    vdd = KITS[kit_name].vdd

    # SUPPLY
    supply = _number(mapping, "supply_v", source)
    if not vdd - SUPPLY_TOLERANCE_V <= supply <= vdd + SUPPLY_TOLERANCE_V:
        raise SpecError(f"{source}: supply_v {_shown(supply)} V is not the supply of kit {kit_name}, "
                        f"which is {vdd:g} V")

    # RANGES
    values = {}
    for key, (low, high, _) in RANGES.items():
        value = _number(mapping, key, source)
        if not low <= value <= high:
            raise SpecError(f"{source}: {key} {_shown(value)} is out of range {_allowed(key)}")
        values[key] = float(value)

    # Compared with the kit's own supply, so a supply_v within the tolerance moves no limit.
    output_range = _number(mapping, "output_range_v", source)
    if not 0 < output_range <= vdd * OUTPUT_RANGE_SHARE:
        raise SpecError(f"{source}: output_range_v {_shown(output_range)} is out of range "
                        f"{_allowed('output_range_v', vdd)}")

    # OPTIONAL TARGETS
    targets = []
    for key, (low, high, *_) in TARGETS.items():
        if key in mapping:
            value = _number(mapping, key, source)
            if not low <= value <= high:
                raise SpecError(f"{source}: {key} {_shown(value)} is out of range {_allowed(key)}")
            targets.append((key, float(value)))
    margin_key, low, high, _, default = GAIN_MARGIN
    margin = _number(mapping, margin_key, source) if margin_key in mapping else default
    if not low <= margin <= high:
        raise SpecError(f"{source}: {margin_key} {_shown(margin)} is out of range {_allowed(margin_key)}")

    return Spec(
        path=source,
        block=block,
        kit=kit_name,
        supply_v=float(supply),
        output_range_v=float(output_range),
        targets=tuple(targets),
        gain_margin_db=float(margin),
        **values,
    )


def _number(mapping, key, source):
    value = mapping[key]
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return value
    hint = ""
    if isinstance(value, str) and _reads_as_number(value):
        if "e" in value.lower():
            hint = "; YAML reads an exponent as a number only with a dot and a sign (1.0e+3, not 1e3)"
        else:
            hint = "; write it without quotes"
    raise SpecError(f"{source}: {key} must be a number ({_allowed(key)}), not {_kind(value)}{hint}")


def _reads_as_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def _allowed(key, vdd=None):
    if key == "block":
        return f"one of {_listing(BLOCKS)}"
    if key == "kit":
        return f"one of {_listing(sorted(KITS))}"
    if key == "supply_v":
        supplies = ", ".join(f"{kit.vdd:g} V for {name}" for name, kit in sorted(KITS.items()))
        return f"the kit's supply, {supplies}"
    if key == "output_range_v":
        if vdd is None:
            return "greater than 0 V and at most a quarter of the supply"
        return f"greater than 0 V and at most {vdd * OUTPUT_RANGE_SHARE:g} V, a quarter of the {vdd:g} V supply"
    if key in TARGETS:
        low, high, unit, row, _ = TARGETS[key]
        return f"{low:g} to {high:g} {unit}, or left out for the limit of row {row}"
    if key == GAIN_MARGIN[0]:
        _, low, high, unit, default = GAIN_MARGIN
        return f"{low:g} to {high:g} {unit}, {default:g} when left out"
    low, high, unit = RANGES[key]
    return f"{low:g} to {high:g}" + (f" {unit}" if unit else "")


def _listing(names):
    return ", ".join(names)


def _kind(value):
    if value is None:
        return "an empty value"
    return f"{type(value).__name__} {_shown(value)}"


def _shown(value):
    text = repr(value)
    return text if len(text) <= 40 else text[:37] + "..."
