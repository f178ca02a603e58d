import ast
import math
import re
from pathlib import Path

import numpy as np
import yaml

from .files import write_together
from .kits import KitError
from .kits import kit as lookup_kit
from .transfer import MAX_SE_DB, covariance, gain_se_db

TEMPLATES = Path(__file__).parent / "templates"
BENCHES = ("caps_ratio", "cls_gain", "cm_drift", "core_gain", "fia_gain", "offset", "ratio", "snc",
           "supply", "transfer", "transfer_check")

# A placeholder is <<expression>>. SPICE and ngspice never write <<, so the opener can't
# collide; a lone >> is ngspice's append redirection and is left alone.
PLACEHOLDER = re.compile(r"<<(.*?)>>")
OPENER = "<<"

# Fixed offsets, edges and steps of the templates are written for this cycle and scale with the period
BASE_PERIOD_NS = 500.0

# Windows per phase in phases_ns
WINDOWS = {"PH_S": 1, "PH_SE": 1, "PH_RST": 1, "PH_SNC": 1, "PH_A1": 1, "PH_A2": 1, "PH_CHA": 2, "PH_CHB": 1}
# The decks start these high at t = 0, so their first window must open with the cycle
FROM_CYCLE_START = (("PH_S", 0), ("PH_SE", 0), ("PH_RST", 0), ("PH_CHA", 0))
# Unit counts by template name
UNITS = {"cs_units": "c_s", "snc_units": "c_snc", "ci_units": "c_i"}

# TRANSFER WALK
# The fit's standard error of dc_gain_db comes almost all from p, since g/(1 - p) moves by dp/(1 - p). With a
# fit residual of rms rho times the output range, the covariance of the fit over this walk gives
#     se_db = 8.69 * rho / ((1 - p) * 0.59 * sqrt(rows))
# where 0.59 is the rms of y over the range once u and the constant are taken out. At a fixed rho the rows
# must grow with the square of 1/(1 - p), so the walk is repeated for as many passes as the leak needs.
# Noise on the readings enters the residual twice, through y[n] and y[n+1], so rho is about 1.4 times it.
WALK = (0.2,) * 4 + (0.1,) + (-0.2,) * 10 + (0.1,) + (0.2,) * 5  # output steps over the range, +0.1 to +0.1
WALK_RESIDUAL = 1e-4  # rho; the refused SKY130 run gave 0.512 dB at p = 0.99939 over 22 cycles
# The loop model holds the leak within its stated factor of 1.5 on the schematic, so the walk is sized for a
# leak two times under the smallest predicted one, the factor at which the agreement fails, but never for a
# loop over 60 dB, 20 dB above the loop_dc_gain row.
LEAK_ALLOWANCE = 2.0
LOOP_CEILING_DB = 60.0
WALK_SE_DB = MAX_SE_DB / 2  # half the fit's gate, for corners and designs that leave more residual
MAX_PASSES = 20  # about 420 cycles, within signoff's 30-minute run

OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
             ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*", re.I)


class BenchError(ValueError):
    pass


# SHEET

def _lookup(sheet, source, *keys):
    value = sheet
    for depth, key in enumerate(keys):
        if not isinstance(value, dict):
            raise BenchError(f"{source}: {'.'.join(keys[:depth]) or 'the sheet'} is not a mapping")
        if key not in value:
            raise BenchError(f"{source}: {'.'.join(keys[:depth + 1])} is missing")
        value = value[key]
    return value


def _real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _positive(sheet, source, *keys):
    value = _lookup(sheet, source, *keys)
    if not _real(value) or value <= 0:
        raise BenchError(f"{source}: {'.'.join(keys)} = {value!r} is not a positive number")
    return float(value)


def _count(sheet, source, *keys):
    value = _lookup(sheet, source, *keys)
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise BenchError(f"{source}: {'.'.join(keys)} = {value!r} is not a positive count")
    return value


def _windows(sheet, source, phase, period):
    key = f"phases_ns.{phase}"
    windows = _lookup(sheet, source, "phases_ns", phase)
    if not isinstance(windows, list) or len(windows) != WINDOWS[phase]:
        raise BenchError(f"{source}: {key} = {windows!r} is not a list of {WINDOWS[phase]} [start, stop] window(s)")
    found = []
    for window in windows:
        if not (isinstance(window, list) and len(window) == 2 and all(_real(edge) for edge in window)
                and 0 <= window[0] < window[1]):
            raise BenchError(f"{source}: {key} has the window {window!r}, not [start, stop] with 0 <= start < stop")
        found.append((float(window[0]), float(window[1])))

    # PH_CHB is the one phase that runs past the end of the cycle
    if phase == "PH_CHB":
        start, stop = found[0]
        if not period < stop < period + start:
            raise BenchError(f"{source}: {key} = {windows!r} must stop in the next cycle, after "
                             f"{period:g} ns and before {period + start:g} ns, where it rises again")
    elif any(stop >= period for _, stop in found):
        raise BenchError(f"{source}: {key} = {windows!r} runs past the period of {period:g} ns")
    return found


