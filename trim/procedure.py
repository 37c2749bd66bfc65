"""Durac trim procedure: the three steps of the test floor (architecture, "Trim procedure").

Step 1 reads tester readings of the two generator currents at three temperatures and refuses
anything that is not a clean set. Step 2 fits a quadratic in T to each current and picks the
slope code SLOPE (CTAT share SLOPE/64) that flattens I_P + SLOPE/64 x I_C over -40..105 C.
Step 3 reads the output on ITEST at LEVEL=128, predicts the level code from the gain
(128+LEVEL)/256, reads the code and its two neighbours and keeps the one closest to 10 uA.

The bench and the test floor call these same functions; only the reader of currents differs.
Every refusal raises TrimError with a message that names the reading and the rule.
"""

from __future__ import annotations

import csv
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

TARGET_A = 10e-6                 # the output the level step aims at
T_REF = 27.0                     # the level and the flatness are referred to 27 C
T_POINTS = (-40.0, 27.0, 105.0)  # the three trim temperatures
T_TOLERANCE = 3.0                # a reading's temperature may lie this far from its point
T_GRID = np.arange(-40.0, 105.0 + 0.5, 1.0)  # where the flatness of the sum is judged

# Windows of step 1. Nominal currents at 27 C come from the typical corner of the design
# (I_P ~4 uA, I_C ~6 uA); the windows are the architecture's: I_P +-35 %, I_C +-20 %.
I_P_NOM_A = 4.0e-6
I_C_NOM_A = 6.0e-6
I_P_WINDOW = 0.35
I_C_WINDOW = 0.20
I_P_SLOPE_PPM = (2500.0, 3800.0)    # ppm/K of the 27 C value, at 27 C
I_C_SLOPE_PPM = (-2800.0, -1500.0)
CURVATURE_MAX = 0.006               # quadratic term at either end, share of the 27 C value

SLOPE_FULL = 64                     # CTAT share = SLOPE / 64
SLOPE_CODES = (0, 127)              # the 7-bit mirror
SLOPE_TRIM_RANGE = (1, 126)         # the unconstrained best code must lie here
SLOPE_RESIDUAL_MAX = 0.006          # predicted deviation of the sum at the chosen code

LEVEL_BASE = 128                    # gain = (128 + LEVEL) / 256
LEVEL_CODES = (0, 255)
LEVEL_FIRST = 128                   # the code at which the output is first read
# Output readings of step 3: a reading must be finite and within this window of the value
# that the first reading and the gain law predict; the kept reading must lie within
# LEVEL_ACCEPT of 10 uA (the 27 C band of +-0.5 % less the reading error the bench measures).
LEVEL_READ_WINDOW = 0.02
LEVEL_ACCEPT = 0.0045


class TrimError(Exception):
    """A reading or a result that the procedure refuses; the part fails trim."""


@dataclass(frozen=True)
class Readings:
    """Step 1's result: the PTAT and CTAT currents at the three temperatures, sorted by T."""
    temps: tuple
    i_ptat: tuple
    i_ctat: tuple


@dataclass(frozen=True)
class SlopeResult:
    code: int
    k_best: float                  # unconstrained best CTAT share
    predicted_dev: float           # max |sum(T) - sum(27)| / sum(27) at the chosen code
    ptat_fit: tuple                # quadratic coefficients in (T - 27), highest first
    ctat_fit: tuple


