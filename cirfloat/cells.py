import math

from .design import Cap, Design, DesignError, Mos
from .kits import kit as lookup_kit
from .sizes import SizesError

CORE_PORTS = [
    "VDD", "VSS", "VCM", "INP", "INN", "OUTP", "OUTN",
    "PH_RST", "PH_RST_B", "PH_RA", "PH_RA_B", "PH_RB", "PH_RB_B",
    "PH_CHA", "PH_CHA_B", "PH_CHB", "PH_CHB_B",
]

INTEGRATOR_PORTS = [
    "VDD", "VSS", "INP", "INN", "VCM", "OUTP", "OUTN",
    "PH_S", "PH_SE", "PH_RST", "PH_SNC", "PH_A1", "PH_A2", "PH_CHA", "PH_CHB",
]

# Derived phases: each is the OR of its inputs, made by a NOR and an inverter
DERIVED_PHASES = {
    "RA": ("PH_SNC", "A2_T"),             # reservoir A serves PH_SNC and PH_A2
    # PH_A2 widened at its end by the buffer delay. The bottom plate of C_CLS sits on VCM while
    # LS is low, so it never meets the series switches of PH_A2.
    "LS": ("PH_A2", "A2_T"),
    # C_CLS top plate on the FIA output. It stays off from the end of PH_A2 to PH_SNC, because
    # C_CLS still holds the output state after PH_A2 and would pull the FIA output, and with it
    # the floating gates and the summing node, by most of that state. PH_RST resets it apart.
    "EST": ("PH_SNC", "PH_A1"),
    "INT": ("PH_A1", "A2_T"),              # C_S bottom plates on VCM
}
BUFFERED_PHASES = ("PH_S", "PH_SE", "PH_RST", "PH_SNC", "PH_A1", "PH_A2", "PH_CHA", "PH_CHB")
BUFFER_FANOUT = 4.0
PMOS_RATIO = 2.0    # PMOS against NMOS width in the phase logic
LOGIC_MIN_W = 0.5   # um


class _Devices(list):
    def mos(self, name, kind, d, g, s, size, group, units=1):
        body = "VSS" if kind == "nmos" else "VDD"
        self.append(Mos(name, kind, d, g, s, body, size[0], size[1], units, group))

    def cap(self, name, top, bottom, side, group, units=1):
        for index in range(units):
            suffix = "" if units == 1 else f"_{index}"
            self.append(Cap(name + suffix, top, bottom, side, side, group))

    def gate(self, name, a, b, on, off, width, length, group):
        """Transmission gate between a and b, on while the net on is high (off is its complement)."""
        self.mos(f"{name}N", "nmos", a, on, b, (width, length), group + "_n")
        self.mos(f"{name}P", "pmos", a, off, b, (width, length), group + "_p")


