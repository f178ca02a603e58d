import json
import math
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from cirfloat import sweep

CASES = Path(__file__).resolve().parent / "cases" / "sweep"


def _case(name):
    return (CASES / name).read_text()


# PRINTED FIGURES

def test_printed_reads_the_bench_line():
    text = "noise\ncore_gain tt: in_up=0.002, a_op=-16.94, a_op_db=24.578\nrow core_gain, met\n"
    assert sweep.printed("core_gain", "tt", text) == {"in_up": 0.002, "a_op": -16.94, "a_op_db": 24.578}


@pytest.mark.parametrize("text, words", [
    ("core_gain ff_hot: a_op=-16.9\n", "no line for core_gain at tt"),
    ("core_gain tt: a_op=nan\n", "can't read"),
    ("core_gain tt: a_op=-16.9x\n", "can't read"),
    ("core_gain tt: a_op\n", "can't read"),
    ("", "no line"),
])
def test_printed_refuses_a_missing_or_garbled_line(text, words):
    with pytest.raises(sweep.SweepError, match=words):
        sweep.printed("core_gain", "tt", text)


def test_printed_reads_a_repeated_name_as_its_range():
    values = sweep.printed("transfer", "tt", _case("transfer.txt"))
    assert values["u"] == (-0.08, 0.08)
    assert values["y"] == (-0.20143, 0.19642)
    assert values["dc_gain_db"] == 41.074 and values["leak_pct"] == 0.43869


def test_printed_reads_the_line_of_each_state():
    text = _case("cls_gain_five_states.txt")
    assert sweep.printed("cls_gain", "tt", text, ("vstate", -0.3))["a_eff"] == -379.15
    assert sweep.printed("cls_gain", "tt", text, ("vstate", 0.0))["a_eff"] == -365.47
    assert sweep.printed("cls_gain", "tt", text, ("vstate", 0.3))["a_eff_db"] == 51.828
    with pytest.raises(sweep.SweepError, match="no line for cls_gain at tt, vstate = 0.25"):
        sweep.printed("cls_gain", "tt", text, ("vstate", 0.25))
    with pytest.raises(sweep.SweepError, match="no line for cls_gain at tt$"):
        sweep.printed("cls_gain", "tt", text)


@pytest.mark.parametrize("text, words", [
    ("transfer tt: u=-0.08..\n", "can't read 'u=-0.08..'"),
    ("transfer tt: u=..0.08\n", "can't read 'u=..0.08'"),
    ("transfer tt: u=-0.08..nan\n", "can't read"),
    ("transfer tt: p=0.99\ntransfer tt: p=0.98\n", "2 lines for transfer at tt"),
])
def test_printed_refuses_a_garbled_range_or_a_second_line(text, words):
    with pytest.raises(sweep.SweepError, match=words):
        sweep.printed("transfer", "tt", text)


def test_printed_refuses_the_line_of_a_failed_post():
    with pytest.raises(sweep.SweepError, match="can't read 'the post of bench transfer exited with 2"):
        sweep.printed("transfer", "tt", _case("transfer_post_failed.txt"))


def test_predicted_figure_and_its_absence():
    sheet = {"figures": [{"name": "core_gain.a_op", "predicted": {"tt": -17.2, "ff_hot": -16.0}}]}
    assert sweep.predicted(sheet, "core_gain.a_op") == -17.2
    with pytest.raises(sweep.SweepError, match="no snc.product at tt"):
        sweep.predicted(sheet, "snc.product")
    with pytest.raises(sweep.SweepError, match="no core_gain.a_op at tt"):
        sweep.predicted({"figures": [{"name": "core_gain.a_op", "predicted": {"tt": "nan"}}]}, "core_gain.a_op")


def test_config_runs_the_spec_decks_on_its_schematics():
    text = sweep.config("ihp_mid", "ihp", "build/sweep/ihp_mid", ["core_gain", "snc"])
    assert text.startswith('include = "signoff/fia_ihp.limits.toml"\nname = "sweep_ihp_mid"\n')
    assert 'schematic = "build/sweep/ihp_mid/cells/{cell}.spice"' in text
    assert 'deck = "build/sweep/ihp_mid/benches/snc.sp"\ncell = "fia_integrator"' in text
    assert 'deck = "build/sweep/ihp_mid/benches/core_gain.sp"\ncell = "fia_core"' in text
    assert "post" not in text


