import shutil
import subprocess

import numpy as np
import pytest
from conftest import ROOT

from rebquad import model
from rebquad.shaper import sampled_sfdr_dbc
from rebquad.spectrum import MeasurementError

SOURCES = [ROOT / "model" / "rebquad_model_run.sv", ROOT / "model" / "rebquad_model.sv",
           ROOT / "rtl" / "rebquad_logic.sv"]


def ideal_difference(v_x=0.4, offset=0.0):
    return v_x * (np.arange(128) + 0.5) / 256.0 + offset


# DAC TABLE
def test_inl_of_a_straight_line_is_zero():
    assert np.max(np.abs(model.inl_lsb(ideal_difference(offset=0.1)))) < 1e-9


def test_inl_reads_a_half_lsb_bump_at_its_code():
    difference = ideal_difference()
    difference[37] += 0.5 * 0.4 / 256.0
    inl = model.inl_lsb(difference)
    assert np.argmax(np.abs(inl)) == 37
    assert inl[37] == pytest.approx(0.5, abs=0.01)


def test_inl_sign_follows_the_error():
    difference = ideal_difference()
    difference[90] -= 0.3 * 0.4 / 256.0
    assert model.inl_lsb(difference)[90] == pytest.approx(-0.3, abs=0.01)


def test_folded_phase_of_an_ideal_triangle():
    assert np.allclose(model.folded_phase(ideal_difference(v_x=0.37)), (np.arange(128) + 0.5) / 256.0)


def test_falling_or_short_triangle_fails():
    with pytest.raises(MeasurementError):
        model.inl_lsb(-ideal_difference())
    with pytest.raises(MeasurementError):
        model.inl_lsb(ideal_difference()[:100])
    with pytest.raises(MeasurementError):
        model.inl_lsb(np.where(np.arange(128) == 5, np.nan, ideal_difference()))


# TABLES FROM THE SWEEP
def state_columns():
    octant, code = model.state_code(np.arange(model.STATES))
    difference = ideal_difference()[code]
    return difference, 0.1 * octant + code * 1e-3, -0.2 * octant - code * 1e-3


def test_state_order_folds_odd_octants():
    octant, code = model.state_code(np.array([0, 127, 128, 255, 256, 1023]))
    assert list(octant) == [0, 0, 1, 1, 2, 7]
    assert list(code) == [0, 127, 127, 0, 0, 0]


def test_tables_from_states_place_each_state():
    dac, core, by_code = model.tables_from_states(*state_columns())
    assert np.allclose(dac, (np.arange(128) + 0.5) / 256.0)
    assert core[3, 10, 1] == pytest.approx(0.3 + 0.01)
    assert core[6, 100, 2] == pytest.approx(-1.2 - 0.1)
    assert by_code.shape == (8, 128)


def test_tables_from_states_need_every_state_and_a_rising_triangle():
    difference, sine, cosine = state_columns()
    with pytest.raises(MeasurementError):
        model.tables_from_states(difference[:-1], sine[:-1], cosine[:-1])
    flat = difference.copy()
    flat[300] = flat[299] if model.state_code(300)[1] < model.state_code(299)[1] else flat[301]
    with pytest.raises(MeasurementError):
        model.tables_from_states(flat, sine, cosine)


# RESIDUE FIT
RUNS = [(1 << 17, 128), (1 << 18, 64), (1 << 19, 32), (1 << 20, 32)]
SIZES = [8, 16, 32, 64]


def residue_case(rho_sine_shaper, rho_cosine_shaper, rho_load, glitch, output="sine", runs=RUNS):
    """A step record from the ideal tables with known shares; each share is a list over SIZES."""
    octant, code, steps = model.word_runs(runs)
    _, core, *_ = model.ideal_tables()
    table = core[:, :, 1 if output == "sine" else 2]
    sel, _, _ = model.decode(octant)
    from_cosine = sel == (1 if output == "sine" else 0)
    size = np.searchsorted(SIZES, steps)[1:]
    present = table[octant, code]
    sampled = present.copy()
    rho = np.where(from_cosine[1:], np.asarray(rho_cosine_shaper)[size], np.asarray(rho_sine_shaper)[size])
    sampled[1:] += rho * (table[octant[1:], code[:-1]] - present[1:])
    sampled[1:] += np.asarray(rho_load)[size] * (present[:-1] - present[1:])
    entry = np.flatnonzero(octant[1:] != octant[:-1]) + 1
    sampled[entry] += glitch[octant[entry]]
    return octant, code, steps, table, sampled, output


def test_word_runs_carry_the_phase_on():
    octant, code, steps = model.word_runs([(1 << 17, 3), (1 << 20, 2)])
    assert list(steps) == [0, 8, 8, 8, 64, 64]
    assert list(code) == [0, 8, 16, 24, 88, 127 - 24]
    assert list(octant) == [0, 0, 0, 0, 0, 1]
    with pytest.raises(MeasurementError):
        model.word_runs([(3 << 13, 4)])


