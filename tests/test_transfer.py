import math

import numpy as np
import pytest

from pathlib import Path

from cirfloat import testbenches, transfer
from cirfloat.__main__ import main
from cirfloat.transfer import MAX_SE_DB, MIN_ROWS, TransferError, fit, load, parse

CASES = Path(__file__).resolve().parent / "cases" / "transfer"

FIGURES = ["gain_error_pct", "leak_pct", "p", "g", "c", "condition", "dc_gain_se_db", "dc_gain_db"]
# Input in mV, which walks y up to +0.2 V, down to -0.2 V and back toward 0
TRIANGLE = np.array([0, 80, 80, 40, 40, 80, 80, -80, -80, -40, -80, -80, -40, -80, -80, -40, -80, -80, -40,
                     80, 80, 40]) * 1e-3
ALTERNATING = np.array([0] + [80e-3, -80e-3] * 11)


def run(u, p, g, c, noise=0.0, seed=1):
    y = [0.0]
    for value in u[1:]:
        y.append(p * y[-1] + g * value + c)
    return np.array(y) + noise * np.random.default_rng(seed).standard_normal(len(u))


def text(u, y, header="* transfer: cycle, input and output\n", ideal=None):
    lines = [f"cycle = {n:.12e}\nu = {a:.12e}\ny = {b:.12e}\n" for n, (a, b) in enumerate(zip(u, y))]
    return header + ("" if ideal is None else f"ideal = {ideal}\n") + "".join(lines)


def command(tmp_path, capsys, body, *options):
    path = tmp_path / "transfer.txt"
    path.write_text(body)
    status = main(["transfer-fit", str(path), *options])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, out, err, {name: float(value) for name, value in figures.items()}


# NOISE-FREE AND NOISY TRIANGLE

def test_triangle_recovers_parameters():
    result = fit(TRIANGLE, run(TRIANGLE, 0.995, 0.497, 1e-4), 0.5)
    assert result.p == pytest.approx(0.995, abs=1e-4)
    assert result.g == pytest.approx(0.497, abs=1e-4)
    assert result.c == pytest.approx(1e-4, abs=1e-4)
    assert result.dc_gain_db == pytest.approx(20 * math.log10(result.g / (1 - result.p)), abs=1e-6)
    assert result.dc_gain_db == pytest.approx(20 * math.log10(0.497 / 0.005), abs=1e-6)
    assert result.reason is None
    assert result.gain_error_pct == pytest.approx(0.6, abs=1e-6)
    assert result.leak_pct == pytest.approx(0.5, abs=1e-6)


def test_triangle_with_noise_is_within_limit():
    result = fit(TRIANGLE, run(TRIANGLE, 0.995, 0.497, 1e-4, noise=10e-6), 0.5)
    assert result.dc_gain_se_db < MAX_SE_DB
    assert result.condition < 20
    assert result.dc_gain_db == pytest.approx(20 * math.log10(0.497 / 0.005), abs=3 * result.dc_gain_se_db)


def test_ideal_sets_gain_error():
    assert fit(TRIANGLE, run(TRIANGLE, 0.995, 0.497, 1e-4), ideal=0.25).gain_error_pct == pytest.approx(-98.8)


@pytest.mark.parametrize("ideal", [0.0, -0.5, math.nan])
def test_ideal_not_positive_fails(ideal):
    with pytest.raises(TransferError, match="ideal"):
        fit(TRIANGLE, run(TRIANGLE, 0.995, 0.497, 1e-4), ideal=ideal)


# REFUSED FIGURES

def test_swapped_gain_sign_is_refused(tmp_path, capsys):
    u, y = TRIANGLE, run(TRIANGLE, 0.995, -0.497, 1e-4)
    result = fit(u, y, 0.5)
    assert result.dc_gain_db is None
    assert result.dc_gain_se_db is None
    assert "not positive" in result.reason

    status, out, err, figures = command(tmp_path, capsys, text(u, y, ideal=0.5))
    assert status == 0
    assert sorted(figures) == sorted(set(FIGURES) - {"dc_gain_se_db", "dc_gain_db"})
    assert figures["g"] == pytest.approx(-0.497, abs=1e-4)
    assert err.startswith("transfer: no dc_gain_db")


