import numpy as np
import pytest

from rebquad import shaper
from rebquad.spectrum import MeasurementError
from rebquad.static import sampled_outputs, static_figures, tables_from_record


def ideal_tables(scale=1.0):
    """DC transfer of the fitted dual shaper, routed as the combiner does."""
    x = (np.arange(128) + 0.5) / 256.0
    s = shaper.sine_segment(x)
    c = shaper.cosine_segment(x)
    tables = np.empty((8, 128, 2))
    for octant in range(8):
        o0, o1, o2 = octant & 1, (octant >> 1) & 1, (octant >> 2) & 1
        to_sine, to_cosine = (c, s) if o1 ^ o0 else (s, c)
        tables[octant, :, 0] = scale * (-to_sine if o2 else to_sine)
        tables[octant, :, 1] = scale * (-to_cosine if o2 ^ o1 else to_cosine)
    return tables


def test_ideal_tables_match_the_sampled_fit():
    sine, _ = sampled_outputs(ideal_tables(), 64)
    reference = shaper.sampled_sfdr_dbc(steps_per_period=64, periods=1)
    from rebquad.spectrum import analyse
    assert analyse(sine, 1).sfdr_dbc == pytest.approx(reference, abs=1e-9)


def test_ideal_static_figures():
    result = static_figures(ideal_tables(0.25))
    assert result["sine_sfdr_dbc"] == pytest.approx(68.9, abs=0.3)
    assert result["phase_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert result["sine_peak_mv"] == pytest.approx(250.0, rel=0.02)


def test_one_octant_at_double_gain_shows():
    tables = ideal_tables()
    tables[3] *= 2.0
    assert static_figures(tables)["sine_sfdr_dbc"] < 25.0


def test_wrong_sign_in_one_octant_shows():
    tables = ideal_tables()
    tables[5, :, 0] *= -1.0
    assert static_figures(tables)["sine_sfdr_dbc"] < 15.0


@pytest.mark.parametrize("octant", [1, 6])
def test_small_step_at_a_boundary_costs_sfdr(octant):
    tables = ideal_tables()
    tables[octant, :, 0] += 0.003 * np.sign(tables[octant, :, 0])
    # 0.3 % of full scale in one octant of eight leaves a spur near -63 dBc
    assert static_figures(tables)["sine_sfdr_dbc"] == pytest.approx(63.4, abs=0.5)


def test_swapped_columns_turn_the_phase():
    tables = ideal_tables()[:, :, ::-1]
    assert abs(static_figures(tables)["phase_error_deg"]) == pytest.approx(180.0, abs=0.1)


def test_bad_tables_fail():
    with pytest.raises(MeasurementError):
        static_figures(np.zeros((8, 127, 2)))
    tables = ideal_tables()
    tables[2, 7, 1] = np.nan
    with pytest.raises(MeasurementError):
        static_figures(tables)
    with pytest.raises(MeasurementError):
        sampled_outputs(ideal_tables(), 1000)


def test_tables_from_a_held_record():
    tables = ideal_tables()
    start, state = 4e-6, 125e-9
    time = np.arange(0.0, start + 1024 * state + 1e-9, 1e-9)
    index = np.clip(np.floor((time - start) / state).astype(int), 0, 1023)
    octant = index >> 7
    fine = index & 0x7F
    code = np.where(octant & 1, 127 - fine, fine)
    sine = np.where(time >= start, tables[octant, code, 0], 0.0)
    cosine = np.where(time >= start, tables[octant, code, 1], 0.0)
    read = tables_from_record(time, sine, cosine, start, state)
    assert np.allclose(read, tables)
    # a start one state late runs past the record's end
    with pytest.raises(MeasurementError):
        tables_from_record(time, sine, cosine, start + state, state)
    with pytest.raises(MeasurementError):
        tables_from_record(time[:-200], sine[:-200], cosine[:-200], start, state)
