import argparse
import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

from .agreement import AgreementError, compare
from .kits import kit as lookup_kit

ROOT = Path(__file__).resolve().parent.parent
PYTHON = sys.executable
SIGNOFF = "signoff"
CELLS = ("fia_core", "fia_integrator")
# bench -> (its cell, the figure it prints, the sheet figure that predicts it)
BENCHES = {"core_gain": ("fia_core", "a_op", "core_gain.a_op"), "snc": ("fia_integrator", "product", "snc.product")}
FACTOR = 2.0
INFEASIBLE = 3
SIZE_MINUTES = 20
SIM_MINUTES = 10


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
    return "\n".join(lines) + "\n"


def printed(bench, corner, text):
    """{name: value} of the line 'BENCH CORNER: name=value, ...' that signoff sim prints."""
    match = re.search(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", text, re.M)
    if not match:
        raise SweepError(f"signoff sim printed no line for {bench} at {corner}")
    values = {}
    for part in match[1].split(", "):
        name, equals, value = part.partition("=")
        try:
            number = float(value)
        except ValueError:
            raise SweepError(f"{bench} at {corner}: can't read {part!r}") from None
        if not equals or not math.isfinite(number):
            raise SweepError(f"{bench} at {corner}: can't read {part!r}")
        values[name.strip()] = number
    return values


def predicted(sheet, figure, corner="tt"):
    for entry in sheet.get("figures", []):
        if entry.get("name") == figure:
            value = entry.get("predicted", {}).get(corner)
            if isinstance(value, (int, float)) and math.isfinite(value):
                return float(value)
    raise SweepError(f"the sheet predicts no {figure} at {corner}")


def sweep_spec(spec, out, benches, progress=print):
    """Sizes one spec with --strict, writes its netlists and decks, runs the benches at tt on the
    schematic and compares each with its prediction. Returns the report row."""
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
               cs_over_ci=text.get("cs_over_ci"))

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
    if sized.returncode == INFEASIBLE:
        progress(f"sweep {name}: refused, {headline}")
        return dict(row, status="refused", reason=headline)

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
    except (SweepError, OSError) as error:
        return dict(row, status="error", reason=str(error))

    # BENCHES AT TT
    row["figures"] = {}
    for bench in benches:
        cell, quantity, figure = BENCHES[bench]
        progress(f"sweep {name}: {bench} at tt")
        entry = {"figure": figure}
        try:
            entry["predicted"] = predicted(sheet, figure)
            done = _run([SIGNOFF, "sim", str(configuration), bench, "--corner", "tt",
                         "--schematic", "--out", str(folder / "sim" / bench)], SIM_MINUTES)
            if done.returncode:
                raise SweepError(f"signoff sim {bench} exited {done.returncode}: {_tail(done.stdout + done.stderr)}")
            entry["measured"] = printed(bench, "tt", done.stdout)[quantity]
            entry["ok"], entry["text"] = compare(entry["predicted"], entry["measured"], "", factor=FACTOR)
            entry["ratio"] = entry["measured"] / entry["predicted"]
        except (SweepError, AgreementError, KeyError) as error:
            entry.update(ok=False, error=str(error))
        row["figures"][bench] = entry
    failed = [bench for bench, entry in row["figures"].items() if "error" in entry]
    return dict(row, status="error" if failed else "sized",
                reason=("; ".join(row["figures"][bench]["error"] for bench in failed) if failed else ""))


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


def report(rows, command, run=None):
    lines = ["# Sizing sweep", "",
             f"Generated by `{command}` on {run or revision()}; do not edit. Each spec is sized with `--strict`, and the sized ones run the "
             "generated core_gain and snc testbenches at tt on the schematic through `signoff sim`. A measurement "
             f"misses when it differs from the prediction by more than a factor of {FACTOR:g} or has the other sign.",
             "", "| spec | kit | C_S (fF) | clock (MHz) | C_S/C_I | result | size (s) |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['name']} | {row.get('kit', '-')} | {_number(row.get('c_s_ff'))} | "
                     f"{_number(row.get('clock_mhz'))} | {_number(row.get('cs_over_ci'))} | {row['status']} | "
                     f"{_number(row.get('size_seconds'))} |")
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
        for bench, entry in row.get("figures", {}).items():
            verdict = "error" if "error" in entry else ("yes" if entry["ok"] else "MISSED")
            lines.append(f"| {row['name']} | {entry['figure']} | {_number(entry.get('predicted'))} | "
                         f"{_number(entry.get('measured'))} | {_number(entry.get('ratio'), 3)} | {verdict} |")
    notes = [row for row in rows if row.get("reason")]
    if notes:
        lines += ["", "## Refusals and errors", ""]
        lines += [f"- {row['name']}: {row['reason']}" for row in notes]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cirfloat.sweep")
    parser.add_argument("specs", nargs="+")
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--benches", default="core_gain,snc", help="comma-separated, of " + ", ".join(BENCHES))
    parser.add_argument("--check", action="append", default=[],
                        help="a bench whose miss of the factor fails the run; a refusal or an error fails it too")
    parser.add_argument("--jobs", type=int, default=2)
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
    text = report(rows, command)
    (out / "report.md").write_text(text)
    (out / "report.json").write_text(json.dumps(rows, indent=1) + "\n")
    print(text)

    errors = [row["name"] for row in rows if row["status"] == "error"]
    failed = errors[:]
    for bench in args.check:
        for row in rows:
            entry = row.get("figures", {}).get(bench)
            if row["status"] != "error" and (entry is None or not entry["ok"]):
                failed.append(f"{row['name']} {bench}")
    if failed:
        print(f"sweep: failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
