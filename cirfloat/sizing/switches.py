from .constants import NEXT_STAGE_FF, PARASITIC_SUM_FF, UNIT_MIN_W_UM, duration, round_up
from .core import SizingError, phase_gain
from .search import bias_key

SETTLING_TAUS = 7
# The summing-node reset settles together with the floating gates through their own switches,
# and the input switch must settle before PH_SE falls, because what the bottom plate still moves
# after that reaches the output through SNC. Both get a longer count, as do the small SNC
# switches. With 7 time constants on the reset the integrator measured 30 dB of cls_gain at
# ss_cold, and with the input switch settled over PH_S instead of PH_SE the sign of a_eff turned
# there. Loop switches at 14 raised cls_gain at ss_cold from 45 to 54 dB, but the supply at
# ff_hot from 13.3 to 14.3 uA on the schematic, before any wiring, so they keep 7.
RESET_TAUS = 14
# In PH_A1 C_CLS takes the estimate from the FIA output through its top and bottom switches in
# series, while that output still moves, so it lags by R*C*dV/dt rather than by a settled
# exponential. With the top switch at 7 time constants the loop gain measured 37.8 dB at ss_cold,
# and 40.1 dB with both at 14. The series switches of PH_A2 inject a share
# of their channel charge that follows the output into the held output as PH_A2 ends. At 4 time
# constants instead of 7 the loop gain rose by 0.7 dB at ss_cold.
ESTIMATE_TAUS = 14
SERIES_TAUS = 4
RAIL_DROP_SHARE = 0.1           # rail switch drop at the phase's peak current, share of VDD
SNC_PLATE_SWITCHES = 2          # the C_SNC plate meets the FIA output switch and the summing-node switch
SWITCH_STEP_UM = 0.1


def switch_conductance(table, kind, width, level):
    """Channel conductance at VDS = 0 of a switch whose channel sits at the given level."""
    length = table.lengths[0]
    vdd = table.vdd
    if kind == "nmos":
        return table.value("nmos", "gds", width, length, vdd - level, 0.0, level)
    return table.value("pmos", "gds", width, length, level, 0.0, vdd - level)


def size_switch(tables, kinds, level, capacitance, window, share=1.0, taus=SETTLING_TAUS):
    """Smallest width (both devices equal) that settles capacitance within the window at every corner.

    level is the channel voltage, or a function of a corner's table that gives it. share
    splits the allowed resistance between switches in series.
    """
    needed = UNIT_MIN_W_UM
    for table in tables.values():
        at = level(table) if callable(level) else level
        resistance = share * window / (taus * capacitance)

        def conductance(width):
            return sum(switch_conductance(table, kind, width, at) for kind in kinds)

        if conductance(1.0) <= 0:
            raise SizingError(f"switch at {at:.2f} V does not conduct at {table.corner}")
        needed = max(needed, _width_for(conductance, resistance))
    return round_up(needed, SWITCH_STEP_UM)


def _width_for(conductance, resistance):
    """Width whose on-resistance is the given one; the conductance per um changes with W, so it iterates."""
    width = 1.0 / (resistance * conductance(1.0))
    for _ in range(8):
        width = width / (resistance * conductance(width))
    return width


def _middle(table):
    return table.vdd / 2


def _supply(table):
    return table.vdd