def _core(devices, z, net):
    """The FIA core's devices, with its ports renamed by net."""
    for half in ("P", "N"):
        out, gn, gp = net(f"OUT{half}"), f"GN{half}", f"GP{half}"
        devices.mos(f"MN{half}", "nmos", out, gn, "RN", z.input_n, "input_n", z.input_units)
        devices.mos(f"MP{half}", "pmos", out, gp, "RP", z.input_p, "input_p", z.input_units)

    # REPLICA BIAS
    stack = ["VDD"] + [f"VBS{index}" for index in range(1, z.replica_stack)] + ["VBN"]
    for index in range(z.replica_stack):
        suffix = "" if z.replica_stack == 1 else str(index)
        devices.mos(f"MBS{suffix}", "pmos", stack[index + 1], "VSS", stack[index], z.replica_source, "bias_p")
    devices.mos("MBN", "nmos", "VBN", "VBN", "VSS", z.replica_n, "bias_n")
    devices.mos("MBM", "nmos", "VBP", "VBN", "VSS", z.replica_mirror, "bias_n")
    devices.mos("MBP", "pmos", "VBP", "VBP", "VDD", z.replica_p, "bias_p")

    # GATE BIAS AND OUTPUT RESET
    rst, rst_b = net("PH_RST"), net("PH_RST_B")
    for half in ("P", "N"):
        devices.mos(f"MSGN{half}N", "nmos", f"GN{half}", rst, "VBN", z.gate_n, "switch_n")
        devices.mos(f"MSGN{half}P", "pmos", f"GN{half}", rst_b, "VBN", z.gate_p, "switch_p")
        devices.mos(f"MSGP{half}N", "nmos", f"GP{half}", rst, "VBP", z.gate_n, "switch_n")
        devices.mos(f"MSGP{half}P", "pmos", f"GP{half}", rst_b, "VBP", z.gate_p, "switch_p")
        devices.mos(f"MSO{half}N", "nmos", net(f"OUT{half}"), rst, "VCM", z.out_n, "switch_n")
        devices.mos(f"MSO{half}P", "pmos", net(f"OUT{half}"), rst_b, "VCM", z.out_p, "switch_p")

    # RESERVOIR SWITCHES
    for res in ("A", "B"):
        devices.mos(f"MR{res}P", "pmos", "RP", net(f"PH_R{res}_B"), f"R{res}T", z.rail_p, "switch_p")
        devices.mos(f"MR{res}N", "nmos", "RN", net(f"PH_R{res}"), f"R{res}B", z.rail_n, "switch_n")
        devices.mos(f"MC{res}P", "pmos", f"R{res}T", net(f"PH_CH{res}_B"), "VDD", z.charge_p, "switch_p")
        devices.mos(f"MC{res}N", "nmos", f"R{res}B", net(f"PH_CH{res}"), "VSS", z.charge_n, "switch_n")

    # CAPACITORS
    for half in ("P", "N"):
        devices.cap(f"CCN{half}", f"GN{half}", net(f"IN{half}"), z.c_c_side, "coupling", z.c_c_units)
        devices.cap(f"CCP{half}", f"GP{half}", net(f"IN{half}"), z.c_c_side, "coupling", z.c_c_units)
    for res in ("A", "B"):
        devices.cap(f"CRES{res}", f"R{res}T", f"R{res}B", z.c_res_side, "reservoir", z.c_res_units)


def fia_core(kit_name, sizes):
    kit = lookup_kit(kit_name)
    if sizes is None:
        raise SizesError("fia_core needs the engine's sizes (python -m cirfloat size)")
    devices = _Devices()
    _core(devices, sizes, lambda name: name)
    design = Design("fia_core", kit.name, list(CORE_PORTS), list(devices), labels=("RP", "RN"))
    design.notes["c_load_ff"] = sizes.c_load
    return design.check()


