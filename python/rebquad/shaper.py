"""Dual-shaper transfer functions and their ideal spectra."""

import numpy as np

from rebquad.spectrum import analyse

# Fitted parameters of the dual shaper, from the thesis on direct digital
# frequency synthesis with triangular to sine shapers, section 3.3.1
# (criterion 3 for the sine segment, criterion 2 for the cosine segment).
ALPHA = 0.9083
BETA = 1.2204
GAMMA = 1.0015
DELTA = 1.0608
PHI = 0.0122


def sine_segment(x, alpha=ALPHA, beta=BETA):
    u = beta * np.asarray(x, dtype=float)
    return alpha * u * np.sqrt(2.0 - u * u)


def cosine_segment(x, gamma=GAMMA, delta=DELTA, phi=PHI):
    v = delta * (np.asarray(x, dtype=float) + phi)
    return gamma * (1.0 - v * v)


def octant_outputs(theta, sine=sine_segment, cosine=cosine_segment):
    """Sine and cosine outputs of the folded shapers at phase theta (radians).

    The phase is folded into x in [0, 0.5) exactly as the octant decoder does:
    x rises in even octants and falls in odd ones, sel = o1 ^ o0 swaps the
    shapers, neg_sin = o2 and neg_cos = o2 ^ o1 set the signs.
    """
    theta = np.mod(np.asarray(theta, dtype=float), 2.0 * np.pi)
    position = theta / (np.pi / 4.0)
    octant = np.floor(position).astype(int) % 8
    within = position - np.floor(position)
    o0 = octant & 1
    o1 = (octant >> 1) & 1
    o2 = (octant >> 2) & 1
    x = np.where(o0 == 1, 1.0 - within, within) * 0.5
    s = sine(x)
    c = cosine(x)
    swap = (o1 ^ o0) == 1
    to_sine = np.where(swap, c, s)
    to_cosine = np.where(swap, s, c)
    sin_out = np.where(o2 == 1, -to_sine, to_sine)
    cos_out = np.where((o2 ^ o1) == 1, -to_cosine, to_cosine)
    return sin_out, cos_out


def continuous_sfdr_dbc(points=1 << 14):
    """SFDR of the dual shaper with continuous phase (dense sampling)."""
    theta = 2.0 * np.pi * (np.arange(points) + 0.5) / points
    sin_out, _ = octant_outputs(theta)
    return analyse(sin_out, cycles=1).sfdr_dbc


def sampled_sfdr_dbc(steps_per_period=64, periods=4):
    """SFDR at fclk/steps_per_period with the 7-bit fold and half-LSB offset."""
    count = steps_per_period * periods
    increment = (1 << 24) // steps_per_period
    phase = (np.arange(count) * increment) % (1 << 24)
    octant = phase >> 21
    fine = (phase >> 14) & 0x7F
    code = np.where(octant & 1, 127 - fine, fine)
    x = (code + 0.5) / 256.0
    s = sine_segment(x)
    c = cosine_segment(x)
    o0 = octant & 1
    o1 = (octant >> 1) & 1
    o2 = (octant >> 2) & 1
    to_sine = np.where((o1 ^ o0) == 1, c, s)
    sin_out = np.where(o2 == 1, -to_sine, to_sine)
    return analyse(sin_out, cycles=periods).sfdr_dbc
