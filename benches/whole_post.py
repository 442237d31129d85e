import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rebquad.records import print_figures, read_parameters, read_table  # noqa: E402
from rebquad.whole import figures  # noqa: E402

COLUMNS = ["time", "v(sin_p)", "v(sin_n)", "v(cos_p)", "v(cos_n)",
           "v(xdut.ref_c)", "v(xdut.tri)", "v(xdut.ref_s)"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    def compute():
        table = read_table(folder / "whole.dat", COLUMNS)
        parameters = read_parameters(folder / "run.sp", ["tclk", "tenable", "tstop", "tw"])
        return figures(table, parameters)

    return print_figures(compute, "whole_post")


if __name__ == "__main__":
    sys.exit(main())
