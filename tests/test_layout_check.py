import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cirfloat.cells import fia_core
from cirfloat.design import Cap, Design, Mos
from cirfloat.layout import sky130_parts
from cirfloat.layout.canvas import Canvas, moved
from cirfloat.layout.check import CheckError, check, check_file
from cirfloat.layout.floorplan import draw
from cirfloat.layout.sky130 import LAYERS as SKY130_LAYERS
from cirfloat.sizes import load

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
SKY130 = "sky130A"
SKY130_SIZES = ROOT / "tests" / "cases" / "sizes" / "sky130_core.yaml"
GRID = 0.005
PITCH = 5.0         # capacitor unit pitch, um
SIDE = 2.0          # MIM square, um

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "metal1": (8, 0),
    "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
    "metal1.text": (8, 25), "metal5": (67, 0), "metal5.text": (67, 25), "mim": (36, 0),
    "vmim": (129, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "topmetal1.text": (126, 25),
}


class Sketch:
    def __init__(self, cell="cell"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(text, x, y))

    def ring(self, left, bottom, right, top, net="VSS", gap=0.0):
        """A ptap ring of 1 um bars with its inner edge on the box; gap cuts the right bar."""
        for x1, y1, x2, y2 in ((left - 1, bottom - 1, right + 1, bottom), (left - 1, top, right + 1, top + 1),
                               (left - 1, bottom, left, top), (right, bottom, right + 1, top)):
            self.box("metal1", x1, y1, x2, y2)
            self.box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
            if gap and x1 == right:
                middle = (bottom + top) / 2
                self.box("activ", x1, y1, x2, middle)
                self.box("activ", x1, middle + gap, x2, y2)
            else:
                self.box("activ", x1, y1, x2, y2)
        for x in range(int(left), int(right)):
            self.box("cont", x + 0.42, bottom - 0.58, x + 0.58, bottom - 0.42)
        if net:
            self.label("metal1.text", net, left, bottom - 0.5)

    def mim(self, x, y, top=None, bottom=None, dummy="VSS"):
        """A MIM unit centred on (x, y); without nets both plates are tied through a TopVia1 to
        the net dummy (None leaves them floating)."""
        half = SIDE / 2
        self.box("metal5", x - half - 0.6, y - half - 0.6, x + half + 0.6, y + half + 1.6)
        self.box("mim", x - half, y - half, x + half, y + half)
        self.box("vmim", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        if top is None:
            self.box("topmetal1", x - half, y - half, x + half, y + half + 1.4)
            self.box("topvia1", x - 0.21, y + half + 0.7, x + 0.21, y + half + 1.12)
            if dummy:
                self.label("topmetal1.text", dummy, x, y)
        else:
            self.box("topmetal1", x - half, y - half, x + half, y + half)
            self.label("topmetal1.text", top, x, y)
            self.label("metal5.text", bottom, x, y + half + 1.2)

    def finger(self, x, source, drain):
        """An NMOS finger with its gate centre at (x + 0.4, 0.5)."""
        self.box("activ", x, 0, x + 0.8, 1)
        self.box("gatpoly", x + 0.35, -0.3, x + 0.45, 1.3)
        for left, net in ((x + 0.03, source), (x + 0.51, drain)):
            self.box("cont", left + 0.05, 0.42, left + 0.21, 0.58)
            self.box("metal1", left, 0.3, left + 0.26, 0.7)
            self.label("metal1.text", net, left + 0.13, 0.5)

    def save(self, folder, name="cell.gds"):
        path = Path(folder) / name
        self.layout.write(str(path))
        return path


def cap_design(*caps):
    devices = [Cap(name, top, bottom, SIDE, SIDE, group) for name, top, bottom, group in caps]
    ports = sorted({net for cap in devices for net in (cap.top, cap.bottom)} | {"VSS"})
    return Design("cell", KIT, ports, devices)


CSP = ("CSP_0", "XP", "SBP", "c_s")
CIP = ("CIP_0", "XP", "OUTP", "c_i")


def cap_row(units, axis="x", ring=True, **ring_options):
    """units: (position in pitches, top, bottom) along one axis; nets None make a dummy."""
    sketch = Sketch()
    places = []
    for position, top, bottom in units:
        x, y = (position * PITCH, 0.0) if axis == "x" else (0.0, position * PITCH)
        sketch.mim(x, y, top, bottom)
        places.append((x, y))
    if ring:
        xs = [x for x, _ in places]
        ys = [y for _, y in places]
        sketch.ring(min(xs) - 3, min(ys) - 3, max(xs) + 3, max(ys) + 4, **ring_options)
    return sketch


def groups(report):
    return {group.name: group for group in report.groups}


def run_cli(*arguments, kit=KIT):
    chosen = [] if kit == KIT else ["--kit", kit]
    return subprocess.run([sys.executable, "-m", "cirfloat", "check-layout", *arguments, *chosen,
                           "--sizes", "tests/cases/sizes/sky130_core.yaml" if kit == SKY130 else
                           "tests/cases/sizes/ihp_core.yaml"],
                          cwd=ROOT, capture_output=True, text=True)


# CAPACITOR CENTROIDS

@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("shift, passed", [(-2 * GRID, False), (2 * GRID, True)])
def test_cap_centroid_limit(tmp_path, axis, shift, passed):
    # Moving an end dummy by two grid steps moves the array centre by one. Left or low, the
    # CSP unit three pitches out is 5 nm past one step from the centre, right or high, 5 nm inside.
    first, last = min(shift, 0) / PITCH, 4 + max(shift, 0) / PITCH
    units = [(first, None, None), (1, None, None), (2, None, None), (3, "XP", "SBP"), (last, None, None)]
    path = cap_row(units, axis).save(tmp_path)
    report = check_file(path, cap_design(CSP))
    found = groups(report)
    assert set(found) == {"CSP", "c_s"}
    assert found["CSP"].step == pytest.approx((PITCH, PITCH))
    _, dx, dy = found["CSP"].offsets[0]
    offset = dx if axis == "x" else dy
    assert offset == pytest.approx(PITCH + (GRID if shift < 0 else -GRID))
    assert report.passed is passed
    assert (not found["CSP"].problems) is passed
    assert (not found["c_s"].problems) is passed


@pytest.mark.parametrize("off_centre", ["CSP", "CIP"])
@pytest.mark.parametrize("order", [(CSP, CIP), (CIP, CSP)])
def test_worst_group_whatever_the_order(tmp_path, off_centre, order):
    nets = {"CSP": ("XP", "SBP"), "CIP": ("XP", "OUTP")}
    other = "CIP" if off_centre == "CSP" else "CSP"
    units = [(position, None, None) for position in (0, 1, 2, 5, 6)]
    units += [(4, *nets[off_centre]), (3, *nets[other])]
    report = check_file(cap_row(units).save(tmp_path), cap_design(*order))
    assert report.passed
    group, member, steps = report.worst
    assert steps == pytest.approx(1.0)
    assert member == off_centre
    assert group in {off_centre, {"CSP": "c_s", "CIP": "c_i"}[off_centre]}
    assert f"worst offset: {off_centre} in {group}, 1.000 steps" in report.lines()


def test_unit_matching_no_cap_fails(tmp_path):
    units = [(0, None, None), (1, "XP", "SBP"), (2, "XP", "NOWHERE"), (3, None, None)]
    report = check_file(cap_row(units).save(tmp_path), cap_design(CSP))
    assert not report.passed
    assert "1 MIM units with top XP and bottom NOWHERE match no Cap: (10.000, 0.000)" in report.problems


def test_every_unit_of_a_root_is_matched(tmp_path):
    units = [(0, None, None), (1, "XP", "SBP"), (2, None, None), (3, "XP", "SBP"), (4, None, None)]
    design = cap_design(CSP, ("CSP_1", "XP", "SBP", "c_s"))
    report = check_file(cap_row(units).save(tmp_path), design)
    assert groups(report)["CSP"].units == 2
    assert report.passed


@pytest.mark.parametrize("net, passed", [("VSS", True), (None, False), ("XP", False)])
def test_dummy_must_sit_on_a_supply(tmp_path, net, passed):
    sketch = cap_row([(0, None, None), (1, "XP", "SBP")], ring=False)
    sketch.mim(2 * PITCH, 0.0, dummy=net)
    sketch.ring(-3, -3, 2 * PITCH + 3, 4)
    report = check_file(sketch.save(tmp_path), cap_design(CSP))
    assert report.passed is passed
    assert any("no supply" in problem for problem in report.problems) is not passed


def test_cap_root_without_units_fails(tmp_path):
    units = [(0, None, None), (1, "XP", "SBP"), (2, None, None)]
    report = check_file(cap_row(units).save(tmp_path), cap_design(CSP, CIP))
    assert not report.passed
    assert "CIP has 0 units, 1 expected" in groups(report)["CIP"].problems


# GUARD RINGS

@pytest.mark.parametrize("gap, passed", [(GRID, False), (0.0, True)])
def test_ring_gap(tmp_path, gap, passed):
    units = [(0, None, None), (1, "XP", "SBP"), (2, None, None)]
    report = check_file(cap_row(units, gap=gap).save(tmp_path), cap_design(CSP))
    [ring] = report.rings
    assert ring.holes == (0 if gap else 1)
    assert ("open" in ring.problems) is not passed
    assert report.passed is passed


def test_untied_ring_fails(tmp_path):
    units = [(0, None, None), (1, "XP", "SBP"), (2, None, None)]
    report = check_file(cap_row(units, net=None).save(tmp_path), cap_design(CSP))
    [ring] = report.rings
    assert ring.holes == 1 and ring.units == 3
    assert ring.problems == ["not tied to VSS"]
    assert not report.passed


def test_ring_on_two_supplies_fails(tmp_path):
    sketch = cap_row([(0, None, None), (1, "XP", "SBP"), (2, None, None)])
    sketch.label("metal1.text", "VDD", -3.5, -3.5)
    report = check_file(sketch.save(tmp_path), cap_design(CSP))
    [ring] = report.rings
    assert ring.net == "VDD,VSS"
    assert ring.problems == ["not tied to VSS"]


def test_unit_outside_ring_fails(tmp_path):
    sketch = cap_row([(0, None, None), (1, "XP", "SBP"), (2, None, None)])
    sketch.mim(40.0, 0.0)
    report = check_file(sketch.save(tmp_path), cap_design(CSP))
    assert not report.passed
    assert any(problem.startswith("1 MIM units outside a closed ptap ring") for problem in report.problems)


def test_ring_round_nothing_fails(tmp_path):
    sketch = cap_row([(0, None, None), (1, "XP", "SBP"), (2, None, None)])
    sketch.ring(30, 0, 34, 4)
    report = check_file(sketch.save(tmp_path), cap_design(CSP))
    assert [ring.problems for ring in report.rings] == [[], ["encloses nothing"]]


# MOS CENTROIDS

@pytest.mark.parametrize("shift, passed", [(-0.02, False), (0.02, True)])
def test_mos_centroid_limit(tmp_path, shift, passed):
    # A sits on fingers 0, 1, 2 and 7 of eight at 1 um, B on 3 to 6, so A is one step off centre.
    # Moving finger 0 out by 20 nm puts A 2.5 nm past the step, moving finger 7 out puts it inside.
    sketch = Sketch()
    for index in range(8):
        x = index + (shift if (index == 0 and shift < 0) or (index == 7 and shift > 0) else 0.0)
        sketch.finger(x, "VSS", "OUTA" if index in (0, 1, 2, 7) else "OUTB")
    sketch.ring(-1, -1, 9, 2)
    design = Design("cell", KIT, ["VSS", "OUTA", "OUTB", "GA", "GB"], [
        Mos("MA", "nmos", "OUTA", "GA", "VSS", "VSS", 4.0, 0.1, units=4, group="pair"),
        Mos("MB", "nmos", "OUTB", "GB", "VSS", "VSS", 4.0, 0.1, units=4, group="pair")])
    report = check_file(sketch.save(tmp_path), design)
    group = groups(report)["pair"]
    assert group.step == pytest.approx((1.0, 1.0))
    assert group.offsets[0][1] == pytest.approx(-1.0 + (0.0025 if passed else -0.0025))
    assert report.rings[0].gates == 8
    assert report.passed is passed


# SPACE BESIDE WIDE LINES

def wide_pair(layer, width, gap, run):
    """An array sketch with a line of width and a 0.2 um line gap above it, side by side over run."""
    sketch = cap_row([(0, None, None), (1, "XP", "SBP"), (2, None, None)])
    sketch.box(layer, 0, 30, run, 30 + width)
    sketch.box(layer, 0, 30 + width + gap, run, 30 + width + gap + 0.2)
    return sketch


def wide_problems(report, rule):
    return [problem for problem in report.problems if problem.startswith(rule + ":")]


@pytest.mark.parametrize("layer, rule, space", [("metal1", "M1.e", 0.22), ("metal2", "M2.e", 0.24),
                                                ("metal3", "M3.e", 0.24), ("metal4", "M4.e", 0.24),
                                                ("metal5", "M5.e", 0.24)])
@pytest.mark.parametrize("short, passed", [(GRID, False), (0.0, True)])
def test_wide_space_limit(tmp_path, layer, rule, space, short, passed):
    report = check_file(wide_pair(layer, 0.5, space - short, 2.0).save(tmp_path), cap_design(CSP))
    assert report.passed is passed
    if passed:
        assert not wide_problems(report, rule)
    else:
        assert wide_problems(report, rule) == [
            f"{rule}: 1 gap under {space:g} um beside a line wider than {0.3 if layer == 'metal1' else 0.39:g} um "
            f"over more than 1 um: (1.000, {30.5 + (space - short) / 2:.3f})"]


@pytest.mark.parametrize("layer, width, passed", [("metal5", 0.39, True), ("metal5", 0.4, False),
                                                  ("metal1", 0.3, True), ("metal1", 0.31, False)])
def test_wide_width_limit(tmp_path, layer, width, passed):
    gap = 0.22 if layer == "metal5" else 0.2     # over the plain space, under the wide one
    report = check_file(wide_pair(layer, width, gap, 2.0).save(tmp_path), cap_design(CSP))
    assert report.passed is passed


@pytest.mark.parametrize("run, passed", [(1.0, True), (1.005, False)])
def test_wide_run_limit(tmp_path, run, passed):
    report = check_file(wide_pair("metal5", 0.5, 0.22, run).save(tmp_path), cap_design(CSP))
    assert report.passed is passed
    assert bool(wide_problems(report, "M5.e")) is not passed


@pytest.mark.parametrize("width, gap, run, passed", [
    (10.5, 0.6, 12.0, True), (10.5, 0.595, 12.0, False),
    (10.0, 0.5, 12.0, True), (10.01, 0.5, 12.0, False),
    (10.5, 0.5, 10.0, True), (10.5, 0.5, 10.005, False)])
def test_very_wide_line_limits(tmp_path, width, gap, run, passed):
    report = check_file(wide_pair("metal3", width, gap, run).save(tmp_path), cap_design(CSP))
    assert report.passed is passed
    assert bool(wide_problems(report, "M3.f")) is not passed
    assert not wide_problems(report, "M3.e")


def test_wide_rules_are_counted(tmp_path):
    report = check_file(wide_pair("metal4", 0.5, 0.235, 2.0).save(tmp_path), cap_design(CSP))
    assert "space beside wide lines: 10 rules of the kit (M1.e to M5.f), 1 failing" in report.notes


@pytest.mark.parametrize("text, message", [
    (None, "can't read the rule table"),
    ("drc_rules: {Mn_e: 0.24}", "no drc_rules table"),
    ('{"drc_rules": {"M1_e": 0.22, "M1_e_w": 0.3}}', "no rule M1_e_cr"),
    ('{"drc_rules": {"M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": "1.0"}}', "not a positive length"),
    ('{"drc_rules": {"M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 0}}', "not a positive length")])
def test_wide_rules_cannot_run_without_the_deck(tmp_path, text, message):
    deck = tmp_path / "rules.json"
    if text is not None:
        deck.write_text(text)
    path = wide_pair("metal5", 0.5, 0.3, 2.0).save(tmp_path)
    with pytest.raises(CheckError, match=message):
        check_file(path, cap_design(CSP), deck=deck)


# CAN'T RUN

def test_design_of_other_kit_is_refused(tmp_path):
    path = cap_row([(0, None, None), (1, "XP", "SBP")]).save(tmp_path)
    design = cap_design(CSP)
    design.kit = "nokit"
    with pytest.raises(CheckError, match="nokit"):
        check_file(path, design)


def test_layout_without_units_cannot_run(tmp_path):
    sketch = Sketch()
    sketch.ring(0, 0, 4, 4)
    with pytest.raises(CheckError, match="no MIM unit"):
        check_file(sketch.save(tmp_path), cap_design(CSP))


def test_layout_without_rings_cannot_run(tmp_path):
    path = cap_row([(0, None, None), (1, "XP", "SBP")], ring=False).save(tmp_path)
    with pytest.raises(CheckError, match="no guard ring"):
        check_file(path, cap_design(CSP))


def _garbled(folder):
    path = folder / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


def _truncated(folder):
    sketch = cap_row([(0, None, None), (1, "XP", "SBP")], ring=False)
    whole = sketch.save(folder, "whole.gds").read_bytes()
    path = folder / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    return path


def _wrong_top(folder):
    return Sketch("other").save(folder, "other.gds")


@pytest.mark.parametrize("kit", [KIT, SKY130])
@pytest.mark.parametrize("make, message", [
    (lambda folder: folder / "missing.gds", "no layout at"),
    (_wrong_top, "top cell other, expected fia_core"),
    (_garbled, "can't read"),
    (_truncated, "can't read"),
])
def test_cli_cannot_run(tmp_path, make, message, kit):
    result = run_cli("fia_core", "--gds", str(make(tmp_path)), kit=kit)
    assert result.returncode == 2
    assert message in result.stderr
    assert "PASS" not in result.stdout


def test_cli_unknown_cell_cannot_run(tmp_path):
    result = run_cli("fia_nothing", "--gds", str(_wrong_top(tmp_path)))
    assert result.returncode == 2
    assert "unknown cell 'fia_nothing'" in result.stderr


def test_cli_refuses_other_kit(tmp_path):
    result = run_cli("fia_core", "--kit", "nokit", "--gds", str(tmp_path / "any.gds"))
    assert result.returncode == 2
    assert "kit 'nokit' is refused" in result.stderr


# FIA CORE

@pytest.fixture(scope="session")
def core_gds(floorplan_core_layout, tmp_path_factory):
    path = tmp_path_factory.mktemp("core") / "fia_core.gds"
    floorplan_core_layout.layout.write(str(path))
    return path


def _input_pairs_pass(report):
    found = groups(report)
    assert set(found) == {"input_n", "input_p"}
    assert found["input_n"].members == ["MNP", "MNN"]
    assert found["input_p"].members == ["MPP", "MPN"]
    for group in found.values():
        assert group.units == 4
        assert group.problems == []
        assert group.step[0] > 0


def test_core_inverter_pairs(core, core_gds):
    report = check_file(core_gds, core)
    _input_pairs_pass(report)
    assert all(not ring.problems for ring in report.rings)
    assert len(report.rings) == 7      # six device groups and the capacitor row


# SKY130A CORE

@pytest.fixture
def sky130_core():
    return fia_core(SKY130, load(SKY130_SIZES))


@pytest.fixture(scope="session")
def sky130_layout():
    return draw(fia_core(SKY130, load(SKY130_SIZES))).layout


def _tap_ring(layout, box):
    """The merged tap polygon of the ring whose bounding box in um is box."""
    taps = db.Region(layout.top_cell().shapes(layout.layer(*SKY130_LAYERS["tap"]))).merged()
    [ring] = [polygon for polygon in taps.each() if polygon.bbox() == db.DBox(*box).to_itype(layout.dbu)]
    return ring


def _first_ring(report, kind):
    return next(ring for ring in report.rings if ring.kind == kind)


def _same_ring(report, box):
    [ring] = [ring for ring in report.rings if ring.box == pytest.approx(box)]
    return ring


def test_sky130_core_passes(sky130_core, sky130_layout):
    report = check(sky130_layout, sky130_core)
    _input_pairs_pass(report)
    assert [(ring.kind, ring.net) for ring in report.rings] == [("ntap", "VDD")] * 3 + [("ptap", "VSS")] * 4
    assert all(ring.holes == 1 and not ring.problems for ring in report.rings)
    assert sum(ring.units for ring in report.rings) == len(sky130_core.caps())
    assert sum(ring.gates for ring in report.rings) == sum(device.units for device in sky130_core.mos())
    assert report.problems == []
    assert report.passed
    assert report.lines()[-1] == "fia_core: PASS"


@pytest.mark.parametrize("kind, what", [("ptap", "NMOS gates"), ("ntap", "PMOS gates")])
def test_sky130_ring_gap(sky130_core, sky130_layout, kind, what):
    clean = _first_ring(check(sky130_layout, sky130_core), kind)
    layout = sky130_layout.dup()

    # slit across the right bar
    left, bottom, right, top = clean.box
    middle = round((bottom + top) / 2 / GRID) * GRID
    slit = db.DBox(right - sky130_parts.TAP - 0.1, middle, right + 0.1, middle + GRID)
    shapes = layout.top_cell().shapes(layout.layer(*SKY130_LAYERS["tap"]))
    cut = db.Region(shapes) - db.Region(slit.to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(cut)

    report = check(layout, sky130_core)
    ring = _same_ring(report, clean.box)
    assert ring.holes == 0
    assert "open" in ring.problems
    assert any(problem.startswith(f"{clean.gates} {what} outside a closed {kind} ring")
               for problem in report.problems)
    assert not report.passed
    assert report.lines()[-1].startswith("fia_core: FAIL")


@pytest.mark.parametrize("kind, supply, other", [("ptap", "VSS", "VDD"), ("ntap", "VDD", "VSS")])
@pytest.mark.parametrize("label", [False, True])
def test_sky130_ring_untied_or_on_the_wrong_supply(sky130_core, sky130_layout, kind, supply, other, label):
    clean = _first_ring(check(sky130_layout, sky130_core), kind)
    layout = sky130_layout.dup()

    # The tie of a ring is its only via1 in the top cell.
    ring = db.Region(_tap_ring(layout, clean.box))
    vias = layout.top_cell().shapes(layout.layer(*SKY130_LAYERS["via1"]))
    ties = [shape for shape in vias.each() if (db.Region(shape.polygon) - ring).is_empty()]
    assert len(ties) == 1
    vias.erase(ties[0])

    # label of the other supply
    if label:
        left, bottom, _, top = clean.box
        layout.top_cell().shapes(layout.layer(*SKY130_LAYERS["metal1.pin"])).insert(
            db.DText(other, left + sky130_parts.TAP / 2, (bottom + top) / 2))

    report = check(layout, sky130_core)
    ring = _same_ring(report, clean.box)
    if label:
        assert ring.net == other
    else:
        assert ring.net.startswith("$")
    assert ring.problems == [f"not tied to {supply}"]
    assert not report.passed


@pytest.mark.parametrize("implant", ["psdm", "nsdm"])
def test_sky130_ring_without_its_implant_is_no_tap(sky130_core, sky130_layout, implant):
    # The units draw their implant in the unit cells, so clearing it from the top cell strips the rings only.
    layout = sky130_layout.dup()
    layout.top_cell().shapes(layout.layer(*SKY130_LAYERS[implant])).clear()
    report = check(layout, sky130_core)
    changed = [ring for ring in report.rings if ring.kind == "tap"]
    assert len(changed) == (4 if implant == "psdm" else 3)
    for ring in changed:
        assert "psdm, nsdm and nwell match neither ptap nor ntap" in ring.problems
    assert not report.passed


def test_sky130_mim_plates_stay_apart():
    # With their plates shorted these units would read as dummies on SBP,XP.
    design = Design("cell", SKY130, ["XP", "SBP", "VSS"],
                    [Cap(f"CSP_{index}", "XP", "SBP", 4.85, 4.85, "c_s") for index in range(2)])
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    canvas = Canvas(layout, top, SKY130_LAYERS)
    for index in range(2):
        x = index * 8.0
        part = sky130_parts.cap_unit(layout, 4.85, 4.85)
        canvas.place(part.cell, x, 0.0)
        canvas.text("metal4.text", "XP", x + 2.425, 2.425)
        canvas.text("metal3.text", "SBP", x + 2.425, 2.425)
    outer = sky130_parts.guard_ring(canvas, "nmos", -1.5, -3.5, 14.5, 6.5)
    canvas.text("metal1.pin", "VSS", outer[0] + sky130_parts.TAP / 2, 0.0)
    report = check(layout, design)
    assert groups(report)["CSP"].units == 2
    assert groups(report)["CSP"].offsets == [("CSP", 0.0, 0.0)]
    assert report.rings[0].units == 2
    assert report.passed


# SKY130A INPUT PAIR

def sky130_pair(tmp_path, on_a, shifted, shift):
    """Eight NMOS units 2 um apart, those at positions on_a in MNP and the rest in MNN; the unit at
    position shifted moves by shift um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    canvas = Canvas(layout, top, SKY130_LAYERS)
    for index in range(8):
        x = 2.0 * index + (shift if index == shifted else 0.0)
        part = sky130_parts.mos_unit(layout, "nmos", 1.0, 0.15, stacked=False)
        canvas.place(part.cell, x, 0.0)
        drain, gate = ("OUTP", "GNP") if index in on_a else ("OUTN", "GNN")
        for pin, net in (("s", "RN"), ("d", drain), ("g", gate)):
            canvas.text("metal2.pin", net, *moved(part.terminals[pin], x, 0.0))
    outer = sky130_parts.guard_ring(canvas, "nmos", -1.5, -1.5, 17.5, 2.5)
    canvas.text("metal1.pin", "VSS", outer[0] + sky130_parts.TAP / 2, 0.5)
    design = Design("cell", SKY130, ["RN", "OUTP", "OUTN", "GNP", "GNN", "VSS"], [
        Mos("MNP", "nmos", "OUTP", "GNP", "RN", "VSS", 4.0, 0.15, units=4, group="input_n"),
        Mos("MNN", "nmos", "OUTN", "GNN", "RN", "VSS", 4.0, 0.15, units=4, group="input_n")])
    path = tmp_path / "cell.gds"
    layout.write(str(path))
    return check_file(path, design)


@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("outward, passed", [(True, False), (False, True)])
def test_sky130_input_pair_centroid_limit(tmp_path, mirrored, outward, passed):
    # MNP holds both ends and three units next to one of them, so both members sit one step of
    # 2 um off the pair's centre. Moving MNP's end unit on that side out by 40 nm puts them 5 nm
    # past the step, and moving its other end unit out puts them 5 nm inside.
    on_a = (0, 5, 6, 7) if mirrored else (0, 1, 2, 7)
    heavy = 7 if mirrored else 0
    shifted = heavy if outward else 7 - heavy
    report = sky130_pair(tmp_path, on_a, shifted, 0.04 if shifted == 7 else -0.04)
    group = groups(report)["input_n"]
    assert group.units == 8
    assert group.step == pytest.approx((2.0, 2.0))
    offset = (1 if mirrored else -1) * (2.0 + (-GRID if passed else GRID))
    assert [(member, dx) for member, dx, _ in group.offsets] == [
        ("MNP", pytest.approx(offset)), ("MNN", pytest.approx(-offset))]
    assert report.worst[2] == pytest.approx(abs(offset) / 2.0)
    assert report.rings[0].gates == 8
    assert (not group.problems) is passed
    assert report.passed is passed


# SKY130A COMMAND LINE

def test_sky130_cli_defaults_follow_the_kit(tmp_path, sky130_layout):
    command = [sys.executable, "-m", "cirfloat", "check-layout", "fia_core", "--kit", SKY130]
    sizes = tmp_path / "build" / "integrator_sky130" / "predicted.yaml"
    sizes.parent.mkdir(parents=True)
    sizes.write_text(SKY130_SIZES.read_text())
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no layout at build/gds/sky130/fia_core.gds" in result.stderr

    gds = tmp_path / "build" / "gds" / "sky130" / "fia_core.gds"
    gds.parent.mkdir(parents=True)
    sky130_layout.write(str(gds))
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "fia_core: PASS"


def test_sky130_cli_refuses_an_ihp_layout(core_gds):
    result = run_cli("fia_core", "--gds", str(core_gds), kit=SKY130)
    assert result.returncode == 2
    assert "no tap diffusion" in result.stderr
    assert "PASS" not in result.stdout


def test_ihp_cli_refuses_a_sky130_layout(tmp_path, sky130_layout):
    path = tmp_path / "fia_core.gds"
    sky130_layout.write(str(path))
    result = run_cli("fia_core", "--gds", str(path))
    assert result.returncode == 2
    assert "no tap diffusion" in result.stderr
    assert "PASS" not in result.stdout
