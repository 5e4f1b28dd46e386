"""The pending guard: signoff/pending may list parts not built yet, never a missed accuracy check.

Each row is a key and a reason, and the guard fails on a missing file, a row it cannot parse, an
empty reason or a key that covers one of the accuracy checks. Rows whose reason starts with 'tool:'
stand for a fault of signoff itself and pass. Every xfail in the test files must be strict and begin
its reason with the key of its own oltherm_plan:xfail row, and every such row must have its xfail.
"""

import ast
import re
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

PENDING = Path("signoff/pending")
TESTS = Path("tests")
PROJECT = "oltherm"

# signoff's checks of the models against ngspice and against the kit's tables
ACCURACY_CHECKS = ("arcs", "reference")
# our own gates that hold a model against direct runs
OWN_GATES = ("unseen", "unseen-devices", "device-supply", "paths", "found-supply")
# a goal on the kit comparison, with a made-up corner, to test wildcard items against
KIT_MEDIAN_FIGURE = "kit_median_error_tt_1p20V_25C_constraints_pct"

ROW = re.compile(r"(?P<key>\S+)(?:\s+(?P<reason>.*))?")
KEY = re.compile(r"(?P<name>[A-Za-z0-9_.*-]+):(?P<check>[A-Za-z0-9_*-]+)(?::(?P<item>\S*[^\s:]))?")

# listed misses of the test suite
XFAIL_NAME = "oltherm_plan"
XFAIL_KEY = re.compile(r"(?P<key>oltherm_plan:xfail:[A-Za-z0-9_.-]+): \S")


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


@dataclass(frozen=True)
class Xfail:
    file: Path
    line: int
    strict: bool
    key: str | None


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


def _name(node):
    return getattr(node, "attr", None) or getattr(node, "id", None)


def _literal(node):
    return node.value if isinstance(node, ast.Constant) else None


def _xfail_marks(tree):
    """Each xfail call of a parsed file with its keywords, and each bare mark.xfail with None."""
    called = {id(node.func) for node in ast.walk(tree) if isinstance(node, ast.Call)}
    marks = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Call) and _name(node.func) == "xfail":
            marks.append((node, {keyword.arg: keyword.value for keyword in node.keywords}))
        elif isinstance(node, ast.Attribute) and node.attr == "xfail" and id(node) not in called:
            marks.append((node, None))
    return sorted(marks, key=lambda mark: (mark[0].lineno, mark[0].col_offset))


def xfails(folder=TESTS):
    """Every xfail in the folder's test_*.py files, or PendingError naming each file and line at fault."""
    folder = Path(folder)
    files = sorted(folder.glob("test_*.py"))
    if not files:
        raise PendingError(f"{folder} holds no test_*.py file")

    found = []
    problems = []
    for file in files:
        # ast.parse raises ValueError for a null byte before Python 3.12, and so does a bad encoding
        try:
            tree = ast.parse(file.read_text(), filename=str(file))
        except (SyntaxError, ValueError) as error:
            line = getattr(error, "lineno", None) or 1
            problems.append(f"{file} line {line}: does not parse ({getattr(error, 'msg', error)})")
            continue

        for node, keywords in _xfail_marks(tree):
            where = f"{file} line {node.lineno}"
            if keywords is None:
                problems.append(f"{where}: xfail is used without a call, so it is not strict")
                continue
            strict = _literal(keywords.get("strict")) is True
            reason = _literal(keywords.get("reason"))
            match = XFAIL_KEY.match(reason) if isinstance(reason, str) else None
            if not strict:
                problems.append(f"{where}: xfail without strict=True")
            if not match:
                problems.append(
                    f"{where}: the xfail reason must be a literal string that starts with "
                    f"'{XFAIL_NAME}:xfail:NAME: ' and goes on to explain the miss"
                )
            found.append(Xfail(file, node.lineno, strict, match["key"] if match else None))
    if problems:
        raise PendingError("\n".join(problems))
    return found


def check(path=PENDING, tests=TESTS):
    """The rows of the pending file, or PendingError naming every faulty row and unlisted xfail."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing; it must exist, even with no row")
    rows, problems = parse(path.read_text())
    for row in rows:
        what = accuracy_check(row)
        if what:
            problems.append((row.line, f"{row.key} names {what}, which may not stand on the pending list"))
    messages = [f"{path} line {line}: {text}" for line, text in sorted(problems)]

    # each strict xfail against its row
    try:
        marked = xfails(tests)
    except PendingError as error:
        messages.append(str(error))
    else:
        keys = {row.key for row in rows}
        listed = {xfail.key for xfail in marked}
        for xfail in marked:
            if xfail.key not in keys:
                messages.append(f"{xfail.file} line {xfail.line}: strict xfail {xfail.key} has no row in {path}")
        for row in rows:
            if row.name == XFAIL_NAME and row.check == "xfail" and row.key not in listed:
                messages.append(
                    f"{path} line {row.line}: {row.key} has no strict xfail in {tests}, so the row must be removed"
                )
    if messages:
        raise PendingError("\n".join(messages))
    return rows


def release_check(path=PENDING, tests=TESTS):
    """The pending guard, and no row at all: a release is refused while anything stands open."""
    rows = check(path, tests)
    if rows:
        keys = ", ".join(row.key for row in rows[:3]) + (f" and {len(rows) - 3} more" if len(rows) > 3 else "")
        raise PendingError(f"{path} holds {len(rows)} rows ({keys}), so no release can be cut")
    return rows


def report(rows, path=PENDING, out=print):
    for row in rows:
        out(f"pending {row.key}  {row.reason}")
    out(f"{path}: {len(rows)} rows, none names an accuracy check, and every strict xfail has its row")