def test_fit_residue_recovers_each_share_at_each_size_on_either_output():
    sine_shaper, cosine_shaper, load = [0.09, 0.10, 0.14, 0.25], [0.18, 0.21, 0.30, 0.45], [0.05, 0.05, 0.06, 0.08]
    for output in ("sine", "cosine"):
        sizes, *shares, glitch = model.fit_residue(*residue_case(sine_shaper, cosine_shaper, load, np.zeros(8), output))
        assert list(sizes) == SIZES
        for found, known in zip(shares, (sine_shaper, cosine_shaper, load)):
            assert np.allclose(found, known, atol=1e-6)
        assert np.allclose(glitch, 0.0, atol=1e-9)


def test_fit_residue_tells_the_shapers_and_the_sizes_apart_in_both_orders():
    _, sine_shaper, cosine_shaper, _, _ = model.fit_residue(
        *residue_case([0.18, 0.09, 0.36, 0.18], [0.09, 0.18, 0.18, 0.36], [0.05] * 4, np.zeros(8)))
    assert np.allclose(sine_shaper, [0.18, 0.09, 0.36, 0.18], atol=1e-6)
    assert np.allclose(cosine_shaper, [0.09, 0.18, 0.18, 0.36], atol=1e-6)


def test_fit_residue_finds_a_glitch_where_the_routing_holds():
    # entering octant 2 swaps no shaper, so its glitch can't be taken for a share
    glitch = np.zeros(8)
    glitch[2] = 5e-3
    _, sine_shaper, _, _, found = model.fit_residue(*residue_case([0.09] * 4, [0.18] * 4, [0.05] * 4, glitch))
    assert found[2] == pytest.approx(5e-3, rel=2e-2)
    assert np.allclose(sine_shaper, 0.09, atol=2e-3)


def test_fit_residue_keeps_the_sign_of_an_overshoot():
    _, sine_shaper, cosine_shaper, load, _ = model.fit_residue(
        *residue_case([-0.01] * 4, [-0.02, -0.02, 0.03, 0.04], [0.0] * 4, np.zeros(8)))
    assert np.allclose(sine_shaper, -0.01, atol=1e-6)
    assert np.allclose(cosine_shaper, [-0.02, -0.02, 0.03, 0.04], atol=1e-6)
    assert np.allclose(load, 0.0, atol=1e-6)


def test_fit_residue_needs_every_octant_entry_and_a_known_output():
    octant, code, steps, table, sampled, output = residue_case([0.02] * 4, [0.03] * 4, [0.0] * 4, np.zeros(8))
    with pytest.raises(MeasurementError):
        model.fit_residue(octant[:60], code[:60], steps[:60], table, sampled[:60], output)
    with pytest.raises(MeasurementError):
        model.fit_residue(octant, code, steps, table, sampled[:-1], output)
    with pytest.raises(MeasurementError):
        model.fit_residue(octant, code, steps[:-1], table, sampled, output)
    with pytest.raises(MeasurementError):
        model.fit_residue(octant, code, steps, table[:4], sampled, output)
    with pytest.raises(MeasurementError):
        model.fit_residue(octant, code, steps, table, sampled, "tangent")
    garbled = sampled.copy()
    garbled[40] = np.nan
    with pytest.raises(MeasurementError):
        model.fit_residue(octant, code, steps, table, garbled, output)


def test_fit_residue_needs_both_shapers_at_every_size():
    # two clocks of 64-code steps can't split the shapers from the loads at that size
    runs = [(1 << 17, 128), (1 << 20, 2)]
    with pytest.raises(MeasurementError):
        model.fit_residue(*residue_case([0.02] * 4, [0.03] * 4, [0.0] * 4, np.zeros(8), runs=runs))


def test_shares_between_sizes_are_linear_and_held_at_the_ends():
    assert model.shares_at(24, SIZES, [0.1, 0.2, 0.4, 0.8]) == pytest.approx(0.3)
    assert model.shares_at(2, SIZES, [0.1, 0.2, 0.4, 0.8]) == pytest.approx(0.1)
    assert model.shares_at(127, SIZES, [0.1, 0.2, 0.4, 0.8]) == pytest.approx(0.8)


# STEP SOURCES
def test_step_sources_change_after_each_clock_edge():
    text = model.state_sources(*model.sequence(1 << 17, 3), 62.5e-9, 1.8)
    line = next(line for line in text.splitlines() if line.startswith("vd3_level"))
    # state 1 (code 8) follows the edge at 31.25 ns, 0.5 ns later
    assert "3.175000e-08 0 3.195000e-08 1.8" in line
    line = next(line for line in text.splitlines() if line.startswith("vd4_level"))
    assert "9.425000e-08 0 9.445000e-08 1.8" in line


