import copy
import dataclasses
import itertools
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest
import yaml

from cirfloat.cells import BUFFER_FANOUT, PMOS_RATIO, fia_core, fia_integrator
from cirfloat.design import Cap, Mos
from cirfloat.kits import KitError
from cirfloat.netlist import subckt
from cirfloat.sizes import SizesError, integrator_from_mapping, load_integrator

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORE_CASE = CASES / "sizes" / "ihp_core.yaml"
INTEGRATOR_CASE = CASES / "sizes" / "ihp_integrator.yaml"
SHEET = ROOT / "build" / "integrator_ihp" / "predicted.yaml"

PORTS = ["VDD", "VSS", "INP", "INN", "VCM", "OUTP", "OUTN",
         "PH_S", "PH_SE", "PH_RST", "PH_SNC", "PH_A1", "PH_A2", "PH_CHA", "PH_CHB"]
PHASES = ["PH_S", "PH_SE", "PH_RST", "PH_SNC", "PH_A1", "PH_A2", "PH_CHA", "PH_CHB"]
LABELS = ["XP", "XN", "FP", "FN", "SBP", "SBN", "SNCP", "SNCN", "CLTP", "CLTN", "CLBP", "CLBN", "RP", "RN"]

# Core ports as the integrator wires them
CORE_NETS = {"INP": "XP", "INN": "XN", "OUTP": "FP", "OUTN": "FN",
             "PH_RST": "RST_T", "PH_RST_B": "RST_B", "PH_RA": "RA_T", "PH_RA_B": "RA_B",
             "PH_RB": "A1_T", "PH_RB_B": "A1_B", "PH_CHA": "CHA_T", "PH_CHA_B": "CHA_B",
             "PH_CHB": "CHB_T", "PH_CHB_B": "CHB_B"}

# Transmission gates of one half by name stem, with their plate nets and width key
SWITCHES = {
    "MIN": (("SB", "IN"), "input"),
    "MTOP": (("X", "VCM"), "top_plate"),
    "MBOT": (("SB", "VCM"), "transfer"),
    "MSNCF": (("SNC", "F"), "snc"),
    "MSNCX": (("SNC", "X"), "snc"),
    "MFO": (("F", "OUT"), "estimate"),
    "MCLTF": (("CLT", "F"), "cls_estimate"),
    "MCLTV": (("CLT", "VCM"), "cls_reset"),
    "MCLBV": (("CLB", "VCM"), "cls_estimate"),
    "MCLTO": (("CLT", "OUT"), "cls_series"),
    "MCLBF": (("CLB", "F"), "cls_series"),
}

# Capacitors of one half by name stem, with their top and bottom plates and unit key
CAPACITORS = {"CS": (("X", "SB"), "c_s"), "CSNC": (("SNC", "VCM"), "c_snc"),
              "CCLS": (("CLT", "CLB"), "c_cls"), "CI": (("X", "OUT"), "c_i")}

# When each switch conducts, from the port phases
CONDUCTS = {
    "MIN": lambda p: p["PH_S"],
    "MTOP": lambda p: p["PH_SE"],
    "MBOT": lambda p: p["PH_A1"] or p["PH_A2"],
    "MSNCF": lambda p: p["PH_SNC"],
    "MSNCX": lambda p: p["PH_A1"],
    "MFO": lambda p: p["PH_A1"],
    "MCLTF": lambda p: p["PH_SNC"] or p["PH_A1"],
    "MCLTV": lambda p: p["PH_RST"],
    "MCLBV": lambda p: not p["PH_A2"],
    "MCLTO": lambda p: p["PH_A2"],
    "MCLBF": lambda p: p["PH_A2"],
    "MSGN": lambda p: p["PH_RST"],
    "MSGP": lambda p: p["PH_RST"],
    "MSO": lambda p: p["PH_RST"],
    "MRA": lambda p: p["PH_SNC"] or p["PH_A2"],
    "MRB": lambda p: p["PH_A1"],
    "MCA": lambda p: p["PH_CHA"],
    "MCB": lambda p: p["PH_CHB"],
}
SWITCH_NAME = re.compile(r"^(MIN|MTOP|MBOT|MSNCF|MSNCX|MFO|MCLTF|MCLTV|MCLBV|MCLTO|MCLBF|MSGN|MSGP|MSO)[PN][NP]$"
                         r"|^(MRA|MRB|MCA|MCB)[PN]$")