# A noise-free fit at p = 1 lands on either side of 1 by roundoff (c = 3e-4 gives p just under 1)
@pytest.mark.parametrize("p", [1.002, 1.0])
@pytest.mark.parametrize("c", [1e-4, 0.0, 3e-4, -2e-4])
def test_integrator_without_leak_is_refused(p, c):
    result = fit(TRIANGLE, run(TRIANGLE, p, 0.497, c), 0.5)
    assert result.p == pytest.approx(p, abs=1e-9)
    assert result.dc_gain_db is None
    assert result.reason.startswith("no dc_gain_db")


def test_growing_integrator_through_command(tmp_path, capsys):
    status, out, err, figures = command(tmp_path, capsys, text(TRIANGLE, run(TRIANGLE, 1.002, 0.497, 1e-4)),
                                        "--ideal", "0.5")
    assert status == 0
    assert sorted(figures) == sorted(set(FIGURES) - {"dc_gain_se_db", "dc_gain_db"})
    assert figures["p"] == pytest.approx(1.002, abs=1e-6)
    assert err.startswith("transfer: no dc_gain_db: p = 1.002 >= 1")


def test_just_under_one_is_given():
    result = fit(TRIANGLE, run(TRIANGLE, 0.9995, 0.497, 1e-4), 0.5)
    assert result.dc_gain_db == pytest.approx(20 * math.log10(0.497 / 0.0005), abs=1e-4)


# STANDARD-ERROR LIMIT

@pytest.mark.parametrize("factor, given", [(1 + 1e-9, True), (1 - 1e-9, False)])
def test_limit_decides_exactly_on_max_se(monkeypatch, factor, given):
    u, y = TRIANGLE, run(TRIANGLE, 0.995, 0.497, 1e-4, noise=10e-6)
    standard_error = fit(u, y, 0.5).dc_gain_se_db
    monkeypatch.setattr(transfer, "MAX_SE_DB", standard_error * factor)
    result = fit(u, y, 0.5)
    assert result.dc_gain_se_db == standard_error
    assert (result.dc_gain_db is not None) is given
    assert (result.reason is None) is given


def noise_for(target):
    low, high = 1e-6, 1e-3
    for _ in range(60):
        middle = math.sqrt(low * high)
        if fit(TRIANGLE, run(TRIANGLE, 0.995, 0.497, 1e-4, noise=middle), 0.5).dc_gain_se_db < target:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("target, given", [(MAX_SE_DB * 1.01, False), (MAX_SE_DB * 0.99, True)])
def test_noise_just_past_limit(target, given):
    result = fit(TRIANGLE, run(TRIANGLE, 0.995, 0.497, 1e-4, noise=noise_for(target)), 0.5)
    assert result.dc_gain_se_db == pytest.approx(target, rel=1e-3)
    assert (result.dc_gain_db is not None) is given
    if not given:
        assert "standard error" in result.reason


# The alternating input leaves y[n] nearly a copy of -u[n+1] plus a constant
def test_alternating_input_is_ill_conditioned():
    clean = fit(ALTERNATING, run(ALTERNATING, 0.995, 0.497, 1e-4), 0.5)
    noisy = fit(ALTERNATING, run(ALTERNATING, 0.995, 0.497, 1e-4, noise=10e-6), 0.5)
    assert clean.condition > 1000
    assert noisy.condition > 1000
    assert noisy.dc_gain_se_db > MAX_SE_DB
    assert noisy.dc_gain_db is None


# A REFUSED FIT STILL GIVES ITS FIGURES

# signoff drops every figure of a run whose post exits non-zero, so a refusal exits 0 without dc_gain_db
def test_refused_fixture_prints_every_figure_but_the_gain(capsys):
    assert main(["transfer-fit", str(CASES / "refused_se.txt")]) == 0
    out, err = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    assert sorted(figures) == sorted(set(FIGURES) - {"dc_gain_db"})
    assert figures["dc_gain_se_db"] > MAX_SE_DB
    assert figures["p"] == pytest.approx(0.99939, abs=3e-4)
    assert err.startswith("transfer: no dc_gain_db: its standard error")


