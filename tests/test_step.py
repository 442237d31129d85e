import numpy as np
import pytest

from rebquad.spectrum import MeasurementError
from rebquad.step import MID, fclk64_steps, residues

FIRST = 300e-9
INTERVAL = 250e-9
HIGH = 1.8
CODES = [96, 112, 127, 111, 95, 31, 15, 0, 16, 32, 64, 127, 63, 31, 0, 64]
I0 = 30e-6


def settled(name, code):
    code = np.asarray(code, dtype=float)
    if name == "sine":
        return I0 * np.sin(np.pi / 4 * code / 128)
    if name == "cosine":
        return I0 * np.cos(np.pi / 4 * code / 128)
    if name == "triangle":
        return 0.4 * (code + 0.5) / 256
    if name.endswith("_sum"):
        return np.full(code.shape, 2 * I0)
    return 0.5 + 1e-4 * code


def record(taus=None, codes=CODES, cosine_scale=1.0, first=FIRST):
    """A bench record: each column settles from the last code's level with its own time constant.

    taus maps a column, or (column, from, to), to a time constant; the default is 5 ns.
    """
    taus = taus or {}
    time = np.arange(0.0, first + INTERVAL * (len(codes) - 1) + 1e-12, 0.1e-9)
    edges = first + INTERVAL * np.arange(len(codes) - 1)
    index = np.searchsorted(edges, time, side="right")
    table = {"time": time}
    for bit in range(7):
        levels = HIGH * ((np.asarray(codes) >> bit) & 1)
        # buffered bits move about 0.5 ns after the source edge
        late = np.searchsorted(edges + 0.5e-9, time, side="right")
        table[f"d{bit}"] = levels[late].astype(float)
    names = ["sine", "cosine", "sine_sum", "cosine_sum", "triangle", "pair_source", "copy_gate",
             "source_a", "drain_a", "source_b", "drain_b"]
    for name in names:
        value = settled(name, np.asarray(codes)[index])
        if name == "cosine":
            value = value * cosine_scale
        for number, edge in enumerate(edges):
            start, stop = codes[number], codes[number + 1]
            tau = taus.get((name, start, stop), taus.get(name, 5e-9))
            after = (index == number + 1)
            change = settled(name, start) - settled(name, stop)
            if name == "cosine":
                change *= cosine_scale
            value = np.where(after, value + change * np.exp(-np.clip(time - edge, 0.0, None) / tau), value)
        table[name] = value
    return table


def expected(name, start, stop, tau):
    return (settled(name, start) - settled(name, stop)) * (np.exp(-MID / tau) - np.exp(-(INTERVAL - 5e-9) / tau))


# KNOWN ANSWERS
def test_each_output_residue_over_i0_with_its_sign():
    result = residues(record({"sine": 10e-9, "cosine": 7e-9}), FIRST, INTERVAL, HIGH)
    assert result["i0_ua"] == pytest.approx(30.0, rel=1e-6)
    for start, stop in [(96, 112), (127, 111), (0, 64), (127, 63)]:
        assert result[f"sine_residue_{start}_{stop}"] == pytest.approx(
            expected("sine", start, stop, 10e-9) / I0, rel=2e-3)
        assert result[f"cos_residue_{start}_{stop}"] == pytest.approx(
            expected("cosine", start, stop, 7e-9) / I0, rel=2e-3)
    # a rising code leaves the sine below its settled value, a falling one above it
    assert result["sine_residue_96_112"] < 0 < result["sine_residue_127_111"]
    assert result["sine_step_0_64"] == pytest.approx(np.sin(np.pi / 8), rel=1e-3)
    falling = np.cos(np.pi / 4 * 63 / 128) - np.cos(np.pi / 4 * 127 / 128)
    assert result["cos_step_127_63"] == pytest.approx(falling, rel=1e-3)


def test_a_disturbed_sum_shows_in_its_own_figure_alone():
    table = record()
    time = table["time"]
    edge = FIRST + 10 * INTERVAL
    kick = np.where(time > edge, 0.1 * I0 * np.exp(-np.clip(time - edge, 0.0, None) / 10e-9), 0.0)
    table["cosine_sum"] = table["cosine_sum"] + kick
    plain = residues(record(), FIRST, INTERVAL, HIGH)
    result = residues(table, FIRST, INTERVAL, HIGH)
    assert result["cos_sum_residue_64_127"] == pytest.approx(0.1 * np.exp(-MID / 10e-9), rel=2e-3)
    assert result["sine_sum_residue_64_127"] == pytest.approx(0.0, abs=1e-12)
    assert result["cos_residue_64_127"] == plain["cos_residue_64_127"]


