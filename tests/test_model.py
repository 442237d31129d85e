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
def residue_case(rho_sine_shaper, rho_cosine_shaper, rho_load, glitch, output="sine"):
    octant, code = model.sequence(1 << 17, 145)
    _, core, _, _, _, _ = model.ideal_tables()
    table = core[:, :, 1 if output == "sine" else 2]
    sel, _, _ = model.decode(octant)
    from_cosine = sel == (1 if output == "sine" else 0)
    present = table[octant, code]
    sampled = present.copy()
    rho = np.where(from_cosine, rho_cosine_shaper, rho_sine_shaper)[1:]
    sampled[1:] += rho * (table[octant[1:], code[:-1]] - present[1:])
    sampled[1:] += rho_load * (present[:-1] - present[1:])
    entry = np.flatnonzero(octant[1:] != octant[:-1]) + 1
    sampled[entry] += glitch[octant[entry]]
    return octant, code, table, sampled, output


def test_fit_residue_recovers_each_share_on_either_output():
    for output in ("sine", "cosine"):
        found = model.fit_residue(*residue_case(0.09, 0.18, 0.05, np.zeros(8), output))
        assert found[:3] == (pytest.approx(0.09, abs=1e-6), pytest.approx(0.18, abs=1e-6),
                             pytest.approx(0.05, abs=1e-6))
        assert np.allclose(found[3], 0.0, atol=1e-9)


def test_fit_residue_tells_the_shapers_apart_in_both_orders():
    found = model.fit_residue(*residue_case(0.18, 0.09, 0.05, np.zeros(8)))
    assert found[:2] == (pytest.approx(0.18, abs=1e-6), pytest.approx(0.09, abs=1e-6))


def test_fit_residue_finds_a_glitch_where_the_routing_holds():
    # entering octant 2 swaps no shaper, so its glitch can't be taken for a share
    glitch = np.zeros(8)
    glitch[2] = 5e-3
    found = model.fit_residue(*residue_case(0.09, 0.18, 0.05, glitch))
    assert found[3][2] == pytest.approx(5e-3, rel=1e-2)
    assert found[0] == pytest.approx(0.09, abs=2e-3)


def test_fit_residue_keeps_the_sign_of_an_overshoot():
    found = model.fit_residue(*residue_case(-0.01, -0.02, 0.0, np.zeros(8)))
    assert found[:3] == (pytest.approx(-0.01, abs=1e-6), pytest.approx(-0.02, abs=1e-6), pytest.approx(0.0, abs=1e-6))


def test_fit_residue_needs_every_octant_entry_and_a_known_output():
    octant, code, table, sampled, output = residue_case(0.02, 0.03, 0.0, np.zeros(8))
    with pytest.raises(MeasurementError):
        model.fit_residue(octant[:60], code[:60], table, sampled[:60], output)
    with pytest.raises(MeasurementError):
        model.fit_residue(octant, code, table, sampled[:-1], output)
    with pytest.raises(MeasurementError):
        model.fit_residue(octant, code, table[:4], sampled, output)
    with pytest.raises(MeasurementError):
        model.fit_residue(octant, code, table, sampled, "tangent")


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


def test_model_applies_each_residue_and_the_glitch(tmp_path):
    dac, core, _, _, _, _ = model.ideal_tables()
    glitch = np.zeros((8, 2))
    glitch[2, 0] = 0.01
    model.write_tables(tmp_path / "tables", dac, core, (0.25, 0.0), (0.05, 0.0), (0.1, 0.0), glitch)
    sine, cosine = run_model(tmp_path, tmp_path / "tables", 1 << 18, 64)

    # the run skips 16 clocks, so its samples are states 16 .. 79 of phase n 2^18
    octant, code = model.sequence(1 << 18, 80)
    sel, _, _ = model.decode(octant)
    table = core[:, :, 1]
    present = table[octant, code]
    rho = np.where(sel == 1, 0.05, 0.25)[1:]
    expected = present.copy()
    expected[1:] += rho * (table[octant[1:], code[:-1]] - present[1:]) + 0.1 * (present[:-1] - present[1:])
    entry = np.flatnonzero(np.diff(octant) != 0) + 1
    expected[entry[octant[entry] == 2]] += 0.01
    assert np.allclose(sine, expected[16:], atol=1e-7)
    assert np.allclose(cosine, core[octant, code, 2][16:], atol=1e-7)
