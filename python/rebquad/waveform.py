"""Time-domain figures of the whole-circuit run: clipping, settling, start-up."""

import numpy as np

from rebquad.model import decode, sequence
from rebquad.spectrum import MeasurementError, analyse, checked_record


def _checked_trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasurementError("trace needs matching time and value vectors of 3 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("trace holds a non-finite point")
    if np.any(np.diff(time) <= 0.0):
        raise MeasurementError("trace time must rise strictly")
    return time, value


OCTANTS = 8
AWAY_FROM_CREST = np.radians(15.0)


def phase_states(samples, cycles):
    """Phase state (0 to steps - 1) of each sample, the sine's rising zero crossing at state 0.

    The record must sit on the states of the octant fold, so the fundamental's
    phase is rounded to a whole sample.
    """
    record = checked_record(samples, cycles)
    steps = record.size // cycles
    if record.size % cycles or steps % OCTANTS:
        raise MeasurementError("a period must hold a whole multiple of 8 samples")
    # x[n] = A cos(2 pi n / steps + phase) = A sin(2 pi (n + shift) / steps)
    shift = (np.radians(analyse(record, cycles).phase_deg) + np.pi / 2) * steps / (2 * np.pi)
    # half an LSB of the fold puts the fundamental steps / 2048 samples ahead of the states
    shift -= steps / 2048
    whole = int(np.round(shift))
    # The outputs settle with a lag (0.19 sample in the whole bench at slow_cold), so up
    # to 0.4 sample is taken before the states count as unknown.
    if abs(shift - whole) > 0.4:
        raise MeasurementError("samples do not sit on the phase states of the octant fold")
    return (np.arange(record.size) + whole) % steps, steps


def clip_pct(samples, cycles):
    """Compression of the sine's crests, worst crest, percent.

    Where sel is set (octants 1, 2, 5 and 6) the sine output is the cosine shaper's
    +-c(x), a quadratic in the folded phase x = (code + 0.5) / 256. That quadratic,
    with the output's offset, is fitted to the samples 15 deg or more from the
    crests, and each crest is read against it at the crest's own x. Shape errors of
    the cosine shaper and a gain step between the shapers therefore read nothing,
    but the crest sample's own settling residue does.
    """
    record = checked_record(samples, cycles)
    state, steps = phase_states(record, cycles)
    if (1 << 24) % steps:
        raise MeasurementError("a period of the fold holds a power of two states")
    octant, code = sequence((1 << 24) // steps, steps)
    octant, code = octant[state], code[state]
    sel, neg_sin, _ = decode(octant)
    crest_shaper = sel == 1
    x = (code + 0.5) / 256.0
    sign = np.where(neg_sin == 1, -1.0, 1.0)
    crest = (state == steps // 4) | (state == 3 * steps // 4)
    from_crest = np.abs(np.mod(2 * np.pi * state / steps, np.pi) - np.pi / 2)

    # FIT AWAY FROM THE CRESTS
    # Samples are chosen by their distance in states from the crest, not by x, so both
    # sides of a crest enter in pairs and the settling lag, of opposite sign on the two
    # sides, cancels to first order. A 2% clip reaches about 13 deg from the crest, and
    # further out the extrapolation grows steeply, with a worst-case gain on the fitted
    # samples of 13 from 15 deg and 69 from 25 deg at 64 states a period.
    entered = crest_shaper & ((octant & 1) == 1) & (state % (steps // OCTANTS) == 0)
    away = crest_shaper & ~entered & (from_crest >= AWAY_FROM_CREST - 1e-9)
    for half in (1.0, -1.0):
        for side in (0, 1):
            codes = np.unique(code[away & (sign == half) & ((octant & 1) == side)])
            if codes.size < 3:
                raise MeasurementError("too few codes of the crest shaper away from the crests")
    basis = np.column_stack([np.ones_like(x), sign, sign * x, sign * x * x])
    fit, *_ = np.linalg.lstsq(basis[away], record[away], rcond=None)
    offset = fit[0]

    # EACH CREST AGAINST THE LAW
    expected = (basis[crest] @ fit - offset) * sign[crest]
    measured = (record[crest] - offset) * sign[crest]
    if np.any(expected <= 0.0):
        raise MeasurementError("fitted law has no crest where the fold puts it")
    return float(100.0 * np.max(1.0 - measured / expected))


def crest_peaks(samples, per_period, first_crest, centre=0.0, window=2):
    """Largest |sample - centre| within `window` samples of each crest.

    Crests lie at first_crest + k * per_period / 2; one that falls within half
    a sample before the record's start counts as its first.
    """
    record = np.asarray(samples, dtype=float)
    half = per_period / 2.0
    if per_period < 4:
        raise MeasurementError("period must be 4 samples or more")
    start = first_crest % half
    if start > half - 0.5:
        start -= half
    crests = np.arange(start, record.size, half)
    peaks = []
    for crest in crests:
        low = max(int(np.round(crest)) - window, 0)
        high = min(int(np.round(crest)) + window + 1, record.size)
        if low < high:
            peaks.append(np.max(np.abs(record[low:high] - centre)))
    if len(peaks) < 2:
        raise MeasurementError("record holds less than one period")
    return np.array(peaks)


def settle_error_pct(samples, per_period, first_crest, final_periods=4):
    """Largest deviation of any crest from the final amplitude, in percent.

    The record starts at the first sample counted (3 us after enable) and its
    last final_periods periods set the final amplitude.
    """
    record = np.asarray(samples, dtype=float)
    if not np.all(np.isfinite(record)):
        raise MeasurementError("record holds a non-finite sample")
    if record.size < per_period * (final_periods + 1):
        raise MeasurementError("record is shorter than the final window plus one period")
    centre = np.mean(record[-per_period * final_periods:])
    peaks = crest_peaks(record, per_period, first_crest, centre)
    final = np.mean(peaks[-2 * final_periods:])
    if final <= 0.0:
        raise MeasurementError("final amplitude is zero")
    return float(100.0 * np.max(np.abs(peaks - final)) / final)


def start_time(time, value, start, tolerance=0.01, final=None):
    """Time from `start` until the trace last enters the band final*(1 +/- tolerance).

    The final value defaults to the trace's last point.
    """
    time, value = _checked_trace(time, value)
    if not time[0] <= start < time[-1]:
        raise MeasurementError("start lies outside the trace")
    if final is None:
        final = value[-1]
    if final == 0.0:
        raise MeasurementError("final value is zero")
    outside = np.abs(value - final) > tolerance * abs(final)
    outside &= time >= start
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last + 1 >= time.size:
        raise MeasurementError("trace never settles inside the band")
    return float(time[last + 1] - start)


def step_time_constant(time, value, edge, early, late, settled):
    """Time constant of an exponential step, from its residue at two instants after an edge.

    The residue against the value at edge + settled is read at edge + early and
    edge + late; tau = (late - early) / ln(r_early / r_late).
    """
    time, value = _checked_trace(time, value)
    if not 0.0 < early < late < settled:
        raise MeasurementError("need 0 < early < late < settled")
    if edge + settled > time[-1] or edge < time[0]:
        raise MeasurementError("step window lies outside the trace")
    final = np.interp(edge + settled, time, value)
    first = np.interp(edge + early, time, value) - final
    second = np.interp(edge + late, time, value) - final
    if first == 0.0 or second == 0.0 or np.sign(first) != np.sign(second) or abs(second) >= abs(first):
        raise MeasurementError("residue does not decay like one exponential")
    return float((late - early) / np.log(first / second))


def common_mode_pp(positive, negative):
    """Peak-to-peak of the common mode (positive + negative) / 2 over the given samples."""
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if positive.ndim != 1 or positive.shape != negative.shape or positive.size < 2:
        raise MeasurementError("common mode needs two matching records of 2 samples or more")
    if not (np.all(np.isfinite(positive)) and np.all(np.isfinite(negative))):
        raise MeasurementError("record holds a non-finite sample")
    middle = 0.5 * (positive + negative)
    return float(np.max(middle) - np.min(middle))


def wake_peak_ratio(time, value, start, stop, final_from):
    """Largest |value| from start to stop over the largest |value| from final_from to the end."""
    time, value = _checked_trace(time, value)
    if not time[0] <= start < stop <= final_from < time[-1]:
        raise MeasurementError("need start < stop <= final_from inside the trace")
    wake = np.abs(value[(time >= start) & (time <= stop)])
    final = np.abs(value[time >= final_from])
    if wake.size == 0 or final.size < 2:
        raise MeasurementError("wake or final span holds no point")
    if np.max(final) <= 0.0:
        raise MeasurementError("final span is flat at zero")
    return float(np.max(wake) / np.max(final))
