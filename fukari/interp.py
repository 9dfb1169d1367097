"""Interpolator phase figures from the table that benches/decks/interp.sp writes."""

from pathlib import Path

import numpy as np

PERIOD_PS = 1000.0
CODES = 64
STEP_DEG = 360.0 / CODES
SPACING_DEG = 90.0
COLUMNS = ("code", "ck_rise", "ck_fall", "cke_rise", "cke_fall")


class TableError(ValueError):
    pass


def read_table(path):
    """Return the table as a dict of arrays, one per column, times in ps."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}: {text!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: not a number: {text!r}") from None
        if not all(np.isfinite(values)):
            raise TableError(f"{path}:{number}: not finite: {text!r}")
        rows.append(values)
    if len(rows) != CODES:
        raise TableError(f"{path}: {len(rows)} rows, expected {CODES}")
    table = np.array(rows)
    if not np.array_equal(table[:, 0], np.arange(CODES)):
        raise TableError(f"{path}: codes are not 0 to {CODES - 1} in order")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def wrap_deg(angle):
    """Fold angles into (-180, 180]."""
    folded = np.mod(np.asarray(angle, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(folded == -180.0, 180.0, folded)


def phase_deg(times_ps, period_ps=PERIOD_PS):
    return np.mod(np.asarray(times_ps, dtype=float), period_ps) * 360.0 / period_ps


def steps_deg(phase):
    """Phase step from each code to the next, 63 to 0 included."""
    phase = np.asarray(phase, dtype=float)
    return wrap_deg(np.roll(phase, -1) - phase)


def nonmonotonic_steps(phase):
    return int(np.count_nonzero(steps_deg(phase) <= 0.0))


def inl_deg(phase):
    """Largest deviation from offset + code x 5.625 degrees, offset by least squares."""
    phase = np.asarray(phase, dtype=float)
    ideal = np.arange(phase.size) * 360.0 / phase.size
    residual = wrap_deg(phase - ideal - phase[0])
    return float(np.max(np.abs(wrap_deg(residual - residual.mean()))))


def spacing_error_deg(data_rise_ps, edge_rise_ps, period_ps=PERIOD_PS):
    spacing = wrap_deg((np.asarray(edge_rise_ps) - np.asarray(data_rise_ps)) * 360.0 / period_ps)
    return float(np.max(np.abs(spacing - SPACING_DEG)))


def duty_error_ps(rise_ps, fall_ps, period_ps=PERIOD_PS):
    high = np.mod(np.asarray(fall_ps) - np.asarray(rise_ps), period_ps)
    return float(np.max(np.abs(high - period_ps / 2)))


def figures(table):
    data = phase_deg(table["ck_rise"])
    return {
        "nonmonotonic_steps": nonmonotonic_steps(data),
        "inl_deg": inl_deg(data),
        "spacing_error_deg": spacing_error_deg(table["ck_rise"], table["cke_rise"]),
        "duty_error_ps": max(duty_error_ps(table["ck_rise"], table["ck_fall"]),
                             duty_error_ps(table["cke_rise"], table["cke_fall"])),
        "codes": len(data),
    }