# Nets of one half against the other
MIRROR = {f"{stem}P": f"{stem}N" for stem in ("X", "F", "SB", "SNC", "CLT", "CLB", "IN", "OUT", "GN", "GP")}
MIRROR.update({value: key for key, value in MIRROR.items()})
MIRROR_HALF = {"P": "N", "N": "P"}


def _case_mapping():
    return yaml.safe_load(INTEGRATOR_CASE.read_text())


@pytest.fixture(scope="module")
def integrator_sizes():
    return integrator_from_mapping(_case_mapping(), str(INTEGRATOR_CASE))


@pytest.fixture
def integrator(core_sizes, integrator_sizes):
    return fia_integrator("ihp-sg13g2", core_sizes, integrator_sizes)


# CASE SIZES AGAINST THE ENGINE SHEET

def test_integrator_case_is_the_engine_copy():
    text = INTEGRATOR_CASE.read_text()
    assert text.startswith("# Copy of the integrator sizes of build/integrator_ihp/predicted.yaml")
    case = yaml.safe_load(text)
    integrator_from_mapping(case, str(INTEGRATOR_CASE))

    # The case stands on its own when the build has not run
    if SHEET.is_file():
        sheet = yaml.safe_load(SHEET.read_text())
        sizes = sheet.get("sizes") if isinstance(sheet, dict) else None
        built = sizes.get("integrator") if isinstance(sizes, dict) else None
        assert built == case, (
            f"the integrator sizes of build/integrator_ihp/predicted.yaml differ from {INTEGRATOR_CASE.relative_to(ROOT)}; "
            "refresh the case from the sheet")


# PORTS, LABELS AND DEVICES

def test_ports_and_labels(integrator):
    assert integrator.ports == PORTS
    assert list(integrator.labels) == LABELS
    connections = Counter(net for device in integrator.devices for net in device.pins.values())
    for label in LABELS:
        assert label not in PORTS
        assert connections[label] >= 2, label


def test_only_kit_devices(integrator):
    assert all(type(device) in (Mos, Cap) for device in integrator.devices)
    lines = subckt(integrator).splitlines()
    assert lines[1] == ".subckt fia_integrator " + " ".join(PORTS)
    assert lines[-1] == ".ends fia_integrator"
    mos = re.compile(r"^X\w+( \w+){4} (sg13_lv_nmos|sg13_lv_pmos) w=[\d.]+u l=[\d.]+u ng=1 m=1$")
    cap = re.compile(r"^X\w+( \w+){2} cap_cmim w=[\d.]+u l=[\d.]+u m=1$")
    body = lines[2:-1]
    assert len(body) == len(integrator.devices)
    for line in body:
        assert mos.match(line) or cap.match(line), line


def test_committed_netlist_is_the_generated_one(integrator):
    committed = (ROOT / "cells" / "ihp" / "fia_integrator.spice").read_text()
    assert committed == subckt(integrator, generator="python -m cirfloat netlist")


def test_core_devices_keep_the_core_sizes(integrator, core_sizes):
    core = fia_core("ihp-sg13g2", core_sizes)
    for device in core.devices:
        pins = {pin: CORE_NETS.get(net, net) for pin, net in device.pins.items()}
        assert integrator.device(device.name) == dataclasses.replace(device, **pins), device.name


def test_unit_counts_per_half(integrator, core_sizes, integrator_sizes):
    pairs = Counter((cap.top, cap.bottom) for cap in integrator.caps())
    for half in ("P", "N"):
        for (top, bottom), key in CAPACITORS.values():
            top, bottom = (net if net == "VCM" else net + half for net in (top, bottom))
            assert pairs[(top, bottom)] == integrator_sizes.units[key], (top, bottom)
    core_caps = len(fia_core("ihp-sg13g2", core_sizes).caps())
    assert len(integrator.caps()) == core_caps + 2 * sum(integrator_sizes.units.values())


