"""Counts printed by the logic testbenches."""

import re

from rebquad.spectrum import MeasurementError

COUNT = re.compile(r"^(\w+): checks = (\d+), failures = (\d+)$")


def read_failures(text, bench):
    """Failures in the count line 'bench: checks = C, failures = F', which must appear once."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(f"{bench}: checks")]
    if not lines:
        raise MeasurementError(f"{bench} printed no count line")
    if len(lines) > 1:
        raise MeasurementError(f"{bench} printed {len(lines)} count lines")
    match = COUNT.match(lines[0])
    if not match or match.group(1) != bench:
        raise MeasurementError(f"{bench}: unparsed count line '{lines[0]}'")
    checks, failures = int(match.group(2)), int(match.group(3))
    if checks == 0:
        raise MeasurementError(f"{bench} made no checks")
    if failures > checks:
        raise MeasurementError(f"{bench} counted more failures than checks")
    return failures


def failure_lines(text, bench, count=5):
    """The first failures a testbench printed in full, for the log of a failed run."""
    return [line.strip() for line in text.splitlines()
            if line.startswith(f"{bench}: cycle")][:count]
