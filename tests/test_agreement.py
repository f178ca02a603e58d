import math
import re
import shutil
from pathlib import Path

import pytest
import yaml

from cirfloat import agreement
from cirfloat.agreement import AgreementError, check, compare, load_sheet, main, measured, three_sigma

HERE = Path(__file__).parent
ROOT = HERE.parent
SHEETS = HERE / "cases" / "agreement" / "sheets"
RUNS = HERE / "cases" / "agreement" / "runs"
REAL = HERE / "fixtures" / "agreement" / "fia_ihp"
BOTH = ["core_gain.a_op", "core_gain.a_op_db"]


# RATIO RULE

def test_db_gain_short_of_half_fails():
    ok, text = compare(24.6, 18.5, "dB", factor=2)
    assert not ok
    assert "outside" in text


def test_db_gain_inside_half_passes():
    assert compare(24.6, 19.0, "dB", factor=2)[0]


def test_swapped_sign_fails():
    ok, text = compare(-17, 17, "V/V", factor=2)
    assert not ok
    assert "opposite sign" in text


def test_measured_zero_fails():
    assert not compare(-17, 0.0, "V/V", factor=2)[0]


@pytest.mark.parametrize("predicted, measured_value, ok", [
    (10.0, 15.01, False),
    (10.0, 14.99, True),
    (10.0, 6.66, False),
    (10.0, 6.67, True),
    (-10.0, -15.01, False),
    (-10.0, -6.67, True),
])
def test_linear_factor_edges_both_orders(predicted, measured_value, ok):
    assert compare(predicted, measured_value, "V/V", factor=1.5)[0] is ok


# 6.0206 dB is a factor of 2
@pytest.mark.parametrize("measured_value, ok", [(26.03, False), (26.0, True), (13.97, False), (14.0, True)])
def test_db_factor_edges_both_orders(measured_value, ok):
    assert compare(20.0, measured_value, "dB", factor=2)[0] is ok


def test_db_zero_is_unity_gain():
    assert compare(0.0, 1.0, "dB", factor=1.5)[0]


def test_zero_prediction_with_factor_is_error():
    with pytest.raises(AgreementError, match="prediction of 0"):
        compare(0.0, 1.0, "V/V", factor=1.5)


@pytest.mark.parametrize("limits", [
    {}, {"factor": 1.5, "bound": 6.0}, {"factor": 2.01}, {"factor": 1.0}, {"bound": 0.0}])
def test_bad_limits_are_errors(limits):
    with pytest.raises(AgreementError):
        compare(1.0, 1.0, "V/V", **limits)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1.2"])
def test_non_numbers_are_errors(value):
    with pytest.raises(AgreementError):
        compare(1.0, value, "V/V", factor=1.5)


# BOUND RULE

@pytest.mark.parametrize("measured_value, ok", [
    (6.01, False), (6.0, True), (-6.01, False), (-6.0, True), (0.0, True)])
def test_bound_edges_both_signs(measured_value, ok):
    assert compare(0.0, measured_value, "mV", bound=6.0)[0] is ok


# SHEET

def test_sheet_loads():
    sheet = load_sheet(SHEETS / "close.yaml")
    assert [figure["name"] for figure in sheet["figures"]] == BOTH + ["offset.vos_mv"]
    assert sheet["figures"][2]["bound"] == 6.0


@pytest.mark.parametrize("name, words", [
    ("factor_above_2", "factor 2.01"),
    ("factor_1", "factor 1"),
    ("neither", "exactly one"),
    ("both", "exactly one"),
    ("bound_zero", "bound 0"),
    ("nan_predicted", "not a finite number"),
    ("dotted_predicted", "not a finite number"),
    ("zero_predicted", "predicts 0"),
    ("no_predicted", "no predicted"),
])
def test_bad_figure_names_file_and_figure(name, words):
    with pytest.raises(AgreementError) as error:
        load_sheet(SHEETS / f"{name}.yaml")
    assert f"{name}.yaml" in str(error.value)
    assert "core_gain.a_op" in str(error.value)
    assert words in str(error.value)


@pytest.mark.parametrize("name", ["garbled", "bad_name", "no_figures", "missing"])
def test_garbled_or_missing_sheet(name):
    with pytest.raises(AgreementError, match=f"{name}.yaml"):
        load_sheet(SHEETS / f"{name}.yaml")


# MEASUREMENTS

