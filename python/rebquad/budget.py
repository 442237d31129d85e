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


# String ratio errors, per sigma, by hand: the kit's res_generic_nd has no mismatch
# in its model. A unit of the string is taken at about 0.12% per sigma (0.11% from its
# body at an assumed 1% um, 0.03% from four 15 ohm contacts a end at 20% spread).
# R_tri against the reference's R (one unit against nine) enters V_X / V_BS one to one.
STRING_UNIT_SIGMA_PCT = 0.12
STRING_R_TRI_OVER_R_SIGMA_PCT = STRING_UNIT_SIGMA_PCT * (1.0 + 1.0 / 9.0) ** 0.5


def combined_sigma(*parts):
    """Root sum of squares of independent sigmas."""
    if any(part < 0.0 for part in parts):
        raise ValueError("a sigma can't be negative")
    return sum(part * part for part in parts) ** 0.5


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
    print(f"\nstring R_tri / R by hand: {STRING_R_TRI_OVER_R_SIGMA_PCT:.3f}% per sigma, added to the")
    print("simulated reference and DAC share of V_X / V_BS by root sum of squares")
    return 0


if __name__ == "__main__":
    sys.exit(main())
