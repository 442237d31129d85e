import re
from pathlib import Path

from rebquad.datasheet import TYPICAL_PEAK_V

README = Path(__file__).resolve().parents[1] / "README.md"


def test_readme_states_the_peak_that_peak_ratio_divides_by():
    match = re.search(r"typical differential sine peak is ([0-9.]+) mV", README.read_text())
    assert match, "README must state the typical differential sine peak"
    assert float(match.group(1)) / 1e3 == TYPICAL_PEAK_V


# DATASHEET TABLES
import pytest  # noqa: E402

from rebquad import datasheet  # noqa: E402
from rebquad.spectrum import MeasurementError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_spread_takes_tt_as_typical_in_either_order(tmp_path):
    for text in ("sine_sfdr,tt,49,dBc,x\nsine_sfdr,slow_cold,43,dBc,x\nsine_sfdr,fast_hot,42,dBc,x\n",
                 "sine_sfdr,fast_hot,42,dBc,x\nsine_sfdr,tt,49,dBc,x\nsine_sfdr,slow_cold,43,dBc,x\n"):
        values = datasheet.read_values(values_file(tmp_path, text))
        least, typical, greatest, _ = datasheet.spread(values, "sine_sfdr")
        assert (least, typical, greatest) == (42, 49, 49)


def test_spread_takes_tt_devices_as_typical_at_a_rows_own_supply(tmp_path):
    rows = ["sine_sfdr_low_supply_hot,tt dvdd=1.62 temp=85 vdd=1.62,31,dBc,x\n",
            "sine_sfdr_low_supply_hot,slow_cold dvdd=1.62 temp=85 vdd=1.62,28,dBc,x\n",
            "sine_sfdr_low_supply_hot,fast_hot dvdd=1.62 temp=85 vdd=1.62,25,dBc,x\n"]
    for text in ("".join(rows), "".join(reversed(rows))):
        values = datasheet.read_values(values_file(tmp_path, text))
        assert datasheet.spread(values, "sine_sfdr_low_supply_hot")[:3] == (25, 31, 31)


def test_spread_of_samples_uses_the_median_and_scales(tmp_path):
    text = "".join(f"amplitude_mismatch,tt sample {n},{value},%,x\n" for n, value in enumerate([0.3, -0.5, 0.1], 1))
    values = datasheet.read_values(values_file(tmp_path, text))
    assert datasheet.spread(values, "amplitude_mismatch", 2.0)[:3] == (-1.0, 0.2, 0.6)


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.read_values(tmp_path / "none.csv")
    with pytest.raises(MeasurementError):
        datasheet.read_values(values_file(tmp_path, "sine_sfdr,tt,forty,dBc,x\n"))
    (tmp_path / "bad.csv").write_text("name,value\nsine_sfdr,49\n")
    with pytest.raises(MeasurementError):
        datasheet.read_values(tmp_path / "bad.csv")
    values = datasheet.read_values(values_file(tmp_path, "sine_sfdr,tt,49,dBc,x\n"))
    with pytest.raises(MeasurementError):
        datasheet.spread(values, "peak_ratio")


def cells(tmp_path, bench, where, drawn):
    folder = tmp_path / "spec" / bench / where
    folder.mkdir(parents=True)
    text = "".join(f"* {cell}, extracted by the project\n.subckt {cell}\n.ends\n" for cell in drawn)
    (folder / "cells.spice").write_text(text + "* rebquad_dac\n.subckt rebquad_dac\n.ends\n")


def test_source_follows_the_cells_each_run_simulated(tmp_path):
    cells(tmp_path, "whole", "tt", datasheet.CORE)
    cells(tmp_path, "dac_step", "tt", [])
    cells(tmp_path, "shaper_dc", "tt", datasheet.CORE[:1])
    assert datasheet.netlist_source(tmp_path, "whole", "tt") == "extracted"
    assert datasheet.netlist_source(tmp_path, "dac_step", "tt") == "schematic"
    assert datasheet.netlist_source(tmp_path, "model", "tt") == "model"
    with pytest.raises(MeasurementError):
        datasheet.netlist_source(tmp_path, "shaper_dc", "tt")
    with pytest.raises(MeasurementError):
        datasheet.netlist_source(tmp_path, "whole", "fast_hot")


def test_source_of_a_run_at_a_rows_own_supply(tmp_path):
    cells(tmp_path, "whole", "fast_hot_dvdd_1.62_temp_85_vdd_1.62", datasheet.CORE)
    assert datasheet.netlist_source(tmp_path, "whole", "fast_hot dvdd=1.62 temp=85 vdd=1.62") == "extracted"
    with pytest.raises(MeasurementError):
        datasheet.netlist_source(tmp_path, "whole", "tt dvdd=1.62 temp=85 vdd=1.62")


def test_sweep_table_finds_the_least_sfdr_and_lists_a_failure(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("# generated\ncorner,tw,f0_hz,sfdr_dbc,thd_pct,status\n"
                    "tt,1024,976.5,55.0,0.1,ok\ntt,2048,1953,47.5,0.2,ok\ntt,4096,3906,50.0,0.2,ok\n"
                    "slow_cold,4096,3906,44.0,0.2,ok\nslow_cold,1024,976.5,46.0,0.2,ok\n"
                    "fast_hot,,,,,failed: no tables\n")
    table = datasheet.sweep_rows(path)
    assert "| tt | 3 | 47.5 | 1953 | 55.0 |" in table
    assert "| slow_cold | 2 | 44.0 | 3906 | 46.0 |" in table
    assert "| fast_hot | failed |" in table


# RUN LABEL
CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


@pytest.mark.parametrize("configuration, outcome", [
    ("signoff/rebquad.toml", "SIGNOFF OPEN, not signed off"),
    ("signoff/rebquad_core.toml", "SIGNOFF FAIL, not signed off"),
])
def test_run_label_reads_each_verdict_through_make_chatter(configuration, outcome):
    label = datasheet.run_label(CASES / "ci_make_chatter.log", configuration)
    assert label == f"the sign-off run of {configuration} by .ci/run on commit e13ee68 ({outcome})"
    assert "/work" not in label and "make" not in label


def edited_log(tmp_path, old, new):
    path = tmp_path / "ci.log"
    path.write_text((CASES / "ci_make_chatter.log").read_text().replace(old, new))
    return path


@pytest.mark.parametrize("old, new", [
    ("ci: commit e13ee68\n", ""),
    ("ci: commit e13ee68\n", "ci: commit e13ee68\nci: commit 074988a\n"),
    ("ci: signoff run signoff/rebquad.toml\n", ""),
    ("SIGNOFF OPEN rebquad (", "partial line rebquad ("),
    ("SIGNOFF OPEN rebquad (", "SIGNOFF OPEN rebquad_core ("),
    ("SIGNOFF OPEN rebquad (", "SIGNOFF MAYBE rebquad ("),
])
def test_run_label_fails_on_missing_or_garbled_log(tmp_path, old, new):
    with pytest.raises(MeasurementError):
        datasheet.run_label(edited_log(tmp_path, old, new), "signoff/rebquad.toml")
    with pytest.raises(MeasurementError):
        datasheet.run_label(tmp_path / "none.log", "signoff/rebquad.toml")


def test_sheet_names_the_run_from_the_log(tmp_path):
    template = tmp_path / "template.md"
    template.write_text("Figures in this sheet come from {{run}}.\n")
    with pytest.raises(MeasurementError):
        datasheet.write(template, tmp_path, ["signoff/rebquad.toml"], tmp_path / "sweep.csv", "unused",
                        tmp_path / "sheet.md", log=tmp_path / "none.log")
