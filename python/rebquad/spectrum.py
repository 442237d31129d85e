"""Coherent spectrum of a sampled output: SFDR, amplitude and phase."""

from dataclasses import dataclass

import numpy as np


class MeasurementError(ValueError):
    """Raised when a record can't give a figure."""


@dataclass
class Spectrum:
    amplitude: float        # fundamental, peak, in the record's unit
    phase_deg: float        # of the fundamental, cosine reference
    sfdr_dbc: float         # DC to fs/2, DC bin included
    worst_bin: int
    thd_pct: float


def checked_record(samples, cycles):
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size < 8:
        raise MeasurementError("record must be one-dimensional with at least 8 samples")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("record holds a non-finite sample")
    if not isinstance(cycles, (int, np.integer)) or cycles < 1 or 2 * cycles >= record.size:
        raise MeasurementError("cycles must be a whole number below half the record length")
    return record


def analyse(samples, cycles):
    """Spectrum of a record that holds exactly `cycles` periods (no window)."""
    record = checked_record(samples, cycles)
    count = record.size
    bins = np.fft.rfft(record) / count
    magnitude = np.abs(bins)
    magnitude[1:] *= 2.0
    if count % 2 == 0:
        magnitude[-1] /= 2.0
    fundamental = magnitude[cycles]
    if fundamental <= 0.0:
        raise MeasurementError("record has no fundamental")
    others = magnitude.copy()
    others[cycles] = 0.0
    worst = int(np.argmax(others))
    spur = others[worst]
    sfdr = np.inf if spur == 0.0 else 20.0 * np.log10(fundamental / spur)
    harmonics = np.arange(2 * cycles, magnitude.size, cycles)
    thd = 100.0 * np.sqrt(np.sum(magnitude[harmonics] ** 2)) / fundamental
    return Spectrum(
        amplitude=float(fundamental),
        phase_deg=float(np.degrees(np.angle(bins[cycles]))),
        sfdr_dbc=float(sfdr),
        worst_bin=worst,
        thd_pct=float(thd),
    )


def phase_error_deg(sine, cosine, cycles):
    """Phase of cosine to sine, less 90 degrees, wrapped to (-180, 180]."""
    error = analyse(cosine, cycles).phase_deg - analyse(sine, cycles).phase_deg - 90.0
    return float(-((-error + 180.0) % 360.0 - 180.0))


def amplitude_mismatch_pct(sine, cosine, cycles):
    """Cosine amplitude relative to sine amplitude, in percent."""
    return 100.0 * (analyse(cosine, cycles).amplitude / analyse(sine, cycles).amplitude - 1.0)
