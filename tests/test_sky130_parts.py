from pathlib import Path

import klayout.db as db
import pytest

from cirfloat.cells import PRIMITIVE_MIM, PRIMITIVE_MOS, PRIMITIVES, fia_core, primitive
from cirfloat.design import DesignError
from cirfloat.kits import KitError
from cirfloat.layout import floorplan, primitives, sky130_parts
from cirfloat.layout.canvas import Canvas
from cirfloat.layout.sky130 import LAYERS
from cirfloat.netlist import subckt
from cirfloat.sizes import load

ROOT = Path(__file__).resolve().parents[1]
SKY130 = "sky130A"


def _region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _unit(kind, w, l, stacked=False):
    layout = db.Layout()
    layout.dbu = 0.001
    part = sky130_parts.mos_unit(layout, kind, w, l, stacked)
    return layout, part


def _gate(layout, cell):
    gate = _region(layout, cell, "diff") & _region(layout, cell, "poly")
    assert gate.count() == 1
    box = gate.bbox()
    return box.width() * layout.dbu, box.height() * layout.dbu


# DRAWN SIZES

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("w,l", [(0.42, 0.15), (1.1, 0.15), (16.0, 0.25), (0.5, 10.0), (2.345, 0.155)])
def test_gate_is_drawn_at_the_requested_size(kind, w, l):
    layout, part = _unit(kind, w, l, stacked=kind == "pmos")
    length, width = _gate(layout, part.cell)
    assert length == pytest.approx(l, abs=1e-9)
    assert width == pytest.approx(w, abs=1e-9)


@pytest.mark.parametrize("kind,implant", [("nmos", "nsdm"), ("pmos", "psdm")])
def test_unit_carries_its_own_implant(kind, implant):
    layout, part = _unit(kind, 1.0, 0.15)
    other = "psdm" if implant == "nsdm" else "nsdm"
    diff = _region(layout, part.cell, "diff")
    assert (diff - _region(layout, part.cell, implant)).is_empty()
    assert _region(layout, part.cell, other).is_empty()


def test_source_and_drain_leave_room_for_two_metal4_lines():
    _, part = _unit("pmos", 1.0, 0.15, stacked=True)
    (source_x, _), (drain_x, _) = part.terminals["s"], part.terminals["d"]
    assert drain_x - source_x >= 0.34 + 0.3 - 1e-9


@pytest.mark.parametrize("side", [2.0, 4.85, 19.85, 30.0])
def test_mim_plate_is_drawn_at_the_requested_size(side):
    layout = db.Layout()
    layout.dbu = 0.001
    part = sky130_parts.cap_unit(layout, side, side)
    capm = _region(layout, part.cell, "capm")
    assert capm.count() == 1
    assert capm.area() * layout.dbu ** 2 == pytest.approx(side * side, abs=1e-9)
    metal3 = _region(layout, part.cell, "metal3")
    assert (capm - metal3).is_empty()


def test_mim_top_plate_landing_keeps_clear_of_the_bottom_plate():
    layout = db.Layout()
    layout.dbu = 0.001
    part = sky130_parts.cap_unit(layout, 4.85, 4.85)
    plate = _region(layout, part.cell, "capm").sized(140)
    landing = _region(layout, part.cell, "metal3").not_interacting(plate)
    assert landing.count() == 1
    assert landing.separation_check(plate, 1200).is_empty()


# REFUSED SIZES

@pytest.mark.parametrize("w,l,words", [
    (0.415, 0.15, "below the kit minimum of 0.42"),
    (0.42, 0.145, "below the kit minimum of 0.15"),
    (0.4225, 0.15, "off the 5 nm grid"),
    (1.0, 0.1525, "off the 5 nm grid"),
    (0.0, 0.15, "not a positive size"),
    (-1.0, 0.15, "not a positive size"),
    (1.0, -0.15, "not a positive size"),
    (float("nan"), 0.15, "not a positive size"),
    ("1.0", 0.15, "not a positive size"),
])
def test_bad_mos_size_is_refused(w, l, words):
    with pytest.raises(sky130_parts.PrimitiveError, match=words):
        _unit("nmos", w, l)


def test_unknown_kind_is_refused():
    with pytest.raises(sky130_parts.PrimitiveError, match="neither nmos nor pmos"):
        _unit("nfet", 1.0, 0.15)


@pytest.mark.parametrize("side,words", [
    (0.995, "below the kit minimum of 1"),
    (1.2, "no room for both plate tabs"),
    (30.005, "above the kit maximum of 30"),
    (4.8525, "off the 5 nm grid"),
    (0.0, "not a positive size"),
    (-4.85, "not a positive size"),
])
def test_bad_mim_size_is_refused(side, words):
    layout = db.Layout()
    with pytest.raises(sky130_parts.PrimitiveError, match=words):
        sky130_parts.cap_unit(layout, side, side)


def test_nokit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        primitive("prim_nfet", "nokit")
    with pytest.raises(KitError, match="nokit"):
        floorplan.kit_parts("nokit")


def test_primitive_cells_are_sky130_only():
    with pytest.raises(DesignError, match="sky130A only"):
        primitive("prim_nfet", "ihp-sg13g2")
    with pytest.raises(DesignError, match="unknown primitive cell"):
        primitive("prim_resistor", SKY130)


# GUARD RINGS AND VIAS

