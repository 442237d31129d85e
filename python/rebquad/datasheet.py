"""Datasheet values that the benches divide by."""

# Differential sine peak at the typical corner, extracted core, from the whole
# bench at tt; the README states the same value.
TYPICAL_PEAK_V = 0.2524
