import numpy as np
import pytest

from rebquad import shaper
from rebquad.spectrum import MeasurementError
from rebquad.waveform import (clip_pct, common_mode_pp, settle_error_pct, start_time, step_time_constant,
                              wake_peak_ratio)

N = 256
CYCLES = 4
ANGLE = 2 * np.pi * CYCLES * (np.arange(N) + 0.25) / N


def folded_record(step=0.0, top=1.0, bottom=1.0, shift=48, sign=1.0, delta=0.0, ratio=0.0, phi=0.0,
                  steps=64, cycles=CYCLES):
    """Sine output of the dual shaper on the fold's states, with shape errors of the cosine
    shaper (delta relative, phi absolute, alpha/gamma relative), its octants scaled by
    1 + step and the crests cut to top and bottom of the crest's height."""
    state = (np.arange(steps * cycles) + shift) % steps
    # half an LSB of phase puts x at (code + 0.5) / 256
    theta = 2 * np.pi * state / steps + np.pi / 1024

    def crest_law(x):
        return (1.0 + step) / (1.0 + ratio) * shaper.cosine_segment(
            x, delta=shaper.DELTA * (1.0 + delta), phi=shaper.PHI + phi)

    value, _ = shaper.octant_outputs(theta, cosine=crest_law)
    height = crest_law(0.5 / 256)
    value = np.clip(value, -bottom * height, top * height)
    return 0.6 + sign * 0.25 * value


# delta, alpha/gamma and phi errors of the shapers at the corners
CORNER_ERRORS = {
    "tt": (0.019, 0.0045, -0.0006),
    "slow_cold": (-0.030, -0.0175, 0.0032),
    "fast_hot": (0.057, 0.0135, -0.0051),
}


def test_clean_folded_sine_has_no_clipping():
    assert abs(clip_pct(folded_record(), CYCLES)) < 0.01


@pytest.mark.parametrize("step", [0.0175, -0.0175])
def test_gain_step_between_shapers_reads_no_clipping(step):
    assert abs(clip_pct(folded_record(step=step), CYCLES)) < 0.05


@pytest.mark.parametrize("delta", [0.06, -0.06])
@pytest.mark.parametrize("phi", [0.01, 0.0, -0.01])
def test_shape_errors_of_the_crest_shaper_read_no_clipping(delta, phi):
    assert abs(clip_pct(folded_record(delta=delta, phi=phi), CYCLES)) < 0.1


@pytest.mark.parametrize("delta", [0.06, -0.06])
def test_clip_reads_through_delta_errors(delta):
    record = folded_record(delta=delta, top=0.98, bottom=0.98)
    assert clip_pct(record, CYCLES) == pytest.approx(2.0, abs=0.1)


@pytest.mark.parametrize("corner", sorted(CORNER_ERRORS))
def test_corner_shape_errors_with_and_without_a_clip(corner):
    delta, ratio, phi = CORNER_ERRORS[corner]
    assert abs(clip_pct(folded_record(delta=delta, ratio=ratio, phi=phi), CYCLES)) < 0.1
    record = folded_record(delta=delta, ratio=ratio, phi=phi, top=0.98, bottom=0.98)
    assert clip_pct(record, CYCLES) == pytest.approx(2.0, abs=0.1)


@pytest.mark.parametrize("corner", ["slow_cold", "fast_hot"])
@pytest.mark.parametrize("cut", [1.0, 0.98])
def test_settling_lag_counts_only_at_the_crest(corner, cut):
    # Each sample keeps 30% of the step from the state before, about a third of a sample
    # of lag. The fit must shed it, so only the crest sample's own residue reads.
    delta, ratio, phi = CORNER_ERRORS[corner]
    law = folded_record(delta=delta, ratio=ratio, phi=phi, shift=0)
    record = folded_record(delta=delta, ratio=ratio, phi=phi, top=cut, bottom=cut, shift=0)
    lagging = record - 0.3 * (record - np.roll(record, 1))
    crests = np.arange(16, N, 32)
    expected = 100 * np.max((law[crests] - lagging[crests]) / (law[crests] - 0.6))
    if cut == 1.0:
        assert expected > 0.1
    assert clip_pct(lagging, CYCLES) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("step", [0.0175, 0.0, -0.0175])
