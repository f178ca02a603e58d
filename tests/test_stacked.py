import dataclasses
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

import cirfloat.__main__ as cli
from cirfloat.cells import fia_core
from cirfloat.layout import router, stacked
from cirfloat.layout.check import STACKS, Extraction, check
from cirfloat.layout.floorplan import LayoutError
from cirfloat.sizes import load

ROOT = Path(__file__).resolve().parents[1]
CORE_SIZES = "tests/cases/sizes/ihp_core.yaml"
SKY130_SHEET = ROOT / "build" / "integrator_sky130" / "predicted.yaml"
QUIET = {"VDD", "VSS", "VCM", "VBN", "VBP"}
HALVES = {"INP": "P", "INN": "N"}
PAIRS = {("OUTP", "OUTN"), ("INP", "INN"), ("GNP", "GNN"), ("GPP", "GPN")}
STATUSES = ("mirrored", "rerouted together", "not mirrored")
PLATE_AREA = 100.0      # um2, above the Metal5 pads of the plate vias
GRID = 0.005


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _steps(box):
    return tuple(round(value / GRID) for value in box)


@pytest.fixture(scope="module")
def extraction(core_layout):
    return Extraction(core_layout.layout.dup(), STACKS["ihp-sg13g2"])


@pytest.fixture(scope="module")
def plates(extraction):
    """(net, box in um) of every capacitor's Metal5 plate, the net read back from the layout."""
    layout = extraction.layout
    found = []
    for polygon in extraction.flat["metal5"].merged().each():
        if polygon.area() * layout.dbu ** 2 < PLATE_AREA:
            continue
        net = extraction.probe(extraction.deep["metal5"], polygon.bbox().center())
        box = polygon.bbox().to_dtype(layout.dbu)
        found.append((net.name if net is not None else "", (box.left, box.bottom, box.right, box.top)))
    return found


def _coupling_plates(plates):
    return [(net, box) for net, box in plates if net in HALVES]


def _box_region(boxes, dbu):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*(round(value / dbu) for value in box)))
    return region.merged()


# CHECK AND PLACEMENT

def test_layout_check_passes(core, core_layout):
    report = check(core_layout.layout, core)
    assert report.passed, "\n".join(report.lines())


def test_plates_are_found(core, plates):
    assert len(plates) == len(core.caps())
    assert sorted(net for net, _ in _coupling_plates(plates)) == ["INN", "INN", "INP", "INP"]


def test_reservoirs_lie_over_the_device_rings(core_layout, plates):
    dbu = core_layout.layout.dbu
    rings = _box_region([box for _, group, box in core_layout.rings if group != "outer"], dbu)
    reservoirs = [box for net, box in plates if net not in HALVES]
    assert len(reservoirs) == 2
    for box in reservoirs:
        assert not (_box_region([box], dbu) & rings).is_empty(), f"reservoir plate at {box} is off the devices"


def test_no_gate_under_a_coupling_plate(extraction, plates):
    covered = _box_region([box for _, box in _coupling_plates(plates)], extraction.layout.dbu)
    assert (extraction.gates & covered).is_empty()


# ROUTING

def test_only_quiet_and_own_nets_under_coupling_plates(core_layout, plates):
    for net, plate in _coupling_plates(plates):
        half = HALVES[net]
        allowed = QUIET | {f"IN{half}", f"GN{half}", f"GP{half}"}
        under = [(layer, name) for layer, box, name in core_layout.routing.shapes if _overlap(box, plate)]
        assert under, f"nothing routed under the {net} plate at {plate}"
        assert not [name for layer, name in under if layer == "metal4"], f"Metal4 under the {net} plate"
        assert {name for _, name in under} <= allowed, f"under the {net} plate"


def test_every_half_pair_has_a_status(core_layout):
    found = {(pair.first, pair.second): pair.status for pair in core_layout.routing.pairs}
    for first, second in PAIRS:
        status = found.get((first, second), found.get((second, first)))
        assert status in STATUSES, f"{first}/{second}: {status}"