# RECORDS
def test_record_figures_of_a_known_tone():
    n = np.arange(256)
    sine = np.sin(2 * np.pi * 4 * n / 256) + 0.01 * np.sin(2 * np.pi * 12 * n / 256)
    sfdr, thd = model.record_figures(sine, 1 << 18)
    assert sfdr == pytest.approx(40.0, abs=1e-6)
    assert thd == pytest.approx(1.0, rel=1e-6)


def test_incoherent_record_fails():
    with pytest.raises(MeasurementError):
        model.cycles_in((1 << 18) + 1, 256)


def test_missing_or_short_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_samples(tmp_path / "none.txt", 4)
    (tmp_path / "short.txt").write_text("1 2\n3 4\n")
    with pytest.raises(MeasurementError):
        model.read_samples(tmp_path / "short.txt", 4)
    (tmp_path / "garbled.txt").write_text("1 2\n3 x\n")
    with pytest.raises(MeasurementError):
        model.read_samples(tmp_path / "garbled.txt", 2)


# THE MODEL IN ICARUS
def run_model(tmp_path, tables, word, count):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", f"-Prebquad_model_run.TABLES=\"{tables}\""]
                   + [str(source) for source in SOURCES], cwd=tmp_path, check=True)
    subprocess.run(["vvp", "-n", "model.vvp", f"+tw={word}", f"+samples={count}", "+out=record.txt"],
                   cwd=tmp_path, check=True, capture_output=True)
    return model.read_samples(tmp_path / "record.txt", count)


def test_model_with_ideal_tables_gives_the_fitted_spectrum(tmp_path):
    model.write_tables(tmp_path / "tables", *model.ideal_tables())
    sine, cosine = run_model(tmp_path, tmp_path / "tables", 1 << 18, 256)
    assert model.record_figures(sine, 1 << 18)[0] == pytest.approx(sampled_sfdr_dbc(), abs=0.01)
    assert np.max(np.abs(sine)) == pytest.approx(0.25 * 1.0015 * 0.9999, rel=0.01)


@pytest.mark.parametrize("word", [1 << 18, 3 << 17, 1 << 20])
def test_model_applies_each_residue_at_its_step_and_the_glitch(tmp_path, word):
    dac, core, *_ = model.ideal_tables()
    glitch = np.zeros((8, 2))
    glitch[2, 0] = 0.01
    sine_shaper = np.column_stack([[0.25, 0.3, 0.4, 0.6], np.zeros(4)])
    cosine_shaper = np.column_stack([[0.05, 0.1, 0.2, 0.35], np.zeros(4)])
    load = np.column_stack([[0.1, 0.12, 0.15, 0.2], np.zeros(4)])
    model.write_tables(tmp_path / "tables", dac, core, SIZES, sine_shaper, cosine_shaper, load, glitch)
    sine, cosine = run_model(tmp_path, tmp_path / "tables", word, 64)

    # the run skips 16 clocks, so its samples are states 16 .. 79 of phase n tw
    octant, code = model.sequence(word, 80)
    step = np.abs(np.diff(code))
    sel, _, _ = model.decode(octant)
    table = core[:, :, 1]
    present = table[octant, code]
    rho = np.where(sel[1:] == 1, model.shares_at(step, SIZES, cosine_shaper[:, 0]),
                   model.shares_at(step, SIZES, sine_shaper[:, 0]))
    expected = present.copy()
    expected[1:] += rho * (table[octant[1:], code[:-1]] - present[1:])
    expected[1:] += model.shares_at(step, SIZES, load[:, 0]) * (present[:-1] - present[1:])
    entry = np.flatnonzero(np.diff(octant) != 0) + 1
    expected[entry[octant[entry] == 2]] += 0.01
    assert np.allclose(sine, expected[16:], atol=1e-7)
    assert np.allclose(cosine, core[octant, code, 2][16:], atol=1e-7)


def test_tables_with_unordered_or_missing_sizes_fail(tmp_path):
    dac, core, *_ = model.ideal_tables()
    shares = np.zeros((2, 2))
    with pytest.raises(MeasurementError):
        model.write_tables(tmp_path, dac, core, [16, 8], shares, shares, shares, np.zeros((8, 2)))
    with pytest.raises(MeasurementError):
        model.write_tables(tmp_path, dac, core, [8, 16], shares, shares, np.zeros((1, 2)), np.zeros((8, 2)))


def test_model_stops_on_a_garbled_residue_table(tmp_path):
    model.write_tables(tmp_path / "tables", *model.ideal_tables())
    (tmp_path / "tables" / "residue.tab").write_text("2\n8 0 0 0 0 0 0\n")
    with pytest.raises(subprocess.CalledProcessError):
        run_model(tmp_path, tmp_path / "tables", 1 << 18, 8)
