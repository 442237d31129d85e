"""Figures of the whole-circuit bench from its transient record."""

import numpy as np

from rebquad.datasheet import TYPICAL_PEAK_V
from rebquad.spectrum import MeasurementError, amplitude_mismatch_pct, analyse, phase_error_deg
from rebquad.waveform import (clip_pct, common_mode_pp, settle_error_pct, start_time, step_time_constant,
                              wake_peak_ratio)

PERIODS = 4
SETTLE_AFTER = 3e-6
CLIP_STEPS = 64


def mid_interval_samples(time, value, first, count, period):
    """Samples at first + k * period, k = 0..count-1, by linear interpolation."""
    instants = first + period * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError("sampling instants fall outside the record")
    return np.interp(instants, time, value)


def steps_per_period(parameters):
    """Clocks in one period of the deck's tuning word tw, which must divide 2^24 into 8 or more."""
    word = parameters["tw"]
    steps = (1 << 24) / word if word > 0 else 0.0
    if steps != np.floor(steps) or steps < 8:
        raise MeasurementError(f"tw = {word:g} does not divide 2^24 into whole periods of 8 clocks or more")
    return int(steps)


def final_window(parameters):
    """Instants of the last PERIODS periods of mid-interval samples: (first, count, period).

    Clock edges at the logic are tclk/2 + k tclk, so mid-interval lies at whole
    multiples of tclk.
    """
    period = parameters["tclk"]
    count = PERIODS * steps_per_period(parameters)
    last = np.floor(parameters["tstop"] / period + 1e-9) * period
    first = last - (count - 1) * period
    if first <= 0.0:
        raise MeasurementError("run is shorter than the sampled window")
    return first, count, period


def crest_offset(samples, steps):
    """Sample position, within a half period, of a crest of the record's fundamental."""
    cycles = samples.size // steps
    phase = np.radians(analyse(samples, cycles).phase_deg)
    # x[n] = A cos(2 pi n / steps + phase) has its crests where the angle is a multiple of pi.
    return float((-phase / (2 * np.pi) * steps) % (steps / 2))


def triangle_tau(time, tri, ref_s, clock_edges, period):
    """Time constant of tri against ref_s after the largest mid-scale upward step."""
    difference = tri - ref_s
    best = None
    for edge in clock_edges:
        if edge + period > time[-1]:
            break
        before = np.interp(edge - 1e-9, time, difference)
        after = np.interp(edge + 0.9 * period, time, difference)
        step = after - before
        if step > 0 and (best is None or step > best[1]):
            best = (edge, step)
    if best is None:
        raise MeasurementError("no upward triangle step in the record")
    return step_time_constant(time, difference, best[0], 4e-9, 10e-9, 0.9 * period)


def figures(table, parameters):
    time = table["time"]
    enable = parameters["tenable"]
    steps = steps_per_period(parameters)
    first, count, period = final_window(parameters)
    last = first + (count - 1) * period
    sine = mid_interval_samples(time, table["v(sin_p)"] - table["v(sin_n)"], first, count, period)
    cosine = mid_interval_samples(time, table["v(cos_p)"] - table["v(cos_n)"], first, count, period)

    spectrum = analyse(sine, PERIODS)
    result = {
        "sine_sfdr_dbc": spectrum.sfdr_dbc,
        "peak_ratio": spectrum.amplitude / TYPICAL_PEAK_V,
        "phase_error_deg": phase_error_deg(sine, cosine, PERIODS),
        "amplitude_mismatch_pct": amplitude_mismatch_pct(sine, cosine, PERIODS),
        "sine_thd_pct": spectrum.thd_pct,
        "sine_spur_order": spectrum.worst_bin / PERIODS,
        "sine_peak_mv": 1e3 * spectrum.amplitude,
    }
    # Below 64 states a period the fold leaves too few codes of the crest shaper away from
    # the crests to fit its law, so the clipping figure is read at fclk/64 and slower only.
    if steps >= CLIP_STEPS:
        result["clip_pct"] = clip_pct(sine, PERIODS)

    # Settling from 3 us after enable, blocks aligned to the final zero crossings.
    start_index = int(np.ceil((enable + SETTLE_AFTER) / period - 1e-9))
    total = int(round(last / period)) - start_index + 1
    worst = 0.0
    for name in ("sin", "cos"):
        trace = table[f"v({name}_p)"] - table[f"v({name}_n)"]
        record = mid_interval_samples(time, trace, period * start_index, total, period)
        crest = (crest_offset(record[-count:], steps) + (total - count)) % (steps / 2)
        worst = max(worst, settle_error_pct(record, steps, crest, PERIODS))
    result["settle_error_pct"] = worst

    # Common mode of each pair at the mid-interval instants, and the largest
    # output while waking against the largest in the sampled window.
    cm_step = 0.0
    wake_ratio = 0.0
    for name in ("sin", "cos"):
        positive = mid_interval_samples(time, table[f"v({name}_p)"], first, count, period)
        negative = mid_interval_samples(time, table[f"v({name}_n)"], first, count, period)
        cm_step = max(cm_step, 1e3 * common_mode_pp(positive, negative))
        trace = table[f"v({name}_p)"] - table[f"v({name}_n)"]
        wake_ratio = max(wake_ratio, wake_peak_ratio(time, trace, enable, enable + SETTLE_AFTER, first))
    result["cm_step_mv"] = cm_step
    result["wake_peak_ratio"] = wake_ratio

    # V(ref_c) is read at the mid-interval instants too, so the glitch of each
    # step counts only where it is still there when the outputs are sampled.
    instants = period * np.arange(1, int(round(last / period)) + 1)
    reference = mid_interval_samples(time, table["v(xdut.ref_c)"], instants[0], instants.size, period)
    final = float(np.mean(reference[-count:]))
    result["ref_start_us"] = 1e6 * start_time(instants, reference, enable, final=final)
    edges = period / 2 + period * np.arange(int(first / period), int(last / period))
    result["tri_tau_ns"] = 1e9 * triangle_tau(time, table["v(xdut.tri)"], table["v(xdut.ref_s)"], edges, period)
    return result
