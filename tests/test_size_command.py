import hashlib
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from cirfloat.__main__ import INFEASIBLE, main
from cirfloat.sizing import checks, integrator

ROOT = Path(__file__).resolve().parent.parent
INFEASIBLE_CASES = ROOT / "tests" / "cases" / "infeasible"
DEFAULT_SHEETS = [ROOT / "build" / name / "predicted.yaml" for name in ("integrator_ihp", "integrator_sky130")]


def _digests(paths):
    return {str(path): hashlib.sha256(path.read_bytes()).hexdigest() for path in paths if path.is_file()}


def _committed():
    return sorted([*ROOT.glob("cells/*/*.spice"), *ROOT.glob("benches/*/*.sp"), *ROOT.glob("specs/*.yaml")])


# REAL SIZINGS OF INFEASIBLE SPECS
# One spec of each kind is sized once with --strict; the same result then goes through the
# command without --strict, so each spec costs one sizing.

SIZED = {}


def _sized(name, monkeypatch, tmp_path, capsys, chdir_root=False):
    if name not in SIZED:
        real = integrator.size
        kept = {}

        def record(*arguments, **options):
            kept["result"] = real(*arguments, **options)
            return kept["result"]

        monkeypatch.setattr(integrator, "size", record)
        spec = INFEASIBLE_CASES / f"{name}.yaml"
        if chdir_root:
            monkeypatch.chdir(ROOT)
            status = main(["size", str(spec.relative_to(ROOT)), "--strict"])
        else:
            status = main(["size", str(spec), "--strict", "--out", str(tmp_path / "strict")])
        SIZED[name] = (status, capsys.readouterr(), kept["result"])
        monkeypatch.setattr(integrator, "size", real)
    return SIZED[name]


def _both_ways(name, binding, monkeypatch, tmp_path, capsys, chdir_root=False):
    status, printed, result = _sized(name, monkeypatch, tmp_path, capsys, chdir_root)
    assert status == INFEASIBLE
    assert f"infeasible: {binding} binds, best" in printed.out
    assert "--strict" in printed.err
    assert result.verdict["binding"]["name"] == binding

    monkeypatch.setattr(integrator, "size", lambda *arguments, **options: result)
    out = tmp_path / "plain"
    assert main(["size", str(INFEASIBLE_CASES / f"{name}.yaml"), "--out", str(out)]) == 0
    data = yaml.safe_load((out / "predicted.yaml").read_text())
    assert data["verdict"]["feasible"] is False
    assert data["verdict"]["binding"]["name"] == binding
    assert f"Infeasible: {binding} binds" in (out / "predicted.md").read_text()
    assert (out / "predicted.svg").is_file()
    return result


@pytest.mark.slow
def test_infeasible_gain_both_ways(monkeypatch, tmp_path, capsys):
    result = _both_ways("infeasible_gain", "worst cls_gain, finite-gain form (dB)", monkeypatch, tmp_path, capsys)
    binding = result.verdict["binding"]
    assert binding["limit"] == 61.0
    assert binding["value"] < 61.0


@pytest.mark.slow
def test_infeasible_supply_both_ways_leaves_the_defaults(monkeypatch, tmp_path, capsys):
    """Sized from the project's root into build/infeasible_supply/, beside the default sheets."""
    before = _digests([*DEFAULT_SHEETS, *_committed()])
    result = _both_ways("infeasible_supply", "supply current", monkeypatch, tmp_path, capsys, chdir_root=True)
    assert result.verdict["binding"]["limit"] == 5.0
    assert (ROOT / "build" / "infeasible_supply" / "predicted.yaml").is_file()
    assert _digests([*DEFAULT_SHEETS, *_committed()]) == before


@pytest.mark.slow
def test_infeasible_noise_both_ways(monkeypatch, tmp_path, capsys):
    result = _both_ways("infeasible_noise", "noise with SNC", monkeypatch, tmp_path, capsys)
    assert result.verdict["binding"]["limit"] == 30.0
    assert result.verdict["binding"]["value"] > 30.0


# COMMAND LINE WITHOUT A SIZING

def _fake(verdict):
    from types import SimpleNamespace

    return SimpleNamespace(verdict=verdict)


@pytest.mark.parametrize("strict, feasible, status", [(False, False, 0), (True, False, INFEASIBLE), (True, True, 0),
                                                      (False, True, 0)])
def test_strict_status(monkeypatch, tmp_path, capsys, strict, feasible, status):
    from cirfloat import __main__ as command

    verdict = checks.verdict([{"name": "supply current", "kind": "limit", "value": 14.0 if feasible else 16.0,
                                   "limit": 15.0, "sense": "max", "unit": "uA", "ok": feasible, "keys": ["supply_ua"],
                                   "target_from": "15 uA from the supply_current row at 2 MHz"}])
    written = tmp_path / "out" / "predicted.yaml"
    monkeypatch.setattr(integrator, "size", lambda *arguments, **options: _fake(verdict))
    monkeypatch.setattr("cirfloat.sizing.sheet.write", lambda result, folder, command=None: written)
    monkeypatch.setattr("cirfloat.sizing.plot.write_svg", lambda result, path: path)
    arguments = ["size", str(ROOT / "specs" / "integrator_ihp.yaml"), "--out", str(tmp_path / "out")]
    assert command.main(arguments + (["--strict"] if strict else [])) == status
    printed = capsys.readouterr()
    assert ("feasible: every limit check is met" if feasible else "infeasible: supply current binds") in printed.out
    assert ("--strict" in printed.err) == (status == INFEASIBLE)
    # A refusal under --strict says on stderr what binds and which spec key moves it
    assert (checks.headline(verdict) in printed.err) == (status == INFEASIBLE)
    assert ("spec key supply_ua" in printed.err) == (status == INFEASIBLE)


