import math

import pytest
import yaml

from cirfloat import longform
from cirfloat.devices import Corner
from cirfloat.longform import LongFormError

# Printed by the fia_gain bench at tt, with its a_op
FIA_GAIN_TT = {"x_up_start": 9.913369e-11, "x_up_end": 1.317756e-03, "f_up_start": 5.859109e-04,
               "snc_up_end": -2.230025e-02, "x_down_start": 1.142920e-10, "x_down_end": -1.317500e-03,
               "f_down_start": -5.859556e-04, "snc_down_end": 2.231297e-02}
FIA_GAIN_TT_A_OP = -17.37405635

GOOD_LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
x_a1                =  -6.511700e-04
long x_a1 -0.00065117
long f_a1 0.0187918
Note: Simulation executed from .control section
"""


def _phase_values(x, f, x_idle, f_idle):
    """Up and down runs of one phase deck in which only the signs of the signals differ."""
    def run(sign, x_value, f_value):
        return {"x_a1": sign * x_value, "f_a1": sign * f_value, "x_a2": sign * x_value, "f_a2": sign * f_value,
                "ra_370": 1.2, "ra_495": 0.88, "rb_370": 0.89}
    live = {"up": run(1, x, f), "down": run(-1, x, f)}
    idle = {"up": run(1, x_idle, f_idle), "down": run(-1, x_idle, f_idle)}
    return live, idle


def _all_values():
    live, idle = _phase_values(-1e-3, 2e-2, -0.016, -1e-2)
    values = {"fia_gain_162": dict(FIA_GAIN_TT), "fia_gain_205": dict(FIA_GAIN_TT)}
    for level in ("up", "down"):
        values[f"phases_{level}"] = live[level]
        values[f"idle_a1_{level}"] = idle[level]
        values[f"idle_a2_{level}"] = idle[level]
    return values


def _row(measured_a1=-30.0):
    figures = {key: -2.0 for key, _, _ in longform.FIGURES}
    measured = dict(figures, a1=measured_a1)
    return {"predicted": figures, "measured": measured, "seconds": 12.34, "runs": {"phases_up": 6.0}}


RUN = {"commit": "abc1234", "uncommitted": True, "command": "python -m cirfloat.longform", "kit": "ihp-sg13g2",
       "cell": "cells/ihp/fia_integrator.spice", "cell_sha256": "0" * 12, "sheet": "build/integrator_ihp/predicted.yaml",
       "sheet_sha256": "1" * 12}

SHEET_ROW = {"vdd": 1.2, "a1": -12.4, "a2": -24.3, "beta1": 0.62, "beta2": 0.30, "reservoir_a_end": 0.86,
             "reservoir_b_end": 0.87, "a_snc": -17.0}


# PARSER

def test_good_log_parses():
    assert longform.parse(GOOD_LOG, ["x_a1", "f_a1"]) == {"x_a1": -0.00065117, "f_a1": 0.0187918}


def test_missing_value_fails():
    with pytest.raises(LongFormError, match="no value for x_a2"):
        longform.parse(GOOD_LOG, ["x_a1", "x_a2"])


@pytest.mark.parametrize("line, message", [("long x_a1 0.0x12", "not a number"), ("long x_a1", "garbled"),
                                           ("long x_a1 nan", "not finite"), ("long x_a1 1 2", "garbled")])
def test_garbled_value_fails(line, message):
    with pytest.raises(LongFormError, match=message):
        longform.parse(f"{line}\nlong f_a1 0.1\n", ["x_a1", "f_a1"])


def test_repeated_value_fails():
    with pytest.raises(LongFormError, match="twice"):
        longform.parse(GOOD_LOG + "long x_a1 0.1\n", ["x_a1"])


# FIGURES

def test_fia_gain_matches_the_bench():
    assert longform.fia_gain(FIA_GAIN_TT) == pytest.approx(FIA_GAIN_TT_A_OP, rel=1e-6)


def test_fia_gain_without_an_input_step_fails():
    flat = dict(FIA_GAIN_TT, x_up_end=0.0, x_up_start=0.0, x_down_end=0.0, x_down_start=0.0)
    with pytest.raises(LongFormError, match="no finite value"):
        longform.fia_gain(flat)


def test_phase_gains():
    live, idle = _phase_values(-1e-3, 2e-2, -0.016, -1e-2)
    figures = longform.phase_gains(live, idle, idle)
    assert figures["a1"] == pytest.approx(-20.0)
    assert figures["beta1"] == pytest.approx(0.5)
    assert figures["a2"] == pytest.approx(-20.0)


def test_measured_needs_every_run():
    values = _all_values()
    assert longform.measured(values)["reservoir_b_370"] == 0.89
    del values["idle_a2_down"]
    with pytest.raises(LongFormError, match="idle_a2_down"):
        longform.measured(values)


def test_decks_echo_what_the_figures_need():
    corner = Corner("tt", "tt", 1.2, 27.0)
    decks = longform.decks(corner)
    assert len(decks) == 8
    for name, text in decks.items():
        assert "tran 1n " in text and ".options reltol=1e-4" in text and ".lib " in text
        assert longform.names_of(text), name
    assert set(longform.names_of(decks["fia_gain_205"])) == set(FIA_GAIN_TT)


# PREDICTIONS

def test_predicted_reads_the_sheet():
    sheet = {"corners": {"tt": SHEET_ROW}}
    expected = longform.predicted("tt", sheet, "sheet.yaml", late=-5.0)
    assert expected["reservoir_a_370"] == 1.2
    assert expected["fia_gain_drop"] == pytest.approx(-12.0)


@pytest.mark.parametrize("change", [{"a2": None}, {"a2": "abc"}, {"reservoir_b_end": float("nan")}])
def test_predicted_refuses_a_missing_or_garbled_figure(change):
    row = {key: value for key, value in dict(SHEET_ROW, **change).items() if value is not None}
    with pytest.raises(LongFormError):
        longform.predicted("tt", {"corners": {"tt": row}}, "sheet.yaml", late=-5.0)


def test_missing_or_garbled_sheet_fails(tmp_path):
    with pytest.raises(LongFormError, match="No such file.*run make size"):
        longform.load_sheet(tmp_path / "predicted.yaml")
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("corners: [unclosed\n")
    with pytest.raises(LongFormError, match="garbled"):
        longform.load_sheet(garbled)


def test_late_step_outside_the_phase_fails():
    sheet = {"corners": {"tt": SHEET_ROW}, "phases_ns": {"PH_SNC": [[165.0, 247.0]]},
             "sizes": {"integrator": {"unit_ff": 49.99, "units": {"c_snc": 1, "c_cls": 16}}}}
    with pytest.raises(LongFormError, match="outside PH_SNC"):
        longform.late_gain("tt", sheet, "sheet.yaml", 300.0)


# REPORT

def test_report_has_a_table_per_figure(tmp_path):
    report = longform.build_report(RUN, {"tt": _row(), "ff_hot": _row(-2.5)})
    path = longform.write_report(report, tmp_path)
    text = path.read_text()
    assert text.count("| corner | predicted | measured | measured/predicted |") == len(longform.FIGURES)
    assert "| tt | -2 | -30 | 15 |" in text
    assert "| ff_hot | -2 | -2.5 | 1.25 |" in text
    assert "A1, gain of PH_A1 at tt: measured/predicted 15" in text
    assert "ff_hot: measured" not in text
    assert "commit abc1234, with uncommitted changes" in text
    data = yaml.safe_load((tmp_path / "report.yaml").read_text())
    assert (tmp_path / "report.yaml").read_text().startswith("# generated by python -m cirfloat.longform")
    assert data["corners"]["tt"]["figures"]["a1"] == {"predicted": -2.0, "measured": -30.0, "ratio": 15.0}


def test_report_refuses_a_missing_figure():
    row = _row()
    del row["measured"]["beta2"]
    with pytest.raises(LongFormError, match="beta2 is missing from the measured"):
        longform.build_report(RUN, {"tt": row})


def test_report_refuses_a_value_that_is_not_finite():
    row = _row(measured_a1=math.nan)
    with pytest.raises(LongFormError, match="a1"):
        longform.build_report(RUN, {"tt": row})