@pytest.mark.parametrize("compression", [0.01, 0.02, 0.04])
def test_compression_reads_through_a_gain_step(step, compression):
    record = folded_record(step=step, top=1.0 - compression, bottom=1.0 - compression)
    assert clip_pct(record, CYCLES) == pytest.approx(100 * compression, abs=0.05)


@pytest.mark.parametrize("residue", [0.03, -0.03])
def test_swap_residue_on_the_first_sample_does_not_count(residue):
    record = folded_record(top=0.98, bottom=0.98)
    state = (np.arange(N) + 48) % 64
    record[(state == 8) | (state == 40)] += residue * 0.25
    assert clip_pct(record, CYCLES) == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("top, bottom", [(0.97, 0.99), (0.99, 0.97)])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_clipping_takes_the_worse_polarity(top, bottom, sign):
    record = folded_record(step=0.0175, top=top, bottom=bottom, sign=sign)
    assert clip_pct(record, CYCLES) == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("shift", [0, 13, 48])
def test_clipping_at_any_start_state(shift):
    record = folded_record(step=-0.0175, top=0.98, shift=shift)
    assert clip_pct(record, CYCLES) == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("steps", [128, 256, 1024])
def test_clipping_at_other_states_per_period(steps):
    delta, ratio, phi = CORNER_ERRORS["fast_hot"]
    assert abs(clip_pct(folded_record(delta=delta, ratio=ratio, phi=phi, steps=steps, shift=5), CYCLES)) < 0.1
    record = folded_record(delta=delta, ratio=ratio, phi=phi, steps=steps, shift=5, top=0.98, bottom=0.98)
    assert clip_pct(record, CYCLES) == pytest.approx(2.0, abs=0.1)


@pytest.mark.parametrize("steps", [32, 96])
def test_clipping_fails_where_the_fold_gives_too_few_codes_or_no_period(steps):
    # 32 states leave two codes a side for the quadratic, and 96 do not divide the accumulator
    with pytest.raises(MeasurementError):
        clip_pct(folded_record(steps=steps, shift=0), CYCLES)


def test_clipping_fails_off_the_fold_states():
    # half a sample of phase puts every sample between two states
    state = np.arange(N) + 0.5
    with pytest.raises(MeasurementError):
        clip_pct(np.sin(2 * np.pi * state / 64), CYCLES)


@pytest.mark.parametrize("record, cycles", [
    (np.zeros(N), CYCLES),
    (np.sin(2 * np.pi * np.arange(240) / 60), CYCLES),
    (np.where(np.arange(N) == 7, np.nan, np.sin(2 * np.pi * np.arange(N) / 64)), CYCLES),
    ([], CYCLES),
    (np.sin(2 * np.pi * np.arange(N) / 64), 4.0),
])
def test_clipping_fails_on_garbled_record(record, cycles):
    with pytest.raises(MeasurementError):
        clip_pct(record, cycles)


def test_settling_of_exponential_envelope():
    per_period = 64
    n = np.arange(per_period * 12)
    envelope = 1.0 - 0.05 * np.exp(-n / 64.0)
    record = 0.25 * envelope * np.sin(2 * np.pi * (n + 0.5) / per_period)
    error = settle_error_pct(record, per_period, first_crest=15.5)
    # the first crest sits at n = 15.5, where the envelope is 1 - 0.05 * e^-0.24
    assert error == pytest.approx(100 * 0.05 * np.exp(-15.5 / 64.0), rel=0.05)


def test_settling_counts_a_crest_cut_by_the_record_start():
    per_period = 64
    n = np.arange(per_period * 10)
    record = np.cos(2 * np.pi * n / per_period)
    record[:2] *= 1.04
    assert settle_error_pct(record, per_period, first_crest=0.0) == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(1.03, 0.99), (0.99, 1.03)])
def test_settling_takes_the_largest_deviation_in_both_orders(first, second):
    per_period = 64
    n = np.arange(per_period * 10)
    gain = np.ones(n.size)
    gain[:32] = first
    gain[32:64] = second
    record = gain * np.sin(2 * np.pi * (n + 0.5) / per_period)
    assert settle_error_pct(record, per_period, first_crest=15.5) == pytest.approx(3.0, abs=0.01)