def test_config_fits_the_transfer_run():
    text = sweep.config("ihp_mid", "ihp", "build/sweep/ihp_mid", ["cls_gain", "transfer"])
    benches = {bench["name"]: bench for bench in tomllib.loads(text)["bench"]}
    assert benches["transfer"]["post"] == f"{sweep.PYTHON} -m cirfloat transfer-fit $SIGNOFF_DIR/transfer.txt"
    assert benches["transfer"]["cell"] == benches["cls_gain"]["cell"] == "fia_integrator"
    assert "post" not in benches["cls_gain"]


# CLS_GAIN STATES

@pytest.mark.parametrize("output_range, extra", [(0.2, []), (0.15, []), (0.2000001, [-0.2000001, 0.2000001]),
                                                 (0.3, [-0.3, 0.3])])
def test_cls_gain_adds_the_spec_range_where_wider(output_range, extra):
    states = sweep.cls_states("ihp", output_range)
    assert states == [(-0.2, False), (0.0, False), (0.2, False)] + [(value, True) for value in extra]
    assert sweep.cls_states("sky130", output_range) == states


@pytest.mark.parametrize("output_range", [None, "0.3", 0.0, -0.3, math.nan, True])
def test_cls_gain_refuses_a_garbled_output_range(output_range):
    with pytest.raises(sweep.SweepError, match="output_range_v"):
        sweep.cls_states("ihp", output_range)


@pytest.mark.parametrize("limits", [None, "kind = 'analog'\n", "[[spec]]\nname = 'cls_gain'\nmin = 40\n",
                                    "[[spec]]\nname = 'cls_gain'\nat = {vstate = []}\n",
                                    "[[spec]]\nname = 'cls_gain'\nat = {vstate = ['high']}\n", "[[spec\n"])
def test_cls_gain_refuses_limits_without_states(tmp_path, limits):
    (tmp_path / "signoff").mkdir()
    if limits is not None:
        (tmp_path / "signoff" / "fia_nokit.limits.toml").write_text(limits)
    with pytest.raises(sweep.SweepError, match="gives no vstate list for the cls_gain row"):
        sweep.cls_states("nokit", 0.3, root=tmp_path)


# RUNS OF THE BENCHES

def _ran(monkeypatch, stdout, returncode):
    commands = []

    def run(command, minutes, cwd=None):
        commands.append((command, minutes))
        return SimpleNamespace(returncode=returncode, stdout=stdout, stderr="")

    monkeypatch.setattr(sweep, "_run", run)
    return commands


def test_sim_reads_every_state_from_one_run(monkeypatch, tmp_path):
    commands = _ran(monkeypatch, _case("cls_gain_five_states.txt"), 0)
    states = sweep.cls_states("ihp", 0.3)
    readings = sweep._sim("sweep.toml", "cls_gain", tmp_path, states)
    assert [readings[state]["a_eff"] for state in states] == [-366.05, -365.47, -362.67, -379.15, -390.29]
    (command, minutes), = commands
    assert command[command.index("--at") + 1] == "vstate=-0.2,0.0,0.2,-0.3,0.3"
    assert command[command.index("-j") + 1] == "1" and minutes == sweep.SIM_MINUTES


# signoff sim exits 1 when a row misses or is not measured
@pytest.mark.parametrize("returncode", [0, 1])
def test_sim_reads_a_run_whose_row_failed(monkeypatch, tmp_path, returncode):
    commands = _ran(monkeypatch, _case("transfer_refused.txt"), returncode)
    readings = sweep._sim("sweep.toml", "transfer", tmp_path, [None])
    assert readings[None]["dc_gain_se_db"] == 0.58438 and "dc_gain_db" not in readings[None]
    assert "--at" not in commands[0][0] and commands[0][1] == sweep.TRANSFER_MINUTES


@pytest.mark.parametrize("returncode, words", [(2, "exited 2"), (1, "can't read 'the post of bench transfer")])
def test_sim_that_fails_is_an_error(monkeypatch, tmp_path, returncode, words):
    _ran(monkeypatch, _case("transfer_post_failed.txt"), returncode)
    with pytest.raises(sweep.SweepError, match=words):
        sweep._sim("sweep.toml", "transfer", tmp_path, [None])


# PREDICTED AGAINST MEASURED

