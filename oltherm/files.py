"""Strict readers and writers of the CSV and JSON files that one stage hands to the next."""

import csv
import io
import json
import math
import os
import tomllib
from pathlib import Path


class DataError(RuntimeError):
    """A stage's file that is missing, garbled or incomplete, or made under other conditions."""


class StageFailed(RuntimeError):
    """A stage that cannot go on: a failed job, a refused input or a tool that failed; one line for the user."""


def make_folder(folder, error=DataError):
    """Create folder and its parents; a file where one of them should be raises error in one line."""
    folder = Path(folder)
    for part in reversed((folder, *folder.parents)):
        if part.exists() and not part.is_dir():
            raise error(f"{part} is a file, where a folder is needed")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def write_text(path, text):
    """Write a file through a temporary file beside it and a rename, so a reader never sees half of it."""
    path = Path(path)
    make_folder(path.parent)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
    return path


def write_rows(path, columns, rows):
    text = io.StringIO(newline="")
    writer = csv.writer(text)
    writer.writerow(columns)
    writer.writerows(rows)
    return write_text(path, text.getvalue())


def read_rows(path, columns, stage, error=DataError, labels=0):
    """(line number, labels, numbers) of each row of a CSV file whose header is exactly the columns.

    The first `labels` words of a row are kept as text; every other word must be a finite number.
    """
    path = Path(path)
    reader = csv.reader(io.StringIO(read_text(path, stage, error), newline=""))
    try:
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
    except csv.Error as err:
        raise error(f"{path}: not CSV ({err})") from None


def grid_index(grid, value):
    """Index of the grid point equal to value within 1 nV or 1 nC, or None."""
    hits = [k for k, g in enumerate(grid) if abs(g - value) <= 1e-9]
    return hits[0] if hits else None


def write_json(path, data):
    return write_text(path, json.dumps(data, indent=1, sort_keys=True) + "\n")


def read_text(path, stage, error=DataError):
    """A stage's file as text; a missing, unreadable or undecodable one raises error in one line."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing; run {stage} first")
    try:
        return path.read_text()
    except OSError as err:
        raise error(f"{path}: cannot be read ({err.strerror})") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not text") from None


def read_json(path, stage, error=DataError):
    path = Path(path)
    try:
        return json.loads(read_text(path, stage, error))
    except json.JSONDecodeError as err:
        raise error(f"{path}: not JSON ({err})") from None


def read_record(path, stage, fields, error=DataError):
    """A stage's JSON file that must be an object holding every one of fields."""
    data = read_json(path, stage, error)
    if not isinstance(data, dict):
        raise error(f"{path}: not a JSON object; run {stage} again")
    missing = [name for name in fields if name not in data]
    if missing:
        raise error(f"{path} lacks {', '.join(missing)}; run {stage} again")
    return data


# The conditions of a stage's file, and how they are given in a message.
CONDITION_UNITS = {"vdd": " V", "temp": " C"}


def _condition_text(key, value):
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return f"{value:g}{CONDITION_UNITS.get(key, '')}"
    return repr(value) if not isinstance(value, str) else value


def check_conditions(path, recorded, wanted, whose, stage, error=DataError):
    """Refuse a file whose recorded conditions differ from wanted, in one line naming both values.

    recorded is what the file says it was made under, wanted what the reader needs; whose names what
    the reader reads it for (a corner, a sweep). Numbers agree within 1e-9.
    """
    if not isinstance(recorded, dict):
        raise error(f"{path} records no conditions; run {stage} again")
    for key, value in wanted.items():
        if key not in recorded:
            raise error(f"{path} records no {key}; run {stage} again")
        found = recorded[key]
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            same = (isinstance(found, (int, float)) and not isinstance(found, bool)
                    and math.isclose(found, value, rel_tol=0, abs_tol=1e-9))
        else:
            same = found == value
        if not same:
            raise error(
                f"{path} was made at {key} {_condition_text(key, found)}, {whose} takes "
                f"{_condition_text(key, value)}; run {stage} again"
            )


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
