"""The 1 % check: the change from 25 C to 125 C by direct runs at each cell's found supply and the shared one.

Where the run also bisected each cell on its extracted netlist, the check reruns that supply on the
extracted netlist as well and holds it to the same limit.
"""

import math
import sys

from oltherm import supply as sup
from oltherm.bisect import change_pct
from oltherm.cells import CELLS
from oltherm.checks.common import CheckFailed, run_folder, verdict
from oltherm.checks.direct import reference_delays
from oltherm.corners import EXTRACTED, CornerError, found_corners
from oltherm.extract import ExtractError, netlist_file
from oltherm.files import DataError, number, read_json
from oltherm.kit import kit_from_env, liberty_header
from oltherm.pending import PENDING, parse

FOUND_CHANGE_PCT = 1.0
# the pending key and the wording of each supply that the check judges
SCOPES = {
    "own": ("found-supply", "own supply"),
    "shared": ("found-supply-shared", "shared supply"),
    "extracted": ("found-supply-extracted", "own supply on the extracted netlist"),
}
PLAIN_SCOPES = ("own", "shared")
NOT_BISECTED = (
    "the extracted supplies were not bisected in this run (the sample run bisects the plain netlists only), "
    "so none was checked"
)


def _entries(path, cells, where):
    """The entries of one netlist's cells, each a found supply with its change or a bracket's ends."""
    if not isinstance(cells, dict) or not cells:
        raise CheckFailed(f"{where}: no cells")
    entries = {}
    for name, entry in cells.items():
        if name not in CELLS or not isinstance(entry, dict):
            raise CheckFailed(f"{where}: {name} is no cell of the table, or its entry is not an object")
        try:
            if "no_crossing" in entry:
                ends = entry["no_crossing"]
                entries[name] = {"no_crossing": {end: number(ends.get(end), "change_pct", f"{path} {name} {end}") for end in ("low", "high")}}
            else:
                entries[name] = {key: number(entry, key, f"{path} {name}") for key in ("supply_v", "change_pct")}
        except (DataError, AttributeError) as error:
            raise CheckFailed(f"{where}: {name}: {error}") from None
    return entries


def read_cell_ztc(path):
    """Each cell's entries of ztc.json on the plain netlist and on the extracted one.

    The extracted entries are None where the run bisected the plain netlists only. Where they are
    given, they must cover the same cells as the plain ones.
    """
    try:
        data = read_json(path, "oltherm ztc --cells")
    except DataError as error:
        raise CheckFailed(str(error)) from None
    if not isinstance(data, dict):
        raise CheckFailed(f"{path}: no cells")
    plain = _entries(path, data.get("cells"), str(path))
    if EXTRACTED not in data:
        return plain, None
    extracted = _entries(path, data[EXTRACTED], f"{path} {EXTRACTED}")
    if set(extracted) != set(plain):
        raise CheckFailed(
            f"{path}: the extracted supplies cover {', '.join(sorted(extracted))}, the plain ones {', '.join(sorted(plain))}"
        )
    return plain, extracted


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


