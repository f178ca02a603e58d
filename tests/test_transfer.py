import math

import numpy as np
import pytest

from cirfloat import transfer
from cirfloat.__main__ import main
from cirfloat.transfer import MAX_SE_DB, MIN_ROWS, TransferError, fit, load, parse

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


def text(u, y, header="* transfer: cycle, input and output\n"):
    lines = [f"cycle = {n:.12e}\nu = {a:.12e}\ny = {b:.12e}\n" for n, (a, b) in enumerate(zip(u, y))]
    return header + "".join(lines)


def command(tmp_path, capsys, body, *options):
    path = tmp_path / "transfer.txt"
    path.write_text(body)
    status = main(["transfer-fit", str(path), *options])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, out, err, {name: float(value) for name, value in figures.items()}


# NOISE-FREE AND NOISY TRIANGLE

def test_triangle_recovers_parameters():
    result = fit(TRIANGLE, run(TRIANGLE, 0.995, 0.497, 1e-4))
    assert result.p == pytest.approx(0.995, abs=1e-4)
    assert result.g == pytest.approx(0.497, abs=1e-4)
    assert result.c == pytest.approx(1e-4, abs=1e-4)
    assert result.dc_gain_db == pytest.approx(20 * math.log10(result.g / (1 - result.p)), abs=1e-6)
    assert result.dc_gain_db == pytest.approx(20 * math.log10(0.497 / 0.005), abs=1e-6)
    assert result.reason is None
    assert result.gain_error_pct == pytest.approx(0.6, abs=1e-6)
    assert result.leak_pct == pytest.approx(0.5, abs=1e-6)


def test_triangle_with_noise_is_within_limit():
    result = fit(TRIANGLE, run(TRIANGLE, 0.995, 0.497, 1e-4, noise=10e-6))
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
    result = fit(u, y)
    assert result.dc_gain_db is None
    assert result.dc_gain_se_db is None
    assert "not positive" in result.reason

    status, out, err, figures = command(tmp_path, capsys, text(u, y))
    assert status == 1
    assert "dc_gain_db" not in figures
    assert figures["g"] == pytest.approx(-0.497, abs=1e-4)
    assert err.startswith("transfer: no dc_gain_db")


# A noise-free fit at p = 1 lands on either side of 1 by roundoff (c = 3e-4 gives p just under 1)
@pytest.mark.parametrize("p", [1.002, 1.0])
@pytest.mark.parametrize("c", [1e-4, 0.0, 3e-4, -2e-4])
def test_integrator_without_leak_is_refused(p, c):
    result = fit(TRIANGLE, run(TRIANGLE, p, 0.497, c))
    assert result.p == pytest.approx(p, abs=1e-9)
    assert result.dc_gain_db is None
    assert result.reason.startswith("no dc_gain_db")


def test_growing_integrator_through_command(tmp_path, capsys):
    status, out, err, figures = command(tmp_path, capsys, text(TRIANGLE, run(TRIANGLE, 1.002, 0.497, 1e-4)))
    assert status == 1
    assert "dc_gain_db" not in figures
    assert figures["p"] == pytest.approx(1.002, abs=1e-6)
    assert err.startswith("transfer: no dc_gain_db: p = 1.002 >= 1")


def test_just_under_one_is_given():
    result = fit(TRIANGLE, run(TRIANGLE, 0.9995, 0.497, 1e-4))
    assert result.dc_gain_db == pytest.approx(20 * math.log10(0.497 / 0.0005), abs=1e-4)


# STANDARD-ERROR LIMIT

@pytest.mark.parametrize("factor, given", [(1 + 1e-9, True), (1 - 1e-9, False)])
def test_limit_decides_exactly_on_max_se(monkeypatch, factor, given):
    u, y = TRIANGLE, run(TRIANGLE, 0.995, 0.497, 1e-4, noise=10e-6)
    standard_error = fit(u, y).dc_gain_se_db
    monkeypatch.setattr(transfer, "MAX_SE_DB", standard_error * factor)
    result = fit(u, y)
    assert result.dc_gain_se_db == standard_error
    assert (result.dc_gain_db is not None) is given
    assert (result.reason is None) is given


def noise_for(target):
    low, high = 1e-6, 1e-3
    for _ in range(60):
        middle = math.sqrt(low * high)
        if fit(TRIANGLE, run(TRIANGLE, 0.995, 0.497, 1e-4, noise=middle)).dc_gain_se_db < target:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("target, given", [(MAX_SE_DB * 1.01, False), (MAX_SE_DB * 0.99, True)])
def test_noise_just_past_limit(target, given):
    result = fit(TRIANGLE, run(TRIANGLE, 0.995, 0.497, 1e-4, noise=noise_for(target)))
    assert result.dc_gain_se_db == pytest.approx(target, rel=1e-3)
    assert (result.dc_gain_db is not None) is given
    if not given:
        assert "standard error" in result.reason


# The alternating input leaves y[n] nearly a copy of -u[n+1] plus a constant
def test_alternating_input_is_ill_conditioned():
    clean = fit(ALTERNATING, run(ALTERNATING, 0.995, 0.497, 1e-4))
    noisy = fit(ALTERNATING, run(ALTERNATING, 0.995, 0.497, 1e-4, noise=10e-6))
    assert clean.condition > 1000
    assert noisy.condition > 1000
    assert noisy.dc_gain_se_db > MAX_SE_DB
    assert noisy.dc_gain_db is None


# TOO FEW CYCLES

def test_five_rows_fail():
    u = TRIANGLE[:MIN_ROWS]
    with pytest.raises(TransferError, match="5 fitted rows"):
        fit(u, run(u, 0.995, 0.497, 1e-4))


def test_six_rows_fit():
    u = TRIANGLE[:MIN_ROWS + 1]
    assert fit(u, run(u, 0.995, 0.497, 1e-4)).dc_gain_db is not None


def test_five_rows_through_command(tmp_path, capsys):
    u = TRIANGLE[:MIN_ROWS]
    status, out, err, figures = command(tmp_path, capsys, text(u, run(u, 0.995, 0.497, 1e-4)))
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
        fit(u, y)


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
    u, y = parse(body)
    assert len(u) == len(TRIANGLE)
    assert np.allclose(y, run(TRIANGLE, 0.995, 0.497, 1e-4), atol=1e-12)


def test_load_names_the_file(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("cycle = 1\n")
    with pytest.raises(TransferError, match=f"{path}: line 1"):
        load(path)


# COMMAND

def test_command_prints_every_figure_once(tmp_path, capsys):
    u, y = TRIANGLE, run(TRIANGLE, 0.995, 0.497, 1e-4, noise=10e-6)
    status, out, err, figures = command(tmp_path, capsys, text(u, y), "--ideal", "0.5")
    assert status == 0
    assert err == ""
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert sorted(names) == sorted(FIGURES)
    assert names[-1] == "dc_gain_db"
    expected = fit(*parse(text(u, y)))
    for name in FIGURES:
        assert figures[name] == pytest.approx(getattr(expected, name), rel=1e-9)
