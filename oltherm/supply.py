"""The cell half of the method: the reference-point delay over supply and temperature, and the cell supply.

Each cell's delay is the mean of the rising and falling clock-to-Q delay at the reference point
(a 0.1 ns clock ramp and 10 fF on the output). The sweep measures it on the VDD and temperature grid
through the worker pool, and the bisection finds the supply at which it is equal at 25 C and 125 C.
A run over every built cell writes the shared supply, the midpoint of the lowest and highest found
supply, into the generated signoff/found_supply.toml and reports/found_supply.json.
"""

import json
import math
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import numpy as np

from oltherm import devices as dev
from oltherm.bisect import RESOLUTION, NoCrossing, bisect_supply, change_pct
from oltherm.cells import CELLS
from oltherm.corners import FOUND_NAMES, FOUND_PROCESS, PLAIN, found_pair
from oltherm.files import (
    DataError,
    check_conditions,
    grid_index,
    number,
    read_json,
    read_rows,
    write_json,
    write_rows,
    write_text,
)
from oltherm.measure import RULES_VERSION, Point
from oltherm.runs import measure_points

REFERENCE_SLEW_NS = 0.1
REFERENCE_LOAD_PF = 0.01

SWEEP_VDD = tuple(round(0.80 + 0.05 * k, 4) for k in range(15))
SWEEP_TEMPS = dev.TEMPS
UNSEEN_VDD = (0.875, 1.025, 1.275, 1.475)
UNSEEN_TEMPS = dev.UNSEEN_TEMPS

COLD_C = 25.0
HOT_C = 125.0
BRACKET = (0.80, 1.50)
ROUNDING_V = Decimal("0.01")
# a sample cell's own supply may lie this far from the full run's
SAMPLE_MV = 2.0

# Each row names the process, the netlist and the measurement's rules it was made under beside its
# supply and temperature, and a reader refuses a row made under other ones.
SWEEP_LABELS = ("process", "netlist", "rules")
SWEEP_CONDITIONS = {"process": FOUND_PROCESS, "netlist": PLAIN, "rules": f"measure {RULES_VERSION}"}
SWEEP_NUMBERS = ("vdd_v", "temp_c", "rise_ns", "fall_ns", "mean_ns")
SWEEP_COLUMNS = SWEEP_LABELS + SWEEP_NUMBERS
FOUND_SUPPLY_TOML = Path("signoff/found_supply.toml")
FOUND_SUPPLY_JSON = Path("reports/found_supply.json")


class CellDataError(DataError):
    """A cell file that is missing, garbled or incomplete, or a supply that cannot be taken."""


def reference_point(vdd, temp):
    return Point(vdd, temp, REFERENCE_SLEW_NS, REFERENCE_LOAD_PF)


def slowest_edges(results):
    """Rise and fall delay of the slowest side state of each edge, and their mean, in ns."""
    if not results:
        raise CellDataError("no side state to choose from")
    rise = max(r["values"]["delay"]["rise"] for r in results)
    fall = max(r["values"]["delay"]["fall"] for r in results)
    return {"rise_ns": rise, "fall_ns": fall, "mean_ns": (rise + fall) / 2}


def uncached_runs(results):
    return sum(r["runs"] for r in results if not r["cached"])


# the sweep

def sweep_job(bench, temp, cache_dir):
    """Job: one bench of a cell's clock-to-Q arc at one temperature, over the sweep's supplies."""
    return measure_points(bench, [reference_point(v, temp) for v in SWEEP_VDD], cache_dir)


def sweep_table(cell, results, temps=SWEEP_TEMPS):
    """Rows of the VDD and temperature table from the jobs' results, keyed (bench name, temp)."""
    rows = []
    for temp in temps:
        per_bench = [results[(bench.name, temp)] for bench in cell.reference_arc().benches]
        for k, vdd in enumerate(SWEEP_VDD):
            rows.append({"vdd_v": vdd, "temp_c": temp, **slowest_edges([points[k] for points in per_bench])})
    return rows