def fia_integrator(kit_name, sizes, integrator):
    """The first integrator: fia_core, sampling, SNC, CLS and integration capacitors, switches and phase logic."""
    kit = lookup_kit(kit_name)
    if sizes is None or integrator is None:
        raise SizesError("fia_integrator needs the engine's sizes (python -m cirfloat size)")
    devices = _Devices()
    short = integrator.switch_length
    width = integrator.switches
    side = integrator.unit_side
    units = integrator.units

    # FIA CORE
    # Summing nodes XP/XN, FIA outputs FP/FN; reservoir B serves PH_A1
    core_nets = {"INP": "XP", "INN": "XN", "OUTP": "FP", "OUTN": "FN",
                 "PH_RST": "RST_T", "PH_RST_B": "RST_B", "PH_RA": "RA_T", "PH_RA_B": "RA_B",
                 "PH_RB": "A1_T", "PH_RB_B": "A1_B", "PH_CHA": "CHA_T", "PH_CHA_B": "CHA_B",
                 "PH_CHB": "CHB_T", "PH_CHB_B": "CHB_B"}
    _core(devices, sizes, lambda name: core_nets.get(name, name))

    # SWITCHES AND CAPACITORS, EACH HALF
    for half in ("P", "N"):
        x, f, out, source = f"X{half}", f"F{half}", f"OUT{half}", f"IN{half}"
        bottom, snc, cls_top, cls_bottom = f"SB{half}", f"SNC{half}", f"CLT{half}", f"CLB{half}"

        # Sampling, bottom plate first on PH_SE, the input on PH_S
        devices.gate(f"MIN{half}", bottom, source, "S_T", "S_B", width["input"], short, "switch")
        devices.gate(f"MTOP{half}", x, "VCM", "SE_T", "SE_B", width["top_plate"], short, "switch")
        devices.gate(f"MBOT{half}", bottom, "VCM", "INT_T", "INT_B", width["transfer"], short, "switch")

        # SNC: C_SNC holds the FIA output against VCM and gives its charge to the own summing node
        devices.gate(f"MSNCF{half}", snc, f, "SNC_T", "SNC_B", width["snc"], short, "switch")
        devices.gate(f"MSNCX{half}", snc, x, "A1_T", "A1_B", width["snc"], short, "switch")

        # CLS: estimate on C_CLS in PH_A1, then C_CLS in series with the output in PH_A2
        devices.gate(f"MFO{half}", f, out, "A1_T", "A1_B", width["estimate"], short, "switch")
        devices.gate(f"MCLTF{half}", cls_top, f, "EST_T", "EST_B", width["cls_estimate"], short, "switch")
        devices.gate(f"MCLTV{half}", cls_top, "VCM", "RST_T", "RST_B", width["cls_reset"], short, "switch")
        devices.gate(f"MCLBV{half}", cls_bottom, "VCM", "LS_B", "LS_T", width["cls_estimate"], short, "switch")
        devices.gate(f"MCLTO{half}", cls_top, out, "A2_T", "A2_B", width["cls_series"], short, "switch")
        devices.gate(f"MCLBF{half}", cls_bottom, f, "LS_T", "LS_B", width["cls_series"], short, "switch")

        devices.cap(f"CS{half}", x, bottom, side, "c_s", units["c_s"])
        devices.cap(f"CSNC{half}", snc, "VCM", side, "c_snc", units["c_snc"])
        devices.cap(f"CCLS{half}", cls_top, cls_bottom, side, "c_cls", units["c_cls"])
        devices.cap(f"CI{half}", x, out, side, "c_i", units["c_i"])

    # PHASE LOGIC
    # Every inverter and gate is sized for a fanout of BUFFER_FANOUT on the gates that it drives
    load = _gate_widths(devices)
    logic_length = short

    # The NOR inputs load their nets too: the ports, and A2_T through LS
    derived = {}
    for name, inputs in DERIVED_PHASES.items():
        true_n = _driver_width(load.get(f"{name}_T", 0.0))
        complement_n = _driver_width(load.get(f"{name}_B", 0.0) + true_n * (1 + PMOS_RATIO))
        derived[name] = true_n, complement_n
        for net in inputs:
            load[net] = load.get(net, 0.0) + complement_n * (1 + PMOS_RATIO * len(inputs))
    for port in BUFFERED_PHASES:
        name = port.removeprefix("PH_")
        if not any(n in load for n in (f"{name}_T", f"{name}_B")):
            continue
        # The complement feeds the true driver too
        true_n = _driver_width(load.get(f"{name}_T", 0.0))
        complement_n = _driver_width(load.get(f"{name}_B", 0.0) + true_n * (1 + PMOS_RATIO))
        _inverter(devices, f"{name}_B", port, f"{name}_B", complement_n, logic_length)
        _inverter(devices, f"{name}_T", f"{name}_B", f"{name}_T", true_n, logic_length)
    for name, inputs in DERIVED_PHASES.items():
        true_n, complement_n = derived[name]
        _nor(devices, f"{name}_B", inputs, f"{name}_B", complement_n, logic_length)
        _inverter(devices, f"{name}_T", f"{name}_B", f"{name}_T", true_n, logic_length)

    labels = ("XP", "XN", "FP", "FN", "SBP", "SBN", "SNCP", "SNCN", "CLTP", "CLTN", "CLBP", "CLBN", "RP", "RN")
    design = Design("fia_integrator", kit.name, list(INTEGRATOR_PORTS), list(devices), labels=labels)
    design.notes["units"] = dict(units)
    return design.check()


CAPS_PORTS = [
    "VSS", "VCM", "XP", "XN", "SBP", "SBN", "OUTP", "OUTN",
    "SNCP", "SNCN", "CLTP", "CLTN", "CLBP", "CLBN",
]