def test_real_run_values():
    values = measured(REAL, "core_gain", "core_gain", "a_op", ["tt", "ss_cold", "ff_hot"])
    assert values == {"tt": [-13.58510906], "ss_cold": [-14.69746579], "ff_hot": [-12.67542309]}
    assert measured(REAL, "core_gain", "core_gain", "a_op_db", ["ff_hot"]) == {"ff_hot": [22.059249288]}


def test_every_printed_line_counts():
    assert measured(RUNS / "logs", "core_gain", "core_gain", "a_op", ["twice"]) == {"twice": [-20.0, -12.5]}


def test_failing_row_that_ran_is_read():
    assert measured(RUNS / "logs", "cls_gain", "cls_gain", "a_eff_db", ["tt"]) == {"tt": [35.0]}


def test_swept_and_sampled_folders_belong_to_their_corner():
    values = measured(RUNS / "swept", "fia_gain", "fia_gain", "a_op", ["ss", "ss_cold"])
    assert values == {"ss": [-10.0, -11.0], "ss_cold": [-12.0, -13.0, -14.0]}


def test_corner_without_folder_is_error():
    with pytest.raises(AgreementError, match="no run folder"):
        measured(RUNS / "swept", "fia_gain", "fia_gain", "a_op", ["ff_hot"])


@pytest.mark.parametrize("values, expected", [
    ([1.0, 2.0, 3.0], 3.0),
    ([3.0, 2.0, 1.0], 3.0),
    ([-1.0, 1.0], 3 * 2 ** 0.5),
])
def test_three_sigma(values, expected):
    assert three_sigma(values) == pytest.approx(expected)


@pytest.mark.parametrize("values", [[], [1.0]])
def test_three_sigma_needs_two_samples(values):
    with pytest.raises(AgreementError, match="at least two samples"):
        three_sigma(values)


@pytest.mark.parametrize("corner, words", [
    ("no_line", "no line 'a_op = ...'"),
    ("nan", "not a finite number"),
    ("inf", "not a finite number"),
    ("dots", "not a finite number"),
    ("words", "not a finite number"),
    ("no_log", "no run log"),
    ("ss_cold", "no run folder"),
])
def test_bad_or_missing_figure(corner, words):
    with pytest.raises(AgreementError, match=words):
        measured(RUNS / "logs", "core_gain", "core_gain", "a_op", ["tt", corner])


@pytest.mark.parametrize("row, words", [
    ("fia_gain", "was not measured"),
    ("supply_current", "was not measured"),
    ("cm_drift", "status 'open'"),
    ("offset", "appears 0 times"),
])
def test_row_not_measured(row, words):
    with pytest.raises(AgreementError, match=words):
        measured(RUNS / "logs", row, row, "a_op", ["tt"])


@pytest.mark.parametrize("run, words", [
    ("no_report", "no sign-off report"),
    ("garbled_report", "can't read the report"),
    ("no_spec", "no checks.spec.items"),
    ("no_items", "no checks.spec.items"),
    ("missing", "no sign-off folder"),
])
def test_bad_or_missing_report(run, words):
    with pytest.raises(AgreementError, match=words):
        measured(RUNS / run, "core_gain", "core_gain", "a_op", ["tt"])


def test_no_corner_is_error():
    with pytest.raises(AgreementError, match="no corner"):
        measured(REAL, "core_gain", "core_gain", "a_op", [])


# CHECK

def test_check_real_run():
    rows = check(SHEETS / "close.yaml", REAL, BOTH)
    assert [(row["figure"], row["corner"]) for row in rows] == [
        (name, corner) for name in BOTH for corner in ("tt", "ss_cold", "ff_hot")]
    assert all(row["ok"] for row in rows)
    assert rows[3]["ratio"] == pytest.approx(10 ** ((22.661262588 - 22.5) / 20))


def test_check_far_prediction_misses():
    rows = check(SHEETS / "far.yaml", REAL, BOTH)
    assert [row["ok"] for row in rows] == [True, True, True, False, True, True]


@pytest.mark.parametrize("figures, words", [
    (["core_gain.a_gain"], "no figure core_gain.a_gain"),
    ([], "list of names"),
    ("core_gain.a_op", "list of names"),
    (["offset.vos_mv"], "row offset was not measured"),
])
def test_check_bad_requests(figures, words):
    with pytest.raises(AgreementError, match=words):
        check(SHEETS / "close.yaml", REAL, figures)


