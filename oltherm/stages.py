"""The device, cell table and Liberty stages, and their time and run accounting."""

import os
import resource
import sys
import time
from concurrent.futures import as_completed
from contextlib import contextmanager
from pathlib import Path

import numpy as np
from tqdm import tqdm

from oltherm import devices as dev
from oltherm import supply as sup
from oltherm.cells import CELLS
from oltherm.constraints import constraint_path, read_constraint_file
from oltherm.corners import EXTRACTED as EXTRACTED_NETLIST
from oltherm.corners import PLAIN as PLAIN_NETLIST
from oltherm.extract import ExtractError, netlist_file
from oltherm.files import StageFailed, check_conditions, read_record, write_json
from oltherm.kit import cell_delay_index, extrapolated, kit_from_env, lef_area, liberty_header
from oltherm.liberty.writer import cell_lines, write_library
from oltherm.measure import FIXED_SLEW_NS, RULES_VERSION, Point
from oltherm.provenance import run_name
from oltherm.runs import Pool, measure_points
from oltherm.tables import EDGE_QUANTITIES, ArcTable, table_index

BUILD = Path("build")


def first_line(error):
    """The first line of an error's text; a SpiceError's first line names its deck."""
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


def run_jobs(pool, work, desc, progress):
    """Submit (tag, fn, args) jobs; the results by tag, and (tag, one-line error) of each failed job."""
    futures = {pool.submit(fn, *args): tag for tag, fn, args in work}
    results, failures = {}, []
    bar = tqdm(as_completed(futures), total=len(futures), desc=desc, unit="job", disable=not progress)
    for future in bar:
        tag = futures[future]
        try:
            results[tag] = future.result()
        except Exception as error:
            failures.append((tag, first_line(error)))
            bar.write(f"failed {'/'.join(map(str, tag))}: {first_line(error)}", file=sys.stderr)
    return results, failures


def failed_jobs(failures):
    """One line: how many jobs failed, and the first of them with its deck."""
    tag, text = sorted(failures, key=lambda f: tuple(map(str, f[0])))[0]
    more = f" and {len(failures) - 1} more" if len(failures) > 1 else ""
    return f"{len(failures)} jobs failed, first {'/'.join(map(str, tag))}: {text}{more}"


@contextmanager
def timed(stage, log=sys.stderr):
    """Log the wall and CPU time of a stage, the workers' CPU included."""
    wall = time.monotonic()
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        yield
    finally:
        own_after = resource.getrusage(resource.RUSAGE_SELF)
        children_after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = sum(
            after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
            for before, after in ((own, own_after), (children, children_after))
        )
        print(f"stage {stage}: wall {time.monotonic() - wall:.1f} s, cpu {cpu:.1f} s", file=log, flush=True)


def cell_index(kit, name):
    """The slew and load index of a cell's tables: the kit's for its drive, with the added loads."""
    return table_index(cell_delay_index(kit.liberty, name))


def cell_path(build, cell, corner):
    return build / "cells" / cell / f"{corner}.json"


ARC_FIELDS = ("pin", "related_pin", "timing_type", "timing_sense", "when", "bench")


def _arc_names(arc, bench):
    return (arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense, bench.when, bench.name)


def arc_entries(cell):
    """(pin, related pin, timing type, sense, when, bench) of each timing group, a side state each, in order."""
    return [_arc_names(arc, bench) for arc in cell.arcs for bench in arc.benches]


def arc_entry(arc, bench, table):
    """The cell table's entry of one timing group: its names, its side state and its checked table."""
    return {**dict(zip(ARC_FIELDS, _arc_names(arc, bench))), "table": table.check().to_json()}


def _arc_key(entry):
    return tuple(entry.get(name) for name in ARC_FIELDS) if isinstance(entry, dict) else None


CELL_TABLE_FIELDS = ("cell", "corner", "conditions", "area", "index_1", "index_2", "arcs", "capacitance", "runs")


