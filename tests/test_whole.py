import numpy as np
import pytest

from rebquad import shaper
from rebquad.datasheet import TYPICAL_PEAK_V
from rebquad.records import read_parameters, read_table
from rebquad.spectrum import MeasurementError
from rebquad.whole import figures

TCLK = 62.5e-9
ENABLE = 1e-6
STOP = 24.01e-6


def synthetic_table(gain_cos=1.0, cos_sign=1.0, ref_tau=0.3e-6, tri_tau=3e-9, swap=False, wake_tau=0.2e-6,
                    crest_gain=1.0, crest_cut=np.inf, steps=64):
    """A record like the whole bench's: ideal dual shaper stepping each clock."""
    time = np.arange(0.0, STOP, 0.25e-9)
    edges = TCLK / 2 + TCLK * np.arange(int(STOP / TCLK) + 1)
    step = np.searchsorted(edges, time, side="right") - 1
    running = edges[np.clip(step, 0, None)] >= ENABLE
    count = np.where(running & (step >= 0), step - int(np.ceil((ENABLE - TCLK / 2) / TCLK)) + 1, 0)
    theta = 2 * np.pi * (count % steps) / steps + np.pi / 1024
    sin_out, cos_out = shaper.octant_outputs(theta)
    # the sine's crests come from the cosine shaper wherever the logic sets sel
    octant = (count % steps) // (steps // 8)
    sel = ((octant >> 1) ^ octant) & 1 == 1
    # crest_cut is a fraction of the crest's own height, c(0.5 / 256)
    level = crest_cut * shaper.cosine_segment(0.5 / 256)
    sin_out = np.where(sel, crest_gain * np.clip(sin_out, -level, level), sin_out)
    if swap:
        sin_out, cos_out = cos_out, sin_out
    envelope = np.where(time > ENABLE, 1 - np.exp(-(time - ENABLE) / wake_tau), 0.0)
    sine = TYPICAL_PEAK_V * envelope * sin_out
    cosine = cos_sign * gain_cos * TYPICAL_PEAK_V * envelope * cos_out
    ref_c = np.where(time > ENABLE, 0.25 * (1 - np.exp(-(time - ENABLE) / ref_tau)), 0.0)
    ramp = 0.488 * ((np.where(running, count, 0) % steps) / steps)
    since = time - edges[np.clip(step, 0, None)]
    previous = 0.488 * ((np.where(running, count - 1, 0) % steps) / steps)
    tri = 0.256 + ramp + (previous - ramp) * np.exp(-since / tri_tau)
    return {
        "time": time,
        "v(sin_p)": 0.3 + sine / 2, "v(sin_n)": 0.3 - sine / 2,
        "v(cos_p)": 0.3 + cosine / 2, "v(cos_n)": 0.3 - cosine / 2,
        "v(xdut.ref_c)": ref_c, "v(xdut.tri)": tri, "v(xdut.ref_s)": np.full(time.size, 0.256),
    }


PARAMETERS = {"tclk": TCLK, "tenable": ENABLE, "tstop": STOP, "tw": 1 << 18}


