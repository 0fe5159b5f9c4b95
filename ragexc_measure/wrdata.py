"""Reader for the text files written by ngspice's wrdata with wr_vecnames set."""

import os
import re
from dataclasses import dataclass

import numpy as np

from . import MeasureError

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


@dataclass
class Record:
    path: str
    names: list
    rows: np.ndarray

    def column(self, name):
        wanted = name.lower()
        for index, header in enumerate(self.names):
            if header.lower() == wanted:
                return self.rows[:, index]
        raise MeasureError(
            f"{self.path}: no column '{name}' (header has {' '.join(self.names)})"
        )


def resolve(name):
    run_folder = os.environ.get("SIGNOFF_DIR")
    if run_folder and not os.path.isabs(name):
        return os.path.join(run_folder, name)
    return name


def read(name):
    path = resolve(name)
    try:
        with open(path, encoding="ascii") as stream:
            text = stream.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    if not text.strip():
        raise MeasureError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a file without one was cut short
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: truncated last row (no final newline)")

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]

    header_number, names = lines[0]
    if all(NUMBER.fullmatch(field) for field in names):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")

    body = lines[1:]
    if not body:
        raise MeasureError(f"{path}: header only, no data rows")

    rows = []
    for number, fields in body:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} values, header has {len(names)}"
            )
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path}: line {number}: '{field}' is not a finite number")
        rows.append([float(field) for field in fields])

    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value overflows to infinity")
    return Record(path, names, values)
