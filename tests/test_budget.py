import pytest

from rebquad.budget import STRING_R_TRI_OVER_R_SIGMA_PCT, combined_sigma, margin_split, spur_fraction


def test_split_fills_the_margin_exactly():
    remaining, split = margin_split(45.0, 67.9)
    assert remaining == pytest.approx(10 ** (-45 / 20) - 10 ** (-67.9 / 20))
    assert sum(split.values()) == pytest.approx(remaining)
    assert spur_fraction(45.0) == pytest.approx(5.623e-3, rel=1e-3)


def test_split_follows_the_weights():
    _, split = margin_split(40.0, 60.0, {"a": 1.0, "b": 3.0})
    assert split["b"] == pytest.approx(3 * split["a"])


def test_fit_worse_than_target_fails():
    with pytest.raises(ValueError):
        margin_split(50.0, 45.0)


def test_sigmas_add_in_quadrature():
    assert combined_sigma(0.3, 0.4) == pytest.approx(0.5)
    assert combined_sigma(0.4, 0.3) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        combined_sigma(0.3, -0.4)


def test_string_ratio_estimate():
    # one unit against nine of the same sigma
    assert STRING_R_TRI_OVER_R_SIGMA_PCT == pytest.approx(0.1265, abs=1e-4)