def test_every_capacitor_is_one_unit(integrator, integrator_sizes):
    units = [cap for cap in integrator.caps() if cap.group in ("c_s", "c_snc", "c_cls", "c_i")]
    assert len(units) == 2 * sum(integrator_sizes.units.values())
    for cap in units:
        assert (cap.w, cap.l) == (integrator_sizes.unit_side, integrator_sizes.unit_side), cap.name


def test_switch_widths(integrator, integrator_sizes):
    for half in ("P", "N"):
        for stem, ((a, b), key) in SWITCHES.items():
            nets = {net if net == "VCM" else net + half for net in (a, b)}
            for kind in ("nmos", "pmos"):
                device = integrator.device(f"{stem}{half}{kind[0].upper()}")
                assert device.kind == kind
                assert {device.d, device.s} == nets, device.name
                assert device.w == integrator_sizes.switches[key], device.name
                assert device.l == integrator_sizes.switch_length, device.name


def test_halves_are_mirror_images(integrator):
    def mirrored(device):
        return dataclasses.replace(device, **{pin: MIRROR.get(net, net) for pin, net in device.pins.items()})

    def signature(device):
        return dataclasses.replace(device, name="")

    before = Counter(signature(device) for device in integrator.devices)
    after = Counter(signature(mirrored(device)) for device in integrator.devices)
    assert before == after

    own = re.compile(r"^(" + "|".join(SWITCHES) + r")([PN])([NP])$|^(" + "|".join(CAPACITORS) + r")([PN])(_\d+)?$")
    checked = 0
    for device in integrator.devices:
        match = own.match(device.name)
        if not match:
            continue
        if match.group(1):
            name = match.group(1) + MIRROR_HALF[match.group(2)] + match.group(3)
        else:
            name = match.group(4) + MIRROR_HALF[match.group(5)] + (match.group(6) or "")
        assert integrator.device(name) == dataclasses.replace(mirrored(device), name=name)
        checked += 1
    assert checked == 2 * 2 * len(SWITCHES) + len(integrator.caps()) - 6


def test_snc_capacitor_returns_to_its_own_summing_node(integrator):
    for half in ("P", "N"):
        for kind in ("N", "P"):
            device = integrator.device(f"MSNCX{half}{kind}")
            assert {device.d, device.s} == {f"SNC{half}", f"X{half}"}
            assert device.g == ("A1_T" if kind == "N" else "A1_B")
        snc = [cap for cap in integrator.caps() if cap.group == "c_snc" and cap.top == f"SNC{half}"]
        assert snc and all(cap.bottom == "VCM" for cap in snc)


def test_unknown_kit_is_refused(core_sizes, integrator_sizes):
    with pytest.raises(KitError, match="nokit"):
        fia_integrator("nokit", core_sizes, integrator_sizes)


@pytest.mark.parametrize("missing", ["core", "integrator"])
def test_integrator_needs_both_sizes(core_sizes, integrator_sizes, missing):
    sizes = {"core": core_sizes, "integrator": integrator_sizes, missing: None}
    with pytest.raises(SizesError, match="engine's sizes"):
        fia_integrator("ihp-sg13g2", sizes["core"], sizes["integrator"])


# PHASE LOGIC