def test_ideal_record_gives_the_fit_figures():
    result = figures(synthetic_table(), PARAMETERS)
    assert result["sine_sfdr_dbc"] == pytest.approx(67.9, abs=0.3)
    assert result["peak_ratio"] == pytest.approx(1.0, abs=0.01)
    assert result["phase_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert result["amplitude_mismatch_pct"] == pytest.approx(0.0, abs=0.05)
    assert result["settle_error_pct"] < 0.1
    # V(ref_c) is read once a clock, so the start time is known to one period
    assert result["ref_start_us"] == pytest.approx(0.3 * np.log(100), abs=0.07)
    assert result["tri_tau_ns"] == pytest.approx(3.0, rel=0.05)
    assert abs(result["clip_pct"]) < 0.5


def test_tuning_word_sets_the_steps_of_a_period():
    result = figures(synthetic_table(steps=32), dict(PARAMETERS, tw=1 << 19))
    assert result["sine_sfdr_dbc"] == pytest.approx(shaper.sampled_sfdr_dbc(32), abs=0.3)
    assert result["sine_sfdr_dbc"] < figures(synthetic_table(), PARAMETERS)["sine_sfdr_dbc"] - 3.0
    assert result["peak_ratio"] == pytest.approx(1.0, abs=0.01)
    assert result["phase_error_deg"] == pytest.approx(0.0, abs=0.05)
    assert result["settle_error_pct"] < 0.1
    assert "clip_pct" not in result
    # a record of 32 steps a period read as 64 puts its samples off the fold's states
    with pytest.raises(MeasurementError):
        figures(synthetic_table(steps=32), PARAMETERS)


@pytest.mark.parametrize("word", [0, 3 << 17, 1 << 22])
def test_tuning_word_that_gives_no_whole_period_fails(word):
    with pytest.raises(MeasurementError):
        figures(synthetic_table(), dict(PARAMETERS, tw=word))


@pytest.mark.parametrize("crest_gain", [1.0175, 0.9825])
def test_clipping_reads_through_the_shapers_gain_step(crest_gain):
    assert abs(figures(synthetic_table(crest_gain=crest_gain), PARAMETERS)["clip_pct"]) < 0.1
    result = figures(synthetic_table(crest_gain=crest_gain, crest_cut=0.98), PARAMETERS)
    assert result["clip_pct"] == pytest.approx(2.0, abs=0.1)


def test_largest_spur_order():
    # the ideal fold's largest spur at fclk/64 is the eleventh harmonic
    assert figures(synthetic_table(), PARAMETERS)["sine_spur_order"] == 11.0
    table = synthetic_table()
    for name, sign in (("v(sin_p)", 1.0), ("v(sin_n)", -1.0)):
        table[name] = table[name] + sign * 0.01 * np.sin(2 * np.pi * 2 * table["time"] / (64 * TCLK))
    assert figures(table, PARAMETERS)["sine_spur_order"] == 2.0


def test_cosine_sign_and_gain_show():
    result = figures(synthetic_table(gain_cos=1.03, cos_sign=-1.0), PARAMETERS)
    assert abs(result["phase_error_deg"]) == pytest.approx(180.0, abs=0.1)
    assert result["amplitude_mismatch_pct"] == pytest.approx(3.0, abs=0.05)


def test_swapped_outputs_give_minus_180():
    result = figures(synthetic_table(swap=True), PARAMETERS)
    assert abs(result["phase_error_deg"]) == pytest.approx(180.0, abs=0.1)


def test_slow_reference_shows_in_start():
    result = figures(synthetic_table(ref_tau=1.0e-6), PARAMETERS)
    assert result["ref_start_us"] == pytest.approx(np.log(100), abs=0.07)


def test_switching_glitch_between_samples_does_not_count():
    table = synthetic_table()
    time = table["time"]
    since_edge = (time - TCLK / 2) % TCLK
    table["v(xdut.ref_c)"] = table["v(xdut.ref_c)"] * (1 + 0.05 * (since_edge < 2e-9) * (time > 3e-6))
    result = figures(table, PARAMETERS)
    assert result["ref_start_us"] == pytest.approx(0.3 * np.log(100), abs=0.07)


def test_slow_wake_shows_in_settling():
    # The sine's first crest counted lies exactly 3 us after enable, where e^-3 = 5 %.
    result = figures(synthetic_table(wake_tau=1.0e-6), PARAMETERS)
    assert result["settle_error_pct"] == pytest.approx(100 * np.exp(-3.0), rel=0.2)
    assert result["settle_error_pct"] > 3.5


def test_ideal_record_has_flat_common_mode_and_no_wake_overshoot():
    result = figures(synthetic_table(), PARAMETERS)
    assert result["cm_step_mv"] == pytest.approx(0.0, abs=1e-6)
    assert 0.9 < result["wake_peak_ratio"] <= 1.0 + 1e-9


@pytest.mark.parametrize("sine_step, cosine_step", [(0.02, 0.05), (0.05, 0.02)])
def test_common_mode_step_takes_the_worse_pair(sine_step, cosine_step):
    table = synthetic_table()
    octant = np.floor((table["time"] - TCLK / 2) / (8 * TCLK)) % 2
    for name, step in (("sin", sine_step), ("cos", cosine_step)):
        table[f"v({name}_p)"] = table[f"v({name}_p)"] + step * octant
        table[f"v({name}_n)"] = table[f"v({name}_n)"] + step * octant
    result = figures(table, PARAMETERS)
    assert result["cm_step_mv"] == pytest.approx(50.0, rel=1e-6)


@pytest.mark.parametrize("pair", ["sin", "cos"])
def test_wake_overshoot_shows_on_either_pair(pair):
    table = synthetic_table()
    time = table["time"]
    boost = 1.0 + 1.5 * ((time > ENABLE) & (time < ENABLE + 0.5e-6))
    table[f"v({pair}_p)"] = 0.3 + (table[f"v({pair}_p)"] - 0.3) * boost
    table[f"v({pair}_n)"] = 0.3 + (table[f"v({pair}_n)"] - 0.3) * boost
    result = figures(table, PARAMETERS)
    assert result["wake_peak_ratio"] > 1.5
    assert result["wake_peak_ratio"] < 2.5 + 1e-9


def test_short_record_fails():
    table = synthetic_table()
    short = {name: values[: values.size // 2] for name, values in table.items()}
    with pytest.raises(MeasurementError):
        figures(short, PARAMETERS)


def test_data_file_reading(tmp_path):
    path = tmp_path / "whole.dat"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 1.5 2.5\n 2e-9 2 3\n")
    table = read_table(path, ["time", "v(b)"])
    assert table["v(b)"][1] == 2.5
    with pytest.raises(MeasurementError):
        read_table(path, ["time", "v(c)"])
    path.write_text(" time v(a)\n 0 1\n 1e-9 garbage\n 2e-9 2\n")
    with pytest.raises(MeasurementError):
        read_table(path, ["time", "v(a)"])
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.dat", ["time"])


def test_deck_parameters(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.param tclk=62.5n\n.param tenable=1u\n.param tstop=25.01u\n")
    values = read_parameters(deck, ["tclk", "tenable", "tstop"])
    assert values["tclk"] == pytest.approx(62.5e-9)
    assert values["tstop"] == pytest.approx(25.01e-6)
    deck.write_text("title\n.param tclk=62.5n\n")
    with pytest.raises(MeasurementError):
        read_parameters(deck, ["tclk", "tenable"])


def test_final_window_ends_on_the_last_whole_period():
    from rebquad.whole import final_window
    first, count, period = final_window(PARAMETERS)
    assert count == 256
    assert first + (count - 1) * period == pytest.approx(24.0e-6)
    first, count, period = final_window(dict(PARAMETERS, tw=1 << 19))
    assert count == 128
    assert first + (count - 1) * period == pytest.approx(24.0e-6)
    with pytest.raises(MeasurementError):
        final_window({"tclk": TCLK, "tstop": 10e-6, "tw": 1 << 14})


def test_figures_are_printed_or_the_run_fails(capsys):
    from rebquad.records import print_figures
    assert print_figures(lambda: {"sine_sfdr_dbc": 49.25, "cm_step_mv": 2.5}, "bench") == 0
    assert capsys.readouterr().out == "sine_sfdr_dbc = 49.25\ncm_step_mv = 2.5\n"

    def broken():
        raise MeasurementError("whole.dat is missing")

    assert print_figures(broken, "bench") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "whole.dat is missing" in captured.err
