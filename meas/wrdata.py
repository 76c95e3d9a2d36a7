import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


@dataclass
class Record:
    path: str
    scale_name: str
    scale: np.ndarray
    columns: dict = field(default_factory=dict)  # name -> real or complex array, file order

    @property
    def names(self):
        return list(self.columns)

    def __len__(self):
        return len(self.scale)

    def column(self, name):
        key = name.lower()
        if key not in self.columns:
            raise MeasurementError(
                f"{self.path}: no column {name!r} (columns: {', '.join(self.names) or 'none'})")
        return self.columns[key]

    def real_columns(self):
        for name, values in self.columns.items():
            if np.iscomplexobj(values):
                raise MeasurementError(
                    f"{self.path}: column {name!r} is complex where a real sweep was expected")
        if not self.columns:
            raise MeasurementError(
                f"{self.path}: no output columns after the scale {self.scale_name!r}")
        return self.columns


def _parse_number(token, path, line_number):
    if NUMBER.fullmatch(token):
        return float(token)
    try:
        value = float(token)
    except ValueError:
        raise MeasurementError(f"{path}:{line_number}: field {token!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path}:{line_number}: field {token!r} is NaN or infinite")
    raise MeasurementError(f"{path}:{line_number}: field {token!r} is not a number in wrdata form")


def _group_columns(header, path):
    names = [name.lower() for name in header[1:]]
    groups = []  # (name, first field, is complex)
    position = 0
    while position < len(names):
        name = names[position]
        run = 1
        while position + run < len(names) and names[position + run] == name:
            run += 1
        if run > 2:
            raise MeasurementError(f"{path}: column {name!r} appears {run} times side by side")
        groups.append((name, position + 1, run == 2))
        position += run

    seen = set()
    for name, _, _ in groups:
        if name in seen:
            raise MeasurementError(f"{path}: column {name!r} appears twice, apart")
        seen.add(name)
    return groups


def read(path, required=()):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set."""
    path = str(path)
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file is missing") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None

    header = None
    rows = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue

        # header lines
        if not any(_looks_numeric(token) for token in tokens):
            if header is None:
                header = tokens
            elif tokens != header:
                raise MeasurementError(
                    f"{path}:{line_number}: header {' '.join(tokens)!r} differs from the first "
                    f"header {' '.join(header)!r}")
            continue
        if header is None:
            raise MeasurementError(
                f"{path}:{line_number}: data before any header line (is wr_vecnames set?)")

        # data rows
        if len(tokens) != len(header):
            raise MeasurementError(
                f"{path}:{line_number}: {len(tokens)} fields where the header names {len(header)}"
                " (a vector name with a space in it also splits the header)")
        rows.append([_parse_number(token, path, line_number) for token in tokens])

    if header is None:
        raise MeasurementError(f"{path}: file is empty")
    if not rows:
        raise MeasurementError(f"{path}: header but no data rows")

    table = np.array(rows)
    record = Record(path=path, scale_name=header[0].lower(), scale=table[:, 0])
    for name, first, is_complex in _group_columns(header, path):
        if is_complex:
            record.columns[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            record.columns[name] = table[:, first]

    for name in required:
        record.column(name)
    return record


def _looks_numeric(token):
    if NUMBER.fullmatch(token):
        return True
    try:
        float(token)
    except ValueError:
        return False
    return True


def write(path, scale_name, scale, columns, append=False):
    """Write a record in the same layout as wrdata, complex columns as real and imaginary pairs."""
    names = [scale_name]
    fields = [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values.astype(float))

    lines = ["".join(f" {name:<15s}" for name in names)]
    for row in zip(*fields):
        lines.append("".join(f"{value: .8e} " for value in row))
    with open(path, "a" if append else "w") as stream:
        stream.write("\n".join(lines) + "\n")
