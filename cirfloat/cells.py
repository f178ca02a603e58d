from .design import Cap, Design, Mos
from .kits import kit as lookup_kit
from .sizes import SizesError

CORE_PORTS = [
    "VDD", "VSS", "VCM", "INP", "INN", "OUTP", "OUTN",
    "PH_RST", "PH_RST_B", "PH_RA", "PH_RA_B", "PH_RB", "PH_RB_B",
    "PH_CHA", "PH_CHA_B", "PH_CHB", "PH_CHB_B",
]


def fia_core(kit_name, sizes):
    kit = lookup_kit(kit_name)
    if sizes is None:
        raise SizesError("fia_core needs the engine's sizes (python -m cirfloat size)")
    z = sizes
    devices = []

    def mos(name, kind, d, g, s, size, group, units=1):
        body = "VSS" if kind == "nmos" else "VDD"
        devices.append(Mos(name, kind, d, g, s, body, size[0], size[1], units, group))

    def cap(name, top, bottom, side, group, units=1):
        for index in range(units):
            suffix = "" if units == 1 else f"_{index}"
            devices.append(Cap(name + suffix, top, bottom, side, side, group))

    # INPUT INVERTERS
    for half in ("P", "N"):
        mos(f"MN{half}", "nmos", f"OUT{half}", f"GN{half}", "RN", z.input_n, "input_n", z.input_units)
        mos(f"MP{half}", "pmos", f"OUT{half}", f"GP{half}", "RP", z.input_p, "input_p", z.input_units)

    # REPLICA BIAS
    stack = ["VDD"] + [f"VBS{index}" for index in range(1, z.replica_stack)] + ["VBN"]
    for index in range(z.replica_stack):
        suffix = "" if z.replica_stack == 1 else str(index)
        mos(f"MBS{suffix}", "pmos", stack[index + 1], "VSS", stack[index], z.replica_source, "bias_p")
    mos("MBN", "nmos", "VBN", "VBN", "VSS", z.replica_n, "bias_n")
    mos("MBM", "nmos", "VBP", "VBN", "VSS", z.replica_mirror, "bias_n")
    mos("MBP", "pmos", "VBP", "VBP", "VDD", z.replica_p, "bias_p")

    # GATE BIAS AND OUTPUT RESET
    for half in ("P", "N"):
        mos(f"MSGN{half}N", "nmos", f"GN{half}", "PH_RST", "VBN", z.gate_n, "switch_n")
        mos(f"MSGN{half}P", "pmos", f"GN{half}", "PH_RST_B", "VBN", z.gate_p, "switch_p")
        mos(f"MSGP{half}N", "nmos", f"GP{half}", "PH_RST", "VBP", z.gate_n, "switch_n")
        mos(f"MSGP{half}P", "pmos", f"GP{half}", "PH_RST_B", "VBP", z.gate_p, "switch_p")
        mos(f"MSO{half}N", "nmos", f"OUT{half}", "PH_RST", "VCM", z.out_n, "switch_n")
        mos(f"MSO{half}P", "pmos", f"OUT{half}", "PH_RST_B", "VCM", z.out_p, "switch_p")

    # RESERVOIR SWITCHES
    for res in ("A", "B"):
        mos(f"MR{res}P", "pmos", "RP", f"PH_R{res}_B", f"R{res}T", z.rail_p, "switch_p")
        mos(f"MR{res}N", "nmos", "RN", f"PH_R{res}", f"R{res}B", z.rail_n, "switch_n")
        mos(f"MC{res}P", "pmos", f"R{res}T", f"PH_CH{res}_B", "VDD", z.charge_p, "switch_p")
        mos(f"MC{res}N", "nmos", f"R{res}B", f"PH_CH{res}", "VSS", z.charge_n, "switch_n")

    # CAPACITORS
    for half in ("P", "N"):
        cap(f"CCN{half}", f"GN{half}", f"IN{half}", z.c_c_side, "coupling", z.c_c_units)
        cap(f"CCP{half}", f"GP{half}", f"IN{half}", z.c_c_side, "coupling", z.c_c_units)
    for res in ("A", "B"):
        cap(f"CRES{res}", f"R{res}T", f"R{res}B", z.c_res_side, "reservoir", z.c_res_units)

    design = Design("fia_core", kit.name, list(CORE_PORTS), devices, labels=("RP", "RN"))
    design.notes["c_load_ff"] = z.c_load
    return design.check()