def table_conditions(corner):
    """What a cell table records of how it was made: the corner's conditions and the measurement's rules."""
    return {**corner.conditions(), "rules": {"measure": RULES_VERSION}}


def read_cell_table(path, name, corner, index, error=StageFailed):
    """A cell table for a corner: refused when garbled, of another cell, index or conditions."""
    data = read_record(path, "oltherm cells", CELL_TABLE_FIELDS, error)
    if data["cell"] != name or data["corner"] != corner.name:
        raise error(f"{path} holds {data['cell']} at {data['corner']}, not {name} at {corner.name}")
    check_conditions(path, data["conditions"], table_conditions(corner), f"corner {corner.name}", "oltherm cells", error)
    if (not isinstance(data["index_1"], list) or not isinstance(data["index_2"], list)
            or tuple(data["index_1"]) != index[0] or tuple(data["index_2"]) != index[1]):
        raise error(f"{path} was measured on another index; run oltherm cells again")
    if not isinstance(data["arcs"], list) or [_arc_key(a) for a in data["arcs"]] != arc_entries(CELLS[name]):
        raise error(f"{path} holds other arcs or side states than {name} has now; run oltherm cells again")
    return data


def cells_stage(cells, corners, jobs, build=BUILD, progress=True):
    """Measure every arc table and pin capacitance of the cells at the corners, each on its corner's netlist."""
    kit = kit_from_env()
    indices = {name: cell_index(kit, name) for name in cells}
    # workers run inside their own run folders, so the cache path must not be relative
    cache = (build / "cache").resolve()
    work = []
    for name in cells:
        cell = CELLS[name]
        index = indices[name]
        for corner in corners:
            try:
                netlist = netlist_file(build, name, corner.netlist)
            except ExtractError as error:
                raise StageFailed(str(error)) from None
            for arc_number, arc in enumerate(cell.arcs):
                # a whole table is one job: a switch of bench costs the worker a fresh source
                for side, bench in enumerate(arc.benches):
                    points = [Point(corner.vdd, corner.temp, s, c) for s in index[0] for c in index[1]]
                    work.append(((name, corner.name, "arc", arc_number, side), bench, points, netlist))
            for pin, bench in cell.capacitance_benches.items():
                points = [Point(corner.vdd, corner.temp, FIXED_SLEW_NS, index[1][0])]
                work.append(((name, corner.name, "cap", pin), bench, points, netlist))

    with Pool(jobs, build / "runs") as pool:
        submitted = [(tag, measure_points, (bench, points, str(cache), 0, netlist)) for tag, bench, points, netlist in work]
        results, failures = run_jobs(pool, submitted, "cells", progress)

    written = []
    failed_pairs = {(tag[0], tag[1]) for tag, _ in failures}
    totals = {"transients": 0, "cpu_s": 0.0, "measured_points": 0}
    for name in cells:
        cell = CELLS[name]
        for corner in corners:
            if (name, corner.name) in failed_pairs:
                continue
            data = assemble(cell, corner, indices[name], results, lef_area(kit.lef, name))
            for stats in data["runs"].values():
                totals["transients"] += stats["transients"]
                totals["cpu_s"] += stats["cpu_s"]
                totals["measured_points"] += stats["measured_points"]
            path = cell_path(build, name, corner.name)
            write_json(path, data)
            written.append(path)

    if totals["measured_points"]:
        mean = totals["cpu_s"] / totals["transients"]
        print(
            f"cells: {totals['transients']} transients for {totals['measured_points']} uncached points, "
            f"mean {mean:.2f} cpu s a transient",
            file=sys.stderr,
        )
    if failures:
        pairs = ", ".join(f"{c}/{k}" for c, k in sorted(failed_pairs))
        raise StageFailed(f"{failed_jobs(failures)}; no table was written for {pairs}")
    return written