def fia_caps(kit_name, integrator):
    """The integrator's C_S, C_SNC, C_CLS and C_I units of both halves, with the integrator's plate nets as ports."""
    kit = lookup_kit(kit_name)
    if integrator is None:
        raise SizesError("fia_caps needs the engine's sizes (python -m cirfloat size)")
    devices = _Devices()
    side = integrator.unit_side
    units = integrator.units
    for half in ("P", "N"):
        x = f"X{half}"
        devices.cap(f"CS{half}", x, f"SB{half}", side, "c_s", units["c_s"])
        devices.cap(f"CSNC{half}", f"SNC{half}", "VCM", side, "c_snc", units["c_snc"])
        devices.cap(f"CCLS{half}", f"CLT{half}", f"CLB{half}", side, "c_cls", units["c_cls"])
        devices.cap(f"CI{half}", x, f"OUT{half}", side, "c_i", units["c_i"])

    # VSS ties the guard ring and the dummy units, which the schematic leaves out
    design = Design("fia_caps", kit.name, list(CAPS_PORTS), list(devices), supplies=("VSS",), layout_only=("VSS",))
    design.notes["units"] = dict(units)
    return design.check()


def _gate_widths(devices):
    widths = {}
    for device in devices:
        if isinstance(device, Mos):
            widths[device.g] = widths.get(device.g, 0.0) + device.w
    return widths


def _driver_width(load_um):
    """NMOS width of a driver for its load, given as the gate width that it drives."""
    width = load_um / (BUFFER_FANOUT * (1 + PMOS_RATIO))
    return max(LOGIC_MIN_W, math.ceil(width * 10 - 1e-9) / 10)


def _inverter(devices, name, a, y, width, length):
    devices.mos(f"MI{name}N", "nmos", y, a, "VSS", (width, length), "logic_n")
    devices.mos(f"MI{name}P", "pmos", y, a, "VDD", (round(PMOS_RATIO * width, 3), length), "logic_p")


def _nor(devices, name, inputs, y, width, length):
    """NOR of the inputs: NMOS in parallel, PMOS in series, each PMOS widened by the stack."""
    chain = ["VDD"] + [f"{name}_S{index}" for index in range(1, len(inputs))] + [y]
    for index, a in enumerate(inputs):
        devices.mos(f"MO{name}{index}N", "nmos", y, a, "VSS", (width, length), "logic_n")
        devices.mos(f"MO{name}{index}P", "pmos", chain[index + 1], a, chain[index],
                    (round(PMOS_RATIO * len(inputs) * width, 3), length), "logic_p")


# PRIMITIVE TEST CELLS, sky130A only
# The kit minimum and the sizes of the core's switches, input units, replica and capacitors
PRIMITIVE_MOS = {
    "nmos": ((0.42, 0.15), (1.1, 0.15), (16.0, 0.25), (0.5, 1.0)),
    "pmos": ((0.42, 0.15), (1.7, 0.15), (16.0, 0.25), (0.5, 10.0)),
}
PRIMITIVE_MIM = (2.0, 4.85, 19.85)   # um, square sides
PRIMITIVES = ("prim_nfet", "prim_pfet", "prim_mim")


def primitive(name, kit_name):
    """A test cell of the own sky130A primitives: each device with its own ports."""
    kit = lookup_kit(kit_name)
    if name not in PRIMITIVES:
        raise DesignError(f"unknown primitive cell {name!r}; known: {', '.join(PRIMITIVES)}")
    if kit.short != "sky130":
        raise DesignError(f"{name} is drawn on sky130A only; {kit.name} uses the kit's own devices")
    devices = []
    ports = []
    if name == "prim_mim":
        for index, side in enumerate(PRIMITIVE_MIM, 1):
            devices.append(Cap(f"C{index}", f"T{index}", f"B{index}", side, side, "mim"))
            ports += [f"T{index}", f"B{index}"]
        return Design(name, kit.name, ports, devices, supplies=()).check()
    kind = "nmos" if name == "prim_nfet" else "pmos"
    body = "VSS" if kind == "nmos" else "VDD"
    for index, (w, l) in enumerate(PRIMITIVE_MOS[kind], 1):
        devices.append(Mos(f"M{index}", kind, f"D{index}", f"G{index}", f"S{index}", body, w, l, 1, kind))
        ports += [f"D{index}", f"G{index}", f"S{index}"]
    return Design(name, kit.name, ports + [body], devices, supplies=(body,)).check()
