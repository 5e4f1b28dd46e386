"""The changes, labels, average delays and slowest temperatures that the cell report states, against direct runs."""

import math
import re
import sys

from oltherm import report as rep
from oltherm import supply as sup
from oltherm.bisect import change_pct
from oltherm.cells import CELLS
from oltherm.checks.common import CHANGE_POINTS, DELAY_ERROR_PCT, DELAY_ERROR_PS, CheckFailed, delay_error, run_folder, verdict
from oltherm.checks.direct import reference_delays
from oltherm.kit import kit_from_env, liberty_header
from oltherm.markdown import TableError, read_tables

CHANGE_TEXT = re.compile(r"([+-]\d+\.\d+) (normal|reversed|none)")
DECIMAL_TEXT = re.compile(r"\d+\.\d+")
TEMPERATURE_TEXT = re.compile(r"(-?\d+(?:\.\d+)?)( \(model extrapolation\))?")


def label(change):
    """The specification's label of a change.

    The check keeps its own rule rather than the report's, so that a wrong label in the report cannot
    reach the label it is compared with.
    """
    if change > 0:
        return "normal"
    if change < 0:
        return "reversed"
    return "none"


def _match(pattern, text, what):
    found = pattern.fullmatch(text)
    if not found:
        raise CheckFailed(f"cell report: cannot read {what} from {text!r}")
    return found


def _cell_columns(header, skip, title):
    names = header[skip:]
    unknown = [n for n in names if n not in CELLS]
    if not names or unknown or len(set(names)) != len(names):
        raise CheckFailed(f"cell report: {title!r} has the cell columns {names}")
    return names


def _rows_by(rows, width, title):
    keyed = {}
    for row in rows:
        key = tuple(row[:width])
        if key in keyed:
            raise CheckFailed(f"cell report: {title!r} gives the row {' '.join(key)} twice")
        keyed[key] = row
    return keyed


def _stated_change(title, name, vdd, text):
    found = _match(CHANGE_TEXT, text, f"the change of {name}")
    return {"table": title, "cell": name, "vdd_v": vdd, "stated_pct": float(found[1]), "stated_label": found[2]}


def report_statements(text):
    """The changes with their labels, the average delays and the slowest temperatures that the cell report states.

    Each is a list of records naming the table, the cell and the supply. A missing table, row or cell
    entry, or one that cannot be read, fails.
    """
    try:
        tables = read_tables(text)
    except TableError as error:
        raise CheckFailed(f"cell report: {error}") from None

    def get(title):
        if title not in tables:
            raise CheckFailed(f"cell report: no table {title!r}")
        return tables[title]

    def row(keyed, key, title):
        if key not in keyed:
            raise CheckFailed(f"cell report: {title!r} has no row {' '.join(key).strip()}")
        return keyed[key]

    changes, delays, slowest = [], [], []
    cold, hot = f"{sup.COLD_C:g}", f"{sup.HOT_C:g}"
    for title in (rep.TITLE_NOMINAL, rep.TITLE_FOUND):
        header, rows = get(title)
        names = _cell_columns(header, 2, title)
        keyed = _rows_by(rows, 2, title)
        wanted = [(rep.ROW_SUPPLY, ""), (rep.ROW_DELAY, cold), (rep.ROW_DELAY, hot), (rep.ROW_CHANGE, "")]
        columns = [row(keyed, key, title)[2:] for key in wanted]
        for k, name in enumerate(names):
            words = [column[k] for column in columns]
            if title == rep.TITLE_FOUND and words == ["none"] * 4:
                continue
            vdd, cold_ns, hot_ns = (float(_match(DECIMAL_TEXT, w, f"a number of {name}").group()) for w in words[:3])
            changes.append(_stated_change(title, name, vdd, words[3]))
            for temp, value in ((sup.COLD_C, cold_ns), (sup.HOT_C, hot_ns)):
                delays.append({"table": title, "cell": name, "vdd_v": vdd, "temp_c": temp, "stated_ns": value})

    header, rows = get(rep.TITLE_SPREAD)
    names = _cell_columns(header, 2, rep.TITLE_SPREAD)
    keyed = _rows_by(rows, 1, rep.TITLE_SPREAD)
    for name_of_row in rep.SPREAD_ROWS:
        words = row(keyed, (name_of_row,), rep.TITLE_SPREAD)
        vdd = float(_match(DECIMAL_TEXT, words[1], f"the supply of {name_of_row}").group())
        changes += [_stated_change(rep.TITLE_SPREAD, name, vdd, text) for name, text in zip(names, words[2:])]

    for title, supplies in ((rep.TITLE_CURVE, rep.CHECKED_V), (rep.TITLE_SLOWEST, rep.SLOWEST_CHECKED_V)):
        header, rows = get(title)
        names = _cell_columns(header, 1, title)
        keyed = _rows_by(rows, 1, title)
        for vdd in supplies:
            words = row(keyed, (f"{vdd:.2f}",), title)
            for name, text in zip(names, words[1:]):
                if title == rep.TITLE_CURVE:
                    changes.append(_stated_change(title, name, vdd, text))
                else:
                    found = _match(TEMPERATURE_TEXT, text, f"the slowest temperature of {name}")
                    slowest.append({"cell": name, "vdd_v": vdd, "stated_c": float(found[1])})
    return changes, delays, slowest