@dataclass(frozen=True)
class LevelResult:
    code: int
    first_reading_a: float         # the output at LEVEL=128
    predicted_code: int
    readings: dict                 # code -> reading of the output on ITEST
    error: float                   # kept reading against 10 uA, as a share


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TrimError(f"garbled reading: {what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"garbled reading: {what} is {text!r}, not a finite number")
    return value


def parse_csv(text):
    """Rows of (temperature, current, current) from CSV text with a header line ('#' starts a comment line).

    The header names a temperature column 'temp_c' and two current columns in amperes, in any
    order and with any names; the rows may come in any order."""
    lines = [line for line in text.splitlines() if not line.lstrip().startswith("#")]
    rows = [row for row in csv.reader(lines) if any(cell.strip() for cell in row)]
    if not rows:
        raise TrimError("missing readings: the file is empty")
    header = [cell.strip().lower() for cell in rows[0]]
    if len(header) != 3 or header.count("temp_c") != 1:
        raise TrimError(f"garbled header {rows[0]!r}: expected a 'temp_c' column and two current columns")
    t_col = header.index("temp_c")
    i_cols = [n for n in range(3) if n != t_col]
    out = []
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != 3:
            raise TrimError(f"garbled reading on line {line}: {len(row)} fields, expected 3")
        if any(not cell.strip() for cell in row):
            raise TrimError(f"missing reading on line {line}: an empty field")
        out.append((_number(row[t_col].strip(), f"temperature on line {line}"),
                    _number(row[i_cols[0]].strip(), f"{header[i_cols[0]]} on line {line}"),
                    _number(row[i_cols[1]].strip(), f"{header[i_cols[1]]} on line {line}")))
    return out


def _fit(temps, values):
    """Quadratic through the three readings, in (T - 27); highest power first."""
    return np.polyfit(np.asarray(temps) - T_REF, np.asarray(values), 2)


def check_readings(rows):
    """Step 1: sort, identify the columns by their slopes, and refuse what is not clean."""
    rows = list(rows)
    if len(rows) < 3:
        raise TrimError(f"missing reading: {len(rows)} temperature(s) read, the procedure needs {len(T_POINTS)}")
    for row in rows:
        if len(row) != 3:
            raise TrimError(f"garbled reading {row!r}: expected (temperature, current, current)")
        for value in row:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrimError(f"garbled reading {row!r}: every field must be a finite number")
    temps = [row[0] for row in rows]
    for point in T_POINTS:
        near = [t for t in temps if abs(t - point) <= T_TOLERANCE]
        if not near:
            raise TrimError(f"missing reading: nothing read at {point:g} C (readings at {sorted(temps)})")
        if len(near) > 1:
            raise TrimError(f"duplicated reading: {len(near)} rows at {point:g} C")
    if len(rows) != len(T_POINTS):
        stray = [t for t in temps if all(abs(t - p) > T_TOLERANCE for p in T_POINTS)]
        raise TrimError(f"garbled reading: rows at {stray} C are at none of {list(T_POINTS)}")
    rows.sort(key=lambda row: row[0])
    temps = [row[0] for row in rows]
    a = [row[1] for row in rows]
    b = [row[2] for row in rows]
    slopes = []
    for column in (a, b):
        if min(column) <= 0:
            raise TrimError(f"garbled reading: a current of {min(column):.4g} A is not positive")
        fit = _fit(temps, column)
        slopes.append(fit[1] / np.polyval(fit, 0.0) * 1e6)
    if slopes[0] > 0 > slopes[1]:
        i_p, i_c = a, b
    elif slopes[1] > 0 > slopes[0]:
        i_p, i_c = b, a
    else:
        raise TrimError(f"garbled readings: both current columns slope the same way ({slopes[0]:+.0f} and "
                        f"{slopes[1]:+.0f} ppm/K); one column read twice or a wrong pin")
    _window("I_PTAT", temps, i_p, I_P_NOM_A, I_P_WINDOW, I_P_SLOPE_PPM)
    _window("I_CTAT", temps, i_c, I_C_NOM_A, I_C_WINDOW, I_C_SLOPE_PPM)
    return Readings(tuple(temps), tuple(i_p), tuple(i_c))


def _window(name, temps, values, nominal, window, slope_ppm):
    fit = _fit(temps, values)
    at_ref = np.polyval(fit, 0.0)
    if not (1 - window) * nominal <= at_ref <= (1 + window) * nominal:
        raise TrimError(f"{name} out of window: {at_ref * 1e6:.3f} uA at 27 C, allowed "
                        f"{(1 - window) * nominal * 1e6:.2f}..{(1 + window) * nominal * 1e6:.2f} uA")
    slope = fit[1] / at_ref * 1e6
    if not slope_ppm[0] <= slope <= slope_ppm[1]:
        raise TrimError(f"{name} slope out of window: {slope:+.0f} ppm/K at 27 C, allowed "
                        f"{slope_ppm[0]:+.0f}..{slope_ppm[1]:+.0f} ppm/K")
    for t in (T_POINTS[0], T_POINTS[-1]):
        bow = abs(fit[0] * (t - T_REF) ** 2) / at_ref
        if bow > CURVATURE_MAX:
            raise TrimError(f"{name} curvature out of window: quadratic term {bow * 100:.2f} % at {t:g} C, "
                            f"allowed {CURVATURE_MAX * 100:.1f} % (a reading far off its neighbours)")


def deviation(fit_p, fit_c, k, grid=T_GRID):
    """max |S(T) - S(27)| / S(27) for S = I_P + k I_C on the grid."""
    total = np.polyval(fit_p, grid - T_REF) + k * np.polyval(fit_c, grid - T_REF)
    ref = np.polyval(fit_p, 0.0) + k * np.polyval(fit_c, 0.0)
    return float(np.max(np.abs(total - ref)) / ref)


def slope_code(readings: Readings) -> SlopeResult:
    """Step 2: the code whose CTAT share flattens the sum best, with its predicted deviation."""
    fit_p = _fit(readings.temps, readings.i_ptat)
    fit_c = _fit(readings.temps, readings.i_ctat)
    # The deviation is the maximum of |affine in k| terms: convex in k, one minimum.
    span = (SLOPE_CODES[1] + 64) / SLOPE_FULL
    best = minimize_scalar(lambda k: deviation(fit_p, fit_c, k), bounds=(0.0, span), method="bounded",
                           options={"xatol": 1e-6})
    k_best = float(best.x)
    code_best = k_best * SLOPE_FULL
    if not SLOPE_TRIM_RANGE[0] <= code_best <= SLOPE_TRIM_RANGE[1]:
        raise TrimError(f"out of trim range: the best slope code is {code_best:.1f}, the mirror trims "
                        f"{SLOPE_TRIM_RANGE[0]}..{SLOPE_TRIM_RANGE[1]}")
    candidates = {code: deviation(fit_p, fit_c, code / SLOPE_FULL)
                  for code in (math.floor(code_best), math.ceil(code_best))}
    code = min(candidates, key=lambda c: (candidates[c], c))
    if candidates[code] > SLOPE_RESIDUAL_MAX:
        raise TrimError(f"predicted deviation {candidates[code] * 100:.2f} % at slope code {code} exceeds "
                        f"{SLOPE_RESIDUAL_MAX * 100:.1f} %")
    return SlopeResult(code, k_best, candidates[code], tuple(fit_p), tuple(fit_c))


def _reading(value, code, expected=None):
    what = f"output reading at LEVEL={code}"
    if value is None:
        raise TrimError(f"missing {what}")
    if isinstance(value, str):
        value = _number(value.strip(), what)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrimError(f"garbled {what}: {value!r}")
    if expected is not None and abs(value / expected - 1) > LEVEL_READ_WINDOW:
        raise TrimError(f"{what} out of window: {value * 1e6:.4f} uA where the gain law gives "
                        f"{expected * 1e6:.4f} uA (allowed +-{LEVEL_READ_WINDOW * 100:.0f} %)")
    return float(value)


def gain(code):
    return (LEVEL_BASE + code) / 256.0


def level_code(read_output) -> LevelResult:
    """Step 3: read_output(code) returns the output current on ITEST (A) at that LEVEL code."""
    first = _reading(read_output(LEVEL_FIRST), LEVEL_FIRST)
    unit = first / gain(LEVEL_FIRST)          # the sum current ISUM, as read through the mirror
    low, high = TARGET_A / gain(LEVEL_CODES[1]), TARGET_A / gain(LEVEL_CODES[0])
    if not low <= unit <= high:
        raise TrimError(f"output out of window: {first * 1e6:.4f} uA at LEVEL={LEVEL_FIRST}; the level "
                        f"mirror reaches 10 uA only from {low * gain(LEVEL_FIRST) * 1e6:.3f}.."
                        f"{high * gain(LEVEL_FIRST) * 1e6:.3f} uA")
    predicted = round(TARGET_A / unit * 256 - LEVEL_BASE)
    if not LEVEL_CODES[0] < predicted < LEVEL_CODES[1]:
        raise TrimError(f"out of trim range: level code {predicted} and its neighbours must lie in "
                        f"{LEVEL_CODES[0]}..{LEVEL_CODES[1]}")
    readings = {}
    for code in (predicted - 1, predicted, predicted + 1):
        readings[code] = _reading(read_output(code), code, expected=unit * gain(code))
    code = min(readings, key=lambda c: (abs(readings[c] - TARGET_A), c))
    error = readings[code] / TARGET_A - 1
    if abs(error) > LEVEL_ACCEPT:
        raise TrimError(f"level trim failed: the closest reading {readings[code] * 1e6:.4f} uA at LEVEL={code} is "
                        f"{error * 100:+.3f} % from 10 uA, allowed +-{LEVEL_ACCEPT * 100:.2f} %")
    return LevelResult(code, first, predicted, readings, error)