def judge_found_supply(records, no_crossing, rows, limit=FOUND_CHANGE_PCT, scopes=PLAIN_SCOPES):
    """Failures of the 1 % check, given the direct changes and the pending rows.

    A cell over the limit at the supply of a scope (its own, the shared one, or its own on the
    extracted netlist) must stand in the pending list under that scope's key with its figure. A cell
    with no found supply must stand under the first scope's key with both ends' changes. A row of a
    cell that is within the limit must go.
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
        for scope in scopes:
            key, supply = f"oltherm_plan:{SCOPES[scope][0]}:{name}", SCOPES[scope][1]
            change = record[f"{scope}_change_pct"]
            if not math.isfinite(change):
                failures.append(f"{name}: the change at the {supply} is {change}")
            elif abs(change) <= limit:
                if key in rows:
                    failures.append(f"{name}: {figure(change)} at the {supply} is within {limit:g} %, so {key} must go")
            else:
                listed(key, [figure(change)], f"{name}: {figure(change)} at the {supply} {record[f'{scope}_v']:.4f} V exceeds {limit:g} %")
    key, supply = SCOPES[scopes[0]]
    for name, ends in no_crossing.items():
        listed(
            f"oltherm_plan:{key}:{name}",
            [figure(ends["low"]), figure(ends["high"])],
            f"{name} has no {supply} ({figure(ends['low'])} and {figure(ends['high'])} at the bracket's ends)",
        )
    return failures


def _split(entries):
    """The cells with a found supply, and the ends of those with none."""
    found = {name: e for name, e in entries.items() if "no_crossing" not in e}
    no_crossing = {name: e["no_crossing"] for name, e in entries.items() if "no_crossing" in e}
    return found, no_crossing


def _direct_change(direct, name, vdd):
    cold, hot = direct[(name, sup.COLD_C, vdd)], direct[(name, sup.HOT_C, vdd)]
    return change_pct(cold["mean_ns"], hot["mean_ns"]), cold, hot


def found_supply_check(build, jobs, pending=PENDING, found_toml=sup.FOUND_SUPPLY_TOML):
    """The change from 25 C to 125 C by direct runs at each cell's own found supply and at the shared one,
    and at its own supply on the extracted netlist where the run bisected it."""
    entries, on_layout = read_cell_ztc(build / "cells" / "ztc.json")
    try:
        shared = found_corners(found_toml)[0].vdd
    except (CornerError, FileNotFoundError) as error:
        raise CheckFailed(str(error)) from None
    rows = pending_rows(pending)
    found, no_crossing = _split(entries)
    netlists = None
    if on_layout is not None:
        try:
            netlists = {name: netlist_file(build, name, EXTRACTED) for name in sorted(on_layout)}
        except ExtractError as error:
            raise CheckFailed(str(error)) from None

    kit = kit_from_env()
    header = liberty_header(kit.liberty)
    runs = run_folder(build / "checks" / "runs", "found_supply")
    cases = [(n, t, v) for n, e in found.items() for v in sorted({e["supply_v"], shared}) for t in (sup.COLD_C, sup.HOT_C)]
    direct, ran = reference_delays(cases, runs, jobs, kit, header)

    # the plain netlists
    records = []
    for name, entry in sorted(found.items()):
        record = {"cell": name, "own_v": entry["supply_v"], "bisection_change_pct": entry["change_pct"], "shared_v": shared}
        for scope, vdd in (("own", entry["supply_v"]), ("shared", shared)):
            change, cold, hot = _direct_change(direct, name, vdd)
            record[f"{scope}_change_pct"] = change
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
    failures = judge_found_supply(records, no_crossing, rows)

    # the extracted netlists
    if on_layout is None:
        print(f"check found-supply: {NOT_BISECTED}", file=sys.stderr)
        extracted = {"checked": False, "note": NOT_BISECTED}
    else:
        layout_found, layout_no_crossing = _split(on_layout)
        cases = [(n, t, e["supply_v"]) for n, e in layout_found.items() for t in (sup.COLD_C, sup.HOT_C)]
        direct, more = reference_delays(cases, runs / EXTRACTED, jobs, kit, header, netlists)
        ran += more
        layout_records = []
        for name, entry in sorted(layout_found.items()):
            change, cold, hot = _direct_change(direct, name, entry["supply_v"])
            layout_records.append(
                {
                    "cell": name,
                    "netlist": netlists[name],
                    "extracted_v": entry["supply_v"],
                    "bisection_change_pct": entry["change_pct"],
                    "extracted_change_pct": change,
                    "extracted_delay_25c": cold,
                    "extracted_delay_125c": hot,
                }
            )
            print(
                f"check found-supply: {name} own supply on the extracted netlist {entry['supply_v']:.4f} V change {figure(change)}",
                file=sys.stderr,
            )
        for name, ends in layout_no_crossing.items():
            print(
                f"check found-supply: {name} has no found supply on the extracted netlist "
                f"({figure(ends['low'])} and {figure(ends['high'])} at the ends)",
                file=sys.stderr,
            )
        failures += judge_found_supply(layout_records, layout_no_crossing, rows, scopes=("extracted",))
        extracted = {"checked": True, "cells": layout_records, "no_crossing": layout_no_crossing}

    result = {
        "limits": {"change_pct": FOUND_CHANGE_PCT},
        "shared_v": shared,
        "cells": records,
        "no_crossing": no_crossing,
        "extracted": extracted,
        "ngspice_runs": ran,
    }
    return verdict(build, "found_supply", result, failures)
