"""Reading the whole-circuit bench's data and deck."""

import re
import sys
from pathlib import Path

import numpy as np

from rebquad.spectrum import MeasurementError

PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)([a-zA-Z]*)\s*$")
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def read_table(path, columns):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path} has an unparsed line: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a non-finite value")
    return {name: data[:, names.index(name)] for name in columns}


def read_parameters(path, names):
    """Numeric .param values of a deck, with SPICE suffixes."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = PARAMETER.match(line)
        if match and match.group(1).lower() in names:
            suffix = match.group(3).lower()
            if suffix not in SUFFIX:
                raise MeasurementError(f"{path}: unknown suffix in {line.strip()}")
            found[match.group(1).lower()] = float(match.group(2)) * SUFFIX[suffix]
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path} lacks .param {', '.join(missing)}")
    return found


def print_figures(compute, program):
    """Prints each figure that compute() returns as 'name = value'; exit status 1 on a MeasurementError."""
    try:
        result = compute()
    except MeasurementError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
