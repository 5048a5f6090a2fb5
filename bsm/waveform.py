"""Readers for what the benches write: ngspice wrdata tables and run logs."""

import math
import re
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform or log that cannot be measured."""


def _read_rows(path, first, what):
    """Header and rows of a wrdata table with its scale, named first, in the first column."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: {what} missing")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path}: unreadable row ({error})") from None
    if not header or header[0] != first:
        raise MeasurementError(f"{path}: no header with {first} first")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns "
                               f"under a header of {len(header)}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    return header, data


def _columns(path, header, data, names):
    columns = {header[0]: data[:, 0]}
    for name in names:
        if name not in header:
            raise MeasurementError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name)]
    return columns


def read_wrdata(path, names):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    header, data = _read_rows(path, "time", "waveform file")

    # wrdata keeps 9 significant digits, so sub-ps steps near 100 us print the same time twice.
    # Keep the last row of each repeated time and refuse only a time that goes back.
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasurementError(f"{path}: time goes back")
    data = data[np.append(step > 0, True)]
    if data.shape[0] < 2:
        raise MeasurementError(f"{path}: fewer than two distinct time points")
    return _columns(path, header, data, names)


def read_table(path, first, names):
    """Columns of a wrdata table of another scale (frequency), which must rise row by row."""
    header, data = _read_rows(path, first, "table")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: {first} does not rise row by row")
    return _columns(path, header, data, names)


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_values(text, names, where):
    """Every value printed as 'name = number' for each name, in order. An ngspice error line, a
    value that is no finite number and a name never printed fail."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise MeasurementError(f"{where}: ngspice error: {line.strip()}")
        match = FIGURE.match(line)
        if match and match.group(1) in found:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{where}: {line.strip()!r} is no number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{where}: figure {match.group(1)} is not finite")
            found[match.group(1)].append(value)
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise MeasurementError(f"{where}: no figure {', '.join(missing)}")
    return found


def read_figures(path, names):
    """Last value of each named 'name = number' line of a run log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: run log missing")
    values = read_values(path.read_text(errors="replace"), names, path)
    return {name: values[name][-1] for name in names}