def direct_mean(direct, key):
    """The direct mean delay of (cell, temp, vdd); a missing or unusable result fails."""
    entry = direct.get(key)
    value = entry.get("mean_ns") if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise CheckFailed(f"no usable direct delay of {key[0]} at {key[1]:g} C, {key[2]:.4f} V: {direct.get(key)!r}")
    return float(value)


def judge_change(statement, direct_pct, limit=CHANGE_POINTS):
    """Failures of one stated change against the direct one.

    The values must agree within the limit everywhere. The labels are compared only where the direct
    change lies farther than the limit from zero, because nearer zero the time step alone can flip
    the sign.
    """
    where = f"{statement['cell']} at {statement['vdd_v']:.4f} V ({statement['table']})"
    failures = []
    if not abs(statement["stated_pct"] - direct_pct) <= limit:
        failures.append(f"{where}: stated {statement['stated_pct']:+.2f} %, direct {direct_pct:+.3f} %, more than {limit:g} points apart")
    if abs(direct_pct) > limit and statement["stated_label"] != label(direct_pct):
        failures.append(f"{where}: stated {statement['stated_label']}, but the direct change {direct_pct:+.3f} % is {label(direct_pct)}")
    return failures


def judge_direction(changes, delays, slowest, direct, temps):
    """Records and failures of the report's statements against the direct runs, keyed (cell, temp, vdd)."""
    failures = []
    records = {"changes": [], "delays": [], "slowest": []}
    for statement in changes:
        cell, vdd = statement["cell"], statement["vdd_v"]
        cold, hot = direct_mean(direct, (cell, sup.COLD_C, vdd)), direct_mean(direct, (cell, sup.HOT_C, vdd))
        direct_pct = change_pct(cold, hot)
        failures += judge_change(statement, direct_pct)
        records["changes"].append({**statement, "direct_pct": direct_pct, "direct_label": label(direct_pct),
                                   "labels_compared": abs(direct_pct) > CHANGE_POINTS})
    for statement in delays:
        direct_ns = direct_mean(direct, (statement["cell"], statement["temp_c"], statement["vdd_v"]))
        record = {**statement, "direct_ns": direct_ns, **delay_error(statement["stated_ns"], direct_ns)}
        records["delays"].append(record)
        if not record["within"]:
            failures.append(
                f"{statement['cell']} average delay at {statement['vdd_v']:.4f} V, {statement['temp_c']:g} C ({statement['table']}): "
                f"stated {statement['stated_ns']:.4f} ns, direct {direct_ns:.4f} ns, {record['error_pct']:+.2f} %"
            )
    for statement in slowest:
        cell, vdd = statement["cell"], statement["vdd_v"]
        means = [direct_mean(direct, (cell, t, vdd)) for t in temps[cell]]
        slowest_c = sup.slowest_temperature(list(temps[cell]), means)
        records["slowest"].append({**statement, "direct_c": slowest_c, "temps_c": list(temps[cell]), "direct_ns": means})
        if abs(slowest_c - statement["stated_c"]) > 1e-9:
            failures.append(f"{cell} at {vdd:.2f} V: the report says slowest at {statement['stated_c']:g} C, the direct runs at {slowest_c:g} C")
    return records, failures


def direction_check(build, jobs, report=None):
    """The changes, labels, average delays and slowest temperatures of the cell report against direct runs."""
    path = report or build / "reports" / "cells.md"
    if not path.is_file():
        raise CheckFailed(f"{path} is missing; run oltherm report first")
    changes, delays, slowest = report_statements(path.read_text())
    temps = {}
    for name in {s["cell"] for s in slowest}:
        try:
            temps[name] = tuple(sup.SWEEP_TEMPS) + tuple(sup.read_extras(build, name))
        except sup.CellDataError as error:
            raise CheckFailed(str(error)) from None

    cases = set()
    for s in changes:
        cases |= {(s["cell"], sup.COLD_C, s["vdd_v"]), (s["cell"], sup.HOT_C, s["vdd_v"])}
    cases |= {(s["cell"], s["temp_c"], s["vdd_v"]) for s in delays}
    cases |= {(s["cell"], t, s["vdd_v"]) for s in slowest for t in temps[s["cell"]]}
    kit = kit_from_env()
    header = liberty_header(kit.liberty)
    runs = run_folder(build / "checks" / "runs", "direction")
    direct, ran = reference_delays(sorted(cases), runs, jobs, kit, header)
    records, failures = judge_direction(changes, delays, slowest, direct, temps)

    for name in sorted({s["cell"] for s in changes}):
        mine = [r for r in records["changes"] if r["cell"] == name]
        far = max(mine, key=lambda r: abs(r["stated_pct"] - r["direct_pct"]))
        print(
            f"check direction: {name} {len(mine)} changes, farthest {far['stated_pct']:+.2f} % stated against "
            f"{far['direct_pct']:+.3f} % direct at {far['vdd_v']:.4f} V; slowest at "
            + ", ".join(f"{r['vdd_v']:.2f} V {r['direct_c']:g} C" for r in records["slowest"] if r["cell"] == name),
            file=sys.stderr,
        )
    result = {"limits": {"change_points": CHANGE_POINTS, "delay_error_pct": DELAY_ERROR_PCT, "delay_error_ps": DELAY_ERROR_PS},
              "report": str(path), **records, "ngspice_runs": ran}
    return verdict(build, "direction", result, failures)
