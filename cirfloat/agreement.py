import argparse
import json
import math
import re
import sys
from pathlib import Path

import yaml

NAME = re.compile(r"[A-Za-z0-9_]+\.[A-Za-z0-9_]+")
WORD = re.compile(r"[A-Za-z0-9_]+")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
VALUE = re.compile(r"[-+]?[0-9.]+([eE][-+]?\d+)?[A-Za-z]*")
NOT_RUN = "there is no"


class AgreementError(ValueError):
    pass


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# PREDICTED SHEET

def _check_figure(path, index, figure, seen):
    if not isinstance(figure, dict):
        raise AgreementError(f"{path}: figure {index + 1} is not a mapping")
    name = figure.get("name")
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise AgreementError(f"{path}: figure {index + 1} has name {name!r}, not BENCH.FIGURE")
    where = f"{path}: figure {name}"
    if name in seen:
        raise AgreementError(f"{where} is listed twice")
    seen.add(name)

    row = figure.get("row")
    if not isinstance(row, str) or not WORD.fullmatch(row):
        raise AgreementError(f"{where} has row {row!r}, not a row name")
    unit = figure.get("unit")
    if not isinstance(unit, str):
        raise AgreementError(f"{where} has unit {unit!r}, not a string")
    bench = figure.get("bench", name.split(".")[0])
    if not isinstance(bench, str) or not WORD.fullmatch(bench):
        raise AgreementError(f"{where} has bench {bench!r}, not a bench name")
    if "at" in figure:
        at = figure["at"]
        if not isinstance(at, dict) or not at:
            raise AgreementError(f"{where} has at {at!r}, not a mapping of parameters to values")
        for key, value in at.items():
            text = value if isinstance(value, str) else repr(value)
            if not isinstance(key, str) or not WORD.fullmatch(key) or not (
                    _is_number(value) or isinstance(value, str) and VALUE.fullmatch(value)):
                raise AgreementError(f"{where} has at {key!r} = {text}, not a parameter and its value")

    predicted = figure.get("predicted")
    if not isinstance(predicted, dict) or not predicted:
        raise AgreementError(f"{where} has no predicted values by corner")
    for corner, value in predicted.items():
        if not isinstance(corner, str) or not WORD.fullmatch(corner):
            raise AgreementError(f"{where} has corner {corner!r}, not a corner name")
        if not _is_number(value):
            raise AgreementError(f"{where} predicts {value!r} at {corner}, not a finite number")

    has_factor, has_bound = "factor" in figure, "bound" in figure
    if has_factor == has_bound:
        raise AgreementError(f"{where} must have exactly one of factor and bound")
    if has_factor:
        factor = figure["factor"]
        if not _is_number(factor) or not 1 < factor <= 2:
            raise AgreementError(f"{where} has factor {factor!r}, outside 1 < factor <= 2")
        if unit != "dB":
            for corner, value in predicted.items():
                if value == 0:
                    raise AgreementError(f"{where} predicts 0 at {corner}, which no factor can bracket")
    else:
        bound = figure["bound"]
        if not _is_number(bound) or bound <= 0:
            raise AgreementError(f"{where} has bound {bound!r}, not a positive number")
    if "statistic" in figure and (figure["statistic"] != "3sigma" or not has_factor):
        raise AgreementError(f"{where} has statistic {figure['statistic']!r}; only 3sigma, with a factor, is known")


