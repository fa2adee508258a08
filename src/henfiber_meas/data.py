"""Readers for ngspice wrdata tables and bit lists."""

import os
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """The input cannot give the figure asked for."""


def resolve(path, base=None):
    """Take a relative path inside $SIGNOFF_DIR when it is set."""
    path = Path(path)
    if path.is_absolute():
        return path
    if base is None:
        base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / path if base else path


class Table:
    def __init__(self, names, values, source="table"):
        self.names = list(names)
        self.values = values
        self.source = source

    def __len__(self):
        return self.values.shape[0]

    def column(self, name):
        if name not in self.names:
            raise MeasurementError(
                f"{self.source}: no column {name!r} (columns: {' '.join(self.names)})")
        return self.values[:, self.names.index(name)]

    @property
    def scale(self):
        return self.values[:, 0]

    def time(self):
        """The time column, checked to increase at every row."""
        if self.names[0] != "time":
            raise MeasurementError(f"{self.source}: first column is {self.names[0]!r}, not 'time'")
        time = self.values[:, 0]
        steps = np.diff(time)
        if np.any(steps <= 0):
            row = int(np.argmax(steps <= 0)) + 3
            raise MeasurementError(
                f"{self.source}: time does not increase at line {row} "
                "(wrdata needs set numdgt=15 to keep close time steps apart)")
        return time

    def frequency(self):
        """The frequency column of an AC table, positive and increasing at every row."""
        if self.names[0] != "frequency":
            raise MeasurementError(
                f"{self.source}: first column is {self.names[0]!r}, not 'frequency'")
        frequency = self.values[:, 0]
        if frequency[0] <= 0:
            raise MeasurementError(
                f"{self.source}: frequency starts at {frequency[0]:.6g} Hz, it must be positive")
        steps = np.diff(frequency)
        if np.any(steps <= 0):
            row = int(np.argmax(steps <= 0)) + 3
            raise MeasurementError(f"{self.source}: frequency does not increase at line {row}")
        return frequency


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_table(path, min_rows=2):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    source = str(path)
    if not path.is_file():
        raise MeasurementError(f"{source}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{source}: empty file")

    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise MeasurementError(f"{source}: first line holds no column names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{source}: repeated column name in {' '.join(names)}")

    rows = [line.split() for line in lines[1:]]
    if len(rows) < min_rows:
        raise MeasurementError(f"{source}: {len(rows)} data rows, at least {min_rows} needed")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasurementError(
                f"{source}: line {number} has {len(row)} fields for {len(names)} columns")

    try:
        values = np.array(rows, dtype=float)
    except ValueError:
        for number, row in enumerate(rows, start=2):
            for token in row:
                if not _is_number(token):
                    raise MeasurementError(f"{source}: line {number}: {token!r} is not a number")
        raise
    if not np.all(np.isfinite(values)):
        row, col = np.argwhere(~np.isfinite(values))[0]
        raise MeasurementError(f"{source}: line {row + 2}: {names[col]} is {values[row, col]}")
    return Table(names, values, source)


def read_bits(path):
    """Read a list of 0/1 characters. Lines starting with '#' are comments."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    bits = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if line.lstrip().startswith("#"):
            continue
        for char in line:
            if char in "01":
                bits.append(int(char))
            elif not char.isspace():
                raise MeasurementError(f"{path}: line {number}: {char!r} is not a bit")
    if not bits:
        raise MeasurementError(f"{path}: no bits")
    return np.array(bits, dtype=int)


def write_table(path, columns):
    """Write named columns as wrdata does with wr_singlescale, wr_vecnames and numdgt=15."""
    names = list(columns)
    values = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as out:
        out.write(" " + "".join(f"{name:<23}" for name in names).rstrip() + "\n")
        np.savetxt(out, values, fmt="% .15e", delimiter=" ")
