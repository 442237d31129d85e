import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rebquad.flow import flow_figures, read_make_variables  # noqa: E402
from rebquad.records import print_figures  # noqa: E402
from rebquad.spectrum import MeasurementError  # noqa: E402

FLOW = ROOT / "flow"
FOLDERS = ["LOG_DIR", "OBJECTS_DIR", "REPORTS_DIR", "RESULTS_DIR"]
LIBERTY = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}


def run(command, log, folder, environment=None):
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                    env=environment, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise MeasurementError(f"{command[0]} did not start: {error}") from None
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise MeasurementError(f"{Path(command[0]).name} failed with status {result.returncode}, "
                               f"see {log}:\n{tail}")


def flow_variables(folder, names):
    command = [str(FLOW / "run.sh"), str(folder)] + [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise MeasurementError(f"run.sh failed with status {result.returncode}: {result.stderr.strip()}")
    return read_make_variables(result.stdout, names)


def measure(folder):
    folder = folder.resolve()
    variables = flow_variables(folder, FOLDERS + list(LIBERTY.values()) + ["REBQUAD_SDC"])

    # Start afresh, because make doesn't rerun a stage when only config.mk changed.
    for name in FOLDERS:
        path = Path(variables[name])
        if folder not in path.parents:
            raise MeasurementError(f"the flow's {name} ({path}) lies outside {folder}")
        shutil.rmtree(path, ignore_errors=True)

    run([str(FLOW / "run.sh"), str(folder)], folder / "flow.log", folder)

    # STATIC TIMING, ONE CORNER AT A TIME
    reports = {}
    for corner, name in LIBERTY.items():
        reports[corner] = folder / f"sta_{corner}.rpt"
        reports[corner].unlink(missing_ok=True)
        environment = dict(os.environ,
                           REBQUAD_RESULTS=variables["RESULTS_DIR"],
                           REBQUAD_LIBERTY=variables[name],
                           REBQUAD_SDC=variables["REBQUAD_SDC"],
                           REBQUAD_REPORT=str(reports[corner]))
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "sta.tcl")],
            folder / f"sta_{corner}.log", folder, environment)

    return flow_figures(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt",
                        Path(variables["LOG_DIR"]) / "5_2_route.json",
                        reports["slow"], variables["SLOW_LIB_FILES"],
                        reports["fast"], variables["FAST_LIB_FILES"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return print_figures(lambda: measure(folder), "flow")


if __name__ == "__main__":
    sys.exit(main())
