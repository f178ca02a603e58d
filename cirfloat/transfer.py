import math
import re
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

MAX_SE_DB = 0.5  # standard error of dc_gain_db above which it is refused
MIN_ROWS = 6  # fitted rows, so the residual keeps 3 degrees of freedom
NAMES = ("cycle", "u", "y")
IDEAL = "ideal"  # C_S/C_I of the sheet, on a line of its own ahead of the first cycle
LINE = re.compile(r"\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*")
PRINT_RESOLUTION = 1e-12  # ngspice prints 13 significant digits with numdgt=12
IDEAL_TOLERANCE = 5e-7  # the deck prints C_S/C_I to six decimals


class TransferError(ValueError):
    pass


@dataclass(frozen=True)
class TransferFit:
    p: float
    g: float
    c: float
    gain_error_pct: float
    leak_pct: float
    condition: float
    dc_gain_se_db: float | None  # None when g/(1 - p) is not a positive gain
    dc_gain_db: float | None
    reason: str | None  # why dc_gain_db is refused


class Run(NamedTuple):
    u: np.ndarray
    y: np.ndarray
    ideal: float | None  # None when the file has no ideal line


# TRANSFER.TXT

def parse(text):
    """Input u[n] and output y[n] by cycle, and the ideal gain if given, from the lines the transfer
    bench prints."""
    values = {name: [] for name in NAMES}
    ideal = None
    expected = 0
    number = 0
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped[0] in "*#":
            continue
        match = LINE.fullmatch(line)
        if match and match[1] == IDEAL and not expected and ideal is None:
            ideal = float(match[2])
            if not math.isfinite(ideal):
                raise TransferError(f"line {number}: {IDEAL} = {match[2]} is not a finite number")
            continue
        name = NAMES[expected % 3]
        if not match or match[1] != name:
            raise TransferError(f"line {number}: expected '{name} = number', found {stripped!r}")
        value = float(match[2])
        if not math.isfinite(value):
            raise TransferError(f"line {number}: {name} = {match[2]} is not a finite number")
        if name == "cycle" and value != expected // 3:
            raise TransferError(f"line {number}: cycle {match[2]} where cycle {expected // 3} was due")
        values[name].append(value)
        expected += 1

    if expected % 3:
        raise TransferError(f"line {number}: the file ends inside cycle {expected // 3}, "
                            f"with no '{NAMES[expected % 3]} = number'")
    if not expected:
        raise TransferError("no cycles")
    return Run(np.array(values["u"]), np.array(values["y"]), ideal)


def load(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise TransferError(f"can't read {path}: {error}") from None
    try:
        return parse(text)
    except TransferError as error:
        raise TransferError(f"{path}: {error}") from None


def ideal_gain(run, given=None):
    """C_S/C_I of a run: the file's own, or the one given, which must then agree with the file's."""
    if run.ideal is None:
        if given is None:
            raise TransferError(f"no ideal gain: no '{IDEAL} = number' line ahead of the cycles, and none given")
        return given
    if given is not None and not abs(given - run.ideal) <= IDEAL_TOLERANCE:
        raise TransferError(f"the ideal gain given, {given:.9g}, is not the file's {IDEAL} = {run.ideal:.9g}")
    return run.ideal


# FIT

def gain_se_db(p, g, spread):
    """Standard error in dB of g/(1 - p), to first order, from the covariance spread of (p, g, c)."""
    by_g = 1 / (1 - p)
    by_p = g / (1 - p) ** 2
    variance = by_g ** 2 * spread[1, 1] + by_p ** 2 * spread[0, 0] + 2 * by_g * by_p * spread[0, 1]
    return 20 / math.log(10) * math.sqrt(max(variance, 0.0)) / (g / (1 - p))


def _design(u, y):
    return np.column_stack([y[:-1], u[1:], np.ones(len(y) - 1)])


def covariance(u, y, variance):
    """Covariance of (p, g, c) for rows of y against u whose residual has this variance."""
    design = _design(u, y)
    lengths = np.linalg.norm(design, axis=0)
    scaled = design / lengths
    return variance * np.linalg.inv(scaled.T @ scaled) / np.outer(lengths, lengths)


def fit(u, y, ideal):
    """Least-squares fit of y[n+1] = p*y[n] + g*u[n+1] + c and the DC gain g/(1 - p) it implies.
    ideal is C_S/C_I, against which the gain error is taken."""
    u = np.asarray(u, dtype=float)
    y = np.asarray(y, dtype=float)
    if u.ndim != 1 or u.shape != y.shape:
        raise TransferError(f"u and y must be sequences of one length, not {u.shape} and {y.shape}")
    if not (np.all(np.isfinite(u)) and np.all(np.isfinite(y))):
        raise TransferError("u and y must be finite")
    if not (isinstance(ideal, (int, float)) and math.isfinite(ideal) and ideal > 0):
        raise TransferError(f"ideal gain {ideal!r} must be a positive number")
    rows = len(y) - 1
    if rows < MIN_ROWS:
        raise TransferError(f"{len(y)} cycles give {rows} fitted rows, fewer than {MIN_ROWS}")

    # Design matrix
    design = _design(u, y)
    target = y[1:]
    lengths = np.linalg.norm(design, axis=0)
    if np.any(lengths == 0):
        raise TransferError("the design matrix has a zero column (u or y is all zero)")
    scaled = design / lengths
    if np.linalg.matrix_rank(scaled) < 3:
        raise TransferError("the design matrix is singular: y, u and the constant are linearly dependent")
    condition = float(np.linalg.cond(scaled))

    # Parameters and covariance
    solution = np.linalg.lstsq(scaled, target, rcond=None)[0]
    p, g, c = (float(value) for value in solution / lengths)
    residual = target - scaled @ solution
    variance = float(residual @ residual) / (rows - 3)
    # Floor the residual at the print resolution. A noise-free fit leaves only roundoff, which can put
    # p a hair under 1 with a standard error too small to refuse a gain that is really infinite.
    variance = max(variance, (PRINT_RESOLUTION * float(np.max(np.abs(y)))) ** 2)
    spread = covariance(u, y, variance)

    # DC gain and its standard error
    gain_error_pct = 100 * (1 - g / ideal)
    leak_pct = 100 * (1 - p)
    standard_error_db = None
    gain_db = None
    reason = None
    if p >= 1:
        reason = f"no dc_gain_db: p = {p:.6g} >= 1"
    elif g <= 0:
        reason = f"no dc_gain_db: g/(1 - p) = {g / (1 - p):.6g} is not positive (g = {g:.6g})"
    else:
        standard_error_db = gain_se_db(p, g, spread)
        if standard_error_db > MAX_SE_DB:
            reason = (f"no dc_gain_db: its standard error {standard_error_db:.3g} dB is over {MAX_SE_DB} dB "
                      f"(condition {condition:.3g})")
        else:
            gain_db = 20 * math.log10(g / (1 - p))

    figures = [p, g, c, gain_error_pct, leak_pct, condition]
    figures += [value for value in (standard_error_db, gain_db) if value is not None]
    if not all(math.isfinite(value) for value in figures):
        raise TransferError(f"the fit gives a value that is not finite (p = {p}, g = {g}, c = {c})")
    return TransferFit(p, g, c, gain_error_pct, leak_pct, condition, standard_error_db, gain_db, reason)
