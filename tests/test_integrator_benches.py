import re
from collections import Counter
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "ihp"
INTEGRATOR_CASE = ROOT / "tests" / "cases" / "sizes" / "ihp_integrator.yaml"

NODES = ["vdd", "vss", "inp", "inn", "vcm", "outp", "outn", "s", "se", "rst", "snc", "a1", "a2", "cha", "chb"]

# Figures that each deck prints for its signoff rows
FIGURES = {
    "fia_gain": ("a_op", "a_op_db"),
    "snc": ("product",),
    "cls_gain": ("a_eff", "a_eff_db"),
    "offset": ("vos_mv", "vos_snc_mv"),
    "ratio": ("snc_error_pct", "gain_error_pct"),
    "cm_drift": ("dvcm_mv",),
    "supply": ("idd_ua",),
    "transfer": ("edge_top_mv", "edge_bottom_mv"),
    "transfer_check": ("pole", "leak_pct", "g"),
}

# Cycle time at which the output state is read, before PH_A2 falls at 495 ns
READ_NS = 494
# A measure named *_after reads across the edge on purpose, to give the edge's own step
OUTPUT_READ = re.compile(r"^meas tran (\w+) find (?:vo|vx|vcm_out) at=([0-9.]+)n\s*$", re.M)
ECHOED = {"ratio": 2}   # once per half


def _control(text):
    match = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", text, re.M | re.S)
    assert match, "the deck has no .control block"
    return match.group(1)


def _printed(control):
    names = Counter()
    for line in control.splitlines():
        words = line.split()
        if words and words[0] == "print":
            names.update(words[1:])
        echo = re.match(r'^echo "(\w+) = ', line.strip())
        if echo:
            names[echo.group(1)] += 1
    return names


def _let(text, name):
    match = re.search(rf"^let {name} = (\S+)\s*$", text, re.M)
    assert match, f"no let {name} line"
    try:
        return float(match.group(1))
    except ValueError:
        raise AssertionError(f"let {name} = {match.group(1)} is not a number") from None


def problems(name, text):
    found = []
    lines = text.splitlines()
    if not lines or not re.match(rf"^\* {re.escape(name)}(:|\s|$)", lines[0]):
        found.append(f"title line is not '* {name}'")
    instances = [line for line in lines if line.upper().startswith("XDUT")]
    if len(instances) != 1:
        found.append(f"{len(instances)} XDUT instances")
    else:
        words = instances[0].split()
        if words[-1] != "fia_integrator":
            found.append(f"XDUT is a {words[-1]}")
        if [word.lower() for word in words[1:-1]] != NODES:
            found.append(f"XDUT nodes {' '.join(words[1:-1])}")
    if not any(line.startswith(".param vdd={vdd}") for line in lines):
        found.append("no .param vdd={vdd}")
    printed = _printed(_control(text))
    for figure in FIGURES[name]:
        if printed[figure] != ECHOED.get(name, 1):
            found.append(f"{figure} printed {printed[figure]} times")
    return found


@pytest.fixture(scope="module")
def units():
    return yaml.safe_load(INTEGRATOR_CASE.read_text())["units"]


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_deck_is_consistent(name):
    assert problems(name, (BENCHES / f"{name}.sp").read_text()) == []


def late_reads(text):
    """Output reads that fall between the held reading point and the end of the cycle, where
    the PH_A2 falling edge moves the output."""
    return [float(time) for name, time in OUTPUT_READ.findall(text)
            if READ_NS < float(time) % 500 < 500 and not name.endswith("_after")]


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_output_is_read_before_the_ph_a2_edge(name):
    assert late_reads((BENCHES / f"{name}.sp").read_text()) == []


@pytest.mark.parametrize("time, late", [("494n", False), ("994n", False), ("494.5n", True), ("498n", True),
                                        ("1499n", True), ("1254n", False)])
def test_late_read_edge(time, late):
    assert bool(late_reads(f"meas tran o1 find vo at={time}\n")) == late
    assert not late_reads(f"meas tran top_after find vo at={time}\n")


def test_transfer_reads_each_cycle_before_the_edge():
    text = (BENCHES / "transfer.sp").read_text()
    assert re.search(rf"^\s*let t_out = cycle \* 500n \+ {READ_NS}n\s*$", text, re.M)


def test_every_integrator_deck_is_listed():
    decks = {path.stem for path in BENCHES.glob("*.sp") if "fia_integrator" in path.read_text()}
    assert decks == set(FIGURES)


def test_ratio_units_are_the_case_units(units):
    text = (BENCHES / "ratio.sp").read_text()
    assert _let(text, "cs_units") == units["c_s"]
    assert _let(text, "snc_units") == units["c_snc"]
    assert _let(text, "ci_units") == units["c_i"]


def test_snc_ratio_is_the_case_ratio(units):
    assert _let((BENCHES / "snc.sp").read_text(), "ci_over_cs") == units["c_i"] / units["c_s"]


# CHECKS ON GARBLED DECKS

def _fia_gain():
    return (BENCHES / "fia_gain.sp").read_text()


@pytest.mark.parametrize("change, problem", [
    (lambda t: t.replace("* fia_gain:", "* fia_gains:", 1), "title line"),
    (lambda t: t.replace("* fia_gain:", "", 1), "title line"),
    (lambda t: t.replace("outp outn s se", "outn outp s se", 1), "XDUT nodes"),
    (lambda t: t.replace(" chb fia_integrator", " fia_integrator", 1), "XDUT nodes"),
    (lambda t: t.replace("chb fia_integrator", "chb fia_core", 1), "XDUT is a fia_core"),
    (lambda t: t.replace("XDUT", "* XDUT", 1), "0 XDUT instances"),
    (lambda t: t.replace(".param vdd={vdd}", ".param vdd=1.2", 1), "no .param vdd"),
    (lambda t: t.replace("print a_op a_op_db", "print a_op"), "a_op_db printed 0 times"),
    (lambda t: t.replace("print a_op a_op_db", "print a_op a_op_db a_op_db"), "a_op_db printed 2 times"),
])
def test_garbled_deck_is_caught(change, problem):
    found = problems("fia_gain", change(_fia_gain()))
    assert any(problem in item for item in found), found


def test_deck_without_control_is_caught():
    text = _fia_gain().replace(".control", "").replace(".endc", "")
    with pytest.raises(AssertionError, match="no .control block"):
        problems("fia_gain", text)


@pytest.mark.parametrize("count", [1, 3])
def test_ratio_echo_count_is_caught(count):
    text = (BENCHES / "ratio.sp").read_text()
    line = 'echo "gain_error_pct = $&gain_n_pct"\n'
    text = text.replace(line, "" if count == 1 else line * 2)
    assert problems("ratio", text) == [f"gain_error_pct printed {count} times"]


@pytest.mark.parametrize("line, message", [
    ("let cs_units = 21", None),
    ("let cs_units = twenty", "is not a number"),
    ("", "no let cs_units line"),
])
def test_unit_reader_catches_a_bad_deck(units, line, message):
    text = (BENCHES / "ratio.sp").read_text().replace("let cs_units = 20", line)
    if message:
        with pytest.raises(AssertionError, match=message):
            _let(text, "cs_units")
    else:
        assert _let(text, "cs_units") != units["c_s"]
