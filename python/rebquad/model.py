"""Tables of the real-number model from block simulations, and the model's figures."""

import sys
from pathlib import Path

import numpy as np

from rebquad.shaper import cosine_segment, sine_segment
from rebquad.spectrum import MeasurementError, analyse

CODES = 128
OCTANTS = 8
STATES = OCTANTS * CODES
MAX_SIZES = 8                           # step sizes that residue.tab may hold, as many as the model reserves


# STATE ORDER
def decode(octant):
    """sel, neg_sin and neg_cos of an octant, as the logic's decoder sets them."""
    octant = np.asarray(octant)
    o0, o1, o2 = octant & 1, (octant >> 1) & 1, (octant >> 2) & 1
    return o1 ^ o0, o2, o2 ^ o1


def state_code(state):
    """Octant and DAC code of state n, in the order tw = 2^14 visits them (octant n >> 7, fine phase n & 127)."""
    state = np.asarray(state)
    octant = state >> 7
    fine = state & 0x7F
    return octant, np.where(octant & 1, 127 - fine, fine)


def sequence(word, count):
    """Octant and code the logic gives on each of `count` clocks from phase zero."""
    phase = (np.arange(count, dtype=np.int64) * word) % (1 << 24)
    return fold(phase)


def fold(phase):
    """Octant and DAC code of each 24-bit phase, as the logic's decoder folds it."""
    octant = phase >> 21
    fine = (phase >> 14) & 0x7F
    return octant, np.where(octant & 1, 127 - fine, fine)


def word_runs(runs):
    """Octant, code and code step of each clock when runs of (word, clocks) follow each other.

    The phase carries on from one run into the next, as the accumulator's would if the tuning
    word changed on a clock edge. State 0 sits at phase zero with a step of 0; a state's step
    is the phase increment that led to it, in codes.
    """
    increments = [np.zeros(1, dtype=np.int64)]
    for word, clocks in runs:
        if word <= 0 or word >= 1 << 24 or word % (1 << 14) or clocks < 1:
            raise MeasurementError(f"a run of tw = {word} must step whole codes for at least one clock")
        increments.append(np.full(clocks, word, dtype=np.int64))
    increments = np.concatenate(increments)
    octant, code = fold(np.cumsum(increments) % (1 << 24))
    return octant, code, increments >> 14


# DAC TABLE
def dac_line(difference):
    """Least-squares line of tri - ref_s over the 128 codes: (slope, mean code, mean value)."""
    difference = np.asarray(difference, dtype=float)
    if difference.shape != (CODES,) or not np.all(np.isfinite(difference)):
        raise MeasurementError("the DAC table needs 128 finite values")
    codes = np.arange(CODES, dtype=float)
    slope = np.mean((codes - codes.mean()) * (difference - difference.mean())) / np.var(codes)
    if slope <= 0.0:
        raise MeasurementError("the triangle does not rise with the code")
    return slope, codes.mean(), difference.mean()


def inl_lsb(difference):
    """INL of every code against the least-squares line, in LSB."""
    slope, code_mean, value_mean = dac_line(difference)
    codes = np.arange(CODES, dtype=float)
    return (np.asarray(difference, dtype=float) - value_mean) / slope - (codes - code_mean)


def folded_phase(difference):
    """Folded phase x of each code: tri - ref_s over V_X, with V_X = 256 times the LSB."""
    slope, _, _ = dac_line(difference)
    return np.asarray(difference, dtype=float) / (256.0 * slope)


# TABLES FROM THE STATIC RUN
def tables_from_states(difference, sine, cosine):
    """DAC and core tables from the settled outputs of all 1024 states, in state order.

    The DAC table is each code's mean over the eight octants, and the core table keeps
    the phase measured at every state, so that the model's interpolation returns the
    measured outputs at the measured triangle.
    """
    arrays = [np.asarray(a, dtype=float) for a in (difference, sine, cosine)]
    if any(a.shape != (STATES,) for a in arrays) or not all(np.all(np.isfinite(a)) for a in arrays):
        raise MeasurementError("the static run needs 1024 finite states of each column")
    difference, sine, cosine = arrays
    octant, code = state_code(np.arange(STATES))
    by_code = np.zeros((OCTANTS, CODES))
    by_code[octant, code] = difference
    dac = by_code.mean(axis=0)
    slope, _, _ = dac_line(dac)
    core = np.zeros((OCTANTS, CODES, 3))
    core[octant, code, 0] = difference / (256.0 * slope)
    core[octant, code, 1] = sine
    core[octant, code, 2] = cosine
    if np.any(np.diff(core[:, :, 0], axis=1) <= 0.0):
        raise MeasurementError("the triangle's phase does not rise with the code in every octant")
    return folded_phase(dac), core, by_code