def core_switches(tables, sizes, biases, curves, c_c, c_res, phases, load):
    """Widths and lengths of the core's output reset, gate reset, recharge and rail switches.

    load is the PH_SNC load at tt, which the output reset clears and which sets the rails' peak current.
    """
    typical = tables["tt"]
    vdd = typical.vdd
    key = bias_key(sizes)
    reset = duration(phases, "PH_RST")
    gate_cap = c_c * 1e-15 + max(
        table.value("nmos", "cgg", sizes.input_n[0], sizes.input_n[1], vdd / 2, vdd / 2) for table in tables.values())

    # RESETS AND RECHARGE
    out_w = size_switch(tables, ("nmos", "pmos"), _middle, load, reset)
    gate_n_w = size_switch(tables, ("nmos", "pmos"), lambda table: biases[key, table.corner].vbn, gate_cap, reset)
    gate_p_w = size_switch(tables, ("nmos", "pmos"), lambda table: biases[key, table.corner].vbp, gate_cap, reset)
    recharge = min(stop - start for start, stop in phases["PH_CHA"]) * 1e-9
    charge_n = size_switch(tables, ("nmos",), 0.0, c_res * 1e-15, recharge, share=0.5)
    charge_p = size_switch(tables, ("pmos",), _supply, c_res * 1e-15, recharge, share=0.5)

    # RAILS
    rail = UNIT_MIN_W_UM
    for name, table in tables.items():
        peak = phase_gain(table, sizes, biases[key, name], c_res * 1e-15, load, 1e-9, c_c=c_c * 1e-15,
                          curve=curves[key, name]).start_current * 2
        allowed = RAIL_DROP_SHARE * table.vdd / peak
        for kind, level in (("nmos", 0.0), ("pmos", table.vdd)):
            def conductance(width):
                return switch_conductance(table, kind, width, level)
            rail = max(rail, _width_for(conductance, 0.5 * allowed))
    rail = round_up(rail, SWITCH_STEP_UM)

    short = typical.lengths[0]
    gate_w = max(gate_n_w, gate_p_w)
    return {"rail_n": (rail, short), "rail_p": (rail, short), "charge_n": (charge_n, short),
            "charge_p": (charge_p, short), "gate_n": (gate_w, short), "gate_p": (gate_w, short),
            "out_n": (out_w, short), "out_p": (out_w, short)}


def integrator_switches(tables, phases, network_rows, unit, c_s, c_c, c_i, units_cls, units_snc):
    """Widths (um) of the integrator cell's switches, and their length, the shortest of the tables."""
    reset = duration(phases, "PH_RST")
    top = duration(phases, "PH_SE")
    transfer = duration(phases, "PH_A1")
    level = duration(phases, "PH_A2")
    output_series = c_i * NEXT_STAGE_FF / (c_i + NEXT_STAGE_FF)
    summing_reset = (c_s + 2 * c_c + PARASITIC_SUM_FF + output_series) * 1e-15
    both = ("nmos", "pmos")
    return {
        "input": size_switch(tables, both, _middle, c_s * 1e-15, top, taus=RESET_TAUS),
        # The summing node carries both coupling capacitors while the gates are held at their bias
        "top_plate": size_switch(tables, both, _middle, summing_reset, top, taus=RESET_TAUS),
        "transfer": size_switch(tables, both, _middle, c_s * 1e-15, transfer),
        # C_CLS is reset, and takes the estimate, through its top and its bottom switch in series
        "cls_reset": size_switch(tables, both, _middle, units_cls * unit * 1e-15, reset, share=0.5),
        "cls_estimate": size_switch(tables, both, _middle, units_cls * unit * 1e-15, transfer, share=0.5,
                                    taus=ESTIMATE_TAUS),
        "cls_series": size_switch(tables, both, _middle, units_cls * unit * 1e-15, level, taus=SERIES_TAUS),
        "snc": size_switch(tables, both, _middle, units_snc * unit * 1e-15, duration(phases, "PH_SNC"),
                           taus=RESET_TAUS),
        "estimate": size_switch(tables, both, _middle,
                                network_rows["tt"]["load_a1"] - units_cls * unit * 1e-15 + NEXT_STAGE_FF * 1e-15,
                                transfer),
        "switch_length": tables["tt"].lengths[0],
    }


def snc_plate(table, c_snc, width):
    """C_SNC with the terminals of its switches, which hold and give up charge with it."""
    return c_snc + SNC_PLATE_SWITCHES * width * table.switch_node * 1e-15