class Logic:
    """Static CMOS gates of the design, each a bank of parallel NMOS and a series PMOS chain."""

    def __init__(self, design):
        self.devices = [d for d in design.mos() if d.group in ("logic_n", "logic_p")]
        self.inputs = {}
        for device in self.devices:
            if device.kind == "nmos":
                assert device.s == "VSS", device.name
                self.inputs.setdefault(device.d, []).append(device.g)

    def pull_up(self, output):
        """Gates of the PMOS chain from VDD to output, in order from the output."""
        chain, net = [], output
        while net != "VDD":
            above = [d for d in self.devices if d.kind == "pmos" and d.d == net]
            assert len(above) == 1, f"{net}: {len(above)} PMOS above"
            if net != output:
                touching = [d for d in self.devices if net in (d.d, d.s)]
                assert len(touching) == 2, f"{net} is not a plain series node"
            chain.append(above[0].g)
            net = above[0].s
        return chain

    def evaluate(self, ports):
        values = dict(ports)
        pending = dict(self.inputs)
        while pending:
            ready = [net for net, gates in pending.items() if all(g in values for g in gates)]
            assert ready, f"the phase logic has a loop or an open input: {sorted(pending)}"
            for net in ready:
                values[net] = not any(values[g] for g in pending.pop(net))
        return values


def _combinations():
    for bits in itertools.product((False, True), repeat=len(PHASES)):
        yield dict(zip(PHASES, bits))


def _conducts(device, values):
    return values[device.g] if device.kind == "nmos" else not values[device.g]


def _switches(design):
    return [d for d in design.mos() if d.group in ("switch_n", "switch_p")]


def test_every_switch_gate_has_one_driver(integrator):
    logic = Logic(integrator)
    gates = {device.g for device in _switches(integrator)}
    for net in sorted(gates):
        assert net in logic.inputs, f"{net} is driven by no inverter or NOR"
        chain = logic.pull_up(net)
        assert sorted(chain) == sorted(logic.inputs[net]), net


def test_nor_stack_is_in_series_from_vdd(integrator):
    logic = Logic(integrator)
    nors = {net: gates for net, gates in logic.inputs.items() if len(gates) > 1}
    assert set(nors) == {"RA_B", "LS_B", "INT_B", "EST_B"}
    assert sorted(nors["RA_B"]) == ["A2_T", "PH_SNC"]
    assert sorted(nors["LS_B"]) == ["A2_T", "PH_A2"]
    assert sorted(nors["INT_B"]) == ["A2_T", "PH_A1"]
    assert sorted(nors["EST_B"]) == ["PH_A1", "PH_SNC"]
    for net, gates in nors.items():
        chain = logic.pull_up(net)
        assert len(chain) == len(gates) and sorted(chain) == sorted(gates), net


def test_held_output_is_let_go_first(integrator):
    # The output's last switch opens on A2_T; the reservoir, the sampling plates and the
    # bottom of C_CLS let go one gate later, once the output charge is fixed
    gates = {device.name: device.g for device in integrator.devices if isinstance(device, Mos)}
    assert gates["MCLTOPN"] == "A2_T" and gates["MCLTONN"] == "A2_T"
    logic = Logic(integrator)
    for net in ("RA_B", "INT_B", "LS_B"):
        assert "A2_T" in logic.inputs[net], net
    assert gates["MCLBFPN"] == "LS_T" and gates["MRAN"] == "RA_T"


def test_logic_inputs_are_ports_or_logic(integrator):
    logic = Logic(integrator)
    for net, gates in logic.inputs.items():
        for gate in gates:
            assert gate in PHASES or gate in logic.inputs, f"{net} reads {gate}, which nothing drives"


def test_every_port_phase_reaches_a_switch(integrator):
    logic = Logic(integrator)
    gates = {device.g for device in _switches(integrator)}
    for phase in PHASES:
        reached = False
        for ports in _combinations():
            low = logic.evaluate({**ports, phase: False})
            high = logic.evaluate({**ports, phase: True})
            if any(low[net] != high[net] for net in gates):
                reached = True
                break
        assert reached, f"{phase} reaches no switch gate"


def test_transmission_gates_get_complements(integrator):
    logic = Logic(integrator)
    switches = _switches(integrator)
    pairs = {}
    for device in switches:
        pairs.setdefault(frozenset((device.d, device.s)), []).append(device)
    gates = [pair for pair in pairs.values() if sorted(d.kind for d in pair) == ["nmos", "pmos"]]
    assert len(gates) == 2 * len(SWITCHES) + 6
    for ports in _combinations():
        values = logic.evaluate(ports)
        for pair in gates:
            n, p = sorted(pair, key=lambda d: d.kind)
            assert values[n.g] != values[p.g], f"{n.name} and {p.name} are both on or both off at {ports}"