SHEET = {"figures": [{"name": "transfer.dc_gain_db", "predicted": {"tt": 36.1206}},
                     {"name": "transfer.leak_pct", "predicted": {"tt": 0.7694}},
                     {"name": "transfer.gain_error_pct", "predicted": {"tt": 1.5546}},
                     {"name": "cls_gain.a_eff", "predicted": {"tt": -119.402}}]}
TRANSFER = sweep.BENCHES["transfer"][1]


def test_transfer_figures_are_set_against_the_sheet():
    values = sweep.printed("transfer", "tt", _case("transfer.txt"))
    gain, leak, error = (sweep.judge(SHEET, "transfer", figure, values) for figure in TRANSFER)
    assert gain["ratio"] == pytest.approx(10 ** ((41.074 - 36.1206) / 20)) and gain["verdict"] == "yes"
    assert leak["ratio"] == pytest.approx(0.43869 / 0.7694) and leak["verdict"] == "yes"
    assert error["ratio"] == pytest.approx(0.7119 / 1.5546) and error["verdict"] == "MISSED"


# A factor of 2 in the gain is 6.02 dB
@pytest.mark.parametrize("shift, verdict", [(1 - 1e-6, "yes"), (1 + 1e-6, "MISSED"), (-(1 - 1e-6), "yes"),
                                            (-(1 + 1e-6), "MISSED")])
def test_gain_in_db_is_held_to_the_factor_of_its_gain(shift, verdict):
    measured = 36.1206 + shift * 20 * math.log10(sweep.FACTOR)
    entry = sweep.judge(SHEET, "transfer", TRANSFER[0], {"dc_gain_db": measured})
    assert entry["verdict"] == verdict


def test_refused_fit_is_reported_with_the_other_figures():
    values = sweep.printed("transfer", "tt", _case("transfer_refused.txt"))
    gain, leak, error = (sweep.judge(SHEET, "transfer", figure, values) for figure in TRANSFER)
    assert gain["verdict"] == "refused" and not gain["ok"] and "measured" not in gain
    assert gain["note"] == "the fit gave no dc_gain_db at p = 0.99941, standard error 0.584 dB"
    assert leak["measured"] == 0.058759 and error["measured"] == 0.69778


def test_cls_gain_entry_names_its_state():
    values = sweep.printed("cls_gain", "tt", _case("cls_gain_five_states.txt"), ("vstate", 0.3))
    entry = sweep.judge(SHEET, "cls_gain", sweep.BENCHES["cls_gain"][1][0], values, (0.3, True))
    assert entry["ratio"] == pytest.approx(-390.29 / -119.402) and entry["verdict"] == "MISSED"
    assert sweep._label(entry) == "cls_gain.a_eff at vstate +0.3 V (spec range)"
    assert sweep._label(dict(entry, vstate=0.0, own_range=False)) == "cls_gain.a_eff at vstate 0 V"
    assert sweep._label(dict(entry, vstate=-0.2, own_range=False)) == "cls_gain.a_eff at vstate -0.2 V"


# Sheets of the engine being written predict cls_gain at each state of its row
BY_STATE = {"figures": [{"name": f"cls_gain_{label}.a_eff", "bench": "cls_gain", "at": {"vstate": state},
                         "predicted": {"tt": value}}
                        for label, state, value in (("low", "-0.2", -312.8), ("mid", "0.0", -314.0),
                                                    ("high", "0.2", -310.0))]}
A_EFF = sweep.BENCHES["cls_gain"][1][0]


@pytest.mark.parametrize("state, value", [((-0.2, False), -312.8), ((0.0, False), -314.0), ((0.2, False), -310.0)])
def test_cls_gain_prediction_of_each_state(state, value):
    assert sweep.prediction(BY_STATE, "cls_gain", A_EFF, state) == value
    assert sweep.prediction(SHEET, "cls_gain", A_EFF, state) == -119.402


def test_spec_range_without_a_prediction_is_reported_unpredicted():
    assert sweep.prediction(BY_STATE, "cls_gain", A_EFF, (0.3, True)) is None
    entry = sweep.judge(BY_STATE, "cls_gain", A_EFF, {"a_eff": -390.29}, (0.3, True))
    assert entry["verdict"] == "unpredicted" and not entry["ok"] and entry["measured"] == -390.29
    assert entry["note"] == "the sheet predicts no a_eff here"


