"""Split of the spur margin left over by the dual-shaper fit."""

import math
import sys

from rebquad.shaper import continuous_sfdr_dbc, sampled_sfdr_dbc

# Relative weights of the contributors, in the ratio of the first estimates
# (largest spur as a fraction of the fundamental, added linearly).
WEIGHTS = {
    "DAC INL at the used codes": 0.5e-3,
    "shaper square-law error and mismatch": 2.8e-3,
    "switch glitch and triangle settling": 0.4e-3,
}


def spur_fraction(sfdr_dbc):
    return 10.0 ** (-sfdr_dbc / 20.0)


def margin_split(target_dbc, fit_dbc, weights=WEIGHTS):
    """Allowance of each contributor so that the fit plus all of them meet the target."""
    remaining = spur_fraction(target_dbc) - spur_fraction(fit_dbc)
    if remaining <= 0.0:
        raise ValueError("the fit alone misses the target")
    total = sum(weights.values())
    return remaining, {name: remaining * weight / total for name, weight in weights.items()}


def main():
    continuous = continuous_sfdr_dbc()
    sampled = sampled_sfdr_dbc()
    print(f"dual-shaper fit, continuous phase: {continuous:.2f} dBc")
    print(f"dual-shaper fit, fclk/64 with the 7-bit fold: {sampled:.2f} dBc")
    for label, target in (("typical", 45.0), ("mismatch run", 38.0)):
        remaining, split = margin_split(target, sampled)
        print(f"\n{label}: {target:.0f} dBc leaves {remaining * 1e3:.2f}e-3 after the fit")
        for name, allowance in split.items():
            print(f"  {name:40s} {allowance * 1e3:5.2f}e-3  ({-20 * math.log10(allowance):.1f} dBc alone)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
