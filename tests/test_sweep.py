import json

import pytest

from cirfloat import sweep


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


# VERDICT OF A RUN

def _row(name, status, ratio=None, predicted=-10.0):
    row = {"spec": f"tests/cases/specs/{name}.yaml", "name": name, "kit": "ihp-sg13g2", "c_s_ff": 1000,
           "clock_mhz": 2.0, "cs_over_ci": 0.5, "status": status, "reason": "" if status == "sized" else "why"}
    if ratio is not None:
        measured = predicted * ratio
        ok, text = sweep.compare(predicted, measured, "", factor=sweep.FACTOR)
        row["figures"] = {"core_gain": {"figure": "core_gain.a_op", "predicted": predicted, "measured": measured,
                                        "ratio": ratio, "ok": ok, "text": text}}
    return row


def _main(monkeypatch, tmp_path, rows, *extra):
    by_name = {row["name"]: row for row in rows}
    monkeypatch.setattr(sweep, "sweep_spec", lambda spec, out, benches, progress: by_name[spec])
    monkeypatch.setattr(sweep, "revision", lambda: "commit test")
    return sweep.main([*by_name, "--out", str(tmp_path), "--benches", "core_gain", *extra])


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


def test_unknown_bench_is_refused(tmp_path):
    assert sweep.main(["x.yaml", "--out", str(tmp_path), "--benches", "cls_gain"]) == 2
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