def values(sheet, source="sheet"):
    """The names that templates use, in ns, fF, V and unit counts, from a parsed predicted sheet.
    scale is the period over the 500 ns cycle that the fixed offsets of the templates are written for."""
    if not isinstance(sheet, dict):
        raise BenchError(f"{source}: the sheet is not a mapping")
    try:
        lookup_kit(_lookup(sheet, source, "kit"))
    except KitError as problem:
        raise BenchError(f"{source}: kit: {problem}") from None
    spec = _lookup(sheet, source, "spec")
    if not isinstance(spec, str) or not spec.strip() or "\n" in spec:
        raise BenchError(f"{source}: spec = {spec!r} is not the path of a spec file")

    period = _positive(sheet, source, "period_ns")
    names = {"tp": period, "scale": period / BASE_PERIOD_NS}
    windows = {phase: _windows(sheet, source, phase, period) for phase in WINDOWS}
    for phase, index in FROM_CYCLE_START:
        start = windows[phase][index][0]
        if start != 0:
            raise BenchError(f"{source}: phases_ns.{phase} opens at {start:g} ns; the benches need it "
                             f"high from the start of the cycle")
    for phase, found in windows.items():
        for index, (start, stop) in enumerate(found, start=1):
            label = phase.removeprefix("PH_").lower() + (str(index) if len(found) > 1 else "")
            names[f"{label}_start"] = start
            names[f"{label}_stop"] = stop

    names["c_load"] = _positive(sheet, source, "sizes", "core", "c_load")
    names["next_stage_ff"] = _positive(sheet, source, "next_stage_ff")
    names["output_range_v"] = _positive(sheet, source, "output_range_v")
    for name, unit in UNITS.items():
        names[name] = _count(sheet, source, "sizes", "integrator", "units", unit)

    # Inputs that walk the output are divided by C_S/C_I, so the output lands where it does at 0.5
    names["ideal_gain"] = names["cs_units"] / names["ci_units"]

    passes, ceiling_db = walk_passes(sheet, source, names["ideal_gain"])
    names["walk_passes"] = passes
    names["walk_ceiling_db"] = ceiling_db
    names["last_cycle"] = 1 + len(WALK) * passes
    return names


# TRANSFER WALK

def walk_steps(passes):
    """Output step of every cycle of the transfer bench over the output range, from cycle 0."""
    return [0.0, 0.1] + list(WALK) * passes


def walk_se_db(leak, passes, residual=WALK_RESIDUAL):
    """Standard error of the fit's dc_gain_db over the walk for a loop whose 1 - p is leak."""
    steps = np.array(walk_steps(passes))
    output = np.zeros(len(steps))
    for cycle in range(1, len(steps)):
        output[cycle] = (1 - leak) * output[cycle - 1] + steps[cycle]
    return gain_se_db(1 - leak, 1.0, covariance(steps, output, residual ** 2))


def _predicted_leak(sheet, source):
    figures = _lookup(sheet, source, "figures")
    if not isinstance(figures, list):
        figures = []
    found = [figure for figure in figures if isinstance(figure, dict) and figure.get("name") == "transfer.leak_pct"]
    if not found:
        raise BenchError(f"{source}: figures holds no transfer.leak_pct, which sizes the transfer walk")
    predicted = found[0].get("predicted")
    if not isinstance(predicted, dict) or not predicted:
        raise BenchError(f"{source}: transfer.leak_pct has no predicted values")
    for corner, value in predicted.items():
        if not _real(value) or not 0 < value < 100:
            raise BenchError(f"{source}: transfer.leak_pct at {corner} = {value!r} is not a percentage above 0")
    return min(predicted.values()) / 100


def walk_passes(sheet, source, ideal_gain):
    """Passes of the transfer walk, and the loop gain in dB that they resolve within WALK_SE_DB."""
    leak = max(_predicted_leak(sheet, source) / LEAK_ALLOWANCE, ideal_gain / 10 ** (LOOP_CEILING_DB / 20))
    passes = next((count for count in range(1, MAX_PASSES + 1) if walk_se_db(leak, count) <= WALK_SE_DB),
                  MAX_PASSES)

    # The error goes as 1/leak to well within a percent, which gives the leak resolved at WALK_SE_DB
    resolved = leak * walk_se_db(leak, passes) / WALK_SE_DB
    return passes, 20 * math.log10(ideal_gain / resolved)


