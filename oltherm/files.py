"""Strict readers and writers of the CSV and JSON files that one stage hands to the next."""

import csv
import json
import math
import tomllib
from pathlib import Path


class DataError(RuntimeError):
    """A stage's file that is missing, garbled or incomplete."""


def write_rows(path, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)


def read_rows(path, columns, stage, error=DataError, labels=0):
    """(line number, labels, numbers) of each row of a CSV file whose header is exactly the columns.

    The first `labels` words of a row are kept as text; every other word must be a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing; run {stage} first")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != tuple(columns):
            raise error(f"{path}: header is {header}, expected {list(columns)}")
        for number, row in enumerate(reader, start=2):
            if len(row) != len(columns):
                raise error(f"{path} line {number}: cannot read {row}")
            try:
                values = [float(word) for word in row[labels:]]
            except ValueError:
                raise error(f"{path} line {number}: not a number in {row}") from None
            if not all(math.isfinite(v) for v in values):
                raise error(f"{path} line {number}: a value is not finite in {row}")
            yield number, row[:labels], values


def grid_index(grid, value):
    """Index of the grid point equal to value within 1 nV or 1 nC, or None."""
    hits = [k for k, g in enumerate(grid) if abs(g - value) <= 1e-9]
    return hits[0] if hits else None


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def read_json(path, stage, error=DataError):
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing; run {stage} first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise error(f"{path}: not JSON ({err})") from None


def read_toml(path, error=DataError):
    """A TOML file as a dict; one that cannot be read or parsed raises error in one line."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as err:
        raise error(f"{path}: cannot be read ({err.strerror})") from None
    except tomllib.TOMLDecodeError as err:
        raise error(f"{path}: not TOML ({err})") from None


def number(data, key, where, error=DataError):
    """data[key] as a float; a missing key, a text, a boolean or a value that is not finite raises."""
    value = data.get(key) if isinstance(data, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{where}: {key} is {value!r}, not a number")
    return float(value)