def test_summing_nodes_are_exactly_mirrored(core_layout):
    routing = core_layout.routing
    [pair] = [pair for pair in routing.pairs if {pair.first, pair.second} == {"INP", "INN"}]
    assert pair.status == "mirrored"
    assert pair.crossings == 0

    shapes = {net: {(layer, _steps(box)) for layer, box, name in routing.shapes if name == net}
              for net in ("INP", "INN")}
    assert shapes["INP"]
    assert all(box[2] < 0 for _, box in shapes["INP"])
    assert all(box[0] > 0 for _, box in shapes["INN"])
    mirrored = {(layer, (-box[2], box[1], -box[0], box[3])) for layer, box in shapes["INP"]}
    assert mirrored == shapes["INN"]


# COUPLING REPORT

ROW = re.compile(r"^\| (\w+) to (\w+) \| ([^|]+) \| (-?[\d.]+) \| ([\d.e+-]+) \| (ok|over) \|$")


def _rows(lines):
    rows = {}
    for line in lines[2:]:
        match = ROW.match(line)
        assert match, line
        first, second, what, _, limit, _ = match.groups()
        rows[(first, second)] = (what, float(limit))
    return rows


def test_coupling_report_lists_every_sensitive_pair(core, core_layout):
    lines, _ = stacked.report(core_layout)
    rows = _rows(lines)
    phases = [port for port in core.ports if port.startswith("PH_")]
    outputs = ["OUTP", "OUTN"]

    expected = {(cap.top, cap.bottom) for cap in core.caps()}
    expected |= {(node, out) for node in ("INP", "INN") for out in outputs}
    expected |= {(gate, line) for gate in ("GNP", "GPP", "GNN", "GPN") for line in outputs + phases}
    assert expected <= set(rows)
    for cap in core.caps():
        assert cap.name in rows[(cap.top, cap.bottom)][0]
    for pair in expected:
        assert rows[pair][1] > 0, pair


def test_coupling_verdict_at_and_over_the_limit():
    drawing = SimpleNamespace(coupling=[("GPP", "OUTN", 0.351, 0.35, "C_C top plate to output"),
                                        ("INP", "OUTP", 1.0, 1.0, "summing node to output")])
    lines, over = stacked.report(drawing)
    assert lines[2].endswith("| over |")
    assert lines[3].endswith("| ok |")
    assert over == [("GPP", "OUTN")]


# COMMAND LINE

