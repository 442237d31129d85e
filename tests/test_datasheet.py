import re
from pathlib import Path

from rebquad.datasheet import TYPICAL_PEAK_V

README = Path(__file__).resolve().parents[1] / "README.md"


def test_readme_states_the_peak_that_peak_ratio_divides_by():
    match = re.search(r"typical differential sine peak is ([0-9.]+) mV", README.read_text())
    assert match, "README must state the typical differential sine peak"
    assert float(match.group(1)) / 1e3 == TYPICAL_PEAK_V