def test_locked_state_without_a_prediction_is_an_error():
    sheet = {"figures": BY_STATE["figures"][:2]}
    entry = sweep.judge(sheet, "cls_gain", A_EFF, {"a_eff": -362.67}, (0.2, False))
    assert entry["verdict"] == "error" and "predicts no a_eff of cls_gain at vstate = 0.2" in entry["error"]


@pytest.mark.parametrize("figure, values, words", [
    (sweep.Figure("u", "transfer.leak_pct", "%"), {"u": (-0.08, 0.08)}, "printed u more than once"),
    (TRANSFER[1], {"p": 0.99}, "printed no leak_pct"),
    (TRANSFER[0], {"leak_pct": 0.4}, "printed no dc_gain_db"),
    (sweep.Figure("product", "snc.product", ""), {"product": 1.0}, "the sheet predicts no snc.product at tt"),
])
def test_figure_that_cannot_be_set_against_the_sheet_is_an_error(figure, values, words):
    entry = sweep.judge(SHEET, "transfer", figure, values)
    assert entry["verdict"] == "error" and not entry["ok"] and words in entry["error"]


def test_prediction_of_zero_is_an_error():
    sheet = {"figures": [{"name": "transfer.gain_error_pct", "predicted": {"tt": 0.0}}]}
    entry = sweep.judge(sheet, "transfer", TRANSFER[2], {"gain_error_pct": 0.7})
    assert entry["verdict"] == "error" and "prediction of 0" in entry["error"]


# VERDICT OF A RUN

def _row(name, status, ratio=None, predicted=-10.0):
    row = {"spec": f"tests/cases/specs/{name}.yaml", "name": name, "kit": "ihp-sg13g2", "c_s_ff": 1000,
           "clock_mhz": 2.0, "cs_over_ci": 0.5, "status": status, "reason": "" if status == "sized" else "why"}
    if ratio is not None:
        figure = sweep.BENCHES["core_gain"][1][0]
        row["figures"] = [sweep.judge({"figures": [{"name": figure.sheet, "predicted": {"tt": predicted}}]},
                                      "core_gain", figure, {"a_op": predicted * ratio})]
    return row


def _main(monkeypatch, tmp_path, rows, *extra, benches="core_gain"):
    by_name = {row["name"]: row for row in rows}
    monkeypatch.setattr(sweep, "sweep_spec", lambda spec, out, benches, progress: by_name[spec])
    monkeypatch.setattr(sweep, "revision", lambda: "commit test")
    return sweep.main([*by_name, "--out", str(tmp_path), "--benches", benches, *extra])


@pytest.mark.parametrize("ratio, status", [(1.0, 0), (1.9999, 0), (2.0001, 1), (0.5001, 0), (0.4999, 1), (-1.0, 1)])
def test_check_fails_past_the_factor_or_on_the_other_sign(monkeypatch, tmp_path, ratio, status):
    assert _main(monkeypatch, tmp_path, [_row("a", "sized", ratio)], "--check", "core_gain") == status


@pytest.mark.parametrize("order", [1, -1])
def test_one_miss_among_two_fails_in_either_order(monkeypatch, tmp_path, order):
    rows = [_row("a", "sized", 1.2), _row("b", "sized", 2.5)][::order]
    assert _main(monkeypatch, tmp_path, rows, "--check", "core_gain") == 1
    assert "MISSED" in (tmp_path / "report.md").read_text()


def test_miss_without_a_check_is_listed_and_passes(monkeypatch, tmp_path):
    assert _main(monkeypatch, tmp_path, [_row("a", "sized", 2.5)]) == 0
    assert "| a | core_gain.a_op | -10 | -25 | 2.5 | MISSED |" in (tmp_path / "report.md").read_text()


def test_refusal_is_listed_and_fails_only_a_check(monkeypatch, tmp_path):
    rows = [_row("a", "refused")]
    assert _main(monkeypatch, tmp_path, rows) == 0
    assert "- a: why" in (tmp_path / "report.md").read_text()
    assert _main(monkeypatch, tmp_path, rows, "--check", "core_gain") == 1


def test_error_always_fails(monkeypatch, tmp_path):
    assert _main(monkeypatch, tmp_path, [_row("a", "error")]) == 1
    assert json.loads((tmp_path / "report.json").read_text())[0]["status"] == "error"


