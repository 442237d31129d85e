import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rebquad.records import read_parameters, read_table  # noqa: E402
from rebquad.spectrum import MeasurementError  # noqa: E402
from rebquad.whole import figures  # noqa: E402

COLUMNS = ["time", "v(sin_p)", "v(sin_n)", "v(cos_p)", "v(cos_n)",
           "v(xdut.ref_c)", "v(xdut.tri)", "v(xdut.ref_s)"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = read_table(folder / "whole.dat", COLUMNS)
        parameters = read_parameters(folder / "run.sp", ["tclk", "tenable", "tstop"])
        result = figures(table, parameters)
    except MeasurementError as error:
        print(f"whole_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