def sweep_path(build, cell):
    return Path(build) / "cells" / cell / "vdd_temp.csv"


def extra_sweep_path(build, cell):
    return Path(build) / "cells" / cell / "vdd_temp_extra.csv"


def write_sweep(path, rows):
    labels = [SWEEP_CONDITIONS[c] for c in SWEEP_LABELS]
    write_rows(path, SWEEP_COLUMNS, (labels + [f"{row[c]:.10g}" for c in SWEEP_NUMBERS] for row in rows))


def _sweep_rows(path, stage):
    """(line number, numbers) of each row of a sweep file, each made under the sweep's conditions."""
    for number, labels, values in read_rows(path, SWEEP_COLUMNS, stage, CellDataError, labels=len(SWEEP_LABELS)):
        check_conditions(f"{path} line {number}", dict(zip(SWEEP_LABELS, labels)), SWEEP_CONDITIONS, "the sweep",
                         stage, CellDataError)
        yield number, values


def read_sweep(path):
    """The rise, fall and mean delay as arrays [temperature][VDD] on the sweep's grid, in ns."""
    table = {q: np.full((len(SWEEP_TEMPS), len(SWEEP_VDD)), np.nan) for q in SWEEP_NUMBERS[2:]}
    for number, (vdd, temp, rise, fall, mean) in _sweep_rows(path, "oltherm sweep"):
        t, v = grid_index(SWEEP_TEMPS, temp), grid_index(SWEEP_VDD, vdd)
        if t is None or v is None:
            raise CellDataError(f"{path} line {number}: {vdd} V, {temp} C is not on the sweep's grid")
        if not all(x > 0 for x in (rise, fall, mean)):
            raise CellDataError(f"{path} line {number}: a delay is not a positive number")
        if abs(mean - (rise + fall) / 2) > 1e-9 * mean:
            raise CellDataError(f"{path} line {number}: mean {mean} is not the mean of {rise} and {fall}")
        if not np.isnan(table["mean_ns"][t][v]):
            raise CellDataError(f"{path} line {number}: {vdd} V, {temp} C is given twice")
        for name, value in zip(SWEEP_NUMBERS[2:], (rise, fall, mean)):
            table[name][t][v] = value
    missing = int(np.isnan(table["mean_ns"]).sum())
    if missing:
        raise CellDataError(f"{path} lacks {missing} points of the grid")
    return table


def extra_temperatures(temps):
    """The asked temperatures that are not on the sweep's grid, each once, in order."""
    return tuple(sorted({float(t) for t in temps if grid_index(SWEEP_TEMPS, t) is None}))


def read_extra_sweep(path):
    """The rise, fall and mean delay at each temperature off the grid, as arrays over the sweep's VDD.

    These rows come from `--temp` on the sweep or the report. They are never part of the grid that is
    interpolated, and every supply of the sweep must be present at each of their temperatures.
    """
    rows = {}
    for number, (vdd, temp, rise, fall, mean) in _sweep_rows(path, "oltherm sweep --temp"):
        v = grid_index(SWEEP_VDD, vdd)
        if v is None or grid_index(SWEEP_TEMPS, temp) is not None:
            raise CellDataError(f"{path} line {number}: {vdd} V, {temp} C is not an extra temperature at a sweep supply")
        if not all(x > 0 for x in (rise, fall, mean)) or abs(mean - (rise + fall) / 2) > 1e-9 * mean:
            raise CellDataError(f"{path} line {number}: the delays are not positive, or the mean is not theirs")
        table = rows.setdefault(temp, {q: np.full(len(SWEEP_VDD), np.nan) for q in SWEEP_NUMBERS[2:]})
        if not np.isnan(table["mean_ns"][v]):
            raise CellDataError(f"{path} line {number}: {vdd} V, {temp} C is given twice")
        for name, value in zip(SWEEP_NUMBERS[2:], (rise, fall, mean)):
            table[name][v] = value
    if not rows:
        raise CellDataError(f"{path} holds no rows")
    for temp, table in rows.items():
        if np.isnan(table["mean_ns"]).any():
            raise CellDataError(f"{path} lacks supplies of the sweep at {temp:g} C")
    return dict(sorted(rows.items()))


