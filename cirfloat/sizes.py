import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import yaml

GRID = 0.005    # layout grid, um


class SizesError(ValueError):
    pass


@dataclass(frozen=True)
class CoreSizes:
    input_n: tuple          # (w, l) in um, per half
    input_p: tuple
    input_units: int        # common-centroid pieces per input device
    replica_source: tuple   # long PMOS that sets the replica current, per device of the stack
    replica_stack: int      # PMOS in series for the replica current
    replica_n: tuple        # diode that gives VBN
    replica_mirror: tuple   # NMOS that pulls the PMOS diode
    replica_p: tuple        # diode that gives VBP
    rail_n: tuple           # reservoir to RN
    rail_p: tuple           # reservoir to RP
    charge_n: tuple         # reservoir bottom plate to VSS
    charge_p: tuple         # reservoir top plate to VDD
    gate_n: tuple           # transmission gate from a gate to its bias, NMOS side
    gate_p: tuple
    out_n: tuple            # transmission gate from an output to VCM
    out_p: tuple
    c_c: float              # fF, per gate
    c_res: float            # fF, per reservoir
    c_load: float           # fF, C_SNC + C_CLS on each output
    c_c_units: int          # squares in parallel per C_C
    c_c_side: float         # um, side of each square
    c_res_units: int        # squares in parallel per reservoir
    c_res_side: float

    def as_mapping(self):
        return {name: list(value) if isinstance(value, tuple) else value for name, value in asdict(self).items()}


def from_mapping(mapping, source="sizes"):
    if not isinstance(mapping, dict):
        raise SizesError(f"{source}: the sizes are not a mapping")
    names = [item.name for item in fields(CoreSizes)]
    missing = [name for name in names if name not in mapping]
    unknown = [name for name in mapping if name not in names]
    if missing or unknown:
        raise SizesError(f"{source}: missing {', '.join(missing) or 'nothing'}; unknown {', '.join(unknown) or 'nothing'}")
    values = {}
    for name in names:
        value = mapping[name]
        if isinstance(value, list):
            if len(value) != 2 or not all(_positive(item) for item in value):
                raise SizesError(f"{source}: {name} = {value!r} is not a (w, l) pair of positive numbers")
            value = tuple(float(item) for item in value)
        elif name in ("input_units", "replica_stack", "c_c_units", "c_res_units"):
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise SizesError(f"{source}: {name} = {value!r} is not a positive count")
        elif not _positive(value):
            raise SizesError(f"{source}: {name} = {value!r} is not a positive number")
        values[name] = value
    return CoreSizes(**values)


def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def read_yaml(path, error=SizesError):
    """The YAML of a sheet or sizes file; a missing or garbled file raises error."""
    path = Path(path)
    try:
        return yaml.safe_load(path.read_text())
    except OSError as problem:
        raise error(f"{path}: {problem.strerror}; run make size") from None
    except yaml.YAMLError as problem:
        raise error(f"{path}: garbled YAML ({problem})") from None


def load(path):
    """Core sizes from a predicted sheet (its sizes: core: block) or a bare sizes file."""
    path = Path(path)
    data = read_yaml(path)
    if isinstance(data, dict) and isinstance(data.get("sizes"), dict) and "core" in data["sizes"]:
        data = data["sizes"]["core"]
    return from_mapping(data, str(path))


INTEGRATOR_SWITCHES = ("input", "top_plate", "transfer", "cls_reset", "cls_estimate", "cls_series", "snc", "estimate")
INTEGRATOR_UNITS = ("c_s", "c_snc", "c_cls", "c_i")


@dataclass(frozen=True)
class IntegratorSizes:
    unit_side: float        # um, side of the unit capacitor
    units: dict             # unit counts per half: c_s, c_snc, c_cls, c_i
    switches: dict          # um, width of each device of a transmission gate
    switch_length: float    # um


def integrator_from_mapping(mapping, source="sizes"):
    if not isinstance(mapping, dict):
        raise SizesError(f"{source}: the integrator sizes are not a mapping")
    side = mapping.get("unit_side_um")
    units = mapping.get("units")
    switches = mapping.get("switches_um")
    if not _positive(side):
        raise SizesError(f"{source}: unit_side_um = {side!r} is not a positive number")
    if not isinstance(units, dict) or not isinstance(switches, dict):
        raise SizesError(f"{source}: the integrator sizes need units and switches_um mappings")
    unknown = [name for name in units if name not in INTEGRATOR_UNITS]
    unknown += [name for name in switches if name not in (*INTEGRATOR_SWITCHES, "switch_length")]
    if unknown:
        raise SizesError(f"{source}: the integrator sizes have unknown entries {', '.join(map(str, unknown))}")
    missing = [name for name in INTEGRATOR_UNITS if name not in units]
    missing += [name for name in (*INTEGRATOR_SWITCHES, "switch_length") if name not in switches]
    if missing:
        raise SizesError(f"{source}: the integrator sizes lack {', '.join(missing)}")
    for name in INTEGRATOR_UNITS:
        count = units[name]
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise SizesError(f"{source}: units {name} = {count!r} is not a positive count")
    for name in (*INTEGRATOR_SWITCHES, "switch_length"):
        if not _positive(switches[name]):
            raise SizesError(f"{source}: switch {name} = {switches[name]!r} is not a positive width")
    return IntegratorSizes(float(side), {name: units[name] for name in INTEGRATOR_UNITS},
                           {name: float(switches[name]) for name in INTEGRATOR_SWITCHES},
                           float(switches["switch_length"]))


def load_integrator(path):
    """Integrator sizes from a predicted sheet (its sizes: integrator: block)."""
    path = Path(path)
    data = read_yaml(path)
    if not (isinstance(data, dict) and isinstance(data.get("sizes"), dict) and "integrator" in data["sizes"]):
        raise SizesError(f"{path}: no sizes: integrator: block; run make size")
    return integrator_from_mapping(data["sizes"]["integrator"], str(path))