def assemble(cell, corner, index, results, area):
    """The cell's tables at one corner from the job results, with run counts for the report.

    Each side state of an arc gives a table of its own, so that no table switches between states from
    one entry to the next.
    """
    arcs = []
    runs = {}
    for arc_number, arc in enumerate(cell.arcs):
        edges = arc.edges()
        for side, bench in enumerate(arc.benches):
            values = {q: np.zeros((len(index[0]), len(index[1]))) for edge in edges for q in EDGE_QUANTITIES[edge]}
            stats = {"transients": 0, "cpu_s": 0.0, "measured_points": 0, "doublings": 0, "shifted": 0}
            table = results[(cell.name, corner.name, "arc", arc_number, side)]
            for row in range(len(index[0])):
                for column in range(len(index[1])):
                    result = table[row * len(index[1]) + column]
                    measured = result["values"]
                    for edge in edges:
                        delay, transition = EDGE_QUANTITIES[edge]
                        values[delay][row][column] = measured["delay"][edge]
                        values[transition][row][column] = measured["transition"][edge]
                    _count(stats, result)
            runs[bench.name] = stats
            arcs.append(arc_entry(arc, bench, ArcTable(index[0], index[1], values)))
    capacitance = {}
    for pin, bench in cell.capacitance_benches.items():
        (result,) = results[(cell.name, corner.name, "cap", pin)]
        capacitance[pin] = result["values"]
        stats = {"transients": 0, "cpu_s": 0.0, "measured_points": 0, "doublings": 0, "shifted": 0}
        _count(stats, result)
        runs[bench.name] = stats
    return {
        "cell": cell.name,
        "corner": corner.name,
        "conditions": table_conditions(corner),
        "area": area,
        "index_1": list(index[0]),
        "index_2": list(index[1]),
        "arcs": arcs,
        "capacitance": capacitance,
        "runs": runs,
    }


def _count(stats, result):
    stats["doublings"] = max(stats["doublings"], result["doublings"])
    stats["shifted"] += int(result["shifted"])
    if not result.get("cached"):
        stats["transients"] += result["runs"]
        stats["cpu_s"] += result["cpu_s"]
        stats["measured_points"] += 1


def liberty_stage(cells, corners, build=BUILD, constraint_cells=(), constraint_corners=()):
    """One Liberty file a corner from the cell tables; a missing table is an error.

    Every table must have been made at the corner's conditions. Constraint and pulse-width groups
    are written for the cells and corners of constraint_cells and constraint_corners alone, the ones
    that the run measured or named, and each of their files must be there. A constraint file that an
    earlier run left for another corner is never read.
    """
    kit = kit_from_env()
    header = liberty_header(kit.liberty)
    constrained = {c.name for c in constraint_corners}
    written = []
    for corner in corners:
        entries = []
        for name in cells:
            path = cell_path(build, name, corner.name)
            data = read_cell_table(path, name, corner, cell_index(kit, name))
            read = [path]
            if name in constraint_cells and corner.name in constrained:
                extra = constraint_path(build, name, corner.name)
                tables = read_constraint_file(extra, name, corner, StageFailed)
                data["constraints"], data["pulse_widths"] = tables["constraints"], tables["pulse_widths"]
                read.append(extra)
            try:
                cell_lines(CELLS[name], data)
            except (ValueError, KeyError, TypeError, IndexError, AttributeError) as error:
                text = str(error).strip().splitlines()
                raise StageFailed(f"{' and '.join(map(str, read))}: {text[0] if text else type(error).__name__}") from None
            entries.append((CELLS[name], data))
        path = build / "lib" / f"oltherm_{corner.name}.lib"
        write_library(path, corner, header, entries)
        written.append(path)
    return written


def default_jobs():
    return len(os.sched_getaffinity(0))


# devices

def device_paths(build):
    folder = build / "devices"
    return {
        "id": folder / "id.csv",
        "linear": folder / "linear.csv",
        "settings": folder / "sweeps.json",
        "fits": folder / "fits.json",
        "ztc": folder / "ztc.json",
    }