# TEMPLATES

def _evaluate(tree, expression, names, where):
    def walk(node):
        if isinstance(node, ast.Constant) and _real(node.value):
            return node.value
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise BenchError(f"{where}: unknown name {node.id!r} in <<{expression}>>")
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if _call(node, "round"):
            return math.floor(walk(node.args[0]) + 0.5)
        raise BenchError(f"{where}: <<{expression}>> holds {ast.unparse(node)!r}, which a template can't use")

    try:
        value = walk(tree)
    except ZeroDivisionError:
        raise BenchError(f"{where}: <<{expression}>> divides by zero") from None
    except OverflowError:
        raise BenchError(f"{where}: <<{expression}>> is not finite") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: <<{expression}>> is not finite")
    return value


def _call(node, name):
    return (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == name
            and len(node.args) == 1 and not node.keywords)


def _placeholder(expression, names, where):
    """The text of one placeholder. A whole placeholder times(x) prints *x, or nothing where x
    prints as 1, so that a factor which is 1 for the default sheet leaves its text as it was."""
    try:
        tree = ast.parse(expression.strip(), mode="eval").body
    except SyntaxError:
        raise BenchError(f"{where}: <<{expression}>> is not an expression") from None
    if _call(tree, "times"):
        factor = spice_number(_evaluate(tree.args[0], expression, names, where))
        return "" if factor == "1" else f"*{factor}"
    return spice_number(_evaluate(tree, expression, names, where))


def spice_number(value):
    """A value as SPICE text: 155.0 as 155, 93.75 as 93.75, at most six decimals."""
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def fill(text, names, where):
    """Template text with every placeholder replaced; an unknown name or a leftover << is refused."""
    lines = []
    for line_number, line in enumerate(text.splitlines(keepends=True), start=1):
        place = f"{where}, line {line_number}"
        line = PLACEHOLDER.sub(lambda match: _placeholder(match[1], names, place), line)
        if OPENER in line:
            raise BenchError(f"{place}: a placeholder is left open")
        lines.append(line)
    return "".join(lines)


def _pwl_times(deck):
    """(source, [time tokens]) of every pwl in a deck, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", deck)
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        start = line.lower().find("pwl(")
        if start < 0:
            continue
        end = line.find(")", start)
        tokens = re.findall(r"\{[^}]*\}|[^\s{}]+", line[start + 4:end])
        yield words[0], tokens[0::2]


def _check_pwl(name, deck):
    # Braced times are expressions of the deck's own parameters and are skipped
    for source, times in _pwl_times(deck):
        last = None
        for token in times:
            match = SPICE_NUMBER.fullmatch(token)
            if token.startswith("{") or not match:
                continue
            time = float(match[1]) * SCALE[(match[2] or "").lower()]
            if last is not None and time <= last[0]:
                raise BenchError(f"{name}: the pwl of {source} goes back in time, {token} after {last[1]}")
            last = (time, token)


# DECKS

def render(sheet, source="sheet", templates=TEMPLATES):
    """{bench name: deck text} for every bench, filled from a parsed predicted sheet."""
    names = values(sheet, source)
    command = f"python -m cirfloat benches {sheet['spec']}"
    decks = {}
    for name in BENCHES:
        path = Path(templates) / f"{name}.sp"
        try:
            text = path.read_text()
        except OSError as problem:
            raise BenchError(f"template {path}: {problem.strerror}") from None
        if not text.startswith(f"* {name}: "):
            raise BenchError(f"template {path}: the first line must be '* {name}: description'")
        title, newline, body = fill(text, names, f"template {path}").partition("\n")
        deck = f"{title}; generated by {command}, do not edit{newline}{body}"
        _check_pwl(name, deck)
        decks[name] = deck
    return decks


def read(sheet_path):
    """The parsed sheet; a missing or garbled file raises BenchError."""
    path = Path(sheet_path)
    try:
        return yaml.safe_load(path.read_text())
    except OSError as problem:
        raise BenchError(f"{path}: {problem.strerror}") from None
    except (yaml.YAMLError, UnicodeDecodeError) as problem:
        raise BenchError(f"{path}: garbled YAML ({problem})") from None


def write(sheet_path, folder, templates=TEMPLATES):
    """Writes folder/NAME.sp for every bench and returns the paths. Every deck is rendered before
    any is written, and each goes through a temporary file, so a failure writes nothing."""
    decks = render(read(sheet_path), str(sheet_path), templates)
    return write_together(folder, {f"{name}.sp": text for name, text in decks.items()})
