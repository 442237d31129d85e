import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rebquad.spectrum import MeasurementError  # noqa: E402
from rebquad.yield_report import write  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="doc/yield.md from whole-bench mismatch runs")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--record", required=True, help="commit and dirty flag written when the runs started")
    parser.add_argument("--output", required=True)
    parser.add_argument("runs", nargs="+", metavar="CORNER=FOLDER")
    arguments = parser.parse_args()

    folders = []
    for run in arguments.runs:
        corner, _, folder = run.partition("=")
        if not corner or not folder:
            parser.error(f"'{run}' is not CORNER=FOLDER")
        folders.append((corner, folder))
    try:
        write(folders, arguments.samples, arguments.command, arguments.record, arguments.output)
    except MeasurementError as error:
        print(f"yield_report: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