def test_settling_fails_on_short_or_garbled_record():
    with pytest.raises(MeasurementError):
        settle_error_pct(np.sin(np.arange(100)), 64, 16)
    record = np.sin(2 * np.pi * np.arange(640) / 64)
    record[5] = np.nan
    with pytest.raises(MeasurementError):
        settle_error_pct(record, 64, 16)


def test_start_time_of_a_first_order_rise():
    time = np.linspace(0, 10e-6, 20001)
    value = np.where(time < 1e-6, 0.0, 0.25 * (1 - np.exp(-(time - 1e-6) / 0.2e-6)))
    assert start_time(time, value, 1e-6) == pytest.approx(0.2e-6 * np.log(100), rel=0.01)


def test_start_time_against_a_given_final_value():
    time = np.linspace(0, 10e-6, 10001)
    value = np.where(time < 1e-6, 0.0, 0.25)
    value[time > 9e-6] = 0.2505
    assert start_time(time, value, 1e-6) == pytest.approx(0.0, abs=2e-9)
    assert start_time(time, value, 1e-6, final=0.253) == pytest.approx(8e-6, rel=0.01)


def test_start_time_sees_a_late_excursion():
    time = np.linspace(0, 10e-6, 10001)
    value = np.full(time.size, 0.25)
    value[(time > 4e-6) & (time < 5e-6)] = 0.2
    assert start_time(time, value, 1e-6) == pytest.approx(4e-6, rel=0.01)


@pytest.mark.parametrize("time, value", [
    ([0, 1e-6, 1e-6, 2e-6], [0, 1, 1, 1]),
    ([0, 1e-6, 2e-6], [0, 1]),
    ([0, 1e-6, 2e-6], [0, np.nan, 1]),
])
def test_start_time_fails_on_garbled_trace(time, value):
    with pytest.raises(MeasurementError):
        start_time(time, value, 0.5e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_time_constant_of_rising_and_falling_steps(sign):
    time = np.linspace(0, 200e-9, 4001)
    edge = 50e-9
    value = 0.3 + sign * 0.03 * np.where(time < edge, 0.0, 1 - np.exp(-(time - edge) / 5e-9))
    tau = step_time_constant(time, value, edge, 3e-9, 12e-9, 100e-9)
    assert tau == pytest.approx(5e-9, rel=0.01)


def test_time_constant_fails_without_a_decay():
    time = np.linspace(0, 200e-9, 401)
    with pytest.raises(MeasurementError):
        step_time_constant(time, np.ones(time.size), 50e-9, 3e-9, 12e-9, 100e-9)


def test_common_mode_is_the_mean_of_the_pair():
    difference = 0.1 * np.sin(ANGLE)
    step = 0.04 * (np.arange(N) % 64 >= 32)
    positive = 0.3 + difference + step
    negative = 0.3 - difference + step
    assert common_mode_pp(positive, negative) == pytest.approx(0.04)
    # a step on one side alone moves the common mode by half of it
    assert common_mode_pp(positive, 0.3 - difference) == pytest.approx(0.02)


def test_common_mode_fails_on_bad_records():
    with pytest.raises(MeasurementError):
        common_mode_pp(np.zeros(8), np.zeros(7))
    with pytest.raises(MeasurementError):
        common_mode_pp(np.array([0.1, np.nan]), np.zeros(2))


def test_wake_peak_ratio_reads_the_overshoot():
    time = np.linspace(0.0, 10e-6, 10001)
    value = 0.25 * np.sin(2 * np.pi * 1e6 * time)
    value = np.where(time < 1e-6, 0.0, value) * np.where((time > 1e-6) & (time < 2e-6), 2.0, 1.0)
    assert wake_peak_ratio(time, value, 1e-6, 4e-6, 6e-6) == pytest.approx(2.0, rel=1e-3)
    assert wake_peak_ratio(time, value, 2.5e-6, 4e-6, 6e-6) == pytest.approx(1.0, rel=1e-3)


def test_wake_peak_ratio_fails_on_bad_spans():
    time = np.linspace(0.0, 10e-6, 1001)
    value = np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasurementError):
        wake_peak_ratio(time, value, 4e-6, 1e-6, 6e-6)
    with pytest.raises(MeasurementError):
        wake_peak_ratio(time, np.where(time > 5e-6, 0.0, value), 1e-6, 4e-6, 6e-6)
    with pytest.raises(MeasurementError):
        wake_peak_ratio(time, value, 1e-6, 4e-6, 12e-6)