def devices_stage(jobs, settings=dev.Settings(), build=BUILD):
    """The Id table and the linear sweeps of every device entry at every table temperature."""
    paths = device_paths(build)
    cache = (build / "cache").resolve()
    work = [(oxide, "id", dev.id_sweeps(oxide)) for oxide in dev.OXIDES]
    work += [(oxide, "linear", dev.linear_sweeps(oxide, settings)) for oxide in dev.OXIDES]
    with Pool(min(jobs, len(work)), build / "runs") as pool:
        futures = [pool.submit(dev.sweep_job, oxide, bench, settings, sweeps, str(cache)) for oxide, bench, sweeps in work]
        try:
            results = [future.result() for future in futures]
        except Exception as error:
            raise StageFailed(f"device sweeps failed: {error}") from None

    swept = [r for job in results for r in job]
    ran = sum(not r["cached"] for r in swept)
    print(f"devices: {ran} DC sweeps run, {len(swept) - ran} from the cache", file=sys.stderr)

    table, linear = {}, {}
    for (oxide, bench, sweeps), job in zip(work, results):
        for model, device in dev.device_map([oxide]).items():
            if bench == "id":
                table[model] = [dev.magnitude(r, device, device.id_vector) for r in job]
            else:
                linear[model] = {s.temp: (s.grid(), dev.magnitude(r, device, device.linear_vector)) for s, r in zip(sweeps, job)}
    dev.write_id_table(paths["id"], table)
    dev.write_linear(paths["linear"], linear)
    write_json(paths["settings"], {"generated": "by oltherm devices", **settings.to_json()})
    return [paths["id"], paths["linear"], paths["settings"]]


def fits_stage(build=BUILD):
    """Thresholds, KT1, Ute and the model's supply of every device from the sweeps."""
    paths = device_paths(build)
    linear = dev.read_linear(paths["linear"])
    table = dev.read_id_table(paths["id"])
    result = {
        "generated": "by oltherm fits",
        "t0_k": dev.T0,
        "overdrive_v": dev.OVERDRIVE,
        "devices": {m: dev.device_fits(d, linear[m], table[m]) for m, d in dev.DEVICES.items()},
    }
    write_json(paths["fits"], result)
    return result


def device_supply_stage(jobs, build=BUILD):
    """The supply at which each device's |Id| is equal at 25 C and 125 C, by bisection."""
    paths = device_paths(build)
    settings = dev.read_settings(paths["settings"])
    cache = (build / "cache").resolve()
    with Pool(min(jobs, len(dev.DEVICES)), build / "runs") as pool:
        futures = {m: pool.submit(dev.supply_job, d, settings, str(cache)) for m, d in dev.DEVICES.items()}
        try:
            found = {m: future.result() for m, future in futures.items()}
        except Exception as error:
            raise StageFailed(f"device supply failed: {error}") from None
    ran = sum(entry["ngspice_runs"] for entry in found.values())
    print(f"ztc-devices: {ran} single-point DC sweeps run, the rest from the cache", file=sys.stderr)
    result = {"generated": "by oltherm ztc --devices", "devices": found}
    write_json(paths["ztc"], result)
    return result


# the cell supply

def cell_ztc_path(build):
    return build / "cells" / "ztc.json"


def swept_cells(build):
    """The cells with a sweep table under build/cells; none, or a cell with no entry, is an error."""
    cells = sorted(p.parent.name for p in (build / "cells").glob("*/vdd_temp.csv"))
    if not cells:
        raise StageFailed(f"no sweep table under {build / 'cells'}; run oltherm sweep first")
    unknown = [name for name in cells if name not in CELLS]
    if unknown:
        raise StageFailed(f"sweep tables of cells with no entry: {', '.join(unknown)}")
    return cells


