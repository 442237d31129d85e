import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from rebquad import model  # noqa: E402
from rebquad.records import print_figures, read_parameters, read_table  # noqa: E402
from rebquad.spectrum import MeasurementError  # noqa: E402
from rebquad.whole import figures as whole_figures  # noqa: E402

TCLK = 62.5e-9
WORD = 1 << 18                          # fclk/64, the whole-circuit bench's tone
WORD_ALL_BITS = 1 << 14                 # one code a clock, so every DAC bit switches
# Runs of 8, 16, 32 and 64-code steps, each a whole period or more, so that every size
# enters every octant.
STEP_RUNS = [(1 << 17, 128), (1 << 18, 64), (1 << 19, 32), (1 << 20, 32)]
SOURCES = [ROOT / "model" / "rebquad_model_run.sv", ROOT / "model" / "rebquad_model.sv",
           ROOT / "rtl" / "rebquad_logic.sv"]
ERROR = re.compile(r"error", re.IGNORECASE)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


# DECKS
def render(template, folder):
    """A deck of the project with the run's models and cells, written into the run folder."""
    lines = template.read_text().splitlines()
    header = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    deck = folder / template.name
    deck.write_text("\n".join([lines[0]] + header) + "\n" + body + "\n")
    return deck


def run(command, folder, log, minutes):
    try:
        with open(folder / log, "w") as output:
            result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{' '.join(map(str, command))} ran past {minutes} minutes") from None
    except FileNotFoundError:
        raise MeasurementError(f"{command[0]} is not installed") from None
    text = (folder / log).read_text()
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return text


def simulate(template, folder, minutes):
    deck = render(template, folder)
    text = run(["ngspice", "-b", deck.name], folder, deck.stem + ".log", minutes)
    wrong = [line for line in text.splitlines() if ERROR.search(line)]
    if wrong:
        raise MeasurementError(f"{deck.name}: {wrong[0].strip()}")


# REAL-NUMBER MODEL
def run_model(folder, tables, word, count, name):
    binary = folder / "model.vvp"
    if not binary.exists():
        run(["iverilog", "-g2012", "-o", binary.name, f"-Prebquad_model_run.TABLES=\"{tables}\""]
            + [str(source) for source in SOURCES], folder, "model_build.log", 2)
    record = folder / f"{name}.txt"
    run(["vvp", "-n", binary.name, f"+tw={word}", f"+samples={count}", f"+out={record.name}"],
        folder, f"{name}.log", 5)
    return model.read_samples(record, count)


def run_states(folder, octant, code, maximum_step):
    """Transistor outputs over one clock of each state, with the deck's levels written first."""
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    high = float(os.environ.get("SIGNOFF_DVDD", os.environ["SIGNOFF_VDD"]))
    stop = TCLK / 2 + len(octant) * TCLK
    (folder / "levels.spice").write_text(
        f".csparam tstop = {stop:.6e}\n.csparam tmax = {maximum_step:.3e}\n"
        + model.state_sources(octant, code, TCLK, high))
    simulate(ROOT / "benches" / "model" / "states.sp", folder, 20)
    return read_table(folder / "states.dat", ["time", "sine", "cosine", "difference"])


def characterise(folder):
    """Tables of every block: settled outputs of all states, then the residue of each step."""
    # A DC sweep of the states needs gmin stepping at almost every point, so each state
    # is held for one clock instead and read just before the next edge. A 20 ns maximum
    # step moves the settled outputs by less than 30 uV.
    octant, code = model.sequence(WORD_ALL_BITS, model.STATES)
    record = run_states(folder / "static", octant, code, 20e-9)
    ends = TCLK / 2 + TCLK * np.arange(model.STATES) + model.EDGE_DELAY - 2e-9
    settled = {name: np.interp(ends, record["time"], record[name]) for name in ("difference", "sine", "cosine")}
    dac, core, by_code = model.tables_from_states(settled["difference"], settled["sine"], settled["cosine"])

    octant, code, steps = model.word_runs(STEP_RUNS)
    record = run_states(folder / "step", octant, code, 2e-9)
    instants = TCLK * np.arange(1, octant.size)
    if instants[-1] > record["time"][-1]:
        raise MeasurementError("the step record ends before its last state")
    fits = []
    for column, output in ((1, "sine"), (2, "cosine")):
        sampled = np.interp(instants, record["time"], record[output])
        fits.append(model.fit_residue(octant[1:], code[1:], steps[1:], core[:, :, column], sampled, output))
    (sizes, *_), (cosine_sizes, *_) = fits
    if not np.array_equal(sizes, cosine_sizes):
        raise MeasurementError("the two outputs' fits hold different step sizes")
    # each share as (size, output), the glitch as (octant, output)
    rho_sine_shaper, rho_cosine_shaper, rho_load, glitch = (
        np.column_stack([fits[0][part], fits[1][part]]) for part in (1, 2, 3, 4))
    tables = folder / "tables"
    model.write_tables(tables, dac, core, sizes, rho_sine_shaper, rho_cosine_shaper, rho_load, glitch)
    return tables, by_code, sizes, rho_sine_shaper, rho_cosine_shaper, rho_load, glitch


# FIGURES
def compute(folder):
    tables, by_code, sizes, rho_sine_shaper, rho_cosine_shaper, rho_load, glitch = characterise(folder)
    inl = model.inl_lsb(by_code.mean(axis=0))

    count = 4 * 64
    sine, _ = run_model(folder, tables, WORD, count, "model_fclk64")
    model_sfdr, model_thd = model.record_figures(sine, WORD)
    sine, _ = run_model(folder, tables, WORD_ALL_BITS, 1024, "model_tw14")
    sfdr_all_bits, _ = model.record_figures(sine, WORD_ALL_BITS)

    whole = folder / "whole"
    whole.mkdir(exist_ok=True)
    (whole / ".spiceinit").write_text(SPICEINIT)
    simulate(ROOT / "benches" / "whole.sp", whole, 30)
    table = read_table(whole / "whole.dat", ["time", "v(sin_p)", "v(sin_n)", "v(cos_p)", "v(cos_n)",
                                               "v(xdut.ref_c)", "v(xdut.tri)", "v(xdut.ref_s)"])
    parameters = read_parameters(whole / "whole.sp", ["tclk", "tenable", "tstop", "tw"])
    if parameters["tw"] != WORD:
        raise MeasurementError(f"the whole bench runs tw = {parameters['tw']:g}, not fclk/64")
    transistor_sfdr = whole_figures(table, parameters)["sine_sfdr_dbc"]

    result = {
        "sfdr_delta_db": model_sfdr - transistor_sfdr,
        "model_sfdr_dbc": model_sfdr,
        "transistor_sfdr_dbc": transistor_sfdr,
        "thd_pct": model_thd,
        "inl_max_lsb": float(np.max(np.abs(inl))),
        "sfdr_tw14_dbc": sfdr_all_bits,
    }
    # each shaper's share on the output it feeds while sel is low
    for number, size in enumerate(sizes):
        result[f"rho_sine_shaper_{size}"] = rho_sine_shaper[number, 0]
        result[f"rho_cosine_shaper_{size}"] = rho_cosine_shaper[number, 1]
        result[f"rho_load_sine_{size}"] = rho_load[number, 0]
        result[f"rho_load_cosine_{size}"] = rho_load[number, 1]
    result["glitch_max_mv"] = 1e3 * float(np.max(np.abs(glitch)))
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"):
        if name not in os.environ:
            print(f"model: {name} is not set", file=sys.stderr)
            return 1
    return print_figures(lambda: compute(folder), "model")


if __name__ == "__main__":
    sys.exit(main())
