import argparse
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import yaml

from .agreement import AgreementError, compare
from .kits import kit as lookup_kit

ROOT = Path(__file__).resolve().parent.parent
PYTHON = sys.executable
SIGNOFF = "signoff"
CELLS = ("fia_core", "fia_integrator")


class Figure(NamedTuple):
    printed: str  # as the bench prints it
    sheet: str  # the sheet figure that predicts it
    unit: str


# bench -> its cell and the figures it is set against
BENCHES = {
    "core_gain": ("fia_core", (Figure("a_op", "core_gain.a_op", "V/V"),)),
    "snc": ("fia_integrator", (Figure("product", "snc.product", ""),)),
    "cls_gain": ("fia_integrator", (Figure("a_eff", "cls_gain.a_eff", "V/V"),)),
    "transfer": ("fia_integrator", (Figure("dc_gain_db", "transfer.dc_gain_db", "dB"),
                                    Figure("leak_pct", "transfer.leak_pct", "%"),
                                    Figure("gain_error_pct", "transfer.gain_error_pct", "%"))),
}
POSTS = {"transfer": "-m cirfloat transfer-fit $SIGNOFF_DIR/transfer.txt"}
FACTOR = 2.0
INFEASIBLE = 3
SIZE_MINUTES = 20
SIM_MINUTES = 10
TRANSFER_MINUTES = 40  # the transfer walk can run to about 420 cycles


class SweepError(RuntimeError):
    pass


def _run(command, minutes, cwd=ROOT):
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SweepError(f"{' '.join(map(str, command))} ran past {minutes} minutes") from None


def _tail(text, lines=3):
    return " / ".join(line for line in text.strip().splitlines()[-lines:])


def config(name, kit_short, folder, benches):
    """A configuration that lets signoff sim run the spec's own decks on its own schematics."""
    lines = [f'include = "signoff/fia_{kit_short}.limits.toml"', f'name = "sweep_{name}"', "",
             "[library]", f"cells = {json.dumps(list(CELLS))}", f'schematic = "{folder}/cells/{{cell}}.spice"',
             f'layout = "{folder}/gds/{{cell}}.gds"']
    for bench in benches:
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "{folder}/benches/{bench}.sp"',
                  f'cell = "{BENCHES[bench][0]}"']
        if bench in POSTS:
            lines.append(f"post = {json.dumps(f'{PYTHON} {POSTS[bench]}')}")
    return "\n".join(lines) + "\n"


