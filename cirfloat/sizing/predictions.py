import math
from dataclasses import replace

from .. import theory
from ..kits import kit as lookup_kit
from .constants import (BUFFER_SHARE, GAIN_FACTOR, NEXT_STAGE_FF, PARASITIC_OUT_FF, PARASITIC_SUM_FF,
                        PHASE_NET_WIRING_FF, PHASES, SUPPLY_FACTOR, UNBUILT_FACTOR, duration)
from .core import SizingError, phase_gain
from .loop import Network, cls_phases, state_curve
from .search import bias_key
from .switches import snc_plate

# The cls_gain figures are named after the output state of their run
STATE_NAMES = ("low", "mid", "high")


def bench_load_ff(sizes):
    """Load of the core_gain bench, C_SNC + C_CLS to whole fF with halves rounded up, as the
    template's round() writes it."""
    return float(math.floor(sizes.c_load + 0.5))


def _figure(result, name, row, unit, values, factor=None, bound=None, statistic=None, bench=None, at=None):
    entry = {"name": name, "row": row}
    if bench is not None:
        entry["bench"] = bench
    if at is not None:
        entry["at"] = dict(at)
    entry["unit"] = unit
    if factor is not None:
        entry["factor"] = factor
    else:
        entry["bound"] = round(bound, 4)
    if statistic is not None:
        entry["statistic"] = statistic
    entry["predicted"] = {corner: round(float(value), 4) for corner, value in values.items()}
    result.figures.append(entry)


def closed_loop_network(result, kit):
    """One half's capacitors and switches for the loop model, with the C_C bottom plates on X."""
    sizes, integrator = result.sizes, result.integrator
    unit = integrator["unit_ff"] * 1e-15
    units, switches = integrator["units"], integrator["switches_um"]
    plates = 2 * sizes.c_c_units * sizes.c_c_side ** 2 * kit.plate_field_af_um2 * 1e-18
    return Network(c_s=units["c_s"] * unit, c_i=units["c_i"] * unit, c_snc=units["c_snc"] * unit,
                   c_cls=units["c_cls"] * unit, c_c=sizes.c_c * 1e-15, c_sum=PARASITIC_SUM_FF * 1e-15 + plates,
                   c_out=PARASITIC_OUT_FF * 1e-15, c_next=NEXT_STAGE_FF * 1e-15,
                   transfer_um=switches["transfer"], snc_um=switches["snc"], estimate_um=switches["estimate"],
                   cls_estimate_um=switches["cls_estimate"], cls_series_um=switches["cls_series"])


def closed_loop(table, sizes, bias, network, states, phases, traces):
    """The loop model at each output state; a state and its mirror image give the same errors."""
    trajectories = {phase: (traces[name].time, traces[name].reservoir)
                    for phase, name in (("a1", "PH_A1"), ("a2", "PH_A2"))}
    middle = state_curve(table, sizes, bias, 0.0)
    found = {}
    for state in states:
        if -state in found:
            found[state] = found[-state]
            continue
        curves = {"a1": middle if state == 0 else state_curve(table, sizes, bias, abs(state)), "a2": middle}
        errors = cls_phases(table, sizes, bias, network, abs(state), phases, trajectories, curves)
        found[state] = errors
    return found


def worst_state(loop_states):
    """The output state whose A_eff is least in magnitude, and that A_eff with its sign.

    A negative A_eff is an error that PH_A2 has driven through zero. The loop is then taken at
    its magnitude, which the engine check on the sign reports.
    """
    if not loop_states:
        raise SizingError("the loop model was run at no output state")
    state = min(loop_states, key=lambda key: abs(loop_states[key].a_eff))
    return state, loop_states[state].a_eff