def sweep_stage(cells, jobs, build=BUILD, progress=True, extra=(), grid=True):
    """The reference-point delay of each cell over the sweep's supplies and temperatures.

    Temperatures off the grid go to a file of their own, which the interpolation never reads. A run
    of the grid without them removes that file, so that no earlier run's rows stay behind.
    """
    extra = sup.extra_temperatures(extra)
    temps = (sup.SWEEP_TEMPS if grid else ()) + extra
    if not temps:
        raise StageFailed("no temperature to sweep")
    for temp in extra:
        note = extrapolated(temp)
        if note:
            print(f"sweep: {note}", file=sys.stderr)
    cache = (build / "cache").resolve()
    work = [
        ((name, bench.name, temp), sup.sweep_job, (bench, temp, str(cache)))
        for name in cells
        for bench in CELLS[name].reference_arc().benches
        for temp in temps
    ]
    with Pool(jobs, build / "runs") as pool:
        results, failures = run_jobs(pool, work, "sweep", progress)
    if failures:
        raise StageFailed(failed_jobs(failures))

    written = []
    ran = 0
    for name in cells:
        by_bench = {(bench, temp): points for (cell, bench, temp), points in results.items() if cell == name}
        ran += sum(sup.uncached_runs(points) for points in by_bench.values())
        if grid:
            path = sup.sweep_path(build, name)
            sup.write_sweep(path, sup.sweep_table(CELLS[name], by_bench))
            written.append(path)
        path = sup.extra_sweep_path(build, name)
        if extra:
            sup.write_sweep(path, sup.sweep_table(CELLS[name], by_bench, extra))
            written.append(path)
        elif path.exists():
            path.unlink()
    print(f"sweep: {ran} transients run, the rest from the cache", file=sys.stderr)
    return written


def cell_supply_stage(cells, jobs, build=BUILD, full=False, toml_path=sup.FOUND_SUPPLY_TOML, json_path=sup.FOUND_SUPPLY_JSON,
                      extracted=None):
    """Each cell's own supply by bisection; a full run writes the shared supply, a sample run compares.

    With extracted (by default in a full run) each cell is also bisected on its extracted netlist.
    Those supplies are reported beside the plain ones and never enter the shared supply. A sample run
    fails when a cell's own supply lies more than 2 mV from the full run's, after ztc.json is written.
    """
    extracted = full if extracted is None else extracted
    cache = (build / "cache").resolve()
    work = [((name, PLAIN_NETLIST), sup.supply_job, (name, str(cache))) for name in cells]
    if extracted:
        for name in cells:
            try:
                netlist = netlist_file(build, name, EXTRACTED_NETLIST)
            except ExtractError as error:
                raise StageFailed(str(error)) from None
            work.append(((name, EXTRACTED_NETLIST), sup.supply_job, (name, str(cache), sup.BRACKET, netlist)))
    with Pool(min(jobs, len(work)), build / "runs") as pool:
        results, failures = run_jobs(pool, work, "ztc", progress=False)
    if failures:
        raise StageFailed(failed_jobs(failures))

    entries = {name: results[(name, PLAIN_NETLIST)] for name in cells}
    on_layout = {name: results[(name, EXTRACTED_NETLIST)] for name in cells} if extracted else {}
    ran = sum(entry["ngspice_runs"] for entry in list(entries.values()) + list(on_layout.values()))
    print(f"ztc-cells: {ran} transients run, the rest from the cache", file=sys.stderr)
    result = {
        "generated": f"by oltherm ztc --cells ({'every built cell' if full else 'a sample'})",
        "reference": {"slew_ns": sup.REFERENCE_SLEW_NS, "load_pf": sup.REFERENCE_LOAD_PF},
        "cells": entries,
    }
    if extracted:
        result["extracted"] = on_layout

    failures = []
    if full:
        commit, date = run_name()
        record = sup.found_supply_record(entries, commit, date)
        written = sup.write_found_supply(record, toml_path, json_path)
        result["shared_v"] = record["shared_v"]
        what = "written to" if written else "unchanged in"
        print(f"ztc-cells: shared supply {record['shared_v']:.2f} V {what} {toml_path} and {json_path}", file=sys.stderr)
    else:
        committed = sup.read_found_supply_json(json_path)
        result["committed"], failures = sup.compare_with_committed(entries, committed)
        result["shared_v"] = committed["shared_v"]
    write_json(cell_ztc_path(build), result)
    if failures:
        raise StageFailed("the sample's supplies differ from the committed ones: " + "; ".join(failures))
    return result

