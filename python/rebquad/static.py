"""Sampled outputs built from the core's DC transfer at every octant and code."""

import numpy as np

from rebquad.spectrum import MeasurementError, analyse, phase_error_deg

OCTANTS = 8
CODES = 128


def checked_tables(tables):
    """Tables of shape (8, 128, 2): sine and cosine outputs at each octant and code."""
    tables = np.asarray(tables, dtype=float)
    if tables.shape != (OCTANTS, CODES, 2):
        raise MeasurementError(f"tables must have shape (8, 128, 2), not {tables.shape}")
    if not np.all(np.isfinite(tables)):
        raise MeasurementError("tables hold a non-finite value")
    return tables


def sampled_outputs(tables, steps):
    """Sine and cosine over one period of `steps` samples, as the logic folds the phase."""
    tables = checked_tables(tables)
    if steps < 16 or steps > 1 << 21 or (1 << 24) % steps:
        raise MeasurementError("steps must divide 2^24 and lie between 16 and 2^21")
    phase = np.arange(steps) * ((1 << 24) // steps)
    octant = phase >> 21
    fine = (phase >> 14) & 0x7F
    code = np.where(octant & 1, 127 - fine, fine)
    return tables[octant, code, 0], tables[octant, code, 1]


def tables_from_record(time, sine, cosine, start, state, before=5e-9):
    """Tables from a transient that holds each state of the 2^14 sequence for `state` seconds.

    State n (octant n >> 7, fine phase n & 127) is read `before` its end.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3 or np.any(np.diff(time) <= 0.0):
        raise MeasurementError("time must be one rising vector")
    if not 0.0 < before < state:
        raise MeasurementError("need 0 < before < state")
    instants = start + state * np.arange(1, OCTANTS * CODES + 1) - before
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError("the record does not cover every state")
    octant = np.arange(OCTANTS * CODES) >> 7
    fine = np.arange(OCTANTS * CODES) & 0x7F
    code = np.where(octant & 1, 127 - fine, fine)
    tables = np.full((OCTANTS, CODES, 2), np.nan)
    tables[octant, code, 0] = np.interp(instants, time, np.asarray(sine, dtype=float))
    tables[octant, code, 1] = np.interp(instants, time, np.asarray(cosine, dtype=float))
    return checked_tables(tables)


def static_figures(tables, steps=1024):
    """SFDR of both outputs and the quadrature error of the static transfer."""
    sine, cosine = sampled_outputs(tables, steps)
    return {
        "sine_sfdr_dbc": analyse(sine, 1).sfdr_dbc,
        "cosine_sfdr_dbc": analyse(cosine, 1).sfdr_dbc,
        "phase_error_deg": phase_error_deg(sine, cosine, 1),
        "sine_peak_mv": 1e3 * analyse(sine, 1).amplitude,
    }
