"""Residue of the shaper step bench: each node 31 ns after each code edge."""

import numpy as np

from rebquad.model import sequence
from rebquad.spectrum import MeasurementError

BITS = 7
MID = 31.25e-9                          # the whole bench samples mid-interval, tclk/2 after the edge
SETTLED = 5e-9                          # the settled value is read this long before the next edge
BEFORE = 1e-9
FCLK64_WORD = 1 << 18
OUTPUTS = ("sine", "cosine")
SUMS = ("sine_sum", "cosine_sum")
NODES = ("triangle", "pair_source", "copy_gate")
PREFIXES = {"sine": "sine", "cosine": "cos", "sine_sum": "sine_sum", "cosine_sum": "cos_sum", "triangle": "tri"}


def fclk64_steps():
    """(from, to) code pairs of the steps that tw = 2^18 makes, octant boundaries included."""
    _, code = sequence(FCLK64_WORD, 65)
    return set(zip(code[:-1].tolist(), code[1:].tolist()))


def followers(table):
    """Names of the followers in the record: each has a source_NAME and a drain_NAME column."""
    names = sorted(column[len("source_"):] for column in table if column.startswith("source_"))
    drains = sorted(column[len("drain_"):] for column in table if column.startswith("drain_"))
    if names != drains:
        raise MeasurementError("every follower needs both its source and its drain in the record")
    if not names:
        raise MeasurementError("the record holds no follower")
    return names


def interval_codes(table, first, interval, high):
    """Code held in each interval: before the first edge, then after each edge."""
    time = table["time"]
    count = int(np.floor((time[-1] - first) / interval + 1e-6))
    if time[0] > 0.0 or count < 1:
        raise MeasurementError("the record holds no whole interval after the first edge")
    starts = np.concatenate([[0.0], first + interval * np.arange(count)])
    ends = first + interval * np.arange(count + 1)
    codes = np.zeros(count + 1, dtype=int)
    for bit in range(BITS):
        name = f"d{bit}"
        if name not in table:
            raise MeasurementError(f"the record lacks {name}")
        # read just after each edge has settled and just before the next one
        early = np.interp(starts + 0.1 * interval, time, table[name]) / high
        late = np.interp(ends - SETTLED, time, table[name]) / high
        if np.any(np.abs(early - 0.5) < 0.3) or np.any(np.abs(late - 0.5) < 0.3):
            raise MeasurementError(f"{name} sits between the logic levels")
        if np.any((early > 0.5) != (late > 0.5)):
            raise MeasurementError(f"{name} changes inside an interval, so the edges do not match tfirst and tstep")
        codes += (late > 0.5).astype(int) << bit
    return codes


def residues(table, first, interval, high):
    """Figures of every step: the outputs' step and residue and the shapers' sum residue over I0,
    the triangle's step and every node's residue in mV.

    Each residue is the value MID after the code edge less the value SETTLED before the next
    edge, and each step the latter less the value BEFORE the edge. I0 is the cosine settled at
    code 0. residue_max is the largest output residue over the steps that fclk/64 makes.
    """
    for name in ("time",) + OUTPUTS + SUMS + NODES:
        if name not in table:
            raise MeasurementError(f"the record lacks {name}")
    time = table["time"]
    for name, column in table.items():
        if np.shape(column) != np.shape(time) or not np.all(np.isfinite(column)):
            raise MeasurementError(f"{name} is not a finite column as long as the time")
    names = followers(table)
    codes = interval_codes(table, first, interval, high)
    edges = first + interval * np.arange(codes.size - 1)

    def at(name, instants):
        return np.interp(instants, time, table[name])

    settled_zero = np.flatnonzero(codes[1:] == 0)
    if settled_zero.size == 0:
        raise MeasurementError("no interval holds code 0, so I0 can't be read")
    i0 = float(at("cosine", edges[settled_zero[0]] + interval - SETTLED))
    if i0 <= 0.0:
        raise MeasurementError("the cosine at code 0 is not positive")

    result = {"i0_ua": 1e6 * i0}
    worst = None
    chosen = fclk64_steps()
    seen = set()
    nodes = list(NODES) + [f"{kind}_{name}" for name in names for kind in ("source", "drain")]
    for number, edge in enumerate(edges):
        start, stop = int(codes[number]), int(codes[number + 1])
        if start == stop:
            continue
        if (start, stop) in seen:
            raise MeasurementError(f"the step from {start} to {stop} appears twice")
        seen.add((start, stop))
        label = f"{start}_{stop}"
        mid, end = edge + MID, edge + interval - SETTLED

        for name in OUTPUTS:
            residue = float((at(name, mid) - at(name, end)) / i0)
            result[f"{PREFIXES[name]}_step_{label}"] = float((at(name, end) - at(name, edge - BEFORE)) / i0)
            result[f"{PREFIXES[name]}_residue_{label}"] = residue
            if (start, stop) in chosen:
                worst = abs(residue) if worst is None else max(worst, abs(residue))
        for name in SUMS:
            result[f"{PREFIXES[name]}_residue_{label}"] = float((at(name, mid) - at(name, end)) / i0)
        result[f"tri_step_mv_{label}"] = 1e3 * float(at("triangle", end) - at("triangle", edge - BEFORE))
        for name in nodes:
            result[f"{PREFIXES.get(name, name)}_residue_mv_{label}"] = 1e3 * float(at(name, mid) - at(name, end))

    if worst is None:
        raise MeasurementError("the record holds none of the steps of fclk/64")
    result["residue_max"] = worst
    return result
