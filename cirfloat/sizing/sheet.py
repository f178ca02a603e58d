import math
import re
import tomllib
from pathlib import Path

import yaml

from ..files import write_together
from ..kits import kit as lookup_kit
from ..spec import TARGETS
from .checks import headline, verdict
from .constants import NEXT_STAGE_FF

ROOT = Path(__file__).resolve().parent.parent.parent


def targets(spec, root=None):
    """The targets of a sizing: each optional target of the spec, or else its row's limit in the
    kit's signoff configuration, with the SNC product window and the gain margin."""
    kit = lookup_kit(spec.kit)
    path = Path(root or ROOT) / "signoff" / f"fia_{kit.short}.toml"
    if not path.is_file():
        raise ValueError(f"{path}: the signoff configuration that holds the limits is missing")
    rows = {row.get("name"): row for row in _config_rows(path, Path(root or ROOT))}

    def limit(name, bound):
        value = rows.get(name, {}).get(bound)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: row {name} has no {bound} limit for the sizing to aim at")
        return float(value)

    found = {}
    for key, (*_, row, bound) in TARGETS.items():
        value = spec.target(key)
        found[key] = value if value is not None else limit(row, bound)
    found["snc_product"] = (limit("snc_match", "min"), limit("snc_match", "max"))
    states = (rows.get("cls_gain", {}).get("at") or {}).get("vstate")
    if not isinstance(states, list) or not states or not all(
            isinstance(state, (int, float)) and not isinstance(state, bool) and math.isfinite(state) for state in states):
        raise ValueError(f"{path}: row cls_gain has no list of output states (at = {{vstate = [...]}})")
    found["cls_states"] = tuple(float(state) for state in states)
    found["gain_margin_db"] = spec.gain_margin_db
    return found


SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", re.I)
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_value(value):
    """A number as ngspice reads it in a .param, from a TOML number or a string such as '1.8p'."""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        number = float(value)
    else:
        match = SPICE_NUMBER.fullmatch(value) if isinstance(value, str) else None
        if not match:
            raise ValueError(f"{value!r} is not a SPICE number")
        number = float(match[1]) * SPICE_SCALE.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(number):
        raise ValueError(f"{value!r} is not a finite number")
    return number


