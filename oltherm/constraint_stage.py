"""The constraint stage: every constraint and pulse-width table of the cells at the chosen corners."""

import json
import sys

from oltherm.constraints import BENCHES, table_job
from oltherm.kit import constraint_index, kit_from_env
from oltherm.runs import Pool
from oltherm.stages import BUILD, StageFailed, failed_jobs, run_jobs


def constraint_path(build, cell, corner):
    return build / "cells" / cell / f"{corner}.constraints.json"


def cell_benches(name):
    return [bench for bench in BENCHES if bench.cell == name]


def liberty_entries(benches, results, index, pulse_index):
    """The cell's constraint and pulse-width entries in the Liberty writer's shape."""
    constraints, pulses = {}, {}
    for bench in benches:
        values = results[bench.name]["values"]
        if bench.pulse:
            entry = pulses.setdefault(bench.pin, {"pin": bench.pin, "index_1": list(pulse_index)})
            entry["high" if bench.side == "rise" else "low"] = [row[0] for row in values]
        else:
            key = (bench.pin, bench.related, bench.timing_type)
            entry = constraints.setdefault(key, {
                "pin": bench.pin,
                "related_pin": bench.related,
                "timing_type": bench.timing_type,
                "index_1": list(index[0]),
                "index_2": list(index[1]),
            })
            entry[bench.side] = values
    return list(constraints.values()), list(pulses.values())


def constraints_stage(cells, corners, jobs, build=BUILD, progress=True):
    """One job a table; each cell and corner gets build/cells/CELL/CORNER.constraints.json."""
    kit = kit_from_env()
    index, pulse_index = constraint_index(kit.liberty)
    cache = (build / "cache").resolve()
    work = []
    for name in cells:
        for corner in corners:
            for bench in cell_benches(name):
                related = index[1] if not bench.pulse else (pulse_index[0],)
                constrained = index[0] if not bench.pulse else pulse_index
                args = (bench.name, corner.vdd, corner.temp, list(constrained), list(related), str(cache))
                work.append(((name, corner.name, bench.name), table_job, args))

    with Pool(jobs, build / "runs") as pool:
        results, failures = run_jobs(pool, work, "constraints", progress)
    if failures:
        raise StageFailed(failed_jobs(failures))

    written, transients, points = [], 0, 0
    for name in cells:
        benches = cell_benches(name)
        for corner in corners:
            mine = {bench.name: results[(name, corner.name, bench.name)] for bench in benches}
            constraints, pulses = liberty_entries(benches, mine, index, pulse_index)
            runs = {bench: [n for row in result["transients"] for n in row] for bench, result in mine.items()}
            transients += sum(sum(counts) for counts in runs.values())
            points += sum(len(counts) for counts in runs.values())
            path = constraint_path(build, name, corner.name)
            path.parent.mkdir(parents=True, exist_ok=True)
            data = {"cell": name, "corner": corner.name, "constraints": constraints, "pulse_widths": pulses,
                    "transients": runs}
            path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
            written.append(path)
    if points:
        print(f"constraints: {transients} transients for {points} entries, {transients / points:.1f} a point", file=sys.stderr)
    return written