def read_extras(build, cell):
    """A cell's rows at the extra temperatures, or none where no sweep asked for any."""
    path = extra_sweep_path(build, cell)
    return read_extra_sweep(path) if path.exists() else {}


def slowest_temperature(temps, delays):
    """The temperature of the largest delay; of equal delays, the first temperature given."""
    if not temps or len(temps) != len(delays):
        raise CellDataError(f"{len(temps)} temperatures and {len(delays)} delays")
    if not all(isinstance(d, (int, float)) and math.isfinite(d) for d in delays):
        raise CellDataError(f"a delay is not a finite number: {list(delays)}")
    return temps[max(range(len(temps)), key=lambda k: (delays[k], -k))]


# the cell supply by bisection

def supply_job(cell_name, cache_dir, bracket=BRACKET, netlist=None):
    """Job: bisect the change of the mean delay from 25 C to 125 C for its zero; every probe is kept.

    netlist is the absolute path of the cell's extracted netlist, or None for the kit's plain one.
    """
    benches = CELLS[cell_name].reference_arc().benches
    ran = []
    delays = {}

    def change(vdd):
        means = {}
        for temp in (COLD_C, HOT_C):
            results = [measure_points(bench, [reference_point(vdd, temp)], cache_dir, 0, netlist)[0] for bench in benches]
            ran.append(uncached_runs(results))
            means[temp] = slowest_edges(results)
        delays[vdd] = means
        return change_pct(means[COLD_C]["mean_ns"], means[HOT_C]["mean_ns"])

    entry = {"bracket_v": list(bracket), "resolution_v": RESOLUTION}
    try:
        crossing = bisect_supply(change, *bracket)
    except NoCrossing as error:
        entry["no_crossing"] = {
            "low": {"vdd_v": error.low[0], "change_pct": error.low[1]},
            "high": {"vdd_v": error.high[0], "change_pct": error.high[1]},
        }
        entry["ngspice_runs"] = sum(ran)
        return entry
    entry.update(
        supply_v=crossing.supply,
        change_pct=crossing.change,
        halvings=crossing.halvings,
        ngspice_runs=sum(ran),
        probes=[
            {"vdd_v": v, "change_pct": c, "delay_25c": delays[v][COLD_C], "delay_125c": delays[v][HOT_C]}
            for v, c in crossing.probes
        ],
    )
    return entry


def shared_supply(supplies):
    """The midpoint of the lowest and highest supply, rounded to 10 mV, half-way values upwards."""
    supplies = list(supplies)
    if not supplies:
        raise CellDataError("no cell has a found supply, so there is no shared supply")
    for value in supplies:
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise CellDataError(f"found supply {value!r} is not a positive number")
    middle = (Decimal(repr(min(supplies))) + Decimal(repr(max(supplies)))) / 2
    return float((middle / ROUNDING_V).quantize(Decimal(1), rounding=ROUND_HALF_UP) * ROUNDING_V)


def found_supplies(cells_entry):
    """Own supplies of the cells that have one, and the no-crossing entries of those that have none."""
    found = {name: e["supply_v"] for name, e in cells_entry.items() if "supply_v" in e}
    none = {name: e["no_crossing"] for name, e in cells_entry.items() if "no_crossing" in e}
    return found, none


# the generated files of a full run