def _config_rows(path, root, seen=()):
    if path in seen:
        raise ValueError(f"{path}: includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise ValueError(f"{path}: can't read the configuration: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not valid TOML: {error}") from error
    rows = list(data.get("spec", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += _config_rows(Path(root) / name, root, (*seen, path))
    return rows


def load_rows(kit_name, root=None):
    """{row: {"at": {"cl": as written}, "load_ff": load}} for every row of the kit's signoff configuration
    that runs the core_gain bench at another load through at = {cl = [...]}."""
    kit = lookup_kit(kit_name)
    root = Path(root or ROOT)
    path = root / "signoff" / f"fia_{kit.short}.toml"
    if not path.is_file():
        return {}
    found = {}
    for row in _config_rows(path, root):
        at = row.get("at") or {}
        if not str(row.get("figure", "")).startswith("core_gain.") or "cl" not in at:
            continue
        name = row.get("name")
        values = at["cl"] if isinstance(at["cl"], list) else [at["cl"]]
        # One load per row, so that each row's prediction names exactly one run folder
        if len(at) != 1 or len(values) != 1:
            raise ValueError(f"{path}: row {name} must set cl alone, to one load, not {at!r}")
        if name in found:
            raise ValueError(f"{path}: row {name} is written twice")
        farads = spice_value(values[0])
        if not 1e-15 <= farads <= 1e-10:
            raise ValueError(f"{path}: row {name} sets cl = {values[0]!r}, which is not a load in fF to pF")
        found[name] = {"at": {"cl": values[0]}, "load_ff": round(farads * 1e15, 6)}
    return found


def _plain(value):
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if hasattr(value, "item"):
        return _plain(value.item())
    if isinstance(value, float):
        return round(float(value), 6) if math.isfinite(value) else str(value)
    return value


def sheet(result):
    kit = lookup_kit(result.kit)
    decided = result.verdict or verdict(result.checks)
    return {
        "kit": kit.name,
        "spec": result.spec.path,
        "signoff": f"fia_{kit.short}",
        "verdict": dict(decided, headline=headline(decided)),
        "clock_mhz": result.spec.clock_mhz,
        "period_ns": result.spec.period_ns,
        "next_stage_ff": NEXT_STAGE_FF,
        "output_range_v": result.spec.output_range_v,
        "targets": {key: list(value) if isinstance(value, tuple) else value for key, value in result.aims.items()},
        "figures": result.figures,
        "sizes": {"core": result.sizes.as_mapping(), "integrator": result.integrator},
        "phases_ns": result.phases,
        "snc_closure": result.snc_closure,
        "corners": result.corners,
        "checks": result.checks,
        "seconds": result.seconds,
    }


def write(result, folder, command=None):
    """Writes predicted.yaml and predicted.md into folder, each through a temporary file. command is
    the command line that is recorded in both, by default the size command on the spec alone."""
    data = _plain(sheet(result))
    command = command or f"python -m cirfloat size {result.spec.path}"
    header = f"# generated by {command}; do not edit\n"
    texts = {"predicted.md": table(data, command),
             "predicted.yaml": header + yaml.safe_dump(data, sort_keys=False, width=120)}
    write_together(folder, texts)
    return Path(folder) / "predicted.yaml"


def table(data, command=None):
    corners = list(data["corners"])
    command = command or f"python -m cirfloat size {data['spec']}"
    said = data["verdict"]["headline"]
    lines = [f"**{said[0].upper()}{said[1:]}.**", "",
             f"# Predicted figures, {data['kit']}", "",
             f"Generated by `{command}`; do not edit. Gains are signed, in V/V "
             "unless marked dB. A factor is the stated agreement with the measurement in signed linear units; "
             "a bound holds a figure that centres on zero.", "",
             "| figure | row | unit | " + " | ".join(corners) + " | factor or bound |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    for figure in data["figures"]:
        agreement = f"x{figure['factor']}" if "factor" in figure else f"+/-{figure['bound']}"
        values = " | ".join(f"{figure['predicted'][corner]:.4g}" for corner in corners)
        lines.append(f"| {figure['name']} | {figure['row']} | {figure['unit']} | {values} | {agreement} |")

    lines += ["", "## Per corner", "", "| quantity | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    rows = data["corners"]
    for key in rows[corners[0]]:
        first = rows[corners[0]][key]
        if isinstance(first, dict):
            for inner in first:
                values = " | ".join(f"{rows[corner][key][inner]:.4g}" for corner in corners)
                lines.append(f"| {key} {inner} | {values} |")
        else:
            lines.append(f"| {key} | " + " | ".join(f"{rows[corner][key]:.4g}" for corner in corners) + " |")

    lines += ["", "## Checks", "", "A missed limit check makes the spec infeasible; stretch and engine checks gate nothing.",
              "", "| check | kind | value | limit | unit | result |", "|---|---|---|---|---|---|"]
    for check in data["checks"]:
        sense = ">=" if check["sense"] == "min" else "<="
        lines.append(f"| {check['name']} | {check.get('kind', 'limit')} | {check['value']:.4g} | {sense} "
                     f"{check['limit']} | {check['unit']} | {'met' if check['ok'] else 'MISSED'} |")

    core = data["sizes"]["core"]
    lines += ["", "## Core sizes", "", "| part | value |", "|---|---|"]
    for key, value in core.items():
        lines.append(f"| {key} | {value} |")
    integrator = data["sizes"]["integrator"]
    lines += ["", "## Integrator", "", "| part | value |", "|---|---|"]
    for key, value in integrator.items():
        lines.append(f"| {key} | {value} |")
    lines += ["", "## Run time (s)", "", "| step | seconds |", "|---|---|"]
    lines += [f"| {key} | {value} |" for key, value in data["seconds"].items()]
    return "\n".join(lines) + "\n"
