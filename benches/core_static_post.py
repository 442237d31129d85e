import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rebquad.records import print_figures, read_parameters, read_table  # noqa: E402
from rebquad.static import static_figures, tables_from_record  # noqa: E402


def read_tables(folder):
    table = read_table(folder / "core_static.dat", ["time", "sine", "cosine"])
    parameters = read_parameters(folder / "run.sp", ["tstart", "tstate"])
    return tables_from_record(table["time"], table["sine"], table["cosine"],
                              parameters["tstart"], parameters["tstate"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return print_figures(lambda: static_figures(read_tables(folder)), "core_static_post")


if __name__ == "__main__":
    sys.exit(main())
