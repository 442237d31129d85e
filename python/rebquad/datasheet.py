"""Datasheet values that the benches divide by, and the datasheet's tables from a sign-off run."""

import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

from rebquad.spectrum import MeasurementError

# Differential sine peak at the typical corner, extracted core, from the whole
# bench at tt; the README states the same value.
TYPICAL_PEAK_V = 0.2524

CORNERS = ["tt", "slow_cold", "fast_hot"]
CORE = ["rebquad_sine", "rebquad_cosine", "rebquad_combiner"]

# ELECTRICAL CHARACTERISTICS
# parameter, conditions, row, scale, unit
CHARACTERISTICS = [
    ("Sine SFDR, DC to fclk/2", "f0 = fclk/64, each corner", "sine_sfdr", 1.0, "dBc"),
    ("Sine SFDR at 1.62 V and 85 C", "f0 = fclk/64, tt, ss and ff devices", "sine_sfdr_low_supply_hot", 1.0,
     "dBc"),
    ("Sine SFDR, 30 mismatch samples", "f0 = fclk/64, tt", "sine_sfdr_mismatch", 1.0, "dBc"),
    ("Sine peak, differential", "f0 = fclk/64, each corner", "peak_ratio", 1e3 * TYPICAL_PEAK_V, "mV"),
    ("Peak compression", "slow_cold alone", "no_clipping", 1.0, "%"),
    ("Cosine phase to sine, less 90 deg", "30 mismatch samples, tt", "phase_error_mismatch", 1.0, "deg"),
    ("Cosine amplitude against sine", "30 mismatch samples, tt", "amplitude_mismatch", 1.0, "%"),
    ("Output common-mode step, peak to peak", "mid-interval, worse pair", "cm_step", 1.0, "mV"),
    ("Output noise, 977 Hz to 8 MHz", "estimate from .noise and the loads' 4kT/R, worst code", "output_noise", 1.0,
     "uV rms"),
    ("DAC INL", "all 128 codes, tt", "dac_inl", 1.0, "LSB"),
    ("Loop phase margin", "worst loop, both ends of the triangle", "loop_stability", 1.0, "deg"),
    ("Model SFDR less transistor SFDR", "f0 = fclk/64, tt", "model_agreement", 1.0, "dB"),
    ("Model THD", "f0 = fclk/64, tt", "model_thd_stretch", 1.0, "%"),
    ("Model SFDR, every DAC bit switching", "tw = 2^14, tt", "model_sfdr_all_bits", 1.0, "dBc"),
    ("Model DAC INL", "all 128 codes, tt", "model_inl", 1.0, "LSB"),
]

# TIMING OF EN
TIMING = [
    ("Reference start-up, en to 1% of the bias", "powered down, then en", "reference_start", 1.0, "us"),
    ("Reference start-up with an avdd ramp", "en high, avdd from 0 V in 10 us", "reference_start_ramp", 1.0, "us"),
    ("Output crests from 3 us after en", "against the final amplitude", "settling", 1.0, "%"),
    ("Largest output while waking", "over the largest in the sampled window", "wake_overshoot", 1.0, ""),
]

POWER = [("Analog supply power, enabled", "power_enabled_corners", "uW"),
         ("Analog supply current, powered down", "current_off_corners", "nA")]

LOGIC = [("Routing and DRC violations", "flow_violations", ""),
         ("Setup slack, slow corner", "setup_slack_slow", "ns"),
         ("Hold slack, slow corner", "hold_slack_slow", "ns"),
         ("Setup slack, fast corner", "setup_slack_fast", "ns"),
         ("Hold slack, fast corner", "hold_slack_fast", "ns"),
         ("Logic bench and reset test failures", "logic_bench", "")]