def test_bench_output_of_the_default_deck():
    run = load(CASES / "ihp_tt.txt")
    assert run.ideal == 0.5 and len(run.u) == 23
    result = fit(*run)
    assert result.dc_gain_db == pytest.approx(41.074, abs=1e-3)
    assert result.dc_gain_se_db < 0.05


# TOO FEW CYCLES

def test_five_rows_fail():
    u = TRIANGLE[:MIN_ROWS]
    with pytest.raises(TransferError, match="5 fitted rows"):
        fit(u, run(u, 0.995, 0.497, 1e-4), 0.5)


def test_six_rows_fit():
    u = TRIANGLE[:MIN_ROWS + 1]
    assert fit(u, run(u, 0.995, 0.497, 1e-4), 0.5).dc_gain_db is not None


def test_five_rows_through_command(tmp_path, capsys):
    u = TRIANGLE[:MIN_ROWS]
    status, out, err, figures = command(tmp_path, capsys, text(u, run(u, 0.995, 0.497, 1e-4), ideal=0.5))
    assert status == 2
    assert out == ""
    assert err.startswith("cirfloat:") and "fitted rows" in err


@pytest.mark.parametrize("u, y", [
    (TRIANGLE, np.where(np.arange(len(TRIANGLE)) == 4, math.nan, run(TRIANGLE, 0.995, 0.497, 1e-4))),
    (TRIANGLE[:-1], run(TRIANGLE, 0.995, 0.497, 1e-4)),
    (np.full(len(TRIANGLE), 0.04), run(TRIANGLE, 0.995, 0.497, 1e-4)),
    (np.zeros(len(TRIANGLE)), np.zeros(len(TRIANGLE))),
])
def test_unusable_sequences_fail(u, y):
    with pytest.raises(TransferError):
        fit(u, y, 0.5)


# GARBLED FILES

GOOD = text(TRIANGLE, run(TRIANGLE, 0.995, 0.497, 1e-4))
LINES = GOOD.splitlines(keepends=True)  # cycle n is on lines 3n + 2 to 3n + 4


def edit(number, *replacement):
    return "".join(LINES[:number - 1] + list(replacement) + LINES[number:])


@pytest.mark.parametrize("body, where", [
    (edit(7, "y = abc\n"), "line 7"),
    (edit(6), "line 6"),
    ("".join(LINES[:4] + LINES[7:10] + LINES[4:7] + LINES[10:]), "line 5"),
    (edit(11, "cycle = 4.000000000000e+00\n"), "line 11"),
    (edit(2, "cycle = 1.000000000000e+00\n"), "line 2"),
    (edit(11, "cycle = 3.5\n"), "line 11"),
    (GOOD + "cycle = 2.200000000000e+01\nu = 0\n", "line 69"),
    (edit(4, "v = 0\n"), "line 4"),
    (edit(3, "u = 1e-3 4e-2\n"), "line 3"),
    (edit(6, "u = 1e999\n"), "line 6"),
    (edit(6, "u = nan\n"), "line 6"),
    (GOOD + "Error: measurement failed\n", "line 68"),
    ("", "no cycles"),
    ("* transfer: cycle, input and output\n\n", "no cycles"),
])
def test_garbled_file_fails(tmp_path, capsys, body, where):
    status, out, err, figures = command(tmp_path, capsys, body)
    assert status == 2
    assert out == ""
    assert err.startswith("cirfloat:")
    assert where in err


def test_missing_file_fails(tmp_path, capsys):
    assert main(["transfer-fit", str(tmp_path / "transfer.txt")]) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("cirfloat: can't read")


def test_comments_and_blank_lines_are_skipped():
    body = "# run 1\n\n" + GOOD.replace("y = ", "\n* next\ny = ")
    u, y, ideal = parse(body)
    assert ideal is None
    assert len(u) == len(TRIANGLE)
    assert np.allclose(y, run(TRIANGLE, 0.995, 0.497, 1e-4), atol=1e-12)


