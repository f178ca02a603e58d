import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cirfloat.layout import ihp_parts
from cirfloat.layout.check import STACKS, Extraction
from cirfloat.layout.ihp import LAYERS

ROOT = Path(__file__).resolve().parents[1]
PIN_LAYERS = [name for name in LAYERS if name.startswith("metal") and name.endswith(".pin")]
TEXT_LAYERS = [name for name in LAYERS if name.startswith("metal") and name.endswith(".text")]
GRID = 0.005


def _region(layout, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def _texts(layout, names):
    """(text, layer, point) of every label on the named layers of the top cell."""
    found = []
    for name in names:
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, name, shape.text.trans.disp))
    return found


def _touches(region, point):
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return not (probe & region).is_empty()


def _um_box(box, dbu):
    return db.Box(*(round(value / dbu) for value in box))


# LABELS

def test_every_port_is_labelled_once_on_a_metal_pin(core, core_layout):
    layout = core_layout.layout
    assert layout.top_cell().name == "fia_core"
    labels = _texts(layout, PIN_LAYERS)
    assert sorted(text for text, _, _ in labels) == sorted(core.ports)
    for port, layer, point in labels:
        assert layer in ("metal2.pin", "metal3.pin"), f"{port} on {layer}"
        metal = layer.removesuffix(".pin")
        assert _touches(_region(layout, metal), point), f"{port} label is off {metal}"
        assert _touches(_region(layout, layer), point), f"{port} label has no pin shape"


def test_rails_are_labelled_as_plain_text(core_layout):
    layout = core_layout.layout
    labels = _texts(layout, TEXT_LAYERS)
    assert sorted(text for text, _, _ in labels) == ["RN", "RP"]
    for net, layer, point in labels:
        metal = layer.removesuffix(".text")
        assert _touches(_region(layout, metal), point), f"{net} label is off {metal}"


# INPUT QUADS

def _unit_centres(core, core_layout):
    """Gate centres of each input device's units in grid steps, found by their source and drain nets."""
    extraction = Extraction(core_layout.layout.dup(), STACKS["ihp-sg13g2"])
    units = extraction.mos_units()
    centres = {}
    for device in core.mos():
        if device.group not in ("input_n", "input_p"):
            continue
        centres[device.name] = sorted((round(x / GRID), round(y / GRID)) for kind, x, y, source, drain, _ in units
                                      if kind == device.kind and {source, drain} == {device.s, device.d})
    return centres


@pytest.mark.parametrize("first, second", [("MNP", "MNN"), ("MPP", "MPN")])
def test_input_pair_is_a_cross_coupled_quad(core, core_layout, first, second):
    centres = _unit_centres(core, core_layout)
    for name in (first, second):
        device = core.device(name)
        units = centres[name]
        assert len(units) == device.units
        assert sum(x < 0 for x, _ in units) == sum(x > 0 for x, _ in units) == device.units // 2, name

    # each unit faces a unit of the other device across the axis
    assert sorted((-x, y) for x, y in centres[first]) == centres[second]

    means = []
    for name in (first, second):
        units = centres[name]
        means.append((sum(x for x, _ in units) / len(units), sum(y for _, y in units) / len(units)))
    assert means[0] == pytest.approx(means[1], abs=1)
    assert means[0][0] == pytest.approx(0, abs=1)


def test_placed_units_split_about_the_axis(core, core_layout):
    for name in ("MNP", "MNN", "MPP", "MPN"):
        units = [p for p in core_layout.placed if p.device == name]
        middles = [p.x + (0.68 + p.l) / 2 for p in units]
        assert sum(x < 0 for x in middles) == sum(x > 0 for x in middles) == len(units) // 2, name
        assert sum(middles) == pytest.approx(0, abs=GRID)


def test_units_add_up_to_each_device(core, core_layout):
    for device in core.mos():
        units = [p for p in core_layout.placed if p.device == device.name]
        assert len(units) == device.units, device.name
        assert sum(p.w for p in units) == pytest.approx(device.w)
        assert all(p.l == pytest.approx(device.l) for p in units)


# RINGS

def test_every_gate_is_inside_a_ring_of_its_kind(core, core_layout):
    layout = core_layout.layout
    dbu = layout.dbu
    rings = [(kind, group, box) for kind, group, box in core_layout.rings if group != "outer"]
    assert {(kind, group) for kind, group, _ in rings} == {(d.kind, d.group) for d in core.mos()}

    gates = (_region(layout, "activ") & _region(layout, "gatpoly")).merged()
    nwell = _region(layout, "nwell")
    assert gates.count() == sum(device.units for device in core.mos())
    for kind, found in (("nmos", gates.outside(nwell)), ("pmos", gates.inside(nwell))):
        boxes = db.Region()
        for ring_kind, _, box in rings:
            if ring_kind == kind:
                boxes.insert(_um_box(box, dbu))
        stray = found.not_inside(boxes.merged())
        assert stray.is_empty(), f"{stray.count()} {kind} gates outside the {kind} rings"
    assert gates.not_outside(nwell).not_inside(nwell).is_empty()

    for unit in core_layout.placed:
        right = unit.x + 0.68 + unit.l
        assert any(kind == unit.kind and group == unit.group and box[0] < unit.x and right < box[2]
                   for kind, group, box in rings), unit


def test_outer_ptap_ring_encloses_every_mim(core, core_layout):
    layout = core_layout.layout
    [outer] = [box for _, group, box in core_layout.rings if group == "outer"]
    outline = _um_box(outer, layout.dbu)
    [tap] = [polygon for polygon in _region(layout, "activ").merged().each() if polygon.bbox() == outline]
    assert tap.holes() == 1
    ring = db.Region(tap)
    assert (ring - _region(layout, "psd")).is_empty()
    assert (ring & _region(layout, "nwell")).is_empty()

    hole = db.Region(db.Polygon(list(tap.each_point_hole(0))))
    mim = _region(layout, "mim").merged()
    assert mim.count() == len(core.caps())
    assert mim.not_inside(hole).is_empty()
    for _, group, box in core_layout.rings:
        if group != "outer":
            assert hole.covering(db.Region(_um_box(box, layout.dbu))).count() == 1, group


# UNIT FRAME AND REFUSALS

def test_unit_frame_limits():
    layout = db.Layout()
    ihp_parts.mos_unit(layout, "nmos", 0.5, 0.13, stacked=False)
    with pytest.raises(ValueError, match="below"):
        ihp_parts.mos_unit(layout, "nmos", 0.49, 0.13, stacked=False)
    with pytest.raises(ValueError, match="below"):
        ihp_parts.mos_unit(layout, "nmos", 1.0, 0.125, stacked=False)


def test_missing_kit_fails_clearly(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-m", "cirfloat", "layout", "fia_core", str(tmp_path / "out.gds"),
         "--sizes", "tests/cases/sizes/ihp_core.yaml"],
        cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 2
    assert "ihp-sg13g2" in result.stderr
    assert not list(tmp_path.glob("out*"))


def test_unknown_cell_writes_nothing(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "cirfloat", "netlist", "fia_nothing", str(tmp_path / "x.spice")],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "unknown cell 'fia_nothing'" in result.stderr
    assert not list(tmp_path.iterdir())