# RESIDUE FROM THE STEP TRANSIENT
def fit_residue(octants, codes, steps, table, sampled, output):
    """Shares of a step left at mid-interval for each step size, and the residue of each octant entry.

    table[o, code] is the settled value of the output ("sine" or "cosine") and sampled[n] the
    transient output at the mid-interval of state n (octants[n], codes[n]), which a step of
    steps[n] codes led to. Each shaper settles from the previous code under the present
    routing at its own rate, because the combiner swaps at once, while the loads settle from
    the previous output:
        residue = rho_shaper[size][feeding shaper] (table[o_n, c_n-1] - table[o_n, c_n])
                + rho_load[size] (table[o_n-1, c_n-1] - table[o_n, c_n]) + glitch[o_n] at an entry.
    The shares of each step size are fitted on its own states. The glitch of an octant is the
    mean of what they leave at its entries, over every size.
    Returns (sizes, rho of the sine shaper, rho of the cosine shaper, rho_load, glitch[8]),
    each share an array over the sizes in rising order.
    """
    if output not in ("sine", "cosine"):
        raise MeasurementError(f"unknown output {output!r}")
    octants = np.asarray(octants)
    codes = np.asarray(codes)
    steps = np.asarray(steps)
    table = np.asarray(table, dtype=float)
    sampled = np.asarray(sampled, dtype=float)
    if table.shape != (OCTANTS, CODES) or not np.all(np.isfinite(table)):
        raise MeasurementError("the settled table must hold 8 x 128 finite values")
    if (octants.ndim != 1 or octants.shape != codes.shape or codes.shape != sampled.shape
            or steps.shape != codes.shape or sampled.size < 3):
        raise MeasurementError("octants, codes, steps and sampled outputs must be equal vectors")
    if not np.all(np.isfinite(sampled)):
        raise MeasurementError("the step record holds a non-finite value")
    present = table[octants[1:], codes[1:]]
    residue = sampled[1:] - present
    shaper_step = table[octants[1:], codes[:-1]] - present
    output_step = table[octants[:-1], codes[:-1]] - present
    sel, _, _ = decode(octants[1:])
    from_cosine = sel == (1 if output == "sine" else 0)
    columns = np.column_stack([shaper_step * ~from_cosine, shaper_step * from_cosine, output_step])
    size = steps[1:]
    sizes = np.unique(size[size > 0])
    if sizes.size == 0:
        raise MeasurementError("the step record holds no step")
    shares = np.zeros((sizes.size, 3))
    left = np.zeros(residue.size)
    for number, value in enumerate(sizes):
        chosen = size == value
        if np.linalg.matrix_rank(columns[chosen]) < 3:
            raise MeasurementError(f"the {value}-code steps can't tell the two shapers' settling from the loads'")
        shares[number], *_ = np.linalg.lstsq(columns[chosen], residue[chosen], rcond=None)
        left[chosen] = residue[chosen] - columns[chosen] @ shares[number]
    entry = (octants[1:] != octants[:-1]) & (size > 0)
    glitch = np.zeros(OCTANTS)
    for octant in range(OCTANTS):
        chosen = entry & (octants[1:] == octant)
        if not np.any(chosen):
            raise MeasurementError(f"the step record never enters octant {octant}")
        glitch[octant] = float(np.mean(left[chosen]))
    return sizes, shares[:, 0], shares[:, 1], shares[:, 2], glitch


def shares_at(step, sizes, shares):
    """A share at a step of `step` codes, linear between the fitted sizes and held beyond them."""
    return np.interp(step, np.asarray(sizes, dtype=float), np.asarray(shares, dtype=float))


# STEP SEQUENCE
EDGE_DELAY = 0.5e-9
LEVELS = ["d0", "d1", "d2", "d3", "d4", "d5", "d6", "sel", "neg_sin", "neg_cos"]


def state_levels(octant, code):
    """Logic levels (0 or 1) of d0..d6, sel, neg_sin and neg_cos for each state."""
    octant = np.asarray(octant)
    code = np.asarray(code)
    sel, neg_sin, neg_cos = decode(octant)
    bits = [(code >> bit) & 1 for bit in range(7)]
    return np.array(bits + [sel, neg_sin, neg_cos])


