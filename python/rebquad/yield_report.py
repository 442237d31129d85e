"""Sine SFDR over the mismatch samples of whole-bench runs, as doc/yield.md."""

import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from rebquad.datasheet import netlist_source
from rebquad.spectrum import MeasurementError

BENCH = "whole"
FLOOR_DBC = 40.0
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


@dataclass
class CornerYield:
    corner: str
    source: str
    samples: int
    worst_dbc: float
    worst_sample: int
    spur_mean: float        # largest spur over the fundamental
    spur_sigma: float
    under_floor: int
    orders: dict            # largest spur's order: number of samples


def read_figures(path, names):
    """The named `name = value` figures of a log, each printed exactly once."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise MeasurementError(f"{path} prints {match.group(1)} twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}: {match.group(1)} is not a number") from None
        if math.isnan(value):
            raise MeasurementError(f"{path}: {match.group(1)} is not a number")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return found


def order_name(order):
    if order == 0:
        return "DC"
    if order == int(order):
        whole = int(order)
        suffix = "th" if 10 <= whole % 100 <= 20 else {1: "st", 2: "nd", 3: "rd"}.get(whole % 10, "th")
        return f"{whole}{suffix} harmonic"
    return f"{order:g} of the fundamental"


def corner_yield(folder, corner, samples):
    """Figures of samples 1 to `samples` of one corner's run of the whole bench."""
    if samples < 2:
        raise MeasurementError("need two samples or more")
    runs = Path(folder) / "spec" / BENCH
    found = sorted(path.name for path in runs.glob(f"{corner}_sample_*"))
    expected = sorted(f"{corner}_sample_{number}" for number in range(1, samples + 1))
    if found != expected:
        raise MeasurementError(f"{runs} holds {len(found)} sample runs of {corner}, not samples 1 to {samples}")

    sfdr, orders = {}, {}
    for number in range(1, samples + 1):
        figures = read_figures(runs / f"{corner}_sample_{number}" / "post.log", ["sine_sfdr_dbc", "sine_spur_order"])
        if figures["sine_spur_order"] < 0:
            raise MeasurementError(f"sample {number} of {corner} has a negative spur order")
        sfdr[number] = figures["sine_sfdr_dbc"]
        orders[figures["sine_spur_order"]] = orders.get(figures["sine_spur_order"], 0) + 1
    sources = {netlist_source(folder, BENCH, f"{corner}_sample_{number}") for number in range(1, samples + 1)}
    if len(sources) != 1:
        raise MeasurementError(f"samples of {corner} simulated different netlists")

    spurs = [10.0 ** (-value / 20.0) for value in sfdr.values()]
    worst = min(sfdr, key=lambda number: (sfdr[number], number))
    return CornerYield(
        corner=corner,
        source=sources.pop(),
        samples=samples,
        worst_dbc=sfdr[worst],
        worst_sample=worst,
        spur_mean=statistics.mean(spurs),
        spur_sigma=statistics.stdev(spurs),
        under_floor=sum(value < FLOOR_DBC for value in sfdr.values()),
        orders=orders,
    )


@dataclass
class Source:
    commit: str
    dirty: bool             # tracked files differed from the commit when the runs started


def read_source(path):
    """Commit and dirty flag that `make yield` wrote before its runs."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing, so the commit of the runs is unknown")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        key, equals, value = (part.strip() for part in line.partition("="))
        if not equals or key not in ("commit", "dirty") or key in found:
            raise MeasurementError(f"{path}: unexpected line '{line}'")
        found[key] = value
    if set(found) != {"commit", "dirty"}:
        raise MeasurementError(f"{path} must hold commit and dirty")
    if not re.fullmatch(r"[0-9a-f]{7,40}", found["commit"]):
        raise MeasurementError(f"{path}: '{found['commit']}' is not a commit")
    if found["dirty"] not in ("yes", "no"):
        raise MeasurementError(f"{path}: dirty must be yes or no, not '{found['dirty']}'")
    return Source(found["commit"], found["dirty"] == "yes")


def report(corners, command, source):
    """doc/yield.md from the CornerYield of each corner."""
    if not corners:
        raise MeasurementError("no corner given")
    if not re.fullmatch(r"[0-9a-f]{7,40}", source.commit):
        raise MeasurementError(f"'{source.commit}' is not a commit")
    lines = [
        "# Mismatch yield of the sine SFDR",
        "",
        "We run the whole bench (tw = 2^18, fclk/64, logic in Verilator) over fixed-seed mismatch samples at the "
        "two extreme corners. Each sample's largest spur is 10^(-SFDR/20) of the fundamental, and the table gives "
        f"its mean and sigma over the samples. Samples are counted against {FLOOR_DBC:g} dBc, the specification's "
        "floor at every corner (its mismatch row asks 38 dBc at tt). An extracted netlist has the two shapers and "
        "the combiner from their drawn layout (capacitance only) and the reference and DAC from their schematics.",
        "",
        "| Corner | Netlist | Samples | Worst SFDR (sample) | Spur mean | Spur sigma | Under 40 dBc | Largest spur (samples) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for item in corners:
        limiting = ", ".join(f"{order_name(order)} ({count})" for order, count in
                             sorted(item.orders.items(), key=lambda pair: (-pair[1], pair[0])))
        lines.append(f"| {item.corner} | {item.source} | {item.samples} | {item.worst_dbc:.2f} dBc "
                     f"({item.worst_sample}) | {item.spur_mean:.3e} | {item.spur_sigma:.3e} | {item.under_floor} "
                     f"| {limiting} |")
    lines += ["", f"Generated by `{command}` (benches/yield_report.py) on commit {source.commit}."]
    if source.dirty:
        lines[-1] += (" The tracked files held uncommitted changes when the runs started, so the runs may not "
                      "match that commit.")
    lines.append("")
    return "\n".join(lines)


def write(folders, samples, command, record, output):
    """folders: [(corner, run folder)]; record: the commit record of the runs."""
    source = read_source(record)
    corners = [corner_yield(folder, corner, samples) for corner, folder in folders]
    text = report(corners, command, source)
    Path(output).write_text(text)
    return text
