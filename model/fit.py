# ----------------------------------------------------------------------------
# fit.py  least-squares fit of the amplifier model to staircase points
# ----------------------------------------------------------------------------

import csv
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from . import amplifier
from .amplifier import Parameters

COLUMNS  = ("vbat_v", "code", "pin_dbm", "pout_dbm", "phase_deg")
OPTIONAL = ("duty",)

FLOOR_DB           = 40      # power comparison floor under the table's largest output
CONDUCTING_DB      = 30      # points within this of the largest output conduct
NEAR_THRESHOLD_DB  = 1       # at least this under their staircase's top
LEAST_NEAR_DRIVES  = 2
LEAST_VBAT_SPAN_V  = 0.1
LEAST_SINGULAR     = 1e-6    # of the largest, columns scaled to unit length


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Fit:
    parameters:         Parameters
    pout_residual_db:   np.ndarray    # model minus table, on the fit's floored scale
    phase_residual_deg: np.ndarray    # model minus table, NaN where the phase is not fitted


# ============================================================================
# Tables
# ============================================================================

def table(rows):
    """Columns of a list of row dicts, checked."""
    rows = list(rows)
    if not rows:
        raise FitError("the table has no rows")
    names = set(rows[0])
    for row in rows:
        if set(row) != names:
            raise FitError(f"rows with different columns: {sorted(names)} and {sorted(row)}")
    return checked({name: np.array([row[name] for row in rows], dtype=float) for name in names})


def checked(columns):
    """The table with every column a finite vector of one length, or an error."""
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise FitError(f"the table lacks the columns {', '.join(missing)}")
    unknown = sorted(set(columns) - set(COLUMNS) - set(OPTIONAL))
    if unknown:
        raise FitError(f"the table has unknown columns {', '.join(unknown)}")

    result = {}
    for name, values in columns.items():
        try:
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise FitError(f"column {name} is not numeric: {error}")
        if values.ndim != 1 or values.size == 0:
            raise FitError(f"column {name} is empty or not a vector")
        if not np.all(np.isfinite(values)):
            raise FitError(f"column {name} has values that are not finite")
        result[name] = values
    if len({values.size for values in result.values()}) != 1:
        raise FitError("the columns differ in length")

    code = result["code"]
    if np.any(code != np.round(code)) or np.any((code < min(amplifier.CODES)) | (code > max(amplifier.CODES))):
        raise FitError(f"trim codes must be whole numbers from 0 to 15, found {sorted(set(code.tolist()))}")
    if np.any(result["vbat_v"] <= 0):
        raise FitError("battery voltages must be positive")
    if "duty" in result and np.any((result["duty"] < 0) | (result["duty"] > 1)):
        raise FitError("duty must lie between 0 and 1")
    return result