def load_sheet(path):
    path = Path(path)
    try:
        sheet = yaml.safe_load(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise AgreementError(f"{path}: can't read the sheet: {error}") from error
    except yaml.YAMLError as error:
        raise AgreementError(f"{path}: not valid YAML: {error}") from error
    if not isinstance(sheet, dict):
        raise AgreementError(f"{path}: the sheet is not a mapping")
    if "signoff" in sheet and not (isinstance(sheet["signoff"], str) and sheet["signoff"]):
        raise AgreementError(f"{path}: signoff is {sheet['signoff']!r}, not a configuration name")
    figures = sheet.get("figures")
    if not isinstance(figures, list) or not figures:
        raise AgreementError(f"{path}: the sheet has no list of figures")
    seen = set()
    for index, figure in enumerate(figures):
        _check_figure(path, index, figure, seen)
    return sheet


# SIGNOFF MEASUREMENTS

def _report(signoff_dir):
    path = Path(signoff_dir) / "report.json"
    if not path.is_file():
        raise AgreementError(f"{path}: no sign-off report")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise AgreementError(f"{path}: can't read the report: {error}") from error
    checks = report.get("checks") if isinstance(report, dict) else None
    spec = checks.get("spec") if isinstance(checks, dict) else None
    items = spec.get("items") if isinstance(spec, dict) else None
    if not isinstance(items, list):
        raise AgreementError(f"{path}: the report has no checks.spec.items")
    return path, report, items


def _row_was_run(path, report, items, row):
    """Raises unless the report shows that the row was measured: an item of its name, the item
    of its schematic while the cell has no layout, or the note of a stretch row."""
    found = []
    for item in items:
        if isinstance(item, dict) and item.get("name") in (row, row + "/schematic"):
            found.append((item.get("name"), item.get("status"), item.get("text")))
    notes = (report.get("checks", {}).get("spec", {}) or {}).get("notes", [])
    for note in notes if isinstance(notes, list) else []:
        if isinstance(note, str) and note.startswith(f"stretch row {row}, "):
            found.append((row, "stretch", note[len(f"stretch row {row}, "):]))
    names = [name for name, _, _ in found]
    if not found or len(set(names)) != len(names):
        raise AgreementError(f"{path}: row {row} appears {len(found)} times among the spec items and notes")
    # The schematic item measures the row while the cell has no layout
    name, status, text = next((one for one in found if one[0] == row + "/schematic"), found[0])
    if status not in ("pass", "fail", "stretch") or not isinstance(text, str):
        raise AgreementError(f"{path}: row {name} has status {status!r} and text {text!r}")
    # A bench that signoff skipped can still have run folders left from an older run,
    # so only the report's own text decides whether the logs are current.
    if text.strip().startswith(NOT_RUN) or text.strip().startswith("not measured"):
        raise AgreementError(f"{path}: row {name} was not measured: {text}")


def _read_log(path, figure):
    """Every value printed as 'figure = number' in one run's log."""
    if not path.parent.is_dir():
        raise AgreementError(f"{path.parent}: no run folder")
    if not path.is_file():
        raise AgreementError(f"{path}: no run log")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise AgreementError(f"{path}: can't read the log: {error}") from error
    line = re.compile(rf"\s*{re.escape(figure)}\s*=(.*)")
    found = [match.group(1).strip() for match in map(line.fullmatch, text.splitlines()) if match]
    if not found:
        raise AgreementError(f"{path}: no line '{figure} = ...'")
    values = []
    for text in found:
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise AgreementError(f"{path}: '{figure} = {text}' is not a finite number")
        values.append(float(text))
    return values


def _run_folders(runs, corner, corners, at=None, swept=()):
    """The folders of one corner: CORNER itself, or CORNER_ with a sample or a swept value.

    A figure with at values has exactly the folder that signoff names after them,
    CORNER_KEY_VALUE. Any other figure leaves out the folders of the keys in swept, which
    belong to other rows of the same bench.
    """
    if not runs.is_dir():
        raise AgreementError(f"{runs}: no run folder")
    if at:
        return [runs / (corner + "".join(f"_{key}_{value}" for key, value in at.items()))]
    longer = [other for other in corners if other != corner and other.startswith(corner + "_")]
    found = []
    for folder in sorted(runs.iterdir()):
        name = folder.name
        if name != corner and not name.startswith(corner + "_"):
            continue
        if any(name == other or name.startswith(other + "_") for other in longer):
            continue
        if any(name.startswith(f"{corner}_{key}_") for key in swept):
            continue
        found.append(folder)
    if not found:
        raise AgreementError(f"{runs / corner}: no run folder")
    return found


def measured(signoff_dir, row, bench, figure, corners, at=None, swept=()):
    """{corner: [every value that the row's runs at that corner printed]}."""
    signoff_dir = Path(signoff_dir)
    if not signoff_dir.is_dir():
        raise AgreementError(f"{signoff_dir}: no sign-off folder")
    path, report, items = _report(signoff_dir)
    _row_was_run(path, report, items, row)
    if not corners:
        raise AgreementError(f"{signoff_dir}: no corner asked for {bench}.{figure}")
    runs = signoff_dir / "spec" / bench
    return {corner: [value for folder in _run_folders(runs, corner, corners, at, swept)
                     for value in _read_log(_log_of(folder, figure), figure)]
            for corner in corners}


def _log_of(folder, figure):
    """The log that prints the figure: a bench's post script prints into post.log, which only
    exists for such a bench, and the deck into run.log."""
    post = folder / "post.log"
    if post.is_file() and re.search(rf"^\s*{re.escape(figure)}\s*=", post.read_text(errors="replace"), re.M):
        return post
    return folder / "run.log"


def three_sigma(values):
    """Three sample standard deviations about the mean."""
    if len(values) < 2:
        raise AgreementError(f"a spread needs at least two samples, not {len(values)}")
    mean = sum(values) / len(values)
    return 3 * math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# COMPARISON

def compare(predicted, measured_value, unit, factor=None, bound=None):
    if (factor is None) == (bound is None):
        raise AgreementError("a comparison needs exactly one of factor and bound")
    if not _is_number(predicted) or not _is_number(measured_value):
        raise AgreementError(
            f"predicted {predicted!r} and measured {measured_value!r} must be finite numbers")

    if bound is not None:
        if not _is_number(bound) or bound <= 0:
            raise AgreementError(f"bound {bound!r} is not a positive number")
        ok = abs(measured_value) <= bound
        return ok, f"|{measured_value:.4g}| {'<=' if ok else '>'} {bound:g} {unit}".rstrip()

    if not _is_number(factor) or not 1 < factor <= 2:
        raise AgreementError(f"factor {factor!r} is outside 1 < factor <= 2")
    ratio = _ratio(predicted, measured_value, unit)
    if ratio <= 0:
        return False, f"ratio {ratio:.4g}, opposite sign or zero"
    ok = max(ratio, 1 / ratio) <= factor
    return ok, f"ratio {ratio:.4g}, {'within' if ok else 'outside'} x{factor:g}"


def _ratio(predicted, measured_value, unit):
    if unit == "dB":
        try:
            return 10 ** ((measured_value - predicted) / 20)
        except OverflowError as error:
            raise AgreementError(f"{measured_value} dB against {predicted} dB is out of range") from error
    if predicted == 0:
        raise AgreementError("a prediction of 0 can't be held to a factor")
    return measured_value / predicted


def _bench(figure):
    return figure.get("bench", figure["name"].split(".")[0])


def check(sheet_path, signoff_dir, figures):
    sheet = load_sheet(sheet_path)
    if isinstance(figures, str) or not figures:
        raise AgreementError(f"figures must be a list of names, not {figures!r}")
    by_name = {figure["name"]: figure for figure in sheet["figures"]}
    missing = [name for name in figures if name not in by_name]
    if missing:
        raise AgreementError(f"{sheet_path}: no figure {', '.join(missing)}")

    # Match the sheet's signoff name against the report to avoid holding one kit's sheet
    # against the other kit's run.
    if "signoff" in sheet:
        path, report, _ = _report(signoff_dir)
        if report.get("name") != sheet["signoff"]:
            raise AgreementError(
                f"{path}: run {report.get('name')!r}, but {sheet_path} is for {sheet['signoff']!r}")

    # Parameters that some figure sets through at, by bench
    swept = {}
    for figure in sheet["figures"]:
        swept.setdefault(_bench(figure), set()).update(figure.get("at", {}))

    rows = []
    for name in dict.fromkeys(figures):
        figure = by_name[name]
        bench, quantity = _bench(figure), name.split(".")[1]
        factor, bound = figure.get("factor"), figure.get("bound")
        at = {key: value if isinstance(value, str) else str(value) for key, value in figure.get("at", {}).items()}
        values = measured(signoff_dir, figure["row"], bench, quantity, list(figure["predicted"]),
                          at=at, swept=swept[bench])
        for corner, predicted in figure["predicted"].items():
            # A spread over mismatch samples is one figure; otherwise every printed value is held
            found = [three_sigma(values[corner])] if figure.get("statistic") == "3sigma" else values[corner]
            for value in found:
                ok, text = compare(predicted, value, figure["unit"], factor=factor, bound=bound)
                rows.append({
                    "figure": name,
                    "corner": corner,
                    "unit": figure["unit"],
                    "predicted": predicted,
                    "measured": value,
                    "ratio": None if factor is None else _ratio(predicted, value, figure["unit"]),
                    "factor": factor,
                    "bound": bound,
                    "ok": ok,
                    "text": text,
                })
    return rows


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="cirfloat agreement")
    parser.add_argument("sheet")
    parser.add_argument("signoff_dir")
    parser.add_argument("--figure", action="append", required=True)
    parser.add_argument("--listed", action="append", default=[],
                        help="a figure whose misses are known and listed; they are printed but do not fail")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code

    unknown = [name for name in args.listed if name not in args.figure]
    if unknown:
        print(f"agreement: listed figures that are not checked: {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        rows = check(args.sheet, args.signoff_dir, args.figure)
    except AgreementError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 2

    print(f"{'figure':<24} {'corner':<10} {'predicted':>11} {'measured':>11}"
          f" {'unit':<5} {'ratio':>8} {'limit':>10}  result")
    for row in rows:
        ratio = "-" if row["ratio"] is None else f"{row['ratio']:.3f}"
        limit = f"x{row['factor']:g}" if row["bound"] is None else f"|m|<={row['bound']:g}"
        result = "ok" if row["ok"] else "MISS (listed)" if row["figure"] in args.listed else "MISS"
        print(f"{row['figure']:<24} {row['corner']:<10} {row['predicted']:>11.4g} {row['measured']:>11.4g}"
              f" {row['unit']:<5} {ratio:>8} {limit:>10}  {result}")
    good = sum(row["ok"] for row in rows)
    listed = sum(not row["ok"] and row["figure"] in args.listed for row in rows)
    print(f"agreement: {good} of {len(rows)} within their stated factor or bound"
          + (f"; {listed} listed misses" if listed else ""))
    for name in args.listed:
        if all(row["ok"] for row in rows if row["figure"] == name):
            print(f"agreement: {name} is listed as a miss but agrees now; take it off the list")
    return 0 if good + listed == len(rows) else 1


if __name__ == "__main__":
    sys.exit(main())