# SIGN-OFF RUN
def read_values(path):
    """Rows of values.csv as {row: [(where, value)]}."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    values = {}
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path} lacks the row, where and value columns")
        for line in reader:
            if line["value"] in ("", None):
                continue
            try:
                value = float(line["value"])
            except ValueError:
                raise MeasurementError(f"{path}: unparsed value {line['value']!r} of {line['row']}") from None
            values.setdefault(line["row"], []).append((line["where"], value))
    if not values:
        raise MeasurementError(f"{path} holds no figure")
    return values


def figures_of(values, row):
    if row not in values:
        raise MeasurementError(f"the run has no figure of {row}")
    return values[row]


def spread(values, row, scale=1.0):
    """(least, typical, greatest): typical is the one figure at tt, also at a row's own supply and
    temperature, or else the median, as of mismatch samples."""
    found = [(where, scale * value) for where, value in figures_of(values, row)]
    numbers = [value for _, value in found]
    typical = [value for where, value in found if where.split()[0] == "tt"]
    middle = typical[0] if len(typical) == 1 else statistics.median(numbers)
    return min(numbers), middle, max(numbers), [where for where, _ in found]


def bench_of(configuration, row):
    """The bench whose figure a row judges, from the configuration and its included limits."""
    rows = []
    for path in configuration:
        rows += tomllib.loads(Path(path).read_text()).get("spec", [])
    for spec in rows:
        if spec["name"] == row:
            return spec["figure"].split(".")[0]
    raise MeasurementError(f"no row {row} in the configuration")


def netlist_source(run, bench, where):
    """What a bench's run simulated, read from its cells file."""
    if bench == "model":
        return "model"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "routed logic"
    # signoff names a run's folder with "_" for every space and "=" (tt_dvdd_1.62_temp_85_vdd_1.62)
    folder = Path(run) / "spec" / bench / re.sub(r"[ =]", "_", where)
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise MeasurementError(f"{cells} is missing")
    text = cells.read_text()
    drawn = [cell for cell in CORE if f"* {cell}, extracted by the project" in text]
    # the stability bench builds its loops from the follower subcircuit of the schematic
    if bench == "stability":
        return "schematic"
    if drawn == CORE:
        return "extracted"
    if not drawn:
        return "schematic"
    raise MeasurementError(f"{cells} holds only part of the drawn core")


def number(value, digits=4):
    return f"{value:.{digits}g}"


def characteristic_rows(values, run, configuration, entries):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Source |", "|---|---|---|---|---|---|---|"]
    for parameter, conditions, row, scale, unit in entries:
        least, typical, greatest, places = spread(values, row, scale)
        bench = bench_of(configuration, row)
        sources = sorted({netlist_source(run, bench, where) for where in places})
        # a figure taken once, at one corner, stands as typical alone
        bounds = (number(least), number(greatest)) if len(places) > 1 else ("", "")
        lines.append(f"| {parameter} | {conditions} | {bounds[0]} | {number(typical)} | {bounds[1]} "
                     f"| {unit} | {', '.join(sources)} |")
    return "\n".join(lines)


def corner_rows(values, run, configuration):
    lines = ["| Corner | " + " | ".join(f"{name} ({unit})" for name, _, unit in POWER) + " |",
             "|---|" + "---|" * len(POWER)]
    for corner in CORNERS:
        cells = []
        for _, row, _ in POWER:
            found = dict(figures_of(values, row))
            if corner not in found:
                raise MeasurementError(f"the run has no figure of {row} at {corner}")
            cells.append(number(found[corner], 4))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    sources = sorted({netlist_source(run, bench_of(configuration, row), corner)
                      for _, row, _ in POWER for corner in CORNERS})
    return "\n".join(lines), ", ".join(sources)


def logic_rows(values):
    lines = ["| Figure | Value | Unit |", "|---|---|---|"]
    for parameter, row, unit in LOGIC:
        found = figures_of(values, row)
        lines.append(f"| {parameter} | {number(found[0][1], 4)} | {unit} |")
    return "\n".join(lines)