def test_check_other_signoff_is_error():
    with pytest.raises(AgreementError, match="fia_sky130"):
        check(SHEETS / "other_signoff.yaml", REAL, BOTH)


# COMMAND LINE

def _run(capsys, sheet, run, figures):
    code = main([str(sheet), str(run)] + [word for name in figures for word in ("--figure", name)])
    return code, capsys.readouterr()


def test_cli_all_within(capsys):
    code, output = _run(capsys, SHEETS / "close.yaml", REAL, BOTH)
    assert code == 0
    lines = output.out.splitlines()
    assert len(lines) == 8
    assert lines[-1] == "agreement: 6 of 6 within their stated factor or bound"
    assert "MISS" not in output.out


def test_cli_miss(capsys):
    code, output = _run(capsys, SHEETS / "far.yaml", REAL, BOTH)
    assert code == 1
    assert output.out.splitlines()[-1] == "agreement: 5 of 6 within their stated factor or bound"
    assert output.out.count("MISS") == 1


def test_cli_listed_miss_does_not_fail(capsys):
    code = main([str(SHEETS / "far.yaml"), str(REAL), "--figure", "core_gain.a_op", "--figure", "core_gain.a_op_db",
                 "--listed", "core_gain.a_op_db"])
    output = capsys.readouterr()
    assert code == 0
    assert "MISS (listed)" in output.out
    assert output.out.splitlines()[-1] == "agreement: 5 of 6 within their stated factor or bound; 1 listed misses"


def test_cli_listed_figure_that_agrees_is_named(capsys):
    code = main([str(SHEETS / "close.yaml"), str(REAL), "--figure", "core_gain.a_op", "--listed", "core_gain.a_op"])
    assert code == 0
    assert "listed as a miss but agrees now" in capsys.readouterr().out


def test_cli_listed_but_not_checked_is_error(capsys):
    code = main([str(SHEETS / "close.yaml"), str(REAL), "--figure", "core_gain.a_op", "--listed", "cls_gain.a_eff"])
    assert code == 2
    assert "not checked" in capsys.readouterr().err


def test_check_three_sigma_figure(tmp_path):
    sheet = tmp_path / "sheet.yaml"
    sheet.write_text("""figures:
- name: fia_gain.a_op
  row: fia_gain
  unit: mV
  factor: 1.5
  statistic: 3sigma
  predicted: {ss_cold: 3.0}
""")
    rows = check(sheet, RUNS / "swept", ["fia_gain.a_op"])
    assert len(rows) == 1
    assert rows[0]["measured"] == pytest.approx(3.0)
    assert rows[0]["ok"]


def test_statistic_needs_a_factor(tmp_path):
    sheet = tmp_path / "sheet.yaml"
    sheet.write_text("figures:\n- {name: offset.vos_mv, row: offset, unit: mV, bound: 3.0, statistic: 3sigma, "
                     "predicted: {tt: 0.0}}\n")
    with pytest.raises(AgreementError, match="only 3sigma, with a factor"):
        load_sheet(sheet)


@pytest.mark.parametrize("sheet, run, figures", [
    (SHEETS / "missing.yaml", REAL, BOTH),
    (SHEETS / "garbled.yaml", REAL, BOTH),
    (SHEETS / "close.yaml", RUNS / "garbled_report", BOTH),
    (SHEETS / "close.yaml", REAL, ["offset.vos_mv"]),
    (SHEETS / "close.yaml", REAL, ["core_gain.a_gain"]),
])
def test_cli_bad_input(capsys, sheet, run, figures):
    code, output = _run(capsys, sheet, run, figures)
    assert code == 2
    assert output.err.startswith("agreement: ")
    assert output.out == ""


def test_cli_without_figure(capsys):
    assert main([str(SHEETS / "close.yaml"), str(REAL)]) == 2


# ROWS MEASURED ON THE SCHEMATIC AND STRETCH ROWS

def test_schematic_item_stands_for_a_cell_without_layout():
    assert measured(RUNS / "schematic", "fia_gain", "fia_gain", "a_op", ["tt"]) == {"tt": [-17.0]}


def test_stretch_row_is_read_from_its_note():
    assert measured(RUNS / "schematic", "snc_match", "snc", "product", ["tt"]) == {"tt": [0.63]}


def test_stretch_row_not_measured_is_error():
    with pytest.raises(AgreementError, match="snc_noise was not measured"):
        measured(RUNS / "schematic", "snc_noise", "noise", "snc_benefit_db", ["tt"])