def test_cli_writes_layout_and_coupling_report(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "cirfloat", "layout", "fia_core", str(tmp_path / "fia_core.gds"),
         "--kit", "ihp-sg13g2", "--sizes", CORE_SIZES],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["fia_core.coupling.md", "fia_core.gds"]

    layout = db.Layout()
    layout.read(str(tmp_path / "fia_core.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["fia_core"]
    report = (tmp_path / "fia_core.coupling.md").read_text()
    assert report.startswith("# Plate coupling of fia_core")
    assert "INP/INN: mirrored" in report


def test_unroutable_core_writes_nothing(tmp_path, monkeypatch, capsys, core):
    # metal spaces of 4 um, wider than the gaps between a unit's own terminals
    values = {"M1_a": 0.16, "M1_b": 4.0, "M1_e_w": 0.3, "M1_e": 4.0, "M1_d": 0.09,
              "Mn_a": 0.2, "Mn_b": 4.0, "Mn_e_w": 0.39, "Mn_e": 4.0, "Mn_d": 0.144,
              "V1_a": 0.19, "V1_b": 0.22, "V1_c1": 0.05, "Vn_a": 0.19, "Vn_b": 0.22, "Vn_c1": 0.05}
    wide = router.table_rules("ihp-sg13g2", values, router.IHP_TABLE, "wide spaces")
    monkeypatch.setattr(stacked, "router_rules", lambda kit: wide)
    monkeypatch.chdir(ROOT)

    code = cli.main(["layout", "fia_core", str(tmp_path / "fia_core.gds"), "--kit", "ihp-sg13g2",
                     "--sizes", CORE_SIZES])
    message = capsys.readouterr().err
    assert code == 2
    named = re.search(r"(?:pin of|net) (\w+)", message)
    assert named and named.group(1) in core.nets(), message
    assert not list(tmp_path.iterdir())


# REFUSALS

def _sky130_core():
    if not SKY130_SHEET.is_file():
        pytest.fail(f"{SKY130_SHEET.relative_to(ROOT)} is not built; run make first")
    return fia_core("sky130A", load(SKY130_SHEET))


@pytest.mark.parametrize("case", ["sky130A", "other cell", "nokit"])
def test_other_designs_are_refused(core, case):
    if case == "sky130A":
        design = _sky130_core()
    elif case == "other cell":
        design = dataclasses.replace(core, cell="fia_copy")
    else:
        design = dataclasses.replace(core, kit="nokit")
    with pytest.raises(LayoutError, match="fia_core on ihp-sg13g2 only"):
        stacked.draw(design)


# COUPLING MODEL AGAINST MAGIC
# Magic's capacitance between each C_C top plate and each output of the extracted core
# (tests/cases/coupling/README.md). A gate and an output that meet at one input device also
# couple through the gate poly, which the model leaves out.
MAGIC_CORE = ROOT / "tests" / "cases" / "coupling" / "magic_core_coupling.yaml"
POLY_MISSES = {("GPP", "OUTP"), ("GPN", "OUTN")}


def _magic_core(path):
    from cirfloat.sizes import SizesError, read_yaml

    try:
        report = read_yaml(path)
    except SizesError as error:
        pytest.fail(str(error))
    pairs = report.get("core") if isinstance(report, dict) else None
    if not isinstance(pairs, dict) or not pairs:
        pytest.fail(f"{path}: needs a core mapping of net pairs")
    found = {}
    for key, value in pairs.items():
        nets = tuple(str(key).split())
        if len(nets) != 2 or isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            pytest.fail(f"{path}: {key!r}: {value!r} is not a net pair and a positive capacitance")
        found[nets] = float(value)
    return found


@pytest.mark.parametrize("text", ["* nothing\n", "core: {GPP OUTN: many}\n", "core: {}\n", "core: {GPP: 0.7}\n",
                                  "core: {GPP OUTN: -0.7}\n"])
def test_magic_core_reader_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "magic.yaml"
    path.write_text(text)
    with pytest.raises(pytest.fail.Exception):
        _magic_core(path)


def test_magic_core_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(pytest.fail.Exception):
        _magic_core(tmp_path / "none.yaml")


@pytest.mark.parametrize("pair", [(gate, out) for gate in ("GNP", "GPP", "GNN", "GPN") for out in ("OUTP", "OUTN")],
                         ids=lambda pair: "-".join(pair))
def test_gate_to_output_coupling_against_magic(core_layout, pair, request):
    if pair in POLY_MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason=(
            "a PMOS gate and its own drain: the model has no poly layer and reads 0.43 to 0.46 of "
            "Magic, whose figure takes in the device's own gate poly beside the drain contacts")))
    magic = _magic_core(MAGIC_CORE)
    if pair not in magic:
        pytest.fail(f"{MAGIC_CORE.name} has no {pair}")
    model = next(value for a, b, value, _, _ in core_layout.coupling if (a, b) == pair)
    assert 0.5 <= model / magic[pair] <= 2.0, f"{pair}: model {model:.3f} fF, Magic {magic[pair]:.3f} fF"


# SPLIT CAPACITORS

def test_split_capacitors_are_placed_in_mirrored_columns():
    design = fia_core("ihp-sg13g2", load(ROOT / "tests" / "cases" / "sizes" / "ihp_core_split.yaml"))
    drawing = stacked.draw(design)
    assert check(drawing.layout, design).passed
    extraction = Extraction(drawing.layout.dup(), STACKS["ihp-sg13g2"])
    centres = sorted((p.bbox().left + p.bbox().right, p.bbox().bottom + p.bbox().top) for p in extraction.mim.each())
    assert len(centres) == len(design.caps()) == 12
    assert sorted((-x, y) for x, y in centres) == centres
