import numpy as np
import pytest

from rebquad import shaper


def test_continuous_phase_fit_gives_68_9_dbc():
    # Thesis on direct digital frequency synthesis with triangular to sine
    # shapers, section 3.3.1: the dual shaper with these parameters reaches
    # 68.9 dBc with continuous phase.
    assert shaper.continuous_sfdr_dbc() == pytest.approx(68.9, abs=0.3)


def test_sampled_fit_at_fclk_over_64():
    assert shaper.sampled_sfdr_dbc() == pytest.approx(67.9, abs=0.3)


def test_segments_meet_at_octant_boundary():
    assert shaper.sine_segment(0.5) == pytest.approx(shaper.cosine_segment(0.5), abs=1.5e-3)


def test_fold_gives_quadrature_with_right_signs():
    theta = np.radians([30.0, 120.0, 210.0, 300.0])
    sin_out, cos_out = shaper.octant_outputs(theta)
    assert np.all(np.sign(sin_out) == np.sign(np.sin(theta)))
    assert np.all(np.sign(cos_out) == np.sign(np.cos(theta)))
    assert np.allclose(sin_out, np.sin(theta), atol=2e-3)
    assert np.allclose(cos_out, np.cos(theta), atol=2e-3)


def test_wrong_parameter_breaks_the_fit():
    theta = 2 * np.pi * (np.arange(4096) + 0.5) / 4096
    swapped = lambda x: shaper.sine_segment(x, beta=shaper.DELTA)
    sin_out, _ = shaper.octant_outputs(theta, sine=swapped)
    from rebquad.spectrum import analyse
    assert analyse(sin_out, 1).sfdr_dbc < 60.0