def test_switches_conduct_in_their_phases(integrator):
    logic = Logic(integrator)
    switches = _switches(integrator)
    for device in switches:
        assert SWITCH_NAME.match(device.name), f"{device.name} has no expected phase"
    for ports in _combinations():
        values = logic.evaluate(ports)
        for device in switches:
            stem = SWITCH_NAME.match(device.name)
            expected = CONDUCTS[stem.group(1) or stem.group(2)](ports)
            assert _conducts(device, values) == expected, f"{device.name} at {ports}"


def test_conduction_check_catches_a_swapped_gate(integrator):
    integrator.replace_device("MCLTFPN", g="LS_B")
    logic = Logic(integrator)
    values = logic.evaluate({phase: False for phase in PHASES})
    device = integrator.device("MCLTFPN")
    assert _conducts(device, values) != CONDUCTS["MCLTF"]({phase: False for phase in PHASES})


def test_logic_refuses_a_second_driver(integrator):
    extra = Mos("MIEXTRAP", "pmos", "A1_T", "PH_A1", "VDD", "VDD", 1.0, 0.13, 1, "logic_p")
    integrator.devices.append(extra)
    with pytest.raises(AssertionError, match="A1_T: 2 PMOS above"):
        Logic(integrator).pull_up("A1_T")


def test_logic_refuses_a_loop(integrator):
    integrator.replace_device("MIA1_BN", g="A1_T")
    with pytest.raises(AssertionError, match="loop or an open input"):
        Logic(integrator).evaluate({phase: False for phase in PHASES})


def test_phase_drivers_keep_their_fanout(integrator):
    logic = Logic(integrator)
    load = Counter()
    for device in integrator.mos():
        load[device.g] += device.w
    for net in logic.inputs:
        widths = {d.w for d in logic.devices if d.kind == "nmos" and d.d == net}
        fanout = load[net] / (min(widths) * (1 + PMOS_RATIO))
        assert fanout <= BUFFER_FANOUT + 1e-9, f"{net} drives a fanout of {fanout:.2f}"


# INTEGRATOR SIZES

def _mapping(change):
    mapping = copy.deepcopy(_case_mapping())
    change(mapping)
    return mapping


def test_case_mapping_loads(integrator_sizes):
    assert integrator_sizes.unit_side == 5.72
    assert integrator_sizes.units == {"c_s": 20, "c_snc": 2, "c_cls": 16, "c_i": 40}
    assert integrator_sizes.switches["estimate"] == 4.2
    assert integrator_sizes.switch_length == 0.13


@pytest.mark.parametrize("change", [
    lambda m: m["units"].update(c_snc=1),
    lambda m: m["switches_um"].update(snc=0.001),
    lambda m: m.update(unit_side_um=1),
], ids=["one_snc_unit", "narrow_switch", "small_unit"])
def test_smallest_values_load(change):
    integrator_from_mapping(_mapping(change))


