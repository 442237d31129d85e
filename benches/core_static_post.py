import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rebquad.records import read_parameters, read_table  # noqa: E402
from rebquad.spectrum import MeasurementError  # noqa: E402
from rebquad.static import static_figures, tables_from_record  # noqa: E402


def read_tables(folder):
    table = read_table(folder / "core_static.dat", ["time", "sine", "cosine"])
    parameters = read_parameters(folder / "run.sp", ["tstart", "tstate"])
    return tables_from_record(table["time"], table["sine"], table["cosine"],
                              parameters["tstart"], parameters["tstate"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = static_figures(read_tables(folder))
    except MeasurementError as error:
        print(f"core_static_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
