import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rebquad.records import print_figures, read_parameters, read_table  # noqa: E402
from rebquad.spectrum import MeasurementError  # noqa: E402
from rebquad.step import residues  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    def compute():
        record = folder / "shaper_step.dat"
        if not record.is_file():
            raise MeasurementError(f"{record} is missing")
        columns = record.read_text().split("\n", 1)[0].split()
        table = read_table(record, columns)
        parameters = read_parameters(folder / "run.sp", ["tfirst", "tstep", "vdd"])
        return residues(table, parameters["tfirst"], parameters["tstep"], parameters["vdd"])

    return print_figures(compute, "shaper_step_post")


if __name__ == "__main__":
    sys.exit(main())
