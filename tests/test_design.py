import dataclasses

import pytest

from cirfloat.cells import CORE_PORTS, fia_core
from cirfloat.design import Cap, Design, DesignError, Mos, common_centroid
from cirfloat.kits import KitError
from cirfloat.sizes import SizesError


def test_core_ports_and_devices(core, core_sizes):
    assert core.ports == CORE_PORTS
    assert len(core.mos()) == 27 + core_sizes.replica_stack
    assert len(core.caps()) == 6
    assert {"RP", "RN", "VBN", "VBP"} <= set(core.nets())


def test_core_inverters_sit_on_floating_rails(core):
    for half in ("P", "N"):
        n = core.device(f"MN{half}")
        p = core.device(f"MP{half}")
        assert (n.s, p.s) == ("RN", "RP")
        assert n.d == p.d == f"OUT{half}"
        assert n.g != p.g, "the gates are split"


def test_reservoir_schedule_switches(core):
    assert core.device("MRAP").g == "PH_RA_B" and core.device("MRAN").g == "PH_RA"
    assert core.device("MRBP").g == "PH_RB_B" and core.device("MRBN").g == "PH_RB"
    assert core.device("CRESA").pins == {"top": "RAT", "bottom": "RAB"}


def test_input_pair_is_split_for_common_centroid(core):
    for name in ("MNP", "MNN", "MPP", "MPN"):
        device = core.device(name)
        assert device.units == 2
        assert device.w * device.l >= 8.0 - 1e-9


def test_unknown_kit_is_refused(core_sizes):
    with pytest.raises(KitError, match="nokit"):
        fia_core("nokit", core_sizes)


def test_core_needs_sizes():
    with pytest.raises(SizesError, match="engine"):
        fia_core("ihp-sg13g2", None)


def _minimal(*devices, ports=("VDD", "VSS", "A", "Y")):
    return Design("cell", "ihp-sg13g2", list(ports), list(devices))


def _inverter():
    return [
        Mos("MN", "nmos", "Y", "A", "VSS", "VSS", 1.0, 0.13),
        Mos("MP", "pmos", "Y", "A", "VDD", "VDD", 2.0, 0.13),
    ]


def test_minimal_design_passes():
    _minimal(*_inverter()).check()


@pytest.mark.parametrize("change, message", [
    (dict(w=0.0), "not a positive size"),
    (dict(w=-1.0), "not a positive size"),
    (dict(l=float("nan")), "not a positive size"),
    (dict(units=0), "not a positive count"),
    (dict(b="VDD"), "body on VDD"),
    (dict(kind="nfet"), "neither nmos nor pmos"),
    (dict(d=None), "has no valid net"),
    (dict(g="1bad"), "has no valid net"),
])
def test_garbled_device_is_refused(change, message):
    devices = _inverter()
    devices[0] = dataclasses.replace(devices[0], **change)
    with pytest.raises(DesignError, match=message):
        _minimal(*devices).check()


def test_duplicate_device_is_refused():
    devices = _inverter()
    with pytest.raises(DesignError, match="defined twice"):
        _minimal(devices[0], devices[0], devices[1]).check()


def test_port_without_device_is_refused():
    with pytest.raises(DesignError, match="port B reaches no device"):
        _minimal(*_inverter(), ports=("VDD", "VSS", "A", "Y", "B")).check()


def test_supply_without_device_is_refused_unless_layout_only():
    devices = [Cap("C1", "A", "Y", 5.0, 5.0)]
    with pytest.raises(DesignError, match="port VSS reaches no device"):
        Design("cell", "ihp-sg13g2", ["VSS", "A", "Y"], devices, supplies=("VSS",)).check()
    Design("cell", "ihp-sg13g2", ["VSS", "A", "Y"], devices, supplies=("VSS",), layout_only=("VSS",)).check()
    with pytest.raises(DesignError, match="Y is not a port that reaches no device"):
        Design("cell", "ihp-sg13g2", ["VSS", "A", "Y"], devices, supplies=("VSS",), layout_only=("VSS", "Y")).check()


@pytest.mark.parametrize("counts, placed", [((2, 2), True), ((4, 4, 4), True), ((2,), False),
                                            ((3, 3), False), ((2, 4), False), ((4, 2), False)])
def test_common_centroid_groups(counts, placed):
    devices = [Mos(f"M{index}", "nmos", "D", "G", "S", "VSS", 1.0, 0.13, units) for index, units in enumerate(counts)]
    assert common_centroid(devices) is placed


def test_dangling_inner_net_is_refused():
    devices = _inverter() + [Cap("C1", "Y", "X", 5.0, 5.0)]
    with pytest.raises(DesignError, match="net X has a single connection"):
        _minimal(*devices).check()


def test_label_must_be_an_inner_net():
    design = _minimal(*_inverter())
    design.labels = ("Y",)
    with pytest.raises(DesignError, match="label 'Y' is not an inner net"):
        design.check()
    design.labels = ("Z",)
    with pytest.raises(DesignError, match="label 'Z' is not an inner net"):
        design.check()
