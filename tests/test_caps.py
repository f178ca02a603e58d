import dataclasses
import random
import re
from fractions import Fraction
from pathlib import Path
from types import SimpleNamespace

import pytest

from cirfloat.cells import fia_caps
from cirfloat.kits import kit
from cirfloat.layout import caps
from cirfloat.layout.check import check
from cirfloat.layout.coupling import CouplingError, coefficients, couplings, tech_file
from cirfloat.sizes import SizesError, integrator_from_mapping, read_yaml

INTEGRATOR_CASE = Path(__file__).parent / "cases" / "sizes" / "ihp_integrator.yaml"
GROUPS = ("CSP", "CIP", "CCLSP", "CSNCP", "CSN", "CIN", "CCLSN", "CSNCN")

# Active grid and the P half's offsets from the centre in pitches for each C_SNC count
GRIDS = {1: (14, 11), 2: (12, 13)}
OFFSETS = {1: {"CSNC": Fraction(-1, 2), "CCLS": Fraction(1, 16)},
           2: {"CSNC": Fraction(-1), "CCLS": Fraction(-1, 4)}}

# Magic's extraction of fia_caps and of one unit alone (tests/cases/coupling/README.md)
COUPLING_CASES = Path(__file__).parent / "cases" / "coupling"
MAGIC_PAIRS = [("XP", "OUTP"), ("XP", "SBP"), ("SNCP", "VCM")]

# caps_ratio bench at tt on the same extracted fia_caps (tests/cases/coupling/caps_ratio_tt.log)
EXTRACTED_UNITS = {"cs_p": 20, "ci_p": 40, "snc_p": 1}
UNIT_SIDE_UM = 5.72


def _mapping(**units):
    """The integrator case with one C_SNC unit, the arrangement that Magic's extraction and the
    coupling cases were taken on (drawn then at a 7.13 um pitch), unless units say otherwise."""
    mapping = read_yaml(INTEGRATOR_CASE)
    mapping["units"].update({"c_snc": 1, **units})
    return mapping


def _design(**units):
    return fia_caps("ihp-sg13g2", integrator_from_mapping(_mapping(**units), str(INTEGRATOR_CASE)))


@pytest.fixture(scope="module")
def design():
    return _design()


@pytest.fixture(scope="module", params=[1, 2], ids=["1 C_SNC unit", "2 C_SNC units"])
def snc_plan(request):
    return request.param, caps.plan(_design(c_snc=request.param))


def _draw(design):
    if not (kit("ihp-sg13g2").root() / "libs.tech" / "klayout").is_dir():
        pytest.fail("ihp-sg13g2 has no klayout folder under PDK_ROOT; fia_caps can't be drawn")
    return caps.draw(design)


@pytest.fixture(scope="module")
def drawing(design):
    return _draw(design)


@pytest.fixture(scope="module")
def two_snc_design():
    return _design(c_snc=2)


@pytest.fixture(scope="module")
def two_snc_drawing(two_snc_design):
    return _draw(two_snc_design)


def _both_halves(plan):
    cells = {}
    for unit in plan.units:
        image = caps.mirror_name(unit.name)
        cells.setdefault(unit.name.partition("_")[0], []).append((unit.column, unit.row))
        cells.setdefault(image.partition("_")[0], []).append((plan.columns - 1 - unit.column, plan.rows - 1 - unit.row))
    return cells


# PLACEMENT

def test_grid_is_filled_once(snc_plan):
    units, plan = snc_plan
    assert (plan.columns, plan.rows) == GRIDS[units]
    placed = [cell for cells in _both_halves(plan).values() for cell in cells]
    ring = [(column, row) for column in range(-1, plan.columns + 1) for row in range(-1, plan.rows + 1)
            if column in (-1, plan.columns) or row in (-1, plan.rows)]
    assert len(ring) == 54
    everything = placed + ring
    assert len(everything) == len(set(everything)) == (plan.columns + 2) * (plan.rows + 2)


@pytest.mark.parametrize("name, grid", [("drawing", 16 * 13), ("two_snc_drawing", 14 * 15)],
                         ids=["1 C_SNC unit", "2 C_SNC units"])