def test_row_without_schematic_item_or_note_is_error():
    with pytest.raises(AgreementError, match="appears 0 times"):
        measured(RUNS / "schematic", "offset", "offset", "vos_mv", ["tt"])


# CORE GAIN AT OTHER LOADS

LOADS = RUNS / "loads"
LIGHT = {"row": "core_gain_light", "at": "500f", "measured": -21.981, "measured_db": 26.841}
HEAVY = {"row": "core_gain_heavy", "at": "1800f", "measured": -10.317, "measured_db": 20.271}


def _load_sheet(folder, predicted):
    """A sheet for the loads run, predicted is {figure name: value at tt}."""
    figures = []
    for name, value in predicted.items():
        row, quantity = name.split(".")
        figure = {"name": name, "row": row, "unit": "dB" if quantity.endswith("_db") else "V/V"}
        if row != "core_gain":
            figure.update(bench="core_gain", at={"cl": (LIGHT if row == LIGHT["row"] else HEAVY)["at"]})
        figures.append(dict(figure, factor=1.3, predicted={"tt": value}))
    path = folder / "sheet.yaml"
    path.write_text(yaml.safe_dump({"signoff": "fia_ihp", "figures": figures}, sort_keys=False))
    return path


def test_each_load_reads_its_own_folder(tmp_path):
    sheet = _load_sheet(tmp_path, {"core_gain.a_op": -17.4, "core_gain_light.a_op": -22.3,
                                   "core_gain_heavy.a_op": -10.5})
    rows = check(sheet, LOADS, ["core_gain.a_op", "core_gain_light.a_op", "core_gain_heavy.a_op"])
    assert [(row["figure"], row["measured"]) for row in rows] == [
        ("core_gain.a_op", -17.092), ("core_gain_light.a_op", -21.981), ("core_gain_heavy.a_op", -10.317)]
    assert all(row["ok"] for row in rows)


def test_design_load_leaves_out_the_load_folders():
    values = measured(LOADS, "core_gain", "core_gain", "a_op", ["tt", "ss_cold"], swept={"cl"})
    assert values == {"tt": [-17.092], "ss_cold": [-18.413]}


def test_heavy_folder_is_not_taken_for_the_light_load():
    assert measured(LOADS, "core_gain_heavy", "core_gain", "a_op", ["ss_cold"], at={"cl": "1800f"}) == {
        "ss_cold": [-11.072]}
    with pytest.raises(AgreementError, match="ss_cold_cl_500f: no run folder"):
        measured(LOADS, "core_gain_light", "core_gain", "a_op", ["ss_cold"], at={"cl": "500f"})