# SWEEP
def sweep_rows(path):
    """Least SFDR over the recorded tuning-word sweep at each corner, and its failures."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    table = ["| Corner | Tones | Least SFDR (dBc) | At f0 (Hz) | Greatest SFDR (dBc) |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        chosen = [row for row in rows if row["corner"] == corner]
        failed = [row for row in chosen if row["status"] != "ok"]
        good = [row for row in chosen if row["status"] == "ok"]
        if failed or not good:
            table.append(f"| {corner} | failed | | | |")
            continue
        worst = min(good, key=lambda row: float(row["sfdr_dbc"]))
        best = max(float(row["sfdr_dbc"]) for row in good)
        table.append(f"| {corner} | {len(good)} | {float(worst['sfdr_dbc']):.1f} | {float(worst['f0_hz']):.4g} "
                     f"| {best:.1f} |")
    return "\n".join(table)


# RUN LABEL FROM THE CI LOG
MAKE_CHATTER = re.compile(r"^make(\[\d+\])?: ")
COMMIT = re.compile(r"^ci: commit ([0-9a-f]{7,40})$")
VERDICT = re.compile(r"^SIGNOFF (PASS|OPEN|FAIL|ERROR|PARTIAL) (\S+)(?: \(([^)]*)\))?")


def run_label(log, configuration):
    """Names the sign-off run of one configuration in a console log of .ci/run, with its verdict."""
    path = Path(log)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = [line.rstrip() for line in path.read_text(errors="replace").splitlines()]
    lines = [line for line in lines if not MAKE_CHATTER.match(line)]
    commits = {match.group(1) for match in map(COMMIT.match, lines) if match}
    if len(commits) != 1:
        raise MeasurementError(f"{path} must name exactly one commit on a 'ci: commit' line")
    start = f"ci: signoff run {configuration}"
    if start not in lines:
        raise MeasurementError(f"{path} holds no sign-off run of {configuration}")

    verdict = None
    for line in lines[lines.index(start) + 1:]:
        if line.startswith("ci: "):
            break
        if line.startswith("SIGNOFF"):
            verdict = VERDICT.match(line)
            if not verdict:
                raise MeasurementError(f"{path}: unreadable verdict '{line}'")
            break
    if verdict is None:
        raise MeasurementError(f"{path}: the sign-off run of {configuration} has no verdict")
    if verdict.group(2) != Path(configuration).stem:
        raise MeasurementError(f"{path}: the verdict after {start} names {verdict.group(2)}")

    outcome = f"SIGNOFF {verdict.group(1)}" + (f", {verdict.group(3)}" if verdict.group(3) else "")
    return f"the sign-off run of {configuration} by .ci/run on commit {commits.pop()} ({outcome})"


# DATASHEET
def write(template, run, configuration, sweep, label, output, log=None):
    if log is not None:
        label = run_label(log, configuration[0])
    values = read_values(Path(run) / "spec" / "values.csv")
    power, power_source = corner_rows(values, run, configuration)
    fields = {
        "run": label,
        "characteristics": characteristic_rows(values, run, configuration, CHARACTERISTICS),
        "timing": characteristic_rows(values, run, configuration, TIMING),
        "power": power,
        "power_source": power_source,
        "logic": logic_rows(values),
        "sweep": sweep_rows(sweep),
    }
    text = Path(template).read_text()
    for name, value in fields.items():
        text = text.replace("{{" + name + "}}", value)
    if "{{" in text:
        raise MeasurementError(f"{template} has a field the generator does not fill")
    Path(output).write_text(text)


def main(arguments):
    log = None
    if arguments[:1] == ["--log"] and len(arguments) > 1:
        log, arguments = arguments[1], arguments[2:]
    if len(arguments) != 6:
        print("usage: python3 -m rebquad.datasheet [--log CI_LOG] TEMPLATE RUN_FOLDER CONFIG,LIMITS SWEEP_CSV "
              "LABEL OUTPUT", file=sys.stderr)
        return 2
    template, run, configuration, sweep, label, output = arguments
    try:
        write(template, run, configuration.split(","), sweep, label, output, log)
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