def test_drawing_has_54_dummies(request, name, grid):
    drawing = request.getfixturevalue(name)
    assert sum(1 for unit in drawing.units if not unit.name) == 54
    assert len(drawing.units) == grid


@pytest.mark.parametrize("group", GROUPS)
def test_group_centroid(snc_plan, group):
    units, plan = snc_plan
    cells = _both_halves(plan)[group]
    x = sum(Fraction(column) for column, _ in cells) / len(cells) - Fraction(plan.columns - 1, 2)
    y = sum(Fraction(row) for _, row in cells) / len(cells) - Fraction(plan.rows - 1, 2)
    sign = 1 if group.endswith("P") else -1
    assert (x, y) == (sign * OFFSETS[units].get(group[:-1], 0), 0)


def test_snc_units_take_the_centre_cells_of_the_middle_row(snc_plan):
    units, plan = snc_plan
    cells = _both_halves(plan)
    middle = (plan.rows - 1) // 2
    centre = plan.columns // 2
    assert sorted(cells["CSNCP"]) == [(column, middle) for column in range(centre - units, centre)]
    assert sorted(cells["CSNCN"]) == [(column, middle) for column in range(centre, centre + units)]


def test_middle_row_gives_one_cls_slot_to_each_snc_unit(snc_plan):
    units, plan = snc_plan
    middle = (plan.rows - 1) // 2
    row = sorted(column for column, row in _both_halves(plan)["CCLSP"] if row == middle)
    assert row == list(range(plan.columns // 2 - units))


def test_snc_units_of_a_half_share_one_strap_upwards(snc_plan):
    _, plan = snc_plan
    straps = [strap for strap in plan.straps if strap.net == "SNCP"]
    assert [strap.exit for strap in straps] == ["up"]
    assert sorted(straps[0].cells) == sorted(_both_halves(plan)["CSNCP"])


@pytest.mark.parametrize("design_name, drawing_name", [("design", "drawing"), ("two_snc_design", "two_snc_drawing")],
                         ids=["1 C_SNC unit", "2 C_SNC units"])
def test_drawn_array_passes_the_layout_check(request, design_name, drawing_name):
    design = request.getfixturevalue(design_name)
    report = check(request.getfixturevalue(drawing_name).layout, design)
    assert report.passed, "\n".join(report.lines())


@pytest.mark.parametrize("units", [{"c_cls": 15}, {"c_s": 21, "c_i": 39}, {"c_s": 19}, {"c_snc": 3}],
                         ids=["c_cls 15", "odd c_s", "odd c_s and 59 summing-node units", "c_snc 3"])
def test_counts_without_arrangement_are_refused(units):
    design = _design(**units)
    with pytest.raises(caps.ArrayError, match="no common-centroid arrangement"):
        caps.plan(design)


# PLACEABLE COUNTS

SKY130_DEFAULT = {"c_s": 20, "c_snc": 1, "c_cls": 12, "c_i": 40}     # units of the SKY130 default sheet
OPTION = re.compile(r"^\s+(C_CLS|C_SNC|C_S and C_I): (.+)$", re.MULTILINE)


def _refusal(**units):
    with pytest.raises(caps.ArrayError) as refused:
        caps.plan(_design(**units))
    return str(refused.value)


def _named_units(message, units):
    """Every set of units that a refusal names, from the counts in its text."""
    named = []
    for change, options in OPTION.findall(message):
        for option in options.split(" or "):
            if option == "none":
                continue
            numbers = [int(number) for number in option.partition(" (")[0].split(" and ")]
            keys = {"C_CLS": ["c_cls"], "C_SNC": ["c_snc"], "C_S and C_I": ["c_s", "c_i"]}[change]
            named.append({**units, **dict(zip(keys, numbers))})
    return named


def _cls_options(cs, snc, cls, ci):
    return [(entry.counts.cls, entry.steps) for entry in caps.nearest(cs, snc, cls, ci) if entry.change == "C_CLS"]


def test_sky130_default_refusal_names_counts_that_place():
    message = _refusal(**SKY130_DEFAULT)
    assert "no common-centroid arrangement" in message
    named = _named_units(message, SKY130_DEFAULT)
    assert {"C_CLS", "C_SNC", "C_S and C_I"} == {change for change, _ in OPTION.findall(message)}
    assert named
    for units in named:
        assert units != SKY130_DEFAULT
        plan = caps.plan(_design(**units))
        assert len(plan.units) == units["c_s"] + units["c_snc"] + units["c_cls"] + units["c_i"]


@pytest.mark.parametrize("counts", [
    (20, 1, 12, 40), (20, 1, 18, 40), (12, 1, 16, 24), (20, 1, 15, 40), (20, 3, 16, 40),
    pytest.param((21, 1, 16, 39), marks=pytest.mark.xfail(strict=True, reason="odd C_S at 7:13 has no placeable "
                                                          "count within 16 steps, so nearest names nothing")),
])
def test_suggestion_is_never_the_refused_set(counts):
    assert not caps.placeable(*counts)
    suggestions = caps.nearest(*counts)
    assert suggestions
    for suggestion in suggestions:
        assert suggestion.counts != counts and suggestion.steps != 0
        assert caps.placeable(*suggestion.counts)


def test_counts_just_below_and_above_a_placeable_one():
    assert caps.placeable(12, 1, 12, 24)
    assert not caps.placeable(12, 1, 11, 24)
    assert not caps.placeable(12, 1, 13, 24)
    assert _cls_options(12, 1, 11, 24)[0] == (12, 1)
    assert _cls_options(12, 1, 13, 24)[0] == (12, -1)


def test_nearer_count_below_comes_first():
    assert _cls_options(20, 1, 18, 40) == [(17, -1), (32, 14)]
    assert not any(caps.placeable(20, 1, cls, 40) for cls in range(19, 32))


def test_nearer_count_above_comes_first():
    assert _cls_options(20, 1, 31, 40) == [(32, 1), (17, -14)]


def test_equal_distances_give_the_lower_count_first():
    assert _cls_options(12, 1, 16, 24) == [(12, -4), (20, 4)]


def test_search_reaches_exactly_its_bound():
    assert caps.SEARCH_STEPS == 16
    assert _cls_options(20, 1, 48, 40) == [(32, -16)]
    assert _cls_options(20, 1, 49, 40) == []


def test_no_placeable_neighbour_is_said():
    assert caps.nearest(16, 2, 11, 30) == []
    message = _refusal(c_s=16, c_snc=2, c_cls=11, c_i=30)
    assert "No counts place either" in message
    assert not OPTION.search(message)


def test_array_of_most_columns_places_and_one_pair_more_is_refused():
    assert caps.placeable(20, 1, 20, 80)
    assert not caps.placeable(20, 1, 21, 90)
    assert "need 24 columns, more than the 22" in _refusal(c_s=20, c_snc=1, c_cls=21, c_i=90)


@pytest.mark.parametrize("units", [{}, {"c_snc": 2}, {"c_cls": 15}, {"c_s": 21, "c_i": 39}, {"c_snc": 3}],
                         ids=["default", "c_snc 2", "c_cls 15", "odd c_s", "c_snc 3"])
def test_placeable_agrees_with_plan(units):
    design = _design(**units)
    counts = [len(caps._counts(design)[key]) for key in ("CSP", "CSNCP", "CCLSP", "CIP")]
    try:
        caps.plan(design)
        placed = True
    except caps.ArrayError:
        placed = False
    assert caps.placeable(*counts) == placed


def test_group_without_units_is_not_placeable():
    assert not caps.placeable(20, 0, 16, 40)


@pytest.mark.parametrize("counts, error", [(("20", 1, 16, 40), TypeError), ((20, 1, 16.0, 40), TypeError),
                                           ((20, True, 16, 40), TypeError), ((20, 1, 16, None), TypeError),
                                           ((20, -1, 16, 40), ValueError)],
                         ids=["text", "float", "bool", "missing", "negative"])
def test_garbled_counts_are_refused(counts, error):
    with pytest.raises(error):
        caps.placeable(*counts)
    with pytest.raises(error):
        caps.nearest(*counts)


def test_unit_of_another_size_is_refused():
    design = _design()
    index = next(i for i, device in enumerate(design.devices) if device.name == "CIN_7")
    design.devices[index] = dataclasses.replace(design.devices[index], w=5.0, l=5.0)
    with pytest.raises(caps.ArrayError, match="same 5.72 um square"):
        caps.plan(design)


# COUPLING REPORT

def _report(coupling):
    lines, failed = caps.report(SimpleNamespace(coupling=coupling))
    results = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        top, _, bottom = cells[0].partition(" to ")
        results[(top, bottom)] = cells[-1]
    return results, failed


@pytest.mark.parametrize("value, result", [(2.001, "over"), (1.999, "ok"), (2.0, "ok")])
def test_limit_edge(value, result):
    results, failed = _report({("XP", "SBP"): (20, value)})
    assert results[("XP", "SBP")] == result
    assert failed == ([("XP", "SBP")] if result == "over" else [])


def test_snc_limit_edge():
    results, failed = _report({("SNCP", "VCM"): (1, 0.1), ("SNCN", "VCM"): (1, 0.1001)})
    assert results == {("SNCP", "VCM"): "ok", ("SNCN", "VCM"): "over"}
    assert failed == [("SNCN", "VCM")]


def test_pair_without_limit():
    results, failed = _report({("CLTP", "CLBP"): (16, 50.0)})
    assert results[("CLTP", "CLBP")] == "no limit"
    assert failed == []


@pytest.mark.parametrize("order", [0, 1])
def test_two_pairs_over(order):
    entries = [(("XP", "OUTP"), (40, 4.0)), (("SNCN", "VCM"), (1, 0.2))]
    if order:
        entries.reverse()
    results, failed = _report(dict(entries + [(("XN", "SBN"), (20, 1.0))]))
    assert sorted(failed) == [("SNCN", "VCM"), ("XP", "OUTP")]
    assert results[("XN", "SBN")] == "ok"


def test_pair_in_other_net_order_keeps_its_limit():
    results, failed = _report({("SBP", "XP"): (20, 3.0)})
    assert results[("SBP", "XP")] == "over"
    assert failed == [("SBP", "XP")]


# EXTRACTION COEFFICIENTS

def test_missing_tech_file(tmp_path):
    with pytest.raises(CouplingError, match="can't read"):
        coefficients(tmp_path / "absent.tech")


def test_random_text(tmp_path):
    generator = random.Random(7)
    words = ["".join(generator.choice("abcdefghij0123456789 .,") for _ in range(40)) for _ in range(200)]
    path = tmp_path / "random.tech"
    path.write_text("\n".join(words))
    with pytest.raises(CouplingError):
        coefficients(path)


def test_no_overlap_lines(tmp_path):
    text = tech_file().read_text()
    path = tmp_path / "no_overlap.tech"
    path.write_text("\n".join(line for line in text.splitlines() if not line.split()[:1] == ["defaultoverlap"]))
    with pytest.raises(CouplingError, match="defaultoverlap"):
        coefficients(path)


def test_binary_garbage(tmp_path):
    path = tmp_path / "binary.tech"
    path.write_bytes(bytes(random.Random(7).randrange(128, 256) for _ in range(2000)))
    with pytest.raises(CouplingError):
        coefficients(path)


def test_garbled_coefficient(tmp_path):
    text = tech_file().read_text().replace("allm3 metal3 37.679", "allm3 metal3 3x.679", 1)
    path = tmp_path / "garbled.tech"
    path.write_text(text)
    with pytest.raises(CouplingError):
        coefficients(path)


# COUPLING BY HAND

def _first_numbers(keyword, *layers):
    """Numbers after the first line of keyword and layers; the nominal set comes first in the file."""
    pattern = re.compile(rf"^\s*{keyword}\s+" + r"\s+".join(layers) + r"\s+(-?[\d.]+)(?:\s+(-?[\d.]+))?\s*$",
                         re.MULTILINE)
    found = pattern.search(tech_file().read_text())
    if not found:
        pytest.fail(f"{tech_file()} has no {keyword} line for {' '.join(layers)}")
    return [float(number) for number in found.groups() if number is not None]


def test_sidewall_between_parallel_lines():
    cap, offset = _first_numbers("defaultsidewall", "allm3", "metal3")
    length, distance = 10.0, 0.5
    shapes = [("metal3", (0, 0, length, 0.2), "A"), ("metal3", (0, 0.2 + distance, length, 0.4 + distance), "B")]
    expected = cap * length / (distance + offset) * 1e-3
    assert couplings(shapes, [("A", "B")])[("A", "B")] == pytest.approx(expected, rel=1e-6)


def test_line_between_removes_sidewall():
    shapes = [("metal3", (0, 0, 10, 0.2), "A"), ("metal3", (0, 0.7, 10, 0.9), "B"),
              ("metal3", (0, 0.4, 10, 0.5), "C")]
    assert couplings(shapes, [("A", "B")])[("A", "B")] == 0


def test_overlap_of_stacked_plates():
    (coefficient,) = _first_numbers("defaultoverlap", "allm4", "metal4", "allm3", "metal3")
    shapes = [("metal4", (0, 0, 4, 4), "A"), ("metal3", (0, 0, 4, 4), "B")]
    assert couplings(shapes, [("A", "B")])[("A", "B")] == pytest.approx(16 * coefficient * 1e-3, rel=1e-6)


def test_layer_between_removes_overlap():
    (coefficient,) = _first_numbers("defaultoverlap", "allm4", "metal4", "allm2", "metal2")
    plates = [("metal4", (0, 0, 4, 4), "A"), ("metal2", (0, 0, 4, 4), "B")]
    assert couplings(plates, [("A", "B")])[("A", "B")] == pytest.approx(16 * coefficient * 1e-3, rel=1e-6)
    shield = ("metal3", (-1, -1, 5, 5), "S")
    assert couplings(plates + [shield], [("A", "B")])[("A", "B")] == 0


# WIRING COUPLING AGAINST MAGIC

def _magic_coupling(path):
    """Magic's plate-pair capacitances in fF and its value for one unit alone."""
    try:
        report = read_yaml(path)
    except SizesError as error:
        pytest.fail(str(error))
    array, alone = report.get("array") if isinstance(report, dict) else None, None
    if isinstance(report, dict):
        alone = report.get("one_unit")
    if not isinstance(array, dict) or not isinstance(alone, (int, float)):
        pytest.fail(f"{path}: needs an array mapping and a one_unit value")
    pairs = {}
    for key, value in array.items():
        nets = tuple(str(key).split())
        if len(nets) != 2 or not isinstance(value, (int, float)):
            pytest.fail(f"{path}: {key!r}: {value!r} is not a plate pair and its capacitance")
        pairs[nets] = float(value)
    return pairs, float(alone)


@pytest.mark.parametrize("text", ["* nothing\n", "array: {XP SBP: many}\none_unit: 0.3\n", "array: {}\n"])
def test_magic_reader_refuses_garbled_reports(tmp_path, text):
    path = tmp_path / "magic.yaml"
    path.write_text(text)
    with pytest.raises(pytest.fail.Exception):
        _magic_coupling(path)


@pytest.mark.parametrize("pair", MAGIC_PAIRS, ids=lambda pair: "-".join(pair))
def test_wiring_coupling_against_magic(drawing, pair):
    units, model = drawing.coupling[pair]
    pairs, alone = _magic_coupling(COUPLING_CASES / "magic_coupling.yaml")
    if pair not in pairs:
        pytest.fail(f"magic_coupling.yaml has no {pair}")
    magic = pairs[pair] - units * alone
    assert 0.5 <= model / magic <= 2.0, f"{pair}: model {model:.3f} fF, Magic {magic:.3f} fF"


# UNIT CAPACITANCE BY HAND

def _model_parameter(path, name, pattern):
    try:
        text = Path(path).read_text()
    except OSError as error:
        pytest.fail(f"can't read {path}: {error.strerror}")
    found = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
    if not found:
        pytest.fail(f"{path}: no {name} for the cmim unit")
    return float(found.group(1))


def _unit_ff(models):
    # Typical corner of cornerCAP.lib, and the edge term of cmim_core
    typical = re.escape(".LIB cap_typ") + r"\s*\n(?:\*.*\n)*" + r"\.param\s+cap_carea\s*=\s*([\d.eE+-]+)"
    area = _model_parameter(models / "cornerCAP.lib", "typical cap_carea", typical)
    edge = _model_parameter(models / "capacitors_mod.lib", "CJSW of cmim_core",
                            r"^\.model\s+cmim_core\s+C\s*\(.*\bCJSW\s*=\s*([\d.eE+-]+)")
    return (area * UNIT_SIDE_UM ** 2 + edge * 4 * UNIT_SIDE_UM) * 1e15


@pytest.fixture(scope="module")
def unit_ff():
    return _unit_ff(kit("ihp-sg13g2").root() / "libs.tech" / "ngspice" / "models")


def _within_window(extracted_f, units, unit_ff):
    excess = extracted_f * 1e15 / (units * unit_ff) - 1
    return 0 <= excess <= 0.02


def test_unit_from_model(unit_ff):
    assert unit_ff == pytest.approx(49.99, abs=0.005)


def test_missing_model_parameter(tmp_path):
    (tmp_path / "cornerCAP.lib").write_text(".LIB cap_typ\n.param cap_cpara = 1.0\n.ENDL cap_typ\n")
    (tmp_path / "capacitors_mod.lib").write_text(".model cmim_core C (CJ=cap_carea)\n")
    with pytest.raises(pytest.fail.Exception, match="no typical cap_carea"):
        _unit_ff(tmp_path)


def _extracted(path, name):
    """A capacitance in F that the caps_ratio bench printed in its run log."""
    found = re.search(rf"^\S*{name} = ([0-9.eE+-]+)$", Path(path).read_text(), re.MULTILINE)
    if not found:
        pytest.fail(f"{path}: the bench printed no {name}")
    return float(found.group(1))


def test_extracted_reader_refuses_a_garbled_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("ac1.cs_p = one picofarad\n")
    with pytest.raises(pytest.fail.Exception):
        _extracted(path, "cs_p")


@pytest.mark.parametrize("name", list(EXTRACTED_UNITS))
def test_extracted_capacitor(unit_ff, name):
    extracted = _extracted(COUPLING_CASES / "caps_ratio_tt.log", name)
    units = EXTRACTED_UNITS[name]
    assert _within_window(extracted, units, unit_ff), f"{name}: {extracted * 1e15:.2f} fF for {units} units"


def test_missing_unit_leaves_the_window(unit_ff):
    extracted = _extracted(COUPLING_CASES / "caps_ratio_tt.log", "cs_p")
    assert not _within_window(extracted, 19, unit_ff)


# LIMITS ON THE DRAWN ARRAY
# Listed miss: every strap crosses the Metal5 margin of the units that it joins, about 0.1 fF a
# unit, so the summing-node pairs of 20 and 40 units can't stay under 2 fF (doc/fia_caps.md).

@pytest.mark.xfail(strict=True, reason="listed miss: 4.14 and 2.15 fF on the summing-node pairs and 0.169 fF on "
                                       "C_SNC against 2 and 0.1 fF (doc/fia_caps.md)")
def test_drawn_array_within_coupling_limits(drawing):
    _, failed = caps.report(drawing)
    assert failed == []


@pytest.mark.xfail(strict=True, reason="listed miss: 4.21 fF between XP and OUTP against 2 fF, and 0.287 fF on "
                                       "the two C_SNC units against 0.1 fF")
def test_drawn_array_with_two_snc_units_within_coupling_limits(two_snc_drawing):
    _, failed = caps.report(two_snc_drawing)
    assert failed == []


def test_array_on_another_kit_is_refused():
    """The array draws IHP PCells, so a SKY130 design with placeable counts is refused before any shape."""
    sky130 = fia_caps("sky130A", integrator_from_mapping(_mapping(), str(INTEGRATOR_CASE)))
    assert caps.placeable(20, 1, 16, 40)
    with pytest.raises(caps.ArrayError, match="no layout generator for the array on sky130A"):
        caps.draw(sky130)