def test_design_folder_is_not_taken_for_a_load(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(LOADS, run)
    shutil.rmtree(run / "spec" / "core_gain" / "tt_cl_500f")
    with pytest.raises(AgreementError, match="tt_cl_500f: no run folder"):
        measured(run, "core_gain_light", "core_gain", "a_op", ["tt"], at={"cl": "500f"})


# 1.301 and 1/1.301 are just past the factor of 1.3, 1.299 and 1/1.299 just inside
@pytest.mark.parametrize("load", [LIGHT, HEAVY], ids=["light", "heavy"])
@pytest.mark.parametrize("ratio, ok", [(1.301, False), (1.299, True), (1 / 1.301, False), (1 / 1.299, True)])
@pytest.mark.parametrize("quantity", ["a_op", "a_op_db"])
def test_load_prediction_at_the_factor(tmp_path, load, ratio, ok, quantity):
    if quantity == "a_op":
        predicted = load["measured"] / ratio
    else:
        predicted = load["measured_db"] - 20 * math.log10(ratio)
    name = f"{load['row']}.{quantity}"
    rows = check(_load_sheet(tmp_path, {name: predicted}), LOADS, [name])
    assert len(rows) == 1
    assert rows[0]["ratio"] == pytest.approx(ratio)
    assert rows[0]["ok"] is ok


@pytest.mark.parametrize("name, words", [
    ("core_gain_light.a_op", "ff_hot_cl_500f/run.log: no run log"),
    ("core_gain_heavy.a_op", "'a_op = -9.72.01' is not a finite number"),
])
def test_load_run_log_missing_or_garbled(tmp_path, name, words):
    sheet = _load_sheet(tmp_path, {name: -15.0})
    sheet.write_text(sheet.read_text().replace("tt: -15.0", "tt: -15.0\n    ff_hot: -15.0"))
    with pytest.raises(AgreementError, match=re.escape(words)):
        check(sheet, LOADS, [name])


def test_load_rows_on_the_command_line(capsys, tmp_path):
    sheet = _load_sheet(tmp_path, {"core_gain.a_op": -17.4, "core_gain_light.a_op": -22.3,
                                   "core_gain_heavy.a_op": -10.5 * 1.31})
    code, output = _run(capsys, sheet, LOADS, ["core_gain.a_op", "core_gain_light.a_op", "core_gain_heavy.a_op"])
    assert code == 1
    assert output.out.count("MISS") == 1
    assert "core_gain_heavy.a_op" in next(line for line in output.out.splitlines() if "MISS" in line)


@pytest.mark.parametrize("extra, words", [
    ({"at": ["cl", "500f"]}, "not a mapping"),
    ({"at": {}}, "not a mapping"),
    ({"at": {"cl": "../500f"}}, "not a parameter and its value"),
    ({"at": {"cl": None}}, "not a parameter and its value"),
    ({"at": {"cl": True}}, "not a parameter and its value"),
    ({"bench": "core gain"}, "not a bench name"),
])
def test_bad_load_figure(tmp_path, extra, words):
    sheet = tmp_path / "sheet.yaml"
    figure = dict({"name": "core_gain_light.a_op", "row": "core_gain_light", "bench": "core_gain",
                   "at": {"cl": "500f"}, "unit": "V/V", "factor": 1.3, "predicted": {"tt": -22.3}}, **extra)
    sheet.write_text(yaml.safe_dump({"figures": [figure]}))
    with pytest.raises(AgreementError, match=f"core_gain_light.a_op has .*{words}"):
        load_sheet(sheet)


# SKY130 CORE

SKY130_RUN = HERE / "fixtures" / "agreement" / "fia_sky130"


def test_sky130_core_gain_of_the_signed_off_run():
    values = measured(SKY130_RUN, "core_gain", "core_gain", "a_op", ["tt", "ss_cold", "ff_hot"])
    assert values["tt"] == [pytest.approx(-19.73729152)]
    assert values["ff_hot"] == [pytest.approx(-18.81526119)]


def test_sky130_core_gain_agrees_with_the_engine():
    sheet = ROOT / "build" / "integrator_sky130" / "predicted.yaml"
    if not sheet.is_file():
        pytest.fail(f"{sheet} is missing; run make size")
    rows = check(sheet, SKY130_RUN, BOTH)
    assert [(row["figure"], row["corner"]) for row in rows] == [
        (name, corner) for name in BOTH for corner in ("tt", "ss_cold", "ff_hot")]
    assert all(row["ok"] for row in rows)


def test_sky130_sheet_refuses_the_ihp_run():
    sheet = ROOT / "build" / "integrator_sky130" / "predicted.yaml"
    with pytest.raises(AgreementError, match="fia_ihp"):
        check(sheet, REAL, BOTH)


# FIGURES OF A POST SCRIPT

def _run_folder(tmp_path, run_log, post_log=None):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return folder


def test_figure_of_the_post_script_is_read_from_its_log(tmp_path):
    folder = _run_folder(tmp_path, "y = 0.2\nedge_top_mv = 0.27\n", "leak_pct = 0.44\ndc_gain_db = 41.07\n")
    assert agreement._read_log(agreement._log_of(folder, "dc_gain_db"), "dc_gain_db") == [41.07]
    assert agreement._read_log(agreement._log_of(folder, "edge_top_mv"), "edge_top_mv") == [0.27]


def test_figure_missing_from_both_logs_fails(tmp_path):
    folder = _run_folder(tmp_path, "y = 0.2\n", "leak_pct = 0.44\n")
    with pytest.raises(agreement.AgreementError, match="no line 'dc_gain_db = ...'"):
        agreement._read_log(agreement._log_of(folder, "dc_gain_db"), "dc_gain_db")


def test_garbled_figure_of_the_post_script_fails(tmp_path):
    folder = _run_folder(tmp_path, "y = 0.2\n", "dc_gain_db = nan\n")
    with pytest.raises(agreement.AgreementError, match="not a finite number"):
        agreement._read_log(agreement._log_of(folder, "dc_gain_db"), "dc_gain_db")