def test_load_names_the_file(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("cycle = 1\n")
    with pytest.raises(TransferError, match=f"{path}: line 1"):
        load(path)


# LOOPS FAR ABOVE THE ROW

LOOP_P = 0.99939  # a SKY130 loop of about 58 dB, which the 22-cycle deck refused at 0.512 dB
LOOP_G = 0.4965
LOOP_DB = 20 * math.log10(LOOP_G / (1 - LOOP_P))
RANGE = 0.2


def bench(passes, seed, noise=20e-6, curvature=10e-6):
    """u and y of the transfer deck's walk for the loop at LOOP_P, read with noise and an output curvature
    and printed to seven digits as ngspice prints them. The default noise and curvature leave about 1.5
    times the residual of the refused run."""
    u = np.array(testbenches.walk_steps(passes)) * RANGE / 0.5
    y = [0.0]
    for value in u[1:]:
        y.append(LOOP_P * y[-1] + LOOP_G * value + 5e-7)
    y = np.array(y)
    y = y + curvature * (y / RANGE) ** 3 + noise * np.random.default_rng(seed).standard_normal(len(y))
    return u, np.array([float(f"{value:.6e}") for value in y])


def sheet_reading_low(factor):
    """The SKY130 test sheet with the leak of the loop at LOOP_P predicted factor times too high."""
    import yaml

    sheet = yaml.safe_load((CASES.parent / "testbenches" / "sky130.yaml").read_text())
    for figure in sheet["figures"]:
        if figure["name"] == "transfer.leak_pct":
            figure["predicted"] = {corner: 100 * (1 - LOOP_P) * factor for corner in figure["predicted"]}
    return sheet


def test_one_pass_refuses_the_58_db_loop():
    errors = [fit(*bench(1, seed), 0.5).dc_gain_se_db for seed in range(1, 21)]
    assert np.mean(errors) > MAX_SE_DB


# The loop model holds the leak within 1.5, and the walk is sized for a model up to 2 times off. The
# finite-gain model that sized the refused spec read 4.6 times low, which this walk does not cover.
@pytest.mark.parametrize("factor", [1.5, 2.0, pytest.param(4.6, marks=pytest.mark.xfail(
    strict=True, reason="listed miss: a prediction 4.6 times off is out of the walk's allowance of 2"))])
def test_sized_walk_resolves_the_58_db_loop(factor):
    passes, ceiling_db = testbenches.walk_passes(sheet_reading_low(factor), "sheet", 0.5)
    assert passes > 1 and ceiling_db > LOOP_DB
    for seed in range(1, 21):
        result = fit(*bench(passes, seed), 0.5)
        assert result.reason is None
        assert result.dc_gain_se_db < 0.4
        assert abs(result.dc_gain_db - LOOP_DB) < 3 * result.dc_gain_se_db


# Reading noise reaches the residual through y[n] and y[n+1]
def test_rule_agrees_with_the_fit_on_noise():
    noise = testbenches.WALK_RESIDUAL * RANGE / math.sqrt(1 + LOOP_P ** 2)
    errors = [fit(*bench(3, seed, noise, curvature=0.0), 0.5).dc_gain_se_db for seed in range(1, 41)]
    assert np.mean(errors) == pytest.approx(testbenches.walk_se_db(1 - LOOP_P, 3), rel=0.05)


def test_refused_run_sets_the_reading_error():
    assert testbenches.walk_se_db(1 - LOOP_P, 1) == pytest.approx(0.512, rel=0.03)


@pytest.mark.parametrize("leak", [6.1e-3, 6.1e-4, 1e-4])
def test_error_grows_with_one_over_the_leak(leak):
    assert testbenches.walk_se_db(leak, 1) * leak == pytest.approx(0.512 * (1 - LOOP_P), rel=0.03)
    assert testbenches.walk_se_db(leak, 4) / testbenches.walk_se_db(leak, 1) == pytest.approx(math.sqrt(22 / 85),
                                                                                             rel=0.03)


@pytest.mark.parametrize("passes", [1, 3, 7, 20])
def test_closed_form_of_the_rule(passes):
    rows = 1 + 21 * passes
    closed = 20 / math.log(10) * testbenches.WALK_RESIDUAL / ((1 - LOOP_P) * 0.59 * math.sqrt(rows))
    assert testbenches.walk_se_db(1 - LOOP_P, passes) == pytest.approx(closed, rel=0.02)


# IDEAL GAIN

WITH_IDEAL = text(TRIANGLE, run(TRIANGLE, 0.995, 0.2485, 1e-4), ideal=0.25)


def test_ideal_line_sets_the_gain_error(tmp_path, capsys):
    status, out, err, figures = command(tmp_path, capsys, WITH_IDEAL)
    assert status == 0
    assert figures["gain_error_pct"] == pytest.approx(0.6, abs=1e-6)


# The deck prints C_S/C_I to six decimals, so --ideal must agree within half of the last one
@pytest.mark.parametrize("given, status", [("0.25", 0), ("0.2500004", 0), ("0.2499996", 0), ("0.2500006", 2),
                                           ("0.2499994", 2), ("0.5", 2)])
def test_ideal_option_must_agree_with_the_file(tmp_path, capsys, given, status):
    result, out, err, figures = command(tmp_path, capsys, WITH_IDEAL, "--ideal", given)
    assert result == status
    if status:
        assert out == ""
        assert err.startswith("cirfloat:") and "is not the file's ideal = 0.25" in err


def test_ideal_of_a_third_agrees_with_its_printed_decimals(tmp_path, capsys):
    body = text(TRIANGLE, run(TRIANGLE, 0.995, 0.33, 1e-4), ideal="0.333333")
    status, out, err, figures = command(tmp_path, capsys, body, "--ideal", repr(1 / 3))
    assert status == 0
    assert figures["gain_error_pct"] == pytest.approx(100 * (1 - 0.33 / 0.333333), abs=1e-6)


def test_no_ideal_gain_fails(tmp_path, capsys):
    status, out, err, figures = command(tmp_path, capsys, GOOD)
    assert status == 2
    assert out == ""
    assert err.startswith("cirfloat: no ideal gain")


def test_ideal_option_serves_a_file_without_the_line(tmp_path, capsys):
    status, out, err, figures = command(tmp_path, capsys, GOOD, "--ideal", "0.5")
    assert status == 0
    assert figures["gain_error_pct"] == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("body, where", [
    (edit(4, LINES[3], "ideal = 0.5\n"), "line 5: expected 'cycle = number'"),
    (edit(1, LINES[0], "ideal = 0.5\n", "ideal = 0.5\n"), "line 3: expected 'cycle = number'"),
    (edit(1, LINES[0], "ideal = nan\n"), "line 2: expected 'cycle = number', found 'ideal = nan'"),
    (edit(1, LINES[0], "ideal = 1e999\n"), "line 2: ideal = 1e999 is not a finite number"),
    (edit(1, LINES[0], "ideal = half\n"), "line 2: expected 'cycle = number'"),
    (edit(1, LINES[0], "ideal = 0\n"), "ideal gain 0.0 must be a positive number"),
    (edit(1, LINES[0], "ideal = -0.5\n"), "ideal gain -0.5 must be a positive number"),
])
def test_garbled_ideal_line_fails(tmp_path, capsys, body, where):
    status, out, err, figures = command(tmp_path, capsys, body)
    assert status == 2
    assert out == ""
    assert err.startswith("cirfloat:") and where in err


# COMMAND

def test_command_prints_every_figure_once(tmp_path, capsys):
    u, y = TRIANGLE, run(TRIANGLE, 0.995, 0.497, 1e-4, noise=10e-6)
    status, out, err, figures = command(tmp_path, capsys, text(u, y), "--ideal", "0.5")
    assert status == 0
    assert err == ""
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert sorted(names) == sorted(FIGURES)
    assert names[-1] == "dc_gain_db"
    expected = fit(*parse(text(u, y, ideal=0.5)))
    for name in FIGURES:
        assert figures[name] == pytest.approx(getattr(expected, name), rel=1e-9)
