import numpy as np
import pytest

from rebquad.spectrum import MeasurementError, amplitude_mismatch_pct, analyse, phase_error_deg

N = 256
CYCLES = 4
ANGLE = 2 * np.pi * CYCLES * np.arange(N) / N


def test_amplitude_and_sfdr_of_known_tone():
    record = 0.25 * np.sin(ANGLE) + 0.25e-3 * np.sin(3 * ANGLE)
    result = analyse(record, CYCLES)
    assert result.amplitude == pytest.approx(0.25, rel=1e-9)
    assert result.sfdr_dbc == pytest.approx(60.0, abs=1e-6)
    assert result.worst_bin == 3 * CYCLES
    assert result.thd_pct == pytest.approx(0.1, rel=1e-6)


def test_dc_bin_counts_as_a_spur():
    record = 0.25 * np.sin(ANGLE) + 2.5e-3
    result = analyse(record, CYCLES)
    assert result.worst_bin == 0
    assert result.sfdr_dbc == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("first, second, worst", [(1e-3, 3e-3, 7), (3e-3, 1e-3, 5)])
def test_worst_spur_in_both_orders(first, second, worst):
    record = np.sin(ANGLE) + first * np.sin(5 * ANGLE) + second * np.sin(7 * ANGLE)
    result = analyse(record, CYCLES)
    assert result.worst_bin == worst * CYCLES
    assert result.sfdr_dbc == pytest.approx(-20 * np.log10(max(first, second)), abs=1e-6)


def test_spur_at_half_sample_rate():
    record = np.sin(ANGLE) + 1e-2 * np.cos(np.pi * np.arange(N))
    assert analyse(record, CYCLES).sfdr_dbc == pytest.approx(40.0, abs=1e-6)


def test_phase_and_amplitude_of_quadrature_pair():
    sine = 0.25 * np.sin(ANGLE)
    cosine = 0.26 * np.sin(ANGLE + np.radians(91.0))
    assert phase_error_deg(sine, cosine, CYCLES) == pytest.approx(1.0, abs=1e-9)
    assert phase_error_deg(cosine, sine, CYCLES) == pytest.approx(-181.0 + 360.0, abs=1e-9)
    assert amplitude_mismatch_pct(sine, cosine, CYCLES) == pytest.approx(4.0, abs=1e-9)
    lagging = 0.25 * np.sin(ANGLE + np.radians(88.5))
    assert phase_error_deg(sine, lagging, CYCLES) == pytest.approx(-1.5, abs=1e-9)


@pytest.mark.parametrize("record, cycles", [
    ([], 4),
    (np.ones((16, 16)), 4),
    (np.r_[np.sin(ANGLE[:-1]), np.nan], 4),
    (np.sin(ANGLE), 0),
    (np.sin(ANGLE), 128),
    (np.sin(ANGLE), 4.0),
    (np.zeros(N), 4),
])
def test_bad_records_fail(record, cycles):
    with pytest.raises(MeasurementError):
        analyse(record, cycles)