def test_nodes_in_millivolts_and_the_triangle_step():
    result = residues(record({"triangle": 4e-9, "source_b": 12e-9, "drain_a": 8e-9}), FIRST, INTERVAL, HIGH)
    assert result["tri_step_mv_0_64"] == pytest.approx(1e3 * 0.4 * 64 / 256, rel=1e-3)
    assert result["tri_step_mv_127_63"] == pytest.approx(-1e3 * 0.4 * 64 / 256, rel=1e-3)
    assert result["tri_residue_mv_0_64"] == pytest.approx(1e3 * expected("triangle", 0, 64, 4e-9), rel=2e-3)
    assert result["source_b_residue_mv_32_64"] == pytest.approx(1e3 * expected("source_b", 32, 64, 12e-9), rel=2e-3)
    assert result["drain_a_residue_mv_63_31"] == pytest.approx(1e3 * expected("drain_a", 63, 31, 8e-9), rel=2e-3)
    assert result["pair_source_residue_mv_96_112"] == pytest.approx(
        1e3 * expected("pair_source", 96, 112, 5e-9), rel=2e-3)


def test_i0_comes_from_the_cosine_at_code_zero():
    plain = residues(record({"sine": 10e-9}), FIRST, INTERVAL, HIGH)
    doubled = residues(record({"sine": 10e-9}, cosine_scale=2.0), FIRST, INTERVAL, HIGH)
    assert doubled["i0_ua"] == pytest.approx(2 * plain["i0_ua"], rel=1e-6)
    assert doubled["sine_residue_112_127"] == pytest.approx(plain["sine_residue_112_127"] / 2, rel=1e-6)


# THE ROW'S FIGURE
def test_residue_max_takes_the_worse_output_in_either_order():
    slow_sine = residues(record({"sine": 12e-9, "cosine": 4e-9}), FIRST, INTERVAL, HIGH)
    slow_cosine = residues(record({"sine": 4e-9, "cosine": 12e-9}), FIRST, INTERVAL, HIGH)
    steps = [(96, 112), (112, 127), (127, 111), (111, 95), (31, 15), (15, 0), (0, 16), (16, 32)]
    for result, name in ((slow_sine, "sine"), (slow_cosine, "cos")):
        worst = max(abs(result[f"{name}_residue_{a}_{b}"]) for a, b in steps)
        assert result["residue_max"] == pytest.approx(worst, rel=1e-9)


def test_residue_max_ignores_the_larger_steps():
    plain = residues(record(), FIRST, INTERVAL, HIGH)
    slow = {(name, a, b): 40e-9 for name in ("sine", "cosine") for a, b in [(95, 31), (0, 64), (64, 127), (127, 63)]}
    disturbed = residues(record(slow), FIRST, INTERVAL, HIGH)
    assert abs(disturbed["sine_residue_64_127"]) > 10 * plain["residue_max"]
    assert disturbed["residue_max"] == pytest.approx(plain["residue_max"], rel=1e-9)


def test_fclk64_steps_are_the_bench_first_run():
    steps = fclk64_steps()
    for pair in [(96, 112), (112, 127), (127, 111), (111, 95), (31, 15), (15, 0), (0, 16), (16, 32)]:
        assert pair in steps
    for pair in [(95, 31), (32, 64), (0, 64), (127, 63), (63, 31), (31, 0), (64, 127)]:
        assert pair not in steps


# BROKEN RECORDS
def test_missing_or_unpaired_columns_fail():
    table = record()
    del table["triangle"]
    with pytest.raises(MeasurementError):
        residues(table, FIRST, INTERVAL, HIGH)
    table = record()
    del table["drain_b"]
    with pytest.raises(MeasurementError):
        residues(table, FIRST, INTERVAL, HIGH)
    table = record()
    del table["d3"]
    with pytest.raises(MeasurementError):
        residues(table, FIRST, INTERVAL, HIGH)


def test_garbled_values_fail():
    table = record()
    table["d5"] = table["d5"] * 0.5
    with pytest.raises(MeasurementError):
        residues(table, FIRST, INTERVAL, HIGH)
    table = record()
    table["sine"][1000] = np.nan
    with pytest.raises(MeasurementError):
        residues(table, FIRST, INTERVAL, HIGH)


def test_edges_off_the_parameters_fail():
    with pytest.raises(MeasurementError):
        residues(record(first=400e-9), FIRST, INTERVAL, HIGH)


def test_repeated_step_or_no_code_zero_fails():
    with pytest.raises(MeasurementError):
        residues(record(codes=[96, 112, 96, 112, 0]), FIRST, INTERVAL, HIGH)
    with pytest.raises(MeasurementError):
        residues(record(codes=[96, 112, 127, 111]), FIRST, INTERVAL, HIGH)


def test_record_without_a_fclk64_step_fails():
    with pytest.raises(MeasurementError):
        residues(record(codes=[32, 64, 0, 64]), FIRST, INTERVAL, HIGH)
