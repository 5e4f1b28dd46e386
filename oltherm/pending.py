"""The pending guard: signoff/pending may list parts not built yet, never a missed accuracy check.

Each row is a key and a reason. The guard fails on a missing file, a row it cannot parse, an empty
reason, or a key that covers one of the accuracy checks. Rows whose reason starts with 'tool:' stand
for a fault of signoff itself and pass.
"""

import re
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

PENDING = Path("signoff/pending")
PROJECT = "oltherm"

# signoff's checks of the models against ngspice and against the kit's tables
ACCURACY_CHECKS = ("arcs", "reference")
# our own gates that hold a model against direct runs
OWN_GATES = ("unseen", "device-supply", "paths", "found-supply")
# a goal on the kit comparison, with a made-up corner, to test wildcard items against
KIT_MEDIAN_FIGURE = "kit_median_error_tt_1p20V_25C_constraints_pct"

ROW = re.compile(r"(?P<key>\S+)(?:\s+(?P<reason>.*))?")
KEY = re.compile(r"(?P<name>[A-Za-z0-9_.*-]+):(?P<check>[A-Za-z0-9_*-]+)(?::(?P<item>\S*[^\s:]))?")


class PendingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    line: int
    key: str
    name: str
    check: str
    item: str | None
    reason: str


def parse(text):
    """The rows of a pending file, and (line, message) for each line that is no row, comment or blank."""
    rows = []
    problems = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        match = ROW.fullmatch(line)
        key = KEY.fullmatch(match.group("key"))
        reason = (match.group("reason") or "").strip()
        if not key:
            problems.append((number, f"{match.group('key')!r} is not NAME:CHECK or NAME:CHECK:ITEM"))
        elif not reason or reason.lower() == "tool:":
            problems.append((number, f"{match.group('key')} has no reason"))
        else:
            rows.append(Row(number, match.group("key"), key["name"], key["check"].lower(), key["item"], reason))
    return rows, problems


def _covers(pattern, name):
    return fnmatchcase(name, pattern)


def _head(item):
    return re.split(r"[/.]", item, maxsplit=1)[0]


def accuracy_check(row):
    """The accuracy check that a row would excuse, or None."""
    if row.reason.startswith("tool:"):
        return None
    for check in ACCURACY_CHECKS:
        if _covers(row.check, check):
            return f"signoff's {check} check"
    if _covers(row.check, "goals"):
        if row.item is None or "kit_median" in row.item or _covers(row.item, KIT_MEDIAN_FIGURE):
            return "a goal on the kit comparison (kit_median)"
    if _covers(row.check, "check"):
        for gate in OWN_GATES:
            if row.item is None or _covers(row.item, gate) or _covers(_head(row.item), gate):
                return f"our own gate {PROJECT}:check:{gate}"
    return None


def check(path=PENDING):
    """The rows of the pending file, or PendingError naming every faulty row."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing; it must exist, even with no row")
    rows, problems = parse(path.read_text())
    for row in rows:
        what = accuracy_check(row)
        if what:
            problems.append((row.line, f"{row.key} names {what}, which may not stand on the pending list"))
    if problems:
        raise PendingError("\n".join(f"{path} line {line}: {text}" for line, text in sorted(problems)))
    return rows


def report(rows, path=PENDING, out=print):
    for row in rows:
        out(f"pending {row.key}  {row.reason}")
    out(f"{path}: {len(rows)} rows, none names an accuracy check")