@pytest.mark.parametrize("flags", [["--strict"], ["--strict", "--tables", "build/tables"]])
def test_sheet_records_the_command_as_run(monkeypatch, tmp_path, capsys, flags):
    recorded = []

    def write(result, folder, command=None):
        recorded.append(command)
        return tmp_path / "predicted.yaml"

    monkeypatch.setattr(integrator, "size", lambda *arguments, **options: _fake(checks.verdict([])))
    monkeypatch.setattr("cirfloat.sizing.sheet.write", write)
    monkeypatch.setattr("cirfloat.sizing.plot.write_svg", lambda result, path: path)
    out = tmp_path / "my sheet"
    assert main(["size", "specs/integrator_ihp.yaml", *flags, "--out", str(out)]) == 0
    assert recorded == [" ".join(["python -m cirfloat size specs/integrator_ihp.yaml", *flags, "--out", f"'{out}'"])]


def test_sheet_folder_is_named_after_the_spec():
    from cirfloat.__main__ import sheet_folder

    assert sheet_folder("tests/cases/specs/ihp_mid.yaml") == Path("build/ihp_mid")
    assert sheet_folder("specs/integrator_ihp.yaml") == Path("build/integrator_ihp")


def test_size_of_a_missing_spec_writes_nothing(tmp_path):
    result = subprocess.run([sys.executable, "-m", "cirfloat", "size", "specs/absent.yaml"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "spec file not found" in result.stderr
    assert not (tmp_path / "build").exists()


# TESTBENCHES FROM THE COMMAND LINE

def test_benches_from_the_default_sheet(tmp_path):
    sheet = ROOT / "tests" / "cases" / "testbenches" / "ihp.yaml"
    result = subprocess.run([sys.executable, "-m", "cirfloat", "benches", "specs/integrator_ihp.yaml", "--sheet",
                             str(sheet), "--out", str(tmp_path / "benches")], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in (tmp_path / "benches").iterdir())
    assert "core_gain.sp" in written and "snc.sp" in written
    for path in (tmp_path / "benches").iterdir():
        committed = ROOT / "benches" / "ihp" / path.name
        if committed.is_file():
            assert path.read_text().split("\n", 1)[1] == committed.read_text().split("\n", 1)[1]


@pytest.mark.parametrize("feasible", [False, True, None])
def test_benches_from_an_infeasible_sheet_warn(tmp_path, feasible):
    sheet = tmp_path / "predicted.yaml"
    data = yaml.safe_load((ROOT / "tests" / "cases" / "testbenches" / "ihp.yaml").read_text())
    headline = ("infeasible: supply current binds, best 18.7 uA against a target of at most 15 uA" if feasible is False
                else "feasible: every limit check is met")
    data.pop("verdict", None)
    if feasible is not None:
        data["verdict"] = {"feasible": feasible, "headline": headline}
    sheet.write_text(yaml.safe_dump(data, sort_keys=False))
    result = subprocess.run([sys.executable, "-m", "cirfloat", "benches", "specs/integrator_ihp.yaml", "--sheet",
                             str(sheet), "--out", str(tmp_path / "benches")], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "benches" / "core_gain.sp").is_file()
    assert ("warning" in result.stderr) == (feasible is False)
    assert (headline in result.stderr) == (feasible is False)


@pytest.mark.parametrize("text", [None, "kit: [\n"])
def test_benches_from_a_missing_or_garbled_sheet(tmp_path, text):
    sheet = tmp_path / "predicted.yaml"
    if text is not None:
        sheet.write_text(text)
    result = subprocess.run([sys.executable, "-m", "cirfloat", "benches", "specs/integrator_ihp.yaml", "--sheet",
                             str(sheet), "--out", str(tmp_path / "benches")], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 2
    assert str(sheet) in result.stderr
    assert not (tmp_path / "benches").exists()


# GENERATORS THAT ARE NOT BUILT

@pytest.mark.parametrize("cell, kit", [("fia_caps", "sky130A"), ("fia_integrator", "sky130A"),
                                       ("fia_integrator", "ihp-sg13g2"), ("prim_nfet", "ihp-sg13g2")])
def test_layout_without_a_generator_is_refused(tmp_path, cell, kit):
    output = tmp_path / f"{cell}.gds"
    sheet = ROOT / "tests" / "cases" / "testbenches" / ("sky130.yaml" if kit == "sky130A" else "ihp.yaml")
    result = subprocess.run([sys.executable, "-m", "cirfloat", "layout", cell, str(output), "--kit", kit,
                             "--sizes", str(sheet)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 2
    assert "no layout generator" in result.stderr or "drawn on sky130A only" in result.stderr
    assert not output.exists()


def test_layout_for_an_unknown_kit_is_refused(tmp_path):
    output = tmp_path / "fia_core.gds"
    result = subprocess.run([sys.executable, "-m", "cirfloat", "layout", "fia_core", str(output), "--kit", "nokit"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "unknown kit 'nokit'" in result.stderr
    assert not output.exists()