@pytest.mark.parametrize("kind,tap_implant", [("nmos", "psdm"), ("pmos", "nsdm")])
def test_guard_ring_is_closed(kind, tap_implant):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring")
    canvas = Canvas(layout, cell, LAYERS)
    outer = sky130_parts.guard_ring(canvas, kind, 0.0, 0.0, 7.3, 3.15)
    assert outer == pytest.approx((-0.5, -0.5, 7.8, 3.65))
    for layer in ("tap", "li1", "metal1"):
        region = _region(layout, cell, layer)
        assert region.count() == 1, layer
        assert region.holes().count() == 1, layer
    assert (_region(layout, cell, "tap") - _region(layout, cell, tap_implant)).is_empty()
    licons = _region(layout, cell, "licon")
    assert licons.count() >= 4 and (licons - _region(layout, cell, "tap")).is_empty()
    assert (licons - _region(layout, cell, "li1")).is_empty()
    assert (_region(layout, cell, "nwell").is_empty()) == (kind == "nmos")


@pytest.mark.parametrize("name,lower,upper", [("via1", "metal1", "metal2"), ("via2", "metal2", "metal3"),
                                              ("via3", "metal3", "metal4")])
def test_via_pads_meet_both_enclosures(name, lower, upper):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("via")
    sky130_parts.via(Canvas(layout, cell, LAYERS), name, 1.0, 1.0)
    cut, _, lower_rule, _, upper_rule = sky130_parts.VIAS[name]
    cut_box = _region(layout, cell, name).bbox()
    for metal, (tight, loose) in ((lower, lower_rule), (upper, upper_rule)):
        box = _region(layout, cell, metal).bbox()
        assert (cut_box.left - box.left) * 0.001 >= tight - 1e-9
        assert (box.top - cut_box.top) * 0.001 >= loose - 1e-9


def test_no_stack_above_metal4():
    layout = db.Layout()
    cell = layout.create_cell("stack")
    with pytest.raises(sky130_parts.PrimitiveError, match="metal5"):
        sky130_parts.via_stack(Canvas(layout, cell, LAYERS), 0.0, 0.0, "metal5")


# TEST CELLS AND THE CORE

@pytest.mark.parametrize("name", PRIMITIVES)
def test_primitive_cell_labels_every_port(name):
    design = primitive(name, SKY130)
    layout = primitives.draw(design)
    labels = set()
    for metal in ("metal1", "metal2", "metal4"):
        index = layout.find_layer(*LAYERS[f"{metal}.pin"])
        if index is None:
            continue
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    assert labels == set(design.ports)


def test_primitive_cells_hold_the_listed_sizes():
    nfet = primitive("prim_nfet", SKY130)
    assert [(device.w, device.l) for device in nfet.mos()] == list(PRIMITIVE_MOS["nmos"])
    mim = primitive("prim_mim", SKY130)
    assert [device.w for device in mim.caps()] == list(PRIMITIVE_MIM)


def test_sky130_netlist_takes_microns():
    text = subckt(primitive("prim_pfet", SKY130))
    assert "XM1 D1 G1 S1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1" in text.splitlines()
    text = subckt(primitive("prim_mim", SKY130))
    assert "XC2 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1" in text.splitlines()


@pytest.mark.parametrize("name", PRIMITIVES)
def test_committed_primitive_netlists_are_the_generated_ones(name):
    committed = (ROOT / "cells" / "sky130" / f"{name}.spice").read_text()
    assert committed == subckt(primitive(name, SKY130), generator="python -m cirfloat netlist")


def test_sky130_core_is_drawn_from_the_same_floorplan():
    design = fia_core(SKY130, load(ROOT / "tests" / "cases" / "sizes" / "sky130_core.yaml"))
    drawing = floorplan.draw(design)
    layout = drawing.layout
    assert layout.top_cell().name == "fia_core"
    row = sorted((p for p in drawing.placed if p.device in ("MNP", "MNN")), key=lambda p: p.x)
    assert [p.device for p in row] == ["MNP", "MNN", "MNN", "MNP"]
    index = layout.find_layer(*LAYERS["metal3.pin"])
    pins = {shape.text_string for shape in layout.top_cell().shapes(index).each() if shape.is_text()}
    assert pins == set(design.ports)
    gates = _region(layout, layout.top_cell(), "diff") & _region(layout, layout.top_cell(), "poly")
    assert gates.count() == sum(device.units for device in design.mos())
    assert _region(layout, layout.top_cell(), "capm").count() == len(design.caps())


# COMMAND LINE

def _cirfloat(*args):
    import subprocess
    import sys
    return subprocess.run([sys.executable, "-m", "cirfloat", *args], cwd=ROOT, capture_output=True, text=True)


def test_primitive_cell_is_written(tmp_path):
    result = _cirfloat("layout", "prim_mim", str(tmp_path / "prim_mim.gds"), "--kit", SKY130)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "prim_mim.gds"))
    assert layout.top_cell().name == "prim_mim"


@pytest.mark.parametrize("args,words", [
    (["layout", "prim_nfet", "--kit", "ihp-sg13g2"], "drawn on sky130A only"),
    (["netlist", "prim_nfet", "--kit", "nokit"], "unknown kit 'nokit'"),
    (["layout", "fia_core", "--kit", SKY130, "--sizes", "tests/cases/sizes/ihp_core.yaml"],
     "l = 0.13 um is below the kit minimum of 0.15 um"),
])
def test_refused_drawing_writes_nothing(tmp_path, args, words):
    result = _cirfloat(args[0], args[1], str(tmp_path / "out"), *args[2:])
    assert result.returncode == 2
    assert words in result.stderr
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("kit_name", ["sky130A", "ihp-sg13g2"])
def test_floorplan_refuses_the_integrator(kit_name):
    from cirfloat.cells import fia_integrator
    from cirfloat.sizes import load_integrator

    sheet = ROOT / "tests" / "cases" / "testbenches" / ("sky130.yaml" if kit_name == "sky130A" else "ihp.yaml")
    design = fia_integrator(kit_name, load(sheet), load_integrator(sheet))
    with pytest.raises(floorplan.LayoutError, match="no layout generator for fia_integrator"):
        floorplan.draw(design)
