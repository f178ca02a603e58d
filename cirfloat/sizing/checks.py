import math

from ..spec import TARGETS
from .constants import SNC_UNIT_MISS, counted
from .core import SizingError

SUPPLY_ROW_CLOCK_MHZ = 2.0      # clock of the supply_current row of both kits
REQUIRED_UNITS = {"output_range_v": "V", "noise_budget_uv": "uV"}
SUMMARY = ("name", "value", "limit", "sense", "unit", "keys", "target_from")


def judge(value, limit, sense):
    """True when value meets a lower (min) or upper (max) limit; a value that is not finite fails."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense {sense!r} is neither min nor max")
    if not math.isfinite(value):
        return False
    return bool(value >= limit if sense == "min" else value <= limit)


def decibels(value):
    """Gain in dB; a gain that is not a positive number reads as minus infinity."""
    return 20 * math.log10(value) if math.isfinite(value) and value > 0 else -math.inf


def intrinsic_need(target_db, beta1, beta2):
    """Gain A that both CLS phases must hold for A_eff to reach the target,
    from 1 + beta1*A_eff = (1 + beta1*A)*(1 + beta2*A)."""
    if not (0 < beta1 <= 1 and 0 < beta2 <= 1) or not math.isfinite(target_db):
        raise SizingError(f"beta1 {beta1!r} and beta2 {beta2!r} must lie in (0, 1], and the target must be finite")
    target = 10 ** (target_db / 20)
    a, b, c = beta1 * beta2, beta1 + beta2, -beta1 * target
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def target_from(spec, key, value):
    """Where the target of a spec key comes from, for example '15 uA from the supply_current row at 2 MHz'."""
    if key not in TARGETS:
        return f"{value:g} {REQUIRED_UNITS[key]} in the spec"
    _, _, unit, row, _ = TARGETS[key]
    if spec.target(key) is not None:
        return f"{value:g} {unit} in the spec"
    text = f"{value:g} {unit} from the {row} row"
    if key != "supply_ua":
        return text
    # The supply row is written for one clock and is not scaled with it, so a spec at another
    # clock must set supply_ua to move the target
    text += f" at {SUPPLY_ROW_CLOCK_MHZ:g} MHz"
    if not math.isclose(spec.clock_mhz, SUPPLY_ROW_CLOCK_MHZ):
        text += f", not scaled to the {spec.clock_mhz:g} MHz clock"
    return text


def run(result):
    """Checks the predicted corners of a sizing against its targets, and decides the verdict.

    A missed limit check makes the spec infeasible. Stretch checks follow the stretch rows, and
    engine checks the engine's own design rules; both are reported and gate nothing.
    """
    spec, aims, per_corner = result.spec, result.aims, result.corners

    def each(key):
        return {name: row[key] for name, row in per_corner.items()}

    def check(name, value, limit, sense, unit_text, kind="limit", keys=(), source=None):
        entry = {"name": name, "kind": kind, "value": round(float(value), 4), "limit": round(limit, 4),
                 "sense": sense, "unit": unit_text, "ok": judge(value, limit, sense)}
        if keys:
            entry.update(keys=list(keys), target_from=source or target_from(spec, keys[0], limit))
        result.checks.append(entry)

    # LIMIT CHECKS
    cls_target = aims["cls_gain_db"] + aims["gain_margin_db"]
    cls_source = f"{target_from(spec, 'cls_gain_db', aims['cls_gain_db'])} plus a {aims['gain_margin_db']:g} dB margin"
    # The search sizes for the finite-gain form of the open-loop phase gains, which reads 2 to 3 times
    # under the schematic; it stays the floor, so that no reservoir falls below the charge that the
    # schematic has passed with. The loop model then holds cls_gain and the loop with the margin.
    check("worst cls_gain, finite-gain form (dB)", min(decibels(v) for v in each("a_eff_finite_gain").values()),
          cls_target, "min", "dB", keys=("cls_gain_db", "gain_margin_db"), source=cls_source)
    check("worst cls_gain, loop model (dB)", min(decibels(v) for v in each("a_eff").values()), cls_target,
          "min", "dB", keys=("cls_gain_db", "gain_margin_db"), source=cls_source)
    loop_target = aims["loop_gain_db"] + aims["gain_margin_db"]
    loop_source = (f"{target_from(spec, 'loop_gain_db', aims['loop_gain_db'])} plus a "
                   f"{aims['gain_margin_db']:g} dB margin")
    check("worst loop DC gain, loop model (dB)", min(each("loop_dc_gain_db").values()), loop_target, "min", "dB",
          keys=("loop_gain_db", "gain_margin_db"), source=loop_source)
    check("worst PH_SNC gain (dB)", min(decibels(abs(row["a_snc"])) for row in per_corner.values()),
          aims["fia_gain_db"], "min", "dB", keys=("fia_gain_db",))
    check("worst core gain (dB)", min(decibels(abs(v)) for v in each("core_gain").values()), aims["core_gain_db"],
          "min", "dB", keys=("core_gain_db",))
    check("supply current", max(v["supply_ua"]["total"] for v in per_corner.values()), aims["supply_ua"], "max", "uA",
          keys=("supply_ua",))
    check("offset 3 sigma, PH_SNC low", max(each("offset_3sigma_mv").values()), aims["offset_mv"], "max", "mV",
          keys=("offset_mv",))
    check("output range headroom", min(each("headroom_v").values()), spec.output_range_v, "min", "V",
          keys=("output_range_v",))
    check("noise with SNC", max(v["noise_uv"]["with_snc"] for v in per_corner.values()), spec.noise_budget_uv,
          "max", "uV", keys=("noise_budget_uv",))

    # STRETCH CHECKS
    low, high = aims["snc_product"]
    check("least SNC product", min(each("snc_product").values()), low, "min", "", kind="stretch")
    check("greatest SNC product", max(each("snc_product").values()), high, "max", "", kind="stretch")

    # ENGINE CHECKS
    # An A_eff that changes sign is an error that PH_A2 drives through zero; the loop is then
    # predicted at its magnitude, which reads a leak where the integrator may grow instead
    check("least signed A_eff of the loop model", min(each("a_eff_least_signed").values()), 0.0, "min", "V/V",
          kind="engine")
    closure = result.snc_closure
    check(f"C_SNC of {counted(closure['units'], 'unit')} against C_X/A_OP = "
          f"{counted(closure['units_target'], 'unit', '.3g')}, miss",
          abs(closure["miss"]), SNC_UNIT_MISS, "max", "", kind="engine")
    # Each phase ends held by gm/gds, so the intrinsic gain at the end of PH_A2 must carry A_eff
    # to the target on its own, with the design's feedback factors at each corner
    need = max(intrinsic_need(cls_target, row["beta1"], row["beta2"]) for row in per_corner.values())
    check("intrinsic gain at the end of PH_A2", min(each("intrinsic_gain_end_a2").values()), need, "min", "V/V",
          kind="engine")
    result.verdict = verdict(result.checks)


def shortfall(check):
    """How far a missed check lies from its limit, as a ratio of linear values (1 when met)."""
    value, limit = check["value"], check["limit"]
    if check["unit"] == "dB":
        value, limit = 10 ** (value / 20), 10 ** (limit / 20)
    if not math.isfinite(value):
        return math.inf
    if value <= 0 or limit <= 0:
        return 1 + abs(value - limit) / max(abs(limit), 1e-30)
    ratio = value / limit if check["sense"] == "max" else limit / value
    return max(1.0, ratio)


def verdict(checks):
    """Feasible when every limit check is met; otherwise the binding check is the missed limit
    check that lies farthest from its limit."""
    missed = [check for check in checks if check.get("kind", "limit") == "limit" and not check["ok"]]
    if not missed:
        return {"feasible": True, "binding": None, "missed": []}

    def summary(check):
        return {key: check[key] for key in SUMMARY if key in check}

    return {"feasible": False, "binding": summary(max(missed, key=shortfall)),
            "missed": [summary(check) for check in missed]}


def _against(check, words="against"):
    unit = "" if check["unit"] in ("", "dB") else f" {check['unit']}"
    bound = "at least" if check["sense"] == "min" else "at most"
    return f"{check['value']:g}{unit} {words} {bound} {check['limit']:g}{unit}"


def headline(result_verdict):
    """One line on the verdict of a sizing."""
    if result_verdict["feasible"]:
        return "feasible: every limit check is met"
    binding = result_verdict["binding"]
    text = f"infeasible: {binding['name']} binds, best {_against(binding, 'against a target of')}"
    keys = binding.get("keys", [])
    if keys:
        named = " and ".join(keys)
        text += (f"; spec key {named} sets this target" if len(keys) == 1 else
                 f"; spec keys {named} set this target")
        text += f" ({binding['target_from']})" if binding.get("target_from") else ""
    others = [check for check in result_verdict["missed"] if check["name"] != binding["name"]]
    if others:
        text += "; also missed: " + ", ".join(f"{check['name']} ({_against(check)})" for check in others)
    return text
