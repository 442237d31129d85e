"""Merges the parallel fingers of an extracted netlist into multi-finger devices.

Magic extracts every finger of a drawn device as a transistor of its own, so the
sine cell's bias bank alone comes out as about 600 of them. Fingers that share
every terminal, model, W and L become one device with W and the junction
geometry summed and nf set to their count, the form the schematic uses.
Capacitors, resistors and every other line pass unchanged.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)=(\S+)")
SUMMED = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    """Raised when the netlist can't be read."""


def _parameters(text, line):
    found = dict(PARAMETER.findall(text))
    rest = PARAMETER.sub("", text).strip()
    if rest or "w" not in found or "l" not in found:
        raise NetlistError(f"unreadable device parameters: {line.strip()}")
    try:
        return {name.lower(): float(value) for name, value in found.items()}
    except ValueError:
        raise NetlistError(f"non-numeric device parameter: {line.strip()}") from None


def merge_fingers(text):
    """The netlist text with parallel fingers merged; returns (text, devices before, devices after)."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("the netlist holds no .subckt")
    groups = OrderedDict()
    order = []
    before = 0
    for line in lines:
        match = MOS.match(line)
        if not match:
            order.append(line)
            continue
        before += 1
        name, drain, gate, source, bulk, model, text_parameters = match.groups()
        values = _parameters(text_parameters, line)
        if values.get("nf", 1.0) != 1.0 or "m" in values:
            raise NetlistError(f"a device with nf or m is not a single finger: {line.strip()}")
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, round(values["w"], 6), round(values["l"], 6))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           **{field: 0.0 for field in SUMMED}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for field in SUMMED:
            group[field] += values.get(field, 0.0)
    out = []
    for item in order:
        if not isinstance(item, tuple):
            out.append(item)
            continue
        model, gate, bulk, _, width, length = item
        group = groups[item]
        count = group["count"]
        out.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                   f"w={width * count:.6g} l={length:.6g} nf={count} "
                   + " ".join(f"{field}={group[field]:.6g}" for field in SUMMED))
    return "\n".join(out) + "\n", before, len(groups)


def main(arguments):
    if len(arguments) != 2:
        print("usage: fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = (Path(argument) for argument in arguments)
    try:
        if not source.is_file():
            raise NetlistError(f"{source} is missing")
        text, before, after = merge_fingers(source.read_text())
    except NetlistError as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"fingers: {source.name}: {before} fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