def printed(bench, corner, text, state=None):
    """{name: value} of the line 'BENCH CORNER: name=value, ...' that signoff sim prints, or of the line
    'BENCH CORNER NAME=VALUE: ...' of the state (NAME, VALUE). A name printed more than once in a run
    holds its range as (low, high)."""
    if state is None:
        where = f"{bench} at {corner}"
        found = [match[1] for match in re.finditer(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", text, re.M)]
    else:
        where = f"{bench} at {corner}, {state[0]} = {state[1]:g}"
        pattern = rf"^{re.escape(bench)} {re.escape(corner)} {re.escape(state[0])}=(\S+): (.*)$"
        found = [match[2] for match in re.finditer(pattern, text, re.M) if _same(match[1], state[1])]
    if not found:
        raise SweepError(f"signoff sim printed no line for {where}")
    if len(found) > 1:
        raise SweepError(f"signoff sim printed {len(found)} lines for {where}")

    values = {}
    for part in found[0].split(", "):
        name, equals, value = part.partition("=")
        low, dots, high = value.partition("..")
        try:
            numbers = [float(low)] + ([float(high)] if dots else [])
        except ValueError:
            numbers = []
        if not equals or not numbers or not all(math.isfinite(number) for number in numbers):
            raise SweepError(f"{where}: can't read {part!r}")
        values[name.strip()] = tuple(numbers) if dots else numbers[0]
    return values


def _same(text, value):
    try:
        return math.isclose(float(text), value, rel_tol=0, abs_tol=1e-12)
    except ValueError:
        return False


def predicted(sheet, figure, corner="tt"):
    for entry in sheet.get("figures", []):
        if entry.get("name") == figure:
            value = entry.get("predicted", {}).get(corner)
            if isinstance(value, (int, float)) and math.isfinite(value):
                return float(value)
    raise SweepError(f"the sheet predicts no {figure} at {corner}")


def prediction(sheet, bench, figure, state=None):
    """The sheet's prediction at tt of a figure. At a state it is the figure of the bench predicted at that
    vstate, else the one figure the sheet gives for every state, and None at a state of the spec's own
    range that the sheet does not predict."""
    if state is None:
        return predicted(sheet, figure.sheet)
    for entry in sheet.get("figures", []):
        at = entry.get("at") or {}
        if entry.get("bench") == bench and str(entry.get("name")).endswith(f".{figure.printed}") \
                and _same(str(at.get("vstate")), state[0]):
            return predicted(sheet, entry["name"])
    try:
        return predicted(sheet, figure.sheet)
    except SweepError:
        if state[1]:
            return None
        raise SweepError(f"the sheet predicts no {figure.printed} of {bench} at vstate = {state[0]:g}, tt") from None


def cls_states(kit_short, output_range, root=ROOT):
    """(vstate, own) of every state that cls_gain runs at: those of the locked cls_gain row, then
    -output_range_v and +output_range_v when the spec's range is wider than all of them."""
    path = Path(root) / "signoff" / f"fia_{kit_short}.limits.toml"
    try:
        limits = tomllib.loads(path.read_text())
        row = next(row for row in limits["spec"] if row.get("name") == "cls_gain")
        locked = [float(value) for value in row["at"]["vstate"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration, TypeError, ValueError) as error:
        raise SweepError(f"{path} gives no vstate list for the cls_gain row ({error!r})") from None
    if not locked or not all(math.isfinite(value) for value in locked):
        raise SweepError(f"{path} gives no vstate list for the cls_gain row")
    if isinstance(output_range, bool) or not isinstance(output_range, (int, float)) or \
            not (math.isfinite(output_range) and output_range > 0):
        raise SweepError(f"output_range_v = {output_range!r} is not a positive number")
    states = [(value, False) for value in locked]
    if output_range > max(abs(value) for value in locked):
        states += [(-float(output_range), True), (float(output_range), True)]
    return states


def _sim(configuration, bench, folder, states):
    """What the bench printed at tt, by state (None where the bench runs once)."""
    command = [SIGNOFF, "sim", str(configuration), bench, "--corner", "tt", "--schematic", "-j", "1",
               "--out", str(folder / "sim" / bench)]
    if states != [None]:
        command += ["--at", "vstate=" + ",".join(repr(value) for value, _ in states)]
    done = _run(command, TRANSFER_MINUTES if bench == "transfer" else SIM_MINUTES)

    # signoff sim exits 1 when a row misses or is not measured, and the figures are still printed
    if done.returncode not in (0, 1):
        raise SweepError(f"signoff sim {bench} exited {done.returncode}: {_tail(done.stdout + done.stderr)}")
    return {state: printed(bench, "tt", done.stdout, None if state is None else ("vstate", state[0]))
            for state in states}


def ratio(predicted_value, measured_value, unit):
    """measured/predicted, of the gains where the unit is dB."""
    if unit == "dB":
        return 10 ** ((measured_value - predicted_value) / 20)
    return measured_value / predicted_value


def judge(sheet, bench, figure, values, state=None):
    """The report entry of one figure of one run, set against the sheet's prediction at tt."""
    entry = {"bench": bench, "figure": figure.sheet, "vstate": None if state is None else state[0],
             "own_range": bool(state and state[1])}
    try:
        entry["predicted"] = prediction(sheet, bench, figure, state)
        measured = values.get(figure.printed)
        if measured is None and figure.printed == "dc_gain_db" and "p" in values:
            standard_error = values.get("dc_gain_se_db")
            entry.update(ok=False, verdict="refused",
                         note=f"the fit gave no dc_gain_db at p = {values['p']:.6g}"
                              + (f", standard error {standard_error:.3g} dB" if standard_error is not None else ""))
            return entry
        if measured is None:
            raise SweepError(f"{bench} at tt printed no {figure.printed}")
        if isinstance(measured, tuple):
            raise SweepError(f"{bench} at tt printed {figure.printed} more than once")
        entry["measured"] = measured
        if entry["predicted"] is None:
            entry.update(ok=False, verdict="unpredicted", note=f"the sheet predicts no {figure.printed} here")
            return entry
        entry["ok"], entry["text"] = compare(entry["predicted"], measured, figure.unit, factor=FACTOR)
        entry["ratio"] = ratio(entry["predicted"], measured, figure.unit)
        entry["verdict"] = "yes" if entry["ok"] else "MISSED"
    except (SweepError, AgreementError, OverflowError, ZeroDivisionError) as error:
        entry.update(ok=False, verdict="error", error=str(error))
    return entry


def sweep_spec(spec, out, benches, progress=print):
    """Sizes one spec with --strict, writes its netlists and decks, runs the benches at tt on the
    schematic and sets each figure against its prediction. Returns the report row."""
    spec = Path(spec)
    name = spec.stem
    folder = Path(out) / name
    row = {"spec": str(spec), "name": name}
    try:
        text = yaml.safe_load(spec.read_text())
        kit = lookup_kit(text["kit"])
    except (OSError, yaml.YAMLError, KeyError, TypeError, ValueError) as error:
        return dict(row, status="error", reason=f"can't read the spec: {error}")
    row.update(kit=kit.name, c_s_ff=text.get("c_s_ff"), clock_mhz=text.get("clock_mhz"),
               cs_over_ci=text.get("cs_over_ci"), output_range_v=text.get("output_range_v"))

    # SIZE
    started = time.monotonic()
    progress(f"sweep {name}: size")
    try:
        sized = _run([PYTHON, "-m", "cirfloat", "size", str(spec), "--strict", "--out", str(folder)], SIZE_MINUTES)
    except SweepError as error:
        return dict(row, status="error", reason=str(error))
    row["size_seconds"] = round(time.monotonic() - started, 1)
    if sized.returncode not in (0, INFEASIBLE):
        return dict(row, status="error", reason=f"size exited {sized.returncode}: {_tail(sized.stderr)}")
    try:
        sheet = yaml.safe_load((folder / "predicted.yaml").read_text())
        core, integrator = sheet["sizes"]["core"], sheet["sizes"]["integrator"]
        row["sizes"] = {"input_n": core["input_n"], "c_c_ff": core["c_c"], "c_res_ff": core["c_res"],
                        "units": integrator["units"], "unit_ff": integrator["unit_ff"]}
        row["verdict"] = sheet["verdict"]
        headline = sheet["verdict"]["headline"]
    except (OSError, yaml.YAMLError, KeyError, TypeError) as error:
        return dict(row, status="error", reason=f"size wrote no readable sheet: {error}")
    # A refused spec's best design is simulated too, so that its predictions are held all the same
    refused = sized.returncode == INFEASIBLE
    if refused:
        progress(f"sweep {name}: refused, {headline}; its best design is simulated")

    # NETLISTS AND DECKS
    try:
        for cell in CELLS:
            done = _run([PYTHON, "-m", "cirfloat", "netlist", cell, str(folder / "cells" / f"{cell}.spice"),
                         "--kit", kit.name, "--sizes", str(folder / "predicted.yaml")], 2)
            if done.returncode:
                raise SweepError(f"netlist {cell} exited {done.returncode}: {_tail(done.stderr)}")
        done = _run([PYTHON, "-m", "cirfloat", "benches", str(spec), "--sheet", str(folder / "predicted.yaml"),
                     "--out", str(folder / "benches")], 2)
        if done.returncode:
            raise SweepError(f"benches exited {done.returncode}: {_tail(done.stderr)}")
        configuration = folder / "sweep.toml"
        configuration.write_text(config(name, kit.short, folder, benches))
        if "transfer" in benches:
            title = (folder / "benches" / "transfer.sp").read_text().partition("\n")[0]
            row["transfer_cycles"] = int(re.search(r" over (\d+) cycles", title)[1])
    except (SweepError, OSError, TypeError) as error:
        return dict(row, status="error", reason=str(error))

    # BENCHES AT TT
    row["figures"] = []
    row["sim_seconds"] = {}
    for bench in benches:
        figures = BENCHES[bench][1]
        progress(f"sweep {name}: {bench} at tt")
        started = time.monotonic()
        try:
            states = cls_states(kit.short, text.get("output_range_v")) if bench == "cls_gain" else [None]
            readings = _sim(configuration, bench, folder, states)
        except SweepError as error:
            row["figures"] += [{"bench": bench, "figure": figure.sheet, "ok": False, "verdict": "error",
                                "error": str(error)} for figure in figures]
            continue
        finally:
            row["sim_seconds"][bench] = round(time.monotonic() - started, 1)
        row["figures"] += [judge(sheet, bench, figure, values, state)
                           for state, values in readings.items() for figure in figures]
    failed = list(dict.fromkeys(entry["error"] for entry in row["figures"] if "error" in entry))
    if failed:
        return dict(row, status="error", reason="; ".join(failed))
    return dict(row, status="refused", reason=headline) if refused else dict(row, status="sized", reason="")


# REPORT

def _number(value, digits=4):
    return f"{value:.{digits}g}" if isinstance(value, (int, float)) else "-"


def revision():
    """The commit of the tree that ran, marked when the tree holds changes."""
    try:
        head = _run(["git", "rev-parse", "--short", "HEAD"], 1).stdout.strip()
        changed = _run(["git", "status", "--porcelain", "--untracked-files=no"], 1).stdout.strip()
    except (SweepError, OSError):
        return "an unknown commit"
    if not head:
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def _label(entry):
    if entry.get("vstate") is None:
        return entry["figure"]
    state = f"{entry['vstate']:+g}" if entry["vstate"] else "0"
    return f"{entry['figure']} at vstate {state} V" + (" (spec range)" if entry.get("own_range") else "")


def report(rows, command, benches, checked, run=None):
    held = f"Only a miss of {', '.join(checked)} fails the run." if checked else "No miss fails the run."
    lines = ["# Sizing sweep", "",
             f"Generated by `{command}` on {run or revision()}; do not edit. Each spec is sized with `--strict`, and "
             f"every design, the best one of a refused spec too, runs the generated {', '.join(benches)} testbenches "
             "at tt on the schematic through "
             "`signoff sim`. A measurement misses when it differs from the prediction by more than a factor of "
             f"{FACTOR:g} (of the gain, for a figure in dB) or has the other sign. {held}",
             "", "| spec | kit | C_S (fF) | clock (MHz) | C_S/C_I | output range (V) | result | size (s) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['name']} | {row.get('kit', '-')} | {_number(row.get('c_s_ff'))} | "
                     f"{_number(row.get('clock_mhz'))} | {_number(row.get('cs_over_ci'))} | "
                     f"{_number(row.get('output_range_v'))} | {row['status']} | {_number(row.get('size_seconds'))} |")
    lines += ["", "## Sizes", "",
              "| spec | input pair W/L (um) | C_C (fF) | C_RES (fF) | C_S | C_SNC | C_CLS | C_I | unit (fF) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if "sizes" not in row:
            continue
        sizes, units = row["sizes"], row["sizes"]["units"]
        lines.append(f"| {row['name']} | {sizes['input_n'][0]:g}/{sizes['input_n'][1]:g} | {sizes['c_c_ff']:g} | "
                     f"{sizes['c_res_ff']:g} | {units['c_s']} | {units['c_snc']} | {units['c_cls']} | {units['c_i']} | "
                     f"{sizes['unit_ff']:g} |")
    lines += ["", "## Predicted against measured at tt", "",
              "| spec | figure | predicted | measured | measured/predicted | within x2 |", "|---|---|---|---|---|---|"]
    for row in rows:
        for entry in row.get("figures", []):
            lines.append(f"| {row['name']} | {_label(entry)} | {_number(entry.get('predicted'))} | "
                         f"{_number(entry.get('measured'))} | {_number(entry.get('ratio'), 3)} | {entry['verdict']} |")
    timed = [row for row in rows if row.get("sim_seconds")]
    if timed:
        lines += ["", "## Simulation times at tt", "", "| spec | bench | wall time (s) |", "|---|---|---|"]
        for row in timed:
            for bench, seconds in row["sim_seconds"].items():
                label = f"transfer, {row['transfer_cycles']} cycles" if bench == "transfer" and "transfer_cycles" in row \
                    else bench
                lines.append(f"| {row['name']} | {label} | {_number(seconds)} |")
    notes = [f"- {row['name']}: {row['reason']}" for row in rows if row.get("reason")]
    notes += [f"- {row['name']}: {_label(entry)}: {entry['note']}" for row in rows for entry in row.get("figures", [])
              if entry.get("note")]
    if notes:
        lines += ["", "## Refusals and errors", "", *notes]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cirfloat.sweep")
    parser.add_argument("specs", nargs="+")
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--benches", default=",".join(BENCHES), help="comma-separated, of " + ", ".join(BENCHES))
    parser.add_argument("--check", action="append", default=[],
                        help="a bench whose miss of the factor fails the run; an error fails it too")
    parser.add_argument("--jobs", type=int, default=2, help="specs at once, each running one simulation at a time")
    args = parser.parse_args(argv)
    benches = [bench for bench in args.benches.split(",") if bench]
    unknown = [bench for bench in benches + args.check if bench not in BENCHES]
    if unknown or not benches or args.jobs < 1:
        print(f"sweep: benches must be of {', '.join(BENCHES)} and --jobs at least 1", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(lambda spec: sweep_spec(spec, out, benches, lambda text: print(text, flush=True)),
                             args.specs))
    command = "python -m cirfloat.sweep " + " ".join(argv if argv is not None else sys.argv[1:])
    text = report(rows, command, benches, args.check)
    (out / "report.md").write_text(text)
    (out / "report.json").write_text(json.dumps(rows, indent=1) + "\n")
    print(text)

    failed = [row["name"] for row in rows if row["status"] == "error"]
    for bench in args.check:
        for row in rows:
            entries = [entry for entry in row.get("figures", []) if entry["bench"] == bench]
            if row["status"] != "error" and (not entries or not all(entry["ok"] for entry in entries)):
                failed.append(f"{row['name']} {bench}")
    if failed:
        print(f"sweep: failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
