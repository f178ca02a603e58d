import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cirfloat.layout import ihp_parts
from cirfloat.layout.ihp import LAYERS

ROOT = Path(__file__).resolve().parents[1]


def _region(layout, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    top = layout.top_cell()
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def _texts(layout, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return {}
    found = {}
    for shape in layout.top_cell().shapes(index).each():
        if shape.is_text():
            found.setdefault(shape.text_string, []).append(shape.text.trans.disp)
    return found


def test_every_port_is_labelled_on_metal(core, core_layout):
    layout = core_layout.layout
    assert layout.top_cell().name == "fia_core"
    pins = _texts(layout, "metal3.pin")
    metal = _region(layout, "metal3")
    pin_boxes = _region(layout, "metal3.pin")
    for port in core.ports:
        assert len(pins.get(port, [])) == 1, port
        point = pins[port][0]
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (probe & metal).is_empty(), f"{port} label is off metal"
        assert not (probe & pin_boxes).is_empty(), f"{port} label has no pin shape"


def test_rails_are_labelled_as_plain_text(core_layout):
    texts = _texts(core_layout.layout, "metal3.text")
    assert set(texts) == {"RP", "RN"}


def test_input_pair_in_common_centroid(core, core_layout):
    for kind, names in (("nmos", ("MNP", "MNN")), ("pmos", ("MPP", "MPN"))):
        row = sorted((p for p in core_layout.placed if p.device in names), key=lambda p: p.x)
        assert [p.device for p in row] == [names[0], names[1], names[1], names[0]]
        centres = {}
        for p in row:
            centres.setdefault(p.device, []).append(p.x + (0.68 + p.l) / 2)
        means = [sum(v) / len(v) for v in centres.values()]
        assert abs(means[0] - means[1]) < 0.005


def test_units_add_up_to_each_device(core, core_layout):
    for device in core.mos():
        units = [p for p in core_layout.placed if p.device == device.name]
        assert len(units) == device.units
        assert sum(p.w for p in units) == pytest.approx(device.w)
        assert all(p.l == device.l for p in units)


def test_every_group_has_a_ring(core, core_layout):
    groups = {(d.kind, d.group) for d in core.mos()} | {("nmos", "capacitors")}
    assert {(kind, group) for kind, group, _ in core_layout.rings} == groups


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
    assert not list(tmp_path.glob("*.gds*"))


def test_unknown_cell_writes_nothing(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "cirfloat", "netlist", "fia_nothing", str(tmp_path / "x.spice")],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "unknown cell 'fia_nothing'" in result.stderr
    assert not list(tmp_path.iterdir())