def read_table(path):
    """Table of a CSV file with a header line; lines that start with # are skipped."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}")
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None:
        raise FitError(f"{path} holds no header")
    header = [name.strip() for name in header]
    if len(set(header)) != len(header):
        raise FitError(f"{path}: a column is named twice")
    values = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(header):
            raise FitError(f"{path}: row {number} has {len(fields)} fields, the header {len(header)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError as error:
            raise FitError(f"{path}: row {number}: {error}")
    if not values:
        raise FitError(f"{path} holds no rows")
    values = np.array(values)
    return checked({name: values[:, index] for index, name in enumerate(header)})


def write_table(path, columns):
    columns = checked(columns)
    names = list(COLUMNS) + [name for name in OPTIONAL if name in columns]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for index in range(columns["code"].size):
            writer.writerow([f"{columns[name][index]:.9g}" for name in names])


# ============================================================================
# What the table can determine
# ============================================================================

def staircases(columns):
    """Row indices of each staircase, keyed by (vbat_v, code)."""
    keys = list(zip(columns["vbat_v"], columns["code"]))
    return {key: np.array([index for index, other in enumerate(keys) if other == key]) for key in dict.fromkeys(keys)}


def tops(columns):
    """Row of the largest output of each staircase."""
    pout = columns["pout_dbm"]
    return np.array([rows[np.argmax(pout[rows])] for rows in staircases(columns).values()])


def below_top_db(columns):
    """How far each point lies under the largest output of its staircase."""
    below = np.empty(columns["pout_dbm"].size)
    for rows in staircases(columns).values():
        below[rows] = columns["pout_dbm"][rows].max() - columns["pout_dbm"][rows]
    return below


def conducting(columns):
    return columns["pout_dbm"] >= columns["pout_dbm"].max() - CONDUCTING_DB


def near_threshold(columns):
    return conducting(columns) & (below_top_db(columns) >= NEAR_THRESHOLD_DB)


def require_determined(columns):
    vbat = columns["vbat_v"]
    if vbat.max() - vbat.min() < LEAST_VBAT_SPAN_V:
        raise FitError(f"the battery voltages span {vbat.max() - vbat.min():.3g} V, "
                       f"at least {LEAST_VBAT_SPAN_V} V is needed for the knee")
    if np.unique(columns["code"]).size < 2:
        raise FitError("a single trim code cannot give the trim slope")
    drives = np.unique(columns["pin_dbm"][near_threshold(columns)]).size
    if drives < LEAST_NEAR_DRIVES:
        raise FitError(f"{drives} drive levels lie near the threshold (at least {NEAR_THRESHOLD_DB} dB under "
                       f"their staircase's top and within {CONDUCTING_DB} dB of the largest output), "
                       f"{LEAST_NEAR_DRIVES} are needed for the threshold and the sharpness")


# ============================================================================
# Starting values and bounds
# ============================================================================

def inside(value, lower, upper):
    margin = 1e-3 * (upper - lower) if np.isfinite(upper - lower) else 1e-3
    return float(np.clip(value, lower + margin, upper - margin))


def amam_start(columns):
    """Starting values and bounds of the AM-AM parameters."""
    vbat, code, pin, pout = (columns[name] for name in ("vbat_v", "code", "pin_dbm", "pout_dbm"))

    # Threshold and sharpness from the points near the threshold, where
    # 20 log10(cos(alpha)) falls along the drive with a slope of -sharpness
    near = near_threshold(columns)
    share = 10 ** (-below_top_db(columns)[near] / 10)
    cosine_db = 10 * np.log10(1 - share)
    slope, intercept = np.polyfit(pin[near], cosine_db, 1)
    sharpness = -slope if slope < 0 else 1.0
    threshold = intercept / sharpness if slope < 0 else np.median(pin[near] + cosine_db)
    threshold_bounds = (pin.min() - FLOOR_DB, pin.max())
    threshold = inside(threshold, *threshold_bounds)

    # Saturated level from the staircase tops
    top = tops(columns)
    design = np.column_stack([np.ones(top.size), vbat[top] - amplifier.VBAT_REFERENCE,
                              code[top] - amplifier.CODE_REFERENCE])
    (psat, db_per_volt, trim), *_ = np.linalg.lstsq(design, pout[top], rcond=None)

    # Knee from the slope in dB per volt at the reference battery
    knee_bounds = (-vbat.max(), 0.95 * vbat.min())
    knee = amplifier.VBAT_REFERENCE - 20 / np.log(10) / db_per_volt if db_per_volt > 0 else knee_bounds[0]
    knee = inside(knee, *knee_bounds)

    start = [threshold, sharpness, psat, knee, trim]
    lower = [threshold_bounds[0], 0.0, -np.inf, knee_bounds[0], -np.inf]
    upper = [threshold_bounds[1], np.inf, np.inf, knee_bounds[1], np.inf]
    return start, (lower, upper)


def circular_mean_deg(angles):
    return float(np.degrees(np.angle(np.mean(np.exp(1j * np.radians(angles))))))


# ============================================================================
# Fit
# ============================================================================

def floored_db(pout_dbm, floor_mw):
    return 10 * np.log10(10 ** (np.asarray(pout_dbm) / 10) + floor_mw)


def solve(residuals, start, bounds, names):
    """least_squares with every failure named: no convergence, a parameter at
    its bound, or a Jacobian that leaves a parameter undetermined."""
    result = least_squares(residuals, start, bounds=bounds, x_scale="jac")
    if not result.success:
        raise FitError(f"the fit did not converge: {result.message}")
    for name, active in zip(names, result.active_mask):
        if active:
            raise FitError(f"{name} sits at its bound, so the table does not determine it")

    jacobian = result.jac
    lengths = np.linalg.norm(jacobian, axis=0)
    if np.any(lengths == 0):
        raise FitError(f"{names[int(np.argmin(lengths))]} does not move the model at any point")
    _, singular, right = np.linalg.svd(jacobian / lengths, full_matrices=False)
    if singular[-1] < LEAST_SINGULAR * singular[0]:
        weakest = names[int(np.argmax(np.abs(right[-1])))]
        raise FitError(f"the table does not determine {weakest} apart from the other parameters")
    return result.x


def fit(columns):
    """Parameters of the model that best match the table.

    AM-AM is fitted first, in dB above a floor FLOOR_DB under the largest
    output. The model gives no output below the threshold, while the
    transistors still leak a little drive through their capacitances, and
    the floor keeps such points from dominating. AM-PM is fitted next, with
    the threshold of the first fit, on the points that conduct.
    """
    columns = checked(columns)
    require_determined(columns)
    vbat, code, pin, pout, phase = (columns[name] for name in COLUMNS)
    floor_mw = 10 ** ((pout.max() - FLOOR_DB) / 10)
    measured_db = floored_db(pout, floor_mw)

    # AM-AM
    def amam(values):
        trial = Parameters(*values, 0.0, 0.0, 0.0)
        return 10 * np.log10(amplifier.output_mw(trial, vbat, code, pin) + floor_mw) - measured_db

    start, bounds = amam_start(columns)
    amam_names = Parameters.names()[:5]
    amam_values = solve(amam, start, bounds, amam_names)

    # AM-PM
    on = conducting(columns)

    def ampm(values):
        trial = Parameters(*amam_values, *values)
        return amplifier.wrap_deg(amplifier.output_phase_deg(trial, vbat[on], pin[on]) - phase[on])

    unbounded = ([-np.inf] * 3, [np.inf] * 3)
    ampm_names = Parameters.names()[5:]
    phase_values = solve(ampm, [circular_mean_deg(phase[tops(columns)]), 0.0, 0.0], unbounded, ampm_names)
    phase_values[0] = amplifier.wrap_deg(phase_values[0])

    parameters = Parameters(*(float(value) for value in (*amam_values, *phase_values)))
    phase_residual = np.full(pout.size, np.nan)
    phase_residual[on] = ampm(phase_values)
    pout_residual = 10 * np.log10(amplifier.output_mw(parameters, vbat, code, pin) + floor_mw) - measured_db
    return Fit(parameters, pout_residual, phase_residual)


def errors(parameters, columns):
    """Model minus table at every row: output power in dB (minus infinity
    where the model has g1 off), phase in degrees and, where the table has
    it, the duty of g1."""
    columns = checked(columns)
    vbat, code, pin, pout, phase = (columns[name] for name in COLUMNS)
    result = {
        "pout_db": amplifier.output_dbm(parameters, vbat, code, pin) - pout,
        "phase_deg": amplifier.wrap_deg(amplifier.output_phase_deg(parameters, vbat, pin) - phase),
    }
    if "duty" in columns:
        result["duty"] = amplifier.duty(parameters, pin) - columns["duty"]
    return result