def _loop_row(name, transfer_case, states=((0.2, False),), sheet=SHEET):
    row = _row(name, "sized", 1.0)
    values = sweep.printed("transfer", "tt", _case(transfer_case))
    row["figures"] += [sweep.judge(sheet, "transfer", figure, values) for figure in TRANSFER]
    text = _case("cls_gain_five_states.txt")
    row["figures"] += [sweep.judge(sheet, "cls_gain", sweep.BENCHES["cls_gain"][1][0],
                                   sweep.printed("cls_gain", "tt", text, ("vstate", state[0])), state)
                       for state in states]
    return row


def test_loop_misses_are_reported_and_fail_only_their_check(monkeypatch, tmp_path):
    rows = [_loop_row("a", "transfer_refused.txt", [(0.2, False), (-0.3, True)])]
    benches = "core_gain,cls_gain,transfer"
    assert _main(monkeypatch, tmp_path, rows, "--check", "core_gain", benches=benches) == 0
    text = (tmp_path / "report.md").read_text()
    assert "| a | transfer.dc_gain_db | 36.12 | - | - | refused |" in text
    assert "| a | transfer.leak_pct | 0.7694 | 0.05876 | 0.0764 | MISSED |" in text
    assert "| a | cls_gain.a_eff at vstate -0.3 V (spec range) | -119.4 | -379.1 | 3.18 | MISSED |" in text
    assert "- a: transfer.dc_gain_db: the fit gave no dc_gain_db at p = 0.99941" in text
    assert "Only a miss of core_gain fails the run." in text
    assert _main(monkeypatch, tmp_path, rows, "--check", "transfer", benches=benches) == 1
    assert _main(monkeypatch, tmp_path, rows, "--check", "cls_gain", benches=benches) == 1


def test_loop_within_the_factor_passes_its_check(monkeypatch, tmp_path):
    sheet = {"figures": [dict(entry, predicted={"tt": value}) for entry, value in
                         zip(SHEET["figures"], (40.0, 0.5, 1.0, -300.0))]}
    rows = [_loop_row("a", "transfer.txt", sheet=sheet)]
    assert _main(monkeypatch, tmp_path, rows, "--check", "transfer", "--check", "cls_gain",
                 benches="cls_gain,transfer") == 0


def test_unknown_bench_is_refused(tmp_path):
    assert sweep.main(["x.yaml", "--out", str(tmp_path), "--benches", "offset"]) == 2
    assert sweep.main(["x.yaml", "--out", str(tmp_path), "--check", "offset"]) == 2


def test_missing_spec_is_an_error_row(tmp_path):
    row = sweep.sweep_spec(tmp_path / "absent.yaml", tmp_path, ["core_gain"], progress=lambda text: None)
    assert row["status"] == "error" and "can't read the spec" in row["reason"]


def test_spec_of_an_unknown_kit_is_an_error_row(tmp_path):
    spec = tmp_path / "odd.yaml"
    spec.write_text("block: integrator\nkit: nokit\n")
    row = sweep.sweep_spec(spec, tmp_path, ["core_gain"], progress=lambda text: None)
    assert row["status"] == "error" and "nokit" in row["reason"]


def test_size_that_writes_no_sheet_is_an_error_row(monkeypatch, tmp_path):
    from types import SimpleNamespace

    monkeypatch.setattr(sweep, "_run", lambda command, minutes, cwd=None: SimpleNamespace(returncode=0, stdout="",
                                                                                           stderr=""))
    row = sweep.sweep_spec(sweep.ROOT / "tests" / "cases" / "specs" / "sky130_mid.yaml", tmp_path, ["core_gain"],
                           progress=lambda text: None)
    assert row["status"] == "error" and "no readable sheet" in row["reason"]


def test_size_that_fails_is_an_error_row(monkeypatch, tmp_path):
    from types import SimpleNamespace

    monkeypatch.setattr(sweep, "_run", lambda command, minutes, cwd=None: SimpleNamespace(
        returncode=2, stdout="", stderr="cirfloat: load 9000 fF of PH_A1 lies outside the gain grid\n"))
    row = sweep.sweep_spec(sweep.ROOT / "tests" / "cases" / "specs" / "sky130_mid.yaml", tmp_path, ["core_gain"],
                           progress=lambda text: None)
    assert row["status"] == "error" and "size exited 2" in row["reason"] and "gain grid" in row["reason"]
