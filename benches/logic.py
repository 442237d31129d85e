import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rebquad.logic import failure_lines, read_failures  # noqa: E402
from rebquad.model import ideal_tables, write_tables  # noqa: E402
from rebquad.records import print_figures  # noqa: E402
from rebquad.spectrum import MeasurementError  # noqa: E402

SOURCES = [ROOT / "model/rebquad_model.sv", ROOT / "rtl/rebquad_logic.sv"]
LOGIC_TB = "rebquad_logic_tb"
RESET_TB = "rebquad_reset_tb"
BUILD_SECONDS = 300
RUN_SECONDS = 60


def run(command, folder, log, seconds):
    """Runs a tool in the run folder with its output to a log; any failure raises."""
    name = Path(command[0]).name
    # The tool runs in its own process group, so that a timeout also stops the
    # compilers that make starts under Verilator.
    process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=seconds)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise MeasurementError(f"{name} timed out after {seconds} s (log {folder / log})") from None
    (folder / log).write_text(output)
    if process.returncode != 0:
        tail = " / ".join(output.strip().splitlines()[-3:])
        raise MeasurementError(f"{name} failed with status {process.returncode} (log {folder / log}): {tail}")
    return output


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError(f"{name} is not on the PATH")
    return path


def logic_bench(folder, tables):
    objects = folder / f"{LOGIC_TB}_obj"
    shutil.rmtree(objects, ignore_errors=True)
    run([tool("verilator"), "--binary", "--timing", "-j", "1",
         "--top-module", LOGIC_TB, f'-GTABLES="{tables}"', "--Mdir", str(objects), "-o", LOGIC_TB,
         str(ROOT / f"tb/{LOGIC_TB}.sv"), *map(str, SOURCES)],
        folder, f"{LOGIC_TB}.build.log", BUILD_SECONDS)
    return run([str(objects / LOGIC_TB)], folder, f"{LOGIC_TB}.log", RUN_SECONDS)


def reset_bench(folder, tables):
    image = folder / f"{RESET_TB}.vvp"
    image.unlink(missing_ok=True)
    run([tool("iverilog"), "-g2012", "-o", str(image), "-s", RESET_TB, f'-P{RESET_TB}.TABLES="{tables}"',
         str(ROOT / f"tb/{RESET_TB}.sv"), *map(str, SOURCES)],
        folder, f"{RESET_TB}.build.log", BUILD_SECONDS)
    return run([tool("vvp"), "-n", str(image)], folder, f"{RESET_TB}.log", RUN_SECONDS)


def figures(folder):
    folder = folder.resolve()
    for name in ("verilator", "iverilog", "vvp"):
        tool(name)
    if '"' in str(folder):
        raise MeasurementError(f"the run folder {folder} holds a double quote")
    write_tables(folder, *ideal_tables())
    logs = {LOGIC_TB: logic_bench(folder, folder), RESET_TB: reset_bench(folder, folder)}
    total = 0
    for bench, text in logs.items():
        failures = read_failures(text, bench)
        if failures:
            print(f"logic: {bench} counted {failures} failures, the first of them:", file=sys.stderr)
            for line in failure_lines(text, bench):
                print(f"  {line}", file=sys.stderr)
        total += failures
    return {"failures": total}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return print_figures(lambda: figures(folder), "logic")


if __name__ == "__main__":
    sys.exit(main())