@pytest.mark.parametrize("change, message", [
    (lambda m: m["units"].pop("c_snc"), "lack c_snc"),
    (lambda m: m["switches_um"].pop("estimate"), "lack estimate"),
    (lambda m: m["switches_um"].pop("switch_length"), "lack switch_length"),
    (lambda m: m.pop("units"), "need units and switches_um"),
    (lambda m: m.update(switches_um=[2.8, 3.8]), "need units and switches_um"),
    (lambda m: m.pop("unit_side_um"), "unit_side_um = None"),
    (lambda m: m.update(unit_side_um=0), "unit_side_um = 0 is not a positive number"),
    (lambda m: m["switches_um"].update(input=0), "switch input = 0 is not a positive width"),
    (lambda m: m["switches_um"].update(input=-2.8), "switch input = -2.8 is not a positive width"),
    (lambda m: m["switches_um"].update(input=float("nan")), "switch input = nan"),
    (lambda m: m["switches_um"].update(input="2.8"), "switch input = '2.8'"),
    (lambda m: m["switches_um"].update(switch_length=0.0), "switch switch_length = 0.0"),
    (lambda m: m["units"].update(c_s=0), "units c_s = 0 is not a positive count"),
    (lambda m: m["units"].update(c_s=-20), "units c_s = -20 is not a positive count"),
    (lambda m: m["units"].update(c_i=True), "units c_i = True is not a positive count"),
    (lambda m: m["units"].update(c_i=40.0), "units c_i = 40.0 is not a positive count"),
])
def test_bad_mapping_is_refused(change, message):
    with pytest.raises(SizesError, match=re.escape(message)):
        integrator_from_mapping(_mapping(change), "case")


@pytest.mark.parametrize("value", [None, [], "sizes", 5.72])
def test_non_mapping_is_refused(value):
    with pytest.raises(SizesError, match="case: the integrator sizes are not a mapping"):
        integrator_from_mapping(value, "case")


@pytest.mark.parametrize("change", [
    lambda m: m["units"].update(c_x=4),
    lambda m: m["switches_um"].update(estimat=4.2),
], ids=["unit", "switch"])
def test_unknown_size_is_refused(change):
    with pytest.raises(SizesError, match="unknown"):
        integrator_from_mapping(_mapping(change), "case")


def test_sheet_loads(tmp_path):
    sheet = tmp_path / "predicted.yaml"
    sheet.write_text(yaml.safe_dump({"kit": "ihp-sg13g2", "sizes": {"integrator": _case_mapping()}}))
    assert load_integrator(sheet) == integrator_from_mapping(_case_mapping())


@pytest.mark.parametrize("case, message", [
    ("garbled.yaml", "garbled YAML"),
    ("no_block.yaml", "no sizes: integrator: block"),
    ("no_sizes.yaml", "no sizes: integrator: block"),
    ("empty.yaml", "no sizes: integrator: block"),
    ("list_block.yaml", "the integrator sizes are not a mapping"),
])
def test_bad_sheet_is_refused(case, message):
    with pytest.raises(SizesError, match=re.escape(case) + ".*" + re.escape(message)):
        load_integrator(CASES / "integrator" / case)


def test_missing_sheet_is_refused(tmp_path):
    with pytest.raises(SizesError, match="absent.yaml.*run make size"):
        load_integrator(tmp_path / "absent.yaml")


def test_bare_sizes_file_is_not_a_sheet():
    with pytest.raises(SizesError, match="no sizes: integrator: block"):
        load_integrator(INTEGRATOR_CASE)


# COMMAND LINE

def _sheet(tmp_path, integrator=True):
    sizes = {"core": yaml.safe_load(CORE_CASE.read_text())}
    if integrator:
        sizes["integrator"] = _case_mapping()
    path = tmp_path / "predicted.yaml"
    path.write_text(yaml.safe_dump({"kit": "ihp-sg13g2", "sizes": sizes}))
    return path


def _netlist(tmp_path, sheet):
    output = tmp_path / "out" / "fia_integrator.spice"
    output.parent.mkdir()
    result = subprocess.run(
        [sys.executable, "-m", "cirfloat", "netlist", "fia_integrator", str(output), "--sizes", str(sheet)],
        cwd=ROOT, capture_output=True, text=True)
    return result, output


def test_cli_writes_the_integrator_netlist(tmp_path):
    result, output = _netlist(tmp_path, _sheet(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert "generated by python -m cirfloat netlist" in lines[0]
    assert lines[1] == ".subckt fia_integrator " + " ".join(PORTS)


def test_cli_refuses_a_sheet_without_integrator_sizes(tmp_path):
    result, output = _netlist(tmp_path, _sheet(tmp_path, integrator=False))
    assert result.returncode == 2
    assert "no sizes: integrator: block" in result.stderr
    assert not list(output.parent.iterdir())