def state_sources(octant, code, period, high, delay=EDGE_DELAY, edge=0.2e-9):
    """PWL sources of the logic levels that hold state n of (octant, code) for one clock each.

    State 0 holds from the start; state n follows the clock edge at period/2 + (n - 1) period,
    `delay` later, so its mid-interval instant is n period, as in the whole-circuit bench.
    """
    octant = np.asarray(octant)
    code = np.asarray(code)
    if octant.ndim != 1 or octant.shape != code.shape or octant.size < 2:
        raise MeasurementError("the state sequence needs two states at least")
    levels = state_levels(octant, code)
    lines = []
    for name, level in zip(LEVELS, levels):
        points = [f"0 {high * level[0]:g}"]
        for n in np.flatnonzero(np.diff(level)) + 1:
            start = period / 2 + (n - 1) * period + delay
            points.append(f"{start:.6e} {high * level[n - 1]:g}")
            points.append(f"{start + edge:.6e} {high * level[n]:g}")
        lines.append(f"v{name}_level {name}_level 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


# FILES
def write_tables(folder, dac, core, sizes, rho_sine_shaper, rho_cosine_shaper, rho_load, glitch):
    """dac.tab, core.tab and residue.tab as the model reads them: numbers only.

    residue.tab holds the count of step sizes, then for each size in rising order the size in
    codes and its three shares, each share as (sine output, cosine output), then glitch.
    """
    folder = Path(folder)
    dac = np.asarray(dac, dtype=float)
    core = np.asarray(core, dtype=float)
    sizes = np.asarray(sizes)
    shares = [np.asarray(share, dtype=float) for share in (rho_sine_shaper, rho_cosine_shaper, rho_load)]
    glitch = np.asarray(glitch, dtype=float)
    if dac.shape != (CODES,) or core.shape != (OCTANTS, CODES, 3) or glitch.shape != (OCTANTS, 2):
        raise MeasurementError("tables of the wrong shape")
    if (sizes.ndim != 1 or not 1 <= sizes.size <= MAX_SIZES or np.any(np.diff(sizes) <= 0)
            or np.any(sizes < 1) or any(share.shape != (sizes.size, 2) for share in shares)):
        raise MeasurementError("the shares need one row of two values for each of up to "
                               f"{MAX_SIZES} rising step sizes")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dac.tab").write_text("".join(f"{value:.9e}\n" for value in dac))
    (folder / "core.tab").write_text(
        "".join(f"{x:.9e} {s:.9e} {c:.9e}\n" for x, s, c in core.reshape(-1, 3)))
    rows = [f"{sizes.size}\n"]
    for number, size in enumerate(sizes):
        values = " ".join(f"{share[number, 0]:.9e} {share[number, 1]:.9e}" for share in shares)
        rows.append(f"{int(size)} {values}\n")
    rows += [f"{s:.9e} {c:.9e}\n" for s, c in glitch]
    (folder / "residue.tab").write_text("".join(rows))


def ideal_tables(peak=0.25):
    """Tables of the fitted dual shaper with an ideal DAC, no residue, outputs of `peak` V at gamma = 1.

    Returns the arguments of write_tables after the folder.
    """
    x = (np.arange(CODES) + 0.5) / 256.0
    core = np.zeros((OCTANTS, CODES, 3))
    sine, cosine = sine_segment(x), cosine_segment(x)
    for octant in range(OCTANTS):
        sel, neg_sin, neg_cos = decode(octant)
        to_sine, to_cosine = (cosine, sine) if sel else (sine, cosine)
        core[octant, :, 0] = x
        core[octant, :, 1] = peak * (-to_sine if neg_sin else to_sine)
        core[octant, :, 2] = peak * (-to_cosine if neg_cos else to_cosine)
    no_share = np.zeros((1, 2))
    return x, core, np.array([8]), no_share, no_share, no_share, np.zeros((OCTANTS, 2))


# MODEL RECORDS
def read_samples(path, count):
    """Sine and cosine columns of the model's record, which must hold `count` rows."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} has an unparsed line: {error}") from None
    if data.shape != (count, 2) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} must hold {count} rows of two finite values")
    return data[:, 0], data[:, 1]


def cycles_in(word, count):
    """Whole periods of tuning word `word` in `count` samples; the record must be coherent."""
    if word <= 0 or word >= 1 << 24:
        raise MeasurementError("tuning word out of range")
    cycles, remainder = divmod(word * count, 1 << 24)
    if remainder or cycles < 1 or 2 * cycles >= count:
        raise MeasurementError(f"{count} samples hold no whole number of periods of tw = {word}")
    return cycles


def record_figures(sine, word):
    """SFDR and THD of a coherent record of the sine output."""
    spectrum = analyse(sine, cycles_in(word, len(sine)))
    return spectrum.sfdr_dbc, spectrum.thd_pct


def main(arguments):
    if len(arguments) != 2 or arguments[0] != "ideal":
        print("usage: python3 -m rebquad.model ideal FOLDER", file=sys.stderr)
        return 2
    write_tables(arguments[1], *ideal_tables())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