def found_supply_toml(record):
    """The corner pair at the record's shared supply, headed by where it came from."""
    found = {name: entry["supply_v"] for name, entry in record["cells"].items()}
    lowest, highest = min(found, key=found.get), max(found, key=found.get)
    vdd = record["shared_v"]
    lines = [
        f"# Generated {record['generated']}.",
        f"# The shared found supply {vdd:.2f} V is the midpoint of the lowest ({lowest}, {found[lowest]:.4f} V) and",
        f"# the highest ({highest}, {found[highest]:.4f} V) of {len(found)} cells' own found supplies, rounded to 10 mV.",
    ]
    for corner in found_pair(vdd):
        lines += ["", "[[corner]]", f'name = "{corner.name}"', f'process = "{corner.process}"', f"vdd = {vdd:.2f}", f"temp = {corner.temp:g}"]
    return "\n".join(lines) + "\n"


def found_supply_record(cells_entry, commit, date):
    """The contents of reports/found_supply.json, from which found_supply_toml writes the corners."""
    found, none = found_supplies(cells_entry)
    vdd = shared_supply(found.values())
    return {
        "generated": f"by `oltherm ztc --cells` from commit {commit} on {date}; do not edit, a full run rewrites it",
        "bracket_v": list(BRACKET),
        "resolution_v": RESOLUTION,
        "reference": {"slew_ns": REFERENCE_SLEW_NS, "load_pf": REFERENCE_LOAD_PF},
        "cells": {name: {"supply_v": found[name], "change_pct": cells_entry[name]["change_pct"]} for name in sorted(found)},
        "no_crossing": dict(sorted(none.items())),
        "lowest_v": min(found.values()),
        "highest_v": max(found.values()),
        "shared_v": vdd,
        "corners": list(FOUND_NAMES.values()),
    }


def _values(record):
    return {key: value for key, value in record.items() if key != "generated"}


def write_found_supply(record, toml_path=FOUND_SUPPLY_TOML, json_path=FOUND_SUPPLY_JSON):
    """Write both generated files unless they already hold the record's values; True if written.

    A run that finds the same supplies leaves the files and the commit in their header as they are,
    so that it leaves the work tree clean.
    """
    toml_path, json_path = Path(toml_path), Path(json_path)
    try:
        old = json.loads(json_path.read_text())
        old_toml = toml_path.read_text()
    except (OSError, ValueError):
        old, old_toml = None, None
    if isinstance(old, dict) and "generated" in old and _values(old) == _values(record):
        # the corners follow from the values, so the TOML must be the one that the old header gives
        if old_toml == found_supply_toml({**record, "generated": old["generated"]}):
            return False
    write_text(toml_path, found_supply_toml(record))
    write_json(json_path, record)
    return True


def read_found_supply_json(path=FOUND_SUPPLY_JSON):
    data = read_json(path, "a full oltherm ztc --cells", CellDataError)
    cells = data.get("cells") if isinstance(data, dict) else None
    if not isinstance(cells, dict) or not isinstance(data.get("no_crossing"), dict):
        raise CellDataError(f"{path}: no cells or no_crossing")
    for name, entry in cells.items():
        number(entry, "supply_v", f"{path} {name}", CellDataError)
    number(data, "shared_v", str(path), CellDataError)
    return data


def compare_with_committed(cells_entry, committed):
    """Each sample cell's own supply against the full run's: (records, failures)."""
    records, failures = [], []
    for name, entry in cells_entry.items():
        if "no_crossing" in entry:
            if name not in committed["no_crossing"]:
                failures.append(f"{name} has no found supply, but the full run found one")
            continue
        if name not in committed["cells"]:
            failures.append(f"{name} is not in the full run's found supplies")
            continue
        full = committed["cells"][name]["supply_v"]
        off_mv = 1e3 * (entry["supply_v"] - full)
        records.append({"cell": name, "supply_v": entry["supply_v"], "committed_v": full, "off_mv": off_mv})
        if not abs(off_mv) <= SAMPLE_MV:
            failures.append(
                f"{name}: own supply {entry['supply_v']:.4f} V lies {off_mv:+.2f} mV from the committed "
                f"{full:.4f} V, more than {SAMPLE_MV:g} mV"
            )
    return records, failures