def predict(result, tables, biases, curves, network_rows, a_vt, row_loads=None):
    sizes, spec = result.sizes, result.spec
    key = bias_key(sizes)
    unit = result.integrator["unit_ff"]
    c_s = result.integrator["units"]["c_s"] * unit * 1e-15
    c_snc = result.integrator["units"]["c_snc"] * unit * 1e-15
    c_i = result.integrator["units"]["c_i"] * unit * 1e-15
    frequency = 1e9 / spec.period_ns
    # The core_gain bench is written with the load rounded to whole fF
    core_load = bench_load_ff(sizes) * 1e-15
    row_loads = row_loads or {}
    # The core_gain bench is written with the PH_SNC window of the sheet, after the SNC closure
    core_window = duration(result.phases, "PH_SNC")
    per_corner = {}
    row_gains = {row: {} for row in row_loads}
    states = result.aims.get("cls_states")
    if not states or len(states) != len(STATE_NAMES) or sorted(states) != list(states):
        raise SizingError(f"the cls_gain row must hold three rising output states, not {states!r}")
    network = closed_loop_network(result, lookup_kit(result.kit))
    for name, table in tables.items():
        bias, curve = biases[key, name], curves[key, name]
        net = network_rows[name]
        traces = {}
        for phase, load in (("PH_SNC", net["load_snc"]), ("PH_A1", net["load_a1"]), ("PH_A2", net["load_a2"]),
                            ("core", core_load)):
            window = core_window if phase == "core" else duration(result.phases, phase)
            traces[phase] = phase_gain(table, sizes, bias, sizes.c_res * 1e-15, load, window, curve=curve)
        result.traces.update({(name, phase): trace for phase, trace in traces.items()})
        core = traces["core"]
        swing = core.reservoir[0] - core.reservoir[-1]
        eq5 = theory.gain_eq5(sizes.c_res * 1e-15, swing / 2, core.n_eff, core_load, table.temp + 273.15)

        # Core bench at the rows' other loads, on the same reservoir and window
        for row, load in row_loads.items():
            row_gains[row][name] = phase_gain(table, sizes, bias, sizes.c_res * 1e-15, load["load_ff"] * 1e-15,
                                              core_window, curve=curve).gain

        # Supply terms, A
        reservoir = frequency * sum(traces[phase].charge for phase in ("PH_SNC", "PH_A1", "PH_A2"))
        switch_gates = 0.0
        short = table.lengths[0]
        gate_loads = [("nmos", sizes.rail_n, 2), ("pmos", sizes.rail_p, 2), ("nmos", sizes.charge_n, 2),
                      ("pmos", sizes.charge_p, 2), ("nmos", sizes.gate_n, 4), ("pmos", sizes.gate_p, 4),
                      ("nmos", sizes.out_n, 2), ("pmos", sizes.out_p, 2)]
        for switch, width in result.integrator["switches_um"].items():
            if switch != "switch_length":
                gate_loads += [("nmos", (width, short), 2), ("pmos", (width, short), 2)]
        for kind, size, count in gate_loads:
            switch_gates += count * table.value(kind, "cgg", size[0], short, table.vdd, 0.0)
        gates = frequency * table.vdd * switch_gates * (1 + BUFFER_SHARE)
        wiring = frequency * table.vdd * 2 * len(PHASES) * PHASE_NET_WIRING_FF * 1e-15
        replica_current = 2 * bias.current
        total = reservoir + gates + wiring + replica_current

        # Offset, input-referred, PH_SNC low, and with SNC through r
        w, l = sizes.input_n
        start = curve[1][0]
        share_n = start[1] / (start[1] + start[2])
        sigma = math.sqrt((share_n * a_vt["nmos"]) ** 2 + ((1 - share_n) * a_vt["pmos"]) ** 2) / math.sqrt(w * l)
        c_x_snc = result.snc_network(table, abs(traces["PH_SNC"].gain))
        plate = snc_plate(table, c_snc, result.integrator["switches_um"]["snc"])
        r = theory.offset_factor(plate, abs(traces["PH_SNC"].gain), c_x_snc)

        # Common-mode drift bound: half of each output reset switch's channel charge on the
        # load with no cancellation between NMOS and PMOS, and the rail switch leakage of a
        # phase spread over the reservoir
        vcm = table.vdd / 2
        injection = 0.0
        for kind, size in (("nmos", sizes.out_n), ("pmos", sizes.out_p)):
            vt = table.vt(kind, short, min(vcm, 0.9))
            injection += 0.5 * table.value(kind, "cgg", size[0], short, table.vdd - vcm, 0.0, vcm) * max(
                table.vdd - vcm - vt, 0.0)
        leakage = table.arrays["pmos_ioff_per_um"][0, 0] * sizes.rail_p[0] * duration(result.phases, "PH_A2")
        cm_drift = injection / net["load_snc"] + leakage / (sizes.c_res * 1e-15)

        # Output range at the end of PH_A2
        end = traces["PH_A2"]
        headroom = end.reservoir[-1] - 2 * end.end_vdsat

        # Noise, input-referred, differential; the FIA term already holds both halves
        gamma = core.n_eff / 2
        ktc = theory.ktc_v2(c_s, table.temp + 273.15)
        fia = theory.integrator_noise_v2(c_s, table.temp + 273.15, gamma)
        product = plate * abs(traces["PH_SNC"].gain) / c_x_snc
        residual = 2 * ktc * (1 - product) ** 2
        # CLS gain and loop. The finite-gain form of the open-loop phase gains is the search's
        # floor. The loop model gives A_eff at each output state, and the loop is taken at the
        # worst of them, because the transfer bench walks the output across every state.
        finite = theory.cls_gain(abs(traces["PH_A1"].gain), abs(traces["PH_A2"].gain), net["beta1"], net["beta2"])
        loop_states = closed_loop(table, sizes, bias, replace(network, c_snc=plate), states, result.phases, traces)
        _, signed = worst_state(loop_states)
        a_eff = abs(signed)
        pole, loop_gain, loop_dc = theory.loop_transfer(c_s, c_i, net["c_held"], NEXT_STAGE_FF * 1e-15, a_eff)

        per_corner[name] = {
            "vdd": table.vdd, "replica_ua": bias.current * 1e6, "vbn": bias.vbn, "vbp": bias.vbp,
            "core_gain": core.gain, "core_n_eff": core.n_eff, "core_eq5": -eq5,
            "core_start_ua": core.start_current * 1e6, "core_reservoir_end": core.reservoir[-1],
            "a_snc": traces["PH_SNC"].gain, "a1": traces["PH_A1"].gain, "a2": traces["PH_A2"].gain,
            "beta1": net["beta1"], "beta2": net["beta2"],
            "a_eff": a_eff, "a_eff_least_signed": min(errors.a_eff for errors in loop_states.values()),
            "a_eff_finite_gain": finite,
            **{f"closed_loop_{label}": {"state_v": state, "a1": loop_states[state].a1,
                                        "a1_output": loop_states[state].a1_output, "a_eff": loop_states[state].a_eff}
               for label, state in zip(STATE_NAMES, states)},
            "c_x_snc_ff": c_x_snc * 1e15, "c_snc_plate_ff": plate * 1e15, "c_held_ff": net["c_held"] * 1e15,
            "loop_pole": pole, "loop_gain": loop_gain, "loop_dc_gain_db": 20 * math.log10(loop_dc),
            "intrinsic_gain_end_a1": traces["PH_A1"].end_gm_over_gds,
            "a_eff_settled": theory.cls_gain(
                theory.settled_gain(traces["PH_A1"].gain, net["beta1"], traces["PH_A1"].end_gm_over_gds),
                theory.settled_gain(traces["PH_A2"].gain, net["beta2"], traces["PH_A2"].end_gm_over_gds),
                net["beta1"], net["beta2"]),
            "reservoir_a_end": traces["PH_A2"].reservoir[-1], "reservoir_b_end": traces["PH_A1"].reservoir[-1],
            "intrinsic_gain_end_a2": end.end_gm_over_gds,
            "supply_ua": {"reservoirs": reservoir * 1e6, "switch_gates_and_buffers": gates * 1e6,
                          "phase_wiring": wiring * 1e6, "replica": replica_current * 1e6, "total": total * 1e6},
            "offset_3sigma_mv": 3 * sigma, "offset_factor_r": r, "offset_snc_3sigma_mv": r * 3 * sigma,
            "headroom_v": headroom, "snc_product": product, "cm_drift_mv": cm_drift * 1e3,
            "noise_uv": {"without_snc": math.sqrt(2 * ktc + fia) * 1e6,
                         "with_snc": math.sqrt(residual + fia) * 1e6},
            "snc_benefit_db": 10 * math.log10((2 * ktc + fia) / (residual + fia)),
        }
    result.corners = per_corner

    def each(key):
        return {name: row[key] for name, row in per_corner.items()}

    core = each("core_gain")
    _figure(result, "core_gain.a_op", "core_gain", "V/V", core, factor=GAIN_FACTOR)
    _figure(result, "core_gain.a_op_db", "core_gain", "dB", {k: 20 * math.log10(abs(v)) for k, v in core.items()},
            factor=GAIN_FACTOR)
    for row, gains in row_gains.items():
        at = row_loads[row]["at"]
        _figure(result, f"{row}.a_op", row, "V/V", gains, factor=GAIN_FACTOR, bench="core_gain", at=at)
        _figure(result, f"{row}.a_op_db", row, "dB", {k: 20 * math.log10(abs(v)) for k, v in gains.items()},
                factor=GAIN_FACTOR, bench="core_gain", at=at)
    _figure(result, "fia_gain.a_op", "fia_gain", "V/V", each("a_snc"), factor=UNBUILT_FACTOR)
    _figure(result, "fia_gain.a_op_db", "fia_gain", "dB", {k: 20 * math.log10(abs(v)) for k, v in each("a_snc").items()},
            factor=UNBUILT_FACTOR)
    # One cls_gain figure per output state of the row. The FIA inverts, so the output moves
    # against the summing-node error.
    for label, state in zip(STATE_NAMES, states):
        gains = {k: row[f"closed_loop_{label}"]["a_eff"] for k, row in per_corner.items()}
        at = {"vstate": f"{float(state):.1f}"}
        _figure(result, f"cls_gain_{label}.a_eff", "cls_gain", "V/V", {k: -v for k, v in gains.items()},
                factor=UNBUILT_FACTOR, bench="cls_gain", at=at)
        _figure(result, f"cls_gain_{label}.a_eff_db", "cls_gain", "dB",
                {k: 20 * math.log10(abs(v)) for k, v in gains.items()}, factor=UNBUILT_FACTOR, bench="cls_gain", at=at)
    _figure(result, "transfer.dc_gain_db", "loop_dc_gain", "dB", each("loop_dc_gain_db"), factor=UNBUILT_FACTOR)
    _figure(result, "transfer.leak_pct", "loop_dc_gain", "%", {k: 100 * (1 - v) for k, v in each("loop_pole").items()},
            factor=UNBUILT_FACTOR)
    _figure(result, "transfer.gain_error_pct", "loop_dc_gain", "%",
            {k: 100 * (1 - v * c_i / c_s) for k, v in each("loop_gain").items()}, factor=UNBUILT_FACTOR)
    _figure(result, "noise.snc_benefit_db", "snc_noise", "dB", each("snc_benefit_db"), factor=UNBUILT_FACTOR)
    _figure(result, "cm_drift.dvcm_mv", "cm_drift", "mV", {k: 0.0 for k in per_corner},
            bound=max(each("cm_drift_mv").values()))
    _figure(result, "snc.product", "snc_match", "", each("snc_product"), factor=UNBUILT_FACTOR)
    _figure(result, "supply.idd_ua", "supply_current", "uA", {k: v["supply_ua"]["total"] for k, v in per_corner.items()},
            factor=SUPPLY_FACTOR)
    # Offsets are held as their spread over the mismatch samples
    _figure(result, "offset.vos_mv", "offset", "mV", each("offset_3sigma_mv"), factor=UNBUILT_FACTOR,
            statistic="3sigma")
    # The spread is a magnitude; the per-corner table keeps r*3 sigma with the sign of r, which
    # is negative where SNC over-cancels
    _figure(result, "offset.vos_snc_mv", "offset_snc", "mV", {k: abs(v) for k, v in each("offset_snc_3sigma_mv").items()},
            factor=UNBUILT_FACTOR, statistic="3sigma")
    # Ratio errors come from wiring coupling, held by the router's coupling limits per plate pair
    _figure(result, "ratio.snc_error_pct", "ratio_snc", "%", {k: 0.0 for k in per_corner},
            bound=100 * 0.1e-15 / c_snc)
    _figure(result, "ratio.gain_error_pct", "ratio_gain", "%", {k: 0.0 for k in per_corner},
            bound=100 * 2e-15 / c_s)
