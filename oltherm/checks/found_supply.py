"""The 1 % check: the change from 25 C to 125 C by direct runs at each cell's found supply and the shared one."""

import math
import sys

from oltherm import supply as sup
from oltherm.bisect import change_pct
from oltherm.cells import CELLS
from oltherm.checks.common import CheckFailed, run_folder, verdict
from oltherm.checks.direct import reference_delays
from oltherm.corners import CornerError, found_corners
from oltherm.files import DataError, number, read_json
from oltherm.kit import kit_from_env, liberty_header
from oltherm.pending import PENDING, parse

FOUND_CHANGE_PCT = 1.0


def read_cell_ztc(path):
    """Each cell's entry of ztc.json: a found supply with its change, or the ends of a bracket with none."""
    try:
        data = read_json(path, "oltherm ztc --cells")
    except DataError as error:
        raise CheckFailed(str(error)) from None
    cells = data.get("cells") if isinstance(data, dict) else None
    if not isinstance(cells, dict) or not cells:
        raise CheckFailed(f"{path}: no cells")
    entries = {}
    for name, entry in cells.items():
        if name not in CELLS or not isinstance(entry, dict):
            raise CheckFailed(f"{path}: {name} is no cell of the table, or its entry is not an object")
        try:
            if "no_crossing" in entry:
                ends = entry["no_crossing"]
                entries[name] = {"no_crossing": {end: number(ends.get(end), "change_pct", f"{path} {name} {end}") for end in ("low", "high")}}
            else:
                entries[name] = {key: number(entry, key, f"{path} {name}") for key in ("supply_v", "change_pct")}
        except (DataError, AttributeError) as error:
            raise CheckFailed(f"{path}: {name}: {error}") from None
    return entries


def figure(change):
    return f"{change:+.2f} %"


def pending_rows(path):
    """Row key and reason of every row of the pending file; a missing or unreadable file fails."""
    if not path.is_file():
        raise CheckFailed(f"{path} is missing")
    rows, problems = parse(path.read_text())
    if problems:
        raise CheckFailed(f"{path} line {problems[0][0]}: {problems[0][1]}")
    return {row.key: row.reason for row in rows}


def judge_found_supply(records, no_crossing, rows, limit=FOUND_CHANGE_PCT):
    """Failures of the 1 % check, given the direct changes and the pending rows.

    A cell over the limit at its own supply, or at the shared supply, must stand in the pending list
    under its own key with its figure; a cell with no found supply must stand there with both ends'
    changes. A row of a cell that is within the limit must go.
    """
    failures = []

    def listed(key, figures, what):
        reason = rows.get(key)
        if reason is None:
            failures.append(f"{what}, and {key} is not in signoff/pending")
        elif not all(f in reason for f in figures):
            failures.append(f"{what}, and the row {key} does not give {' and '.join(figures)}")

    for record in records:
        name = record["cell"]
        for scope, key in (("own", f"oltherm_plan:found-supply:{name}"), ("shared", f"oltherm_plan:found-supply-shared:{name}")):
            change = record[f"{scope}_change_pct"]
            if not math.isfinite(change):
                failures.append(f"{name}: the change at the {scope} supply is {change}")
            elif abs(change) <= limit:
                if key in rows:
                    failures.append(f"{name}: {figure(change)} at the {scope} supply is within {limit:g} %, so {key} must go")
            else:
                listed(key, [figure(change)], f"{name}: {figure(change)} at the {scope} supply {record[f'{scope}_v']:.4f} V exceeds {limit:g} %")
    for name, ends in no_crossing.items():
        listed(
            f"oltherm_plan:found-supply:{name}",
            [figure(ends["low"]), figure(ends["high"])],
            f"{name} has no found supply ({figure(ends['low'])} and {figure(ends['high'])} at the bracket's ends)",
        )
    return failures


def found_supply_check(build, jobs, pending=PENDING, found_toml=sup.FOUND_SUPPLY_TOML):
    """The change from 25 C to 125 C by direct runs at each cell's own found supply and at the shared one."""
    entries = read_cell_ztc(build / "cells" / "ztc.json")
    try:
        shared = found_corners(found_toml)[0].vdd
    except (CornerError, FileNotFoundError) as error:
        raise CheckFailed(str(error)) from None
    rows = pending_rows(pending)
    found = {name: e for name, e in entries.items() if "no_crossing" not in e}
    no_crossing = {name: e["no_crossing"] for name, e in entries.items() if "no_crossing" in e}

    kit = kit_from_env()
    header = liberty_header(kit.liberty)
    runs = run_folder(build / "checks" / "runs", "found_supply")
    cases = [(n, t, v) for n, e in found.items() for v in sorted({e["supply_v"], shared}) for t in (sup.COLD_C, sup.HOT_C)]
    direct, ran = reference_delays(cases, runs, jobs, kit, header)

    records = []
    for name, entry in sorted(found.items()):
        record = {"cell": name, "own_v": entry["supply_v"], "bisection_change_pct": entry["change_pct"], "shared_v": shared}
        for scope, vdd in (("own", entry["supply_v"]), ("shared", shared)):
            cold, hot = direct[(name, sup.COLD_C, vdd)], direct[(name, sup.HOT_C, vdd)]
            record[f"{scope}_change_pct"] = change_pct(cold["mean_ns"], hot["mean_ns"])
            record[f"{scope}_delay_25c"] = cold
            record[f"{scope}_delay_125c"] = hot
        records.append(record)
        print(
            f"check found-supply: {name} own supply {record['own_v']:.4f} V change {figure(record['own_change_pct'])}, "
            f"shared supply {shared:.2f} V change {figure(record['shared_change_pct'])}",
            file=sys.stderr,
        )
    for name, ends in no_crossing.items():
        print(f"check found-supply: {name} has no found supply ({figure(ends['low'])} and {figure(ends['high'])} at the ends)", file=sys.stderr)

    result = {
        "limits": {"change_pct": FOUND_CHANGE_PCT},
        "shared_v": shared,
        "cells": records,
        "no_crossing": no_crossing,
        "ngspice_runs": ran,
    }
    return verdict(build, "found_supply", result, judge_found_supply(records, no_crossing, rows))
