import pytest

from rebquad.logic import failure_lines, read_failures
from rebquad.spectrum import MeasurementError

CLEAN = """\
rebquad_logic_tb: 0 sign and octant checks skipped
rebquad_logic_tb: checks = 14316, failures = 0
- tb/rebquad_logic_tb.sv:254: Verilog $finish
- Verilator: $finish at 895us; walltime 0.014 s; speed 64.592 ms/s
"""

FAILED = """\
rebquad_reset_tb: cycle 12, after the rising edge: rst_n 1 en 1 tw 040000, d xxxxxxx sel x neg_sin x neg_cos x, model d xxxxxxx sel x neg_sin x neg_cos x
rebquad_reset_tb: cycle 13, after the falling edge: rst_n 1 en 1 tw 040000, d xxxxxxx sel x neg_sin x neg_cos x, model d xxxxxxx sel x neg_sin x neg_cos x
rebquad_reset_tb: checks = 8054, failures = 37
/work/main/tb/rebquad_reset_tb.sv:147: $finish called at 189421875 (1ps)
"""


def test_clean_log_counts_no_failure():
    assert read_failures(CLEAN, "rebquad_logic_tb") == 0


def test_failures_are_counted_and_shown():
    assert read_failures(FAILED, "rebquad_reset_tb") == 37
    lines = failure_lines(FAILED, "rebquad_reset_tb")
    assert len(lines) == 2
    assert lines[0].startswith("rebquad_reset_tb: cycle 12,")


@pytest.mark.parametrize("text", [
    "",
    CLEAN.replace("checks = 14316, failures = 0\n", ""),
    CLEAN.replace("failures = 0", "failures = x"),
    CLEAN.replace("failures = 0", "failures = -1"),
    CLEAN.replace(", failures = 0", ""),
    CLEAN.replace("checks = 14316", "checks = 0"),
    CLEAN + "rebquad_logic_tb: checks = 14316, failures = 0\n",
])
def test_missing_or_garbled_count_raises(text):
    with pytest.raises(MeasurementError):
        read_failures(text, "rebquad_logic_tb")


def test_count_line_of_another_bench_is_not_taken():
    with pytest.raises(MeasurementError):
        read_failures(FAILED, "rebquad_logic_tb")
